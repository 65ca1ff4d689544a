# Oscillator stopped, so the loop is not regulating
base = "agc_known_loop.toml"

[nodes]
iout_ua = 0.0
