# Known pair with a ready pulse between the disable and the second enable

base = "osc_ready.toml"

[ready]
rise_us = [67.0, 156.336]
fall_us = [69.0]
