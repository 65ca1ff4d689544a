# Amplitude loop ringing at 20 kHz, 10 % peak to peak, from 85 us to the end
base = "osc_known_pair.toml"

[envelope]
ripple_pct      = 10.0
ripple_hz       = 20.0e3
ripple_after_us = 34.0

[expect]
env_ripple_pct = 10.0

[tolerance]
env_ripple_pct = 0.5
