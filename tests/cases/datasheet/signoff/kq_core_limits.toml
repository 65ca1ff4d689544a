# Made-up core limits for the datasheet tests

kind = "analog"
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
name   = "core_iq_phase"
figure = "core_ac.iq_phase_deg"
min    = 88
max    = 92
unit   = "deg"
about  = "I-to-Q angle of the core alone"
