# First enable starts slower than the second, so it sets the start-up and settling figures
base = "osc_known_pair.toml"

[envelope]
centre_us = [16.0, 12.0]

[expect]
startup_us = 19.2958
settle_us  = 22.8927
