# Loop gain 100 times lower, so |T| stays below unity from 12.5 kHz
base = "agc_known_loop.toml"

[loop]
scale = 0.01
