# Q with the larger second harmonic, I with a larger DC offset
base = "osc_known_pair.toml"

[iout]
h2_dbc    = -50.0
offset_ua = 9.1

[qout]
h2_dbc    = -40.0
offset_ua = -2.5

[expect]
thd_dbc = -39.7343
hd2_dbc = -40.0
dc_i_ua = 9.1
dc_q_ua = -2.5
