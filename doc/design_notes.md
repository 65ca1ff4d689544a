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

## 5 Amplitude loop start-up and slow settling

The first kq_ota preset vctl with eight 2.7 uA copies (22 uA, 1.3 times the typical tail), pulled vctl down through a 1 uA device once vpk passed vset by about 10 %, and integrated with 0.12 uS on 20 pF. In the osc bench at tt (code 28) the envelope overshot to 88 uA at 10 us, the pull-down took vctl 55 mV below its operating point, and the amplitude fell to 11 uA. The integrator could then deliver only 15 nA into 20 pF, so the envelope took about 90 us to return and was still rising 2.96 % per 50 us at the end of the run. The sustained-oscillation gate rejected the run and no figure was printed.

The attempts that followed are listed below. Each was run with the osc bench (whole macro, at the corner's trim code) and, from the third on, with the agc bench (amplitude-loop gain by voltage injection at vctl). Ripple is env_ripple_pct, the envelope's peak-to-peak over the last 60 us.

| Attempt | Change | Result |
|---|---|---|
| 1 | six preset copies | preset vctl 0.558 V against an operating point of 0.588 V, start-up 36.5 us at tt; at ss the first enable never started (0.599 V against 0.648 V) |
| 2 | eight copies, pull-down cut to about 0.2 uA (w = 0.5 um, l = 8 um) | start-up 5.3 us at tt, but a tail of about 20 us after the overshoot, ripple 0.63 % at tt and a 4.8 % drift at ff |
| 3 | as 2, OTA outputs scaled 10:1 (0.47 uS) and the integrating capacitor halved to 10 pF | start-up 3.9 us (tt) and 2.4 us (ff), ripple 0.27 % (tt) and 0.07 % (ff), but the loop crossed over at 105 kHz with 24 degrees of margin (tt) |
| 4 | as 3, OTA outputs back at 40:1 (0.12 uS) | 34 kHz and 65 degrees at tt, ripple 0.17 % (tt), 1.39 % (ss) and 0.39 % (ff) |
| 5 | as 4, seven copies and the pull-down at l = 20 um | ripple 0.02 % (tt), 0.75 % (ss) and 1.31 % (ff) |
| 6 | as 4, eight copies and the pull-down at l = 20 um | ripple 0.98 % at ss |
| 7 | as 4, seven copies and the pull-down at l = 12 um (about 0.13 uA) | ripple 0.15 % (tt), 0.37 % (ss) and 0.66 % (ff); margin 65, 115 and 88 degrees at 34, 16 and 30 kHz (tt, ss, ff) |
| 8 | as 7, after the Iz mirror change of note 8 (Rz 11.2 kOhm) | ripple 0.12 % (tt), 1.49 % (ss) and 0.48 % (ff), start-up 18.8 us at ff, where the preset now lies below the operating point |
| 9 | as 8, integrating capacitor 5 pF | ripple below 0.3 % at every corner, but 58 degrees of margin at 40 kHz (tt) |
| 10 | as 8, integrating capacitor 7.5 pF (zero near 27 kHz) | ripple 0.04 % (tt), 0.44 % (ss) and 0.34 % (ff); start-up 4.2, 2.5 and 17.2 us; margin 71, 100 and 93 degrees at 36, 27 and 16 kHz |

The tail in attempt 2 is the closed-loop pole that sits next to the integrator's zero. The envelope is not a pure integrator, because the pair compresses the amplitude, so the loop is close to type 1 (the agc bench reads about -100 degrees at 12.5 kHz at tt) and that pole settles at about Rz C. Halving C moved the zero from 10 to 20 kHz and shortened the tail. Raising gm as well put the crossover among the envelope and detector poles near 100 to 200 kHz, where the phase falls fast. With gm back at 0.12 uS the remaining tail comes from the start-up overshoot. A strong pull-down drives the integrating capacitor below its operating point at ss, and a weak one leaves the overshoot standing for 15 us at ff, where the preset lies furthest above the operating point. Attempt 10 is the design. The preset is a fixed multiple of the reference current, while the tail that the loop needs rises with temperature, so the preset lies above the operating point at ss (overshoot to about 85 uA) and below it at ff (slow growth). The ripple figure moves by several tenths of a percent with small changes of the pull-down or the capacitor, so the agc_stability row has less margin than its figures suggest.

## 6 Whole-macro bench too slow at ss

At code 28 the ss corner runs near 0.85 MHz, so the last 10 us of the osc bench hold only eight whole cycles and the sustained-oscillation gate, which needs nine, rejected the run. The bench now finds the corner's trim code first, on the broken loop's zero-phase frequency at 27 C and 1.2 V as the production trim does, and runs the whole macro at the corner's own temperature and supply with that code (codes 25, 6 and 50 at tt, ss and ff). The agc bench does the same.

## 7 Untrimmed frequency not measurable at ss

The trim bench also runs the centre code 28 to report the untrimmed error. At ss that code runs near 0.82 MHz, so the last 10 us held only seven or eight whole cycles and the nine-cycle check on the trim transient stopped the bench, although the trimmed codes 5 to 7 had landed within 1.2 %. The check now spans nine and a half periods of the counted frequency whenever that is longer than 10 us, and still needs nine whole cycles and more than half the target amplitude. tests/test_trim.py holds a sustained 0.82 MHz trace, which must read its frequency, and a 0.82 MHz ring-down, which must fail.

## 8 Second harmonic from the Iz mirrors

The whole macro read a THD of -33.5 dBc at tt, almost all of it second harmonic. In each section Iz = In - Ip, and Ip and In are in quadrature at f0, so any even-order error that the p and n mirror paths share gives a(In^2 - Ip^2), which lands at 2 f0 and does not cancel. An open-loop deck (one section driven with 10 uA peak at 1 MHz, its x+ loaded by a replica input, code 28, vctl 0.58 V, tt) put 106 nA of second harmonic in Iz. The NMOS copies M3p and M3n gave most of it, because M2 sat at the 0.31 V of its input node with 0.17 to 0.2 V of overdrive while the copies were fully saturated, so the copy ratio was 8 % high at DC and curved with current. The PMOS Iz mirror gave about as much again, because the output conductance of XMPc against the 0.1 V swing of z is modulated by In, and the FVF input resistance added about 19 nA per path.

The fix runs the FVF mirrors at 30 uA (the 7 uA peak of Ip is then 23 %) with wider, low-overdrive M2 and M3, adds cascodes XM4p and XM4n that hold the copies at the VDS of M2, and widens and lengthens XMPd and XMPc. The 8 % excess gain of the old copies went with it, so Rz rose from 10 to 11.2 kOhm. Open-loop second harmonic at xo fell from -39.2 to -51.3 dBc, and the whole macro reads -43.4 dBc at tt.

Attempts that failed are listed below (open loop unless noted, tt).

| Attempt | Result |
|---|---|
| wide-swing PMOS cascode on XMPd and XMPc | x+ at -56 dBc, but the lost gain stopped the first enable, and at ss the cascode ran out of headroom (-32.9 dBc) |
| differential z with PMOS current sources and both pair gates driven | NMOS copies at -60 dBc at ss, but the PMOS sources fell into triode and x+ read -30 dBc |
| PMOS cascodes on the x+ and x- outputs | worse on both (x+ -49.4, x- -44.9 dBc) |
| wider copy cascodes XM4 (30 um) | better in DC sweeps, worse in the whole macro (-41.2 dBc) |

At ss and ff the THD still misses the specification's -40 dBc (-34.5 and -36.9 dBc in the osc bench). At ss, z sits at vref = 0.84 V on 1.14 V, so XMPc is left about 0.2 V at the z peak, and the pair runs with only a few microamperes per side against about 5 uA of signal, which gives third harmonic near -37 dBc.

## 9 Preset that does not follow the operating tail

The crossing runs (note 10) showed the whole macro at ff, 85 C and 1.14 V with bcs passives growing for more than 40 us after the first enable. The preset was nine-tenths of a fixed copy of bias, 17.4 uA per tail half at every corner, while the tail half that gives unity loop gain ranges from 9.4 uA (ss, -40 C, wcs) to 21.7 uA (ff, 85 C, 1.14 V, bcs), because the pair works in weak inversion, so its gm per ampere falls as the temperature rises, and the gm it needs rises as the rppd sheet falls. The preset was therefore 1.86 times the operating tail at ss and 0.85 times at the hot, low-supply crossing.

The preset now comes from a weak-inversion beta multiplier in kq_ota, whose current n Ut ln 8 / Rb follows both the temperature and the rppd sheet, with a start-up branch that feeds the unit device until the mirror carries current (running within 0.1 us of en). Nine unit copies give 17.2 uA per half at tt, and the preset lies 1.07 to 1.45 times above the operating tail at every corner and crossing. In the osc bench the start-up at ff fell from 17.2 to 6.9 us, the ripple at ss from 0.44 to 0.30 %, and the hot, low-supply crossing now settles (start-up 21.1 us, ripple 1.0 %). Ten copies were also run, and made that crossing's ripple worse (1.72 %), so nine stay. The multiplier adds about 6 uA to the supply current.

## 10 Crossings outside the lock's corners

The lock's corners tie the process to its own supply, temperature and passives (ss at 1.14 V, -40 C and wcs; ff at 1.32 V, 85 C and bcs). The whole-macro osc bench was also run at three crossings of these, each with the code that the trim search lands on at 27 C and 1.2 V, by pointing the osc command at a header with the crossing's model sections (runs outside signoff, same decks and cells). The first round ran on the design before the beta-multiplier preset of note 9 and before the kq_peak change of note 11.

| Crossing | First round | Final design |
|---|---|---|
| ss, -40 C, 1.14 V, bcs passives | all rows met, THD -41.2 dBc | code 53, amplitude 50.6 uA, THD -41.4 dBc, start-up 5.0 us, ripple 0.002 %, 90.5 degrees |
| ff, 85 C, 1.14 V, bcs passives | first enable still growing at 40 us; kq_peak balanced at 11.3 uA | no figure: after the second enable the envelope overshoots to 59.4 uA and comes within 1 % of its final 45.2 uA only 62 us later, so the sustained-oscillation check read a 2.64 % change over 50 us (note 13); agc bench 15.3 kHz crossover, 96.6 degrees |
| ff, 85 C, 1.14 V, wcs passives | amplitude 60.7 uA, above the 57.5 uA limit (kq_peak balanced at 12.1 uA), THD -28.7 dBc | code 4, amplitude 50.8 uA, THD -30.5 dBc, start-up 6.1 us, ripple 0.82 %, 90.5 degrees |

Two failures of the first round were fixed at their cause: the preset (note 9) and the detector's headroom (note 11). The final column is the design after note 12. The fast-transistor, slow-passive crossing still misses the THD row by about 10 dB, and the hot, low-supply crossing settles too slowly for the osc bench (note 13); both stand in signoff/pending. Each block's own bench (bias, peak, ota, loops, section_ac) was also run outside CI at ss, which is itself the slow and cold combination (-40 C, 1.14 V, wcs passives), with `signoff sim signoff/kaza_quad.toml BENCH`: nothing broke there, and of the whole-macro rows only the THD misses at ss. In the ota bench at the hot, low-supply crossing the offset read -72 mV, which is the bench's own output level (taken from vdd) and not the OTA's.

## 11 Detector headroom at the fast, hot, low-supply crossing

At ff, 85 C and 1.14 V the peak bench balanced at 11.3 uA (bcs passives) and 12.1 uA (wcs) of input peak instead of 10 uA, and the whole macro settled at 60.7 uA with wcs passives. The standing-source pairs XMPa and XMPn were gated from bias, whose VSG at that crossing left them out of saturation at the positive peaks of a (near 0.9 V) and n (near 0.85 V), so the positive half waves were under-read. The pairs now run from bl, the gate of a wide local PMOS diode fed with a copy of bias, so they need about 0.2 V less VSG, and a minimum PMOS pulls bl up while en is low so that the pairs turn off at once. The peak bench now balances at 9.91, 9.91 and 9.81 uA (tt, ss, ff; `signoff sim signoff/kaza_quad.toml peak`, schematic) against 10.14, 10.09 and 9.86 uA before, and at 9.97 and 10.17 uA at the two crossings.

## 12 Amplitude match under mismatch at ss

The section_ac bench with 20 fixed-seed mismatch samples read an I-to-Q amplitude match of up to 3.37 % at ss (sample 15, two of the 60 values over the specification's 3 %), with 2.84 % at tt and 2.87 % at ff. Eight-seed runs of the ss deck with mismatch switched off device by device (the kit's mm_ok instance parameter) put the cause in the pair loads and their copies: with mismatch only in the FVF mirror devices M2 and M3 the match stayed below 0.81 %, and with every device but those it reached 3.58 %. Each section's gain to x+ and xo is the mean of the copy ratios of i1 and i2, so the VT mismatch of the 20 um2 PMOS loads, their PMOS copies and the NMOS diodes and copies (about 1 mV between a load and its copy at gm/ID near 20) sets the gain of each section to about 1 %.

| Attempt | Change | Result |
|---|---|---|
| 1 | loads and copies at four times the area (40 um / 2 um, xo 200 um / 2 um), same gm/ID | match at ss below 1.9 %, but the added gate capacitance lowered f0 by about 9 %: at ss the code sat at 1 and f0 at 0.94 MHz, and the osc bench at ss did not hold nine cycles in 10 us |
| 2 | as 1, fixed C from 7.4 to 6.1 pF | match up to 1.69, 2.13 and 2.24 % (tt, ss, ff), codes 26, 9 and 49; THD -41.1, -35.4 and -34.8 dBc, 2.4 dB worse at tt than before |
| 3 | loads and copies at 2.25 times the area (30 um / 1.5 um, xo 150 um / 1.5 um), fixed C 6.7 pF | match up to 1.68, 2.40 and 2.04 %; THD -43.5, -35.4 and -35.9 dBc; codes 26, 7 and 50 |

Attempt 3 stands. The smaller fixed C also centres the trim: the typical process now trims at code 26 against 21 before, with codes 7 and 50 at ss and ff. The I-to-Q angle under mismatch moved from 89.9 to 90.8 degrees to 90.2 to 91.0 degrees, inside 88 to 92.

## 13 Amplitude-loop settling after enable

The start-up row times the envelope to 90 % of its settled value, but a user of the macro needs the envelope settled before demodulating. Read from the osc runs of the final design (envelope as half the peak-to-peak of iout in each 1 us window, against the mean of the last 10 us), the envelope comes within 1 % of its final value 21 to 23 us after enable at tt, 37 to 38 us at ss and 45 to 46 us at ff, and 62 us after the second enable at the ff, 85 C, 1.14 V crossing with bcs passives. At that crossing the envelope overshoots by 31 % (59.4 uA against 45.2 uA) and the tail decays with a time constant of about 8 us, since the amplitude loop's pull-down is held weak to keep the ripple rows met (note 5). The osc bench's sustained-oscillation check compares the last 10 us with a window 50 us earlier and rejects that run, so the crossing has no figure. The design before note 12 behaves the same way at that crossing (overshoot to 56.9 uA after the first enable, decay with about 13 us), and passed the check only narrowly, coming within 1 % 43 us after its second enable. The slow tail follows from the loop gain: the agc bench puts the crossover at that crossing at 15 kHz with 97 degrees of margin, below the integrator's zero near 27 kHz, so the closed loop has a real pole near the crossover (a time constant of about 10 us). Raising the gain there without lowering the typical margin (68 degrees at 39 kHz) needs a loop gain that varies less over the corners, which has not been tried yet.

The settling times above are what kq_ctrl must wait for before it raises ready (design review R12); the crossing stands in signoff/pending until the loop settles there within the bench's window.
