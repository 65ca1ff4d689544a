# Supply ramp to 1.2 V in 10 us, then a logistic envelope at 1 MHz
[record]
stop_us   = 110.0
step_ns   = 10.0
seed      = 7
freq_mhz  = 1.0
ramp_us   = 10.0
vdd       = 1.2

[envelope]
amp_ua    = 50.0
middle_us = 20.0
rise_us   = 1.5

# 90 % of the logistic at middle + rise ln 9, from the end of the ramp
[expect]
powerup_startup_us = 13.2958
powerup_amp_ua     = 50.0

[tolerance]
powerup_startup_us = 0.1
powerup_amp_ua     = 0.05
