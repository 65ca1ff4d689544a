# Loop gain 50 times higher, so |T| stays above unity up to 200 kHz
base = "agc_known_loop.toml"

[loop]
scale = 50.0
