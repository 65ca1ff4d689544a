# Each enable overshoots and decays back, the second enable further
base = "osc_known_pair.toml"

[envelope]
bump          = [0.10, 0.35]
bump_at_us    = 15.0
bump_decay_us = 5.0

# from the envelope formula on a 1 ns grid, settled level over the last 10 us
# of each enable; the second enable sets both figures
[expect]
startup_us    = 15.052
overshoot_pct = 11.8291
settle_us     = 32.774

[tolerance]
overshoot_pct = 1.0
