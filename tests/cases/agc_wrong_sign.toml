# The known loop with its sign inverted, positive feedback at crossover
base = "agc_known_loop.toml"

[loop]
sign = -1.0

[expect]
agc_pm_deg = -120.0
