# Plain sine for the reciprocal counter, 60 us as the trim transient writes it
freq_hz   = 1.0037e6
amp_ua    = 50.0
offset_ua = 3.0
phase_deg = 17.0
stop_us   = 60.0
step_ns   = 10.0
