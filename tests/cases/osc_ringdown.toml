# Loop gain 0.999 after the second enable, so the envelope decays 3 % every 10 us
base = "osc_known_pair.toml"

[envelope]
loop_gain = [1.0, 0.999]
