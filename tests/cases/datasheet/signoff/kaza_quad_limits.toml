# Made-up limits for the datasheet tests

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.14
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[spec]]
name   = "freq_trimmed"
figure = "trim.freq_error_pct"
min    = -1.0
max    = 1.0
unit   = "%"
at     = {temp = 27, vdd = 1.2}
about  = "Frequency error after trim"

[[spec]]
name    = "iq_phase"
figure  = "section_ac.iq_phase_deg"
min     = 88.0
max     = 92.0
unit    = "deg"
samples = 3
about   = "I leads Q under mismatch"

[[spec]]
name   = "thd"
figure = "osc.thd_dbc"
max    = -40.0
unit   = "dBc"
about  = "THD after settling"

[[spec]]
name    = "idd"
figure  = "osc.idd_ma"
max     = 1.0
unit    = "mA"
corners = ["tt"]
reason  = "the supply current is given at the typical corner only"
about   = "Supply current"

[[spec]]
name   = "loop_stability"
figure = "loops.pm_deg"
min    = 45.0
unit   = "deg"
about  = "Worst local loop phase margin"

[[spec]]
name   = "model_agreement"
figure = "model.freq_agreement_pct"
max    = 2.0
unit   = "%"
about  = "Model frequency against the transistors"

[[spec]]
name    = "temp_drift"
figure  = "model.temp_drift_pct"
max     = 3.0
unit    = "%"
stretch = true
about   = "Frequency change over temperature (model)"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "the logic is judged by its own bench"
about   = "Self-checking bench of kq_ctrl, failed checks"
