# Crossover at 20 kHz with 45 degrees, between the two lowest tones
base = "agc_known_loop.toml"

[loop]
crossover_khz = 20.0
pm_deg        = 45.0

[expect]
agc_crossover_khz = 20.0
agc_pm_deg        = 45.0

[tolerance]
agc_crossover_khz = 0.6
agc_pm_deg        = 1.5
