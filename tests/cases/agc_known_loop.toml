# Second-order loop T = K (1 + s/wz) / s^2, crossover 30 kHz, 60 degrees margin

[timeline]
stop_us = 150.0
step_ns = 10.0
tinj_us = 60.0

[probe]
amp_mv = 1.0

[loop]
crossover_khz = 30.0
pm_deg        = 60.0
sign          = 1.0
scale         = 1.0

[nodes]
vctl_v    = 0.62
drift_mv  = 2.0
ripple_uv = 50.0
ripple_hz = 1.952e6
iout_ua   = 50.0
freq_hz   = 0.976e6

[expect]
agc_crossover_khz = 30.0
agc_pm_deg        = 60.0

[tolerance]
agc_crossover_khz = 0.9
agc_pm_deg        = 1.5
