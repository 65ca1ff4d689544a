# Each enable overshoots and decays back, the first enable further
base = "osc_known_pair.toml"

[envelope]
bump          = [0.30, 0.20]
bump_at_us    = 15.0
bump_decay_us = 5.0

# from the envelope formula on a 1 ns grid, settled level over the last 10 us
# of each enable; the first enable sets both figures
[expect]
startup_us    = 15.805
overshoot_pct = 16.5086
settle_us     = 31.983

[tolerance]
overshoot_pct = 1.0
