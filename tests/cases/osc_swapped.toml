# Known pair with I and Q swapped, so Q leads
base = "osc_known_pair.toml"

[signal]
swap = true

[expect]
iq_phase_deg = -90.0
