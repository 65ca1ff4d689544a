# Known sine pair, I leads Q by 90 degrees, logistic start-up after each enable

[timeline]
enable_us  = [1.0, 71.0]
disable_us = [66.0]
stop_us    = 181.0
step_ns    = 10.0

[signal]
freq_hz       = 1.0e6
q_lag_deg     = 90.0
idd_ma        = 0.82

[iout]
amp_ua = 50.0
h2_dbc = -80.0
h3_dbc = -46.0

[qout]
amp_ua = 50.0
h2_dbc = -80.0
h3_dbc = -52.0

[envelope]
centre_us    = [12.0, 14.0]
width_us     = 1.5
off_decay_us = 0.5

[expect]
freq_mhz       = 1.0
amp_i_ua       = 50.0
amp_q_ua       = 50.0
amp_match_pct  = 0.0
thd_dbc        = -46.0
hd2_dbc        = -80.0
hd3_dbc        = -46.0
dc_i_ua        = 0.0
dc_q_ua        = 0.0
iq_phase_deg   = 90.0
startup_us     = 17.2958
overshoot_pct  = 0.0
settle_us      = 20.8927
env_ripple_pct = 0.0
idd_ma         = 0.82

[tolerance]
freq_mhz       = 1e-4
amp_i_ua       = 0.05
amp_q_ua       = 0.05
amp_match_pct  = 0.1
thd_dbc        = 0.1
hd2_dbc        = 0.1
hd3_dbc        = 0.1
dc_i_ua        = 0.01
dc_q_ua        = 0.01
iq_phase_deg   = 0.1
startup_us     = 0.2
overshoot_pct  = 0.1
settle_us      = 0.2
env_ripple_pct = 0.1
idd_ma         = 1e-3
