# Made-up configuration for the datasheet tests

include = "signoff/kaza_quad_limits.toml"

[[bench]]
name    = "osc"
command = "python3 -m kaza_quad.osc"

[[bench]]
name = "loops"
deck = "benches/loops.sp"

[[bench]]
name    = "trim"
command = "python3 -m kaza_quad.trim"

[[bench]]
name    = "model"
command = "python3 -m kaza_quad.model"

[[spec]]
name   = "startup_settling"
figure = "osc.settle_us"
max    = 40
unit   = "us"
about  = "Settling to 1 % after enable"
