# kaza-quad design notes

Each entry records a design failure met while building the macro, with its cause and its fix. Figures are from the schematic (transistors with estimated wire loads) unless an entry says otherwise.

## 1 Load-output current 25 % off at DC

The first kq_allpass copied the pair currents to xo through plain L = 1 um NMOS mirrors. The diode sat at its own VGS (about 0.3 V) while the xo copy sat near 0.6 V, and DIBL made the copy carry about 25 % more standing current. Longer mirrors (L = 2 um) fixed the ratio but put a pole near 4 MHz on the diode node, which moved the section's 90 degree frequency down to 1.08 MHz. Low-voltage cascodes on the copies, biased from a replica so that the copy's VDS equals the diode's, fixed the ratio and kept L = 1 um.

## 2 Loop gain short of unity

With Rz = 7.5 kOhm the broken loop reached a gain of only 0.6 to 0.74 over the useful vctl range, because the degenerated pair's transconductance is well below its 1/Rd limit at 20 uA per side. Rz was raised to 10 kOhm, which gives unity at vctl of about 0.58 V at typical and leaves range to either side for the amplitude loop.

## 3 Output sign

The first netlist named the output i1 - i2 as x+, which inverts at DC because Iz = In - Ip. With A feeding B from that output the loop had negative feedback at f0 and did not oscillate. The outputs were renamed so that x+ = i2 - i1 is non-inverting at DC, and the bench now shows I leading Q.

## 4 Unequal x+ and x- gains

The section AC bench at ff read an I-to-Q amplitude mismatch of 3.2 % with no device mismatch at all, and an angle of 88.9 degrees at typical. The x- output had a cascode and the x+ output had none, so x+ lost about 6 % of its current into the next section's R and C (about 13 kOhm at 1 MHz) and x+ and x- had different gains and phases. With unity loop gain forced by the bench, that difference shows up directly as amplitude mismatch. The fix puts the same NMOS cascode on both loop outputs, biased from a second, lower replica (vcl, copies at 0.11 V VDS), so the cascodes stay saturated down to the 0.19 V low point of the next input. The mismatch fell to 0.26 % (tt), 0.24 % (ss) and 0.70 % (ff) and the angle to 90.1 to 90.3 degrees in the section AC bench with a stand-in bias (schematic, nominal devices). The cascodes added parasitic capacitance, so the typical code moved from 31 to 25.
