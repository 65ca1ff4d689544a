# Made-up core configuration for the datasheet tests

include = "signoff/kq_core_limits.toml"

[[bench]]
name = "core_ac"
deck = "benches/core_ac.sp"
