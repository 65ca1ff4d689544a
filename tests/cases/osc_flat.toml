# Stalled loop, both outputs flat at a small offset
base = "osc_known_pair.toml"

[iout]
amp_ua    = 0.0
offset_ua = 0.3

[qout]
amp_ua    = 0.0
offset_ua = -0.2
