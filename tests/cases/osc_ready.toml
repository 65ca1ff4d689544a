# Known pair with ready rising 85.336 us after the second enable

base = "osc_known_pair.toml"

[ready]
rise_us = [156.336]
fall_us = []

[ready_expect]
ready_delay_us  = 85.336
ready_margin_us = 64.443

[ready_tolerance]
ready_delay_us  = 0.01
ready_margin_us = 0.2
