# Q larger and more distorted than I
base = "osc_known_pair.toml"

[iout]
amp_ua = 48.0
h3_dbc = -50.0

[qout]
amp_ua = 52.0
h3_dbc = -44.0

[expect]
amp_i_ua      = 48.0
amp_q_ua      = 52.0
amp_match_pct = 8.3333
thd_dbc       = -44.0
hd3_dbc       = -44.0
