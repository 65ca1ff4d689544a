# I with the larger second harmonic, Q with a larger DC offset
base = "osc_known_pair.toml"

[iout]
h2_dbc    = -40.0
offset_ua = -2.5

[qout]
h2_dbc    = -50.0
offset_ua = 9.1

[expect]
thd_dbc = -39.0268
hd2_dbc = -40.0
dc_i_ua = -2.5
dc_q_ua = 9.1
