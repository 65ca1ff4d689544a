# Probe left at 0 V, so the tones carry only noise
base = "agc_known_loop.toml"

[probe]
amp_mv = 0.0
