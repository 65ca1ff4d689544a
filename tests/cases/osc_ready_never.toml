# Known pair with ready held low

base = "osc_ready.toml"

[ready]
rise_us = []
