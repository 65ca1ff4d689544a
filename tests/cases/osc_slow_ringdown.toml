# Loop gain 0.9997, a 1 % decay every 10 us, ending near 50 uA
base = "osc_known_pair.toml"

[iout]
amp_ua = 55.0

[qout]
amp_ua = 55.0

[envelope]
loop_gain = [1.0, 0.9997]
