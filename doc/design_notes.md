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

The tail in attempt 2 is the closed-loop pole that sits next to the integrator's zero. The envelope is not a pure integrator, because the pair compresses the amplitude, so the loop is close to type 1 (the agc bench reads about -100 degrees at 12.5 kHz at tt) and that pole settles at about Rz C. Halving C moved the zero from 10 to 20 kHz and shortened the tail. Raising gm as well put the crossover among the envelope and detector poles near 100 to 200 kHz, where the phase falls fast. With gm back at 0.12 uS the remaining tail comes from the start-up overshoot. A strong pull-down drives the integrating capacitor below its operating point at ss, and a weak one leaves the overshoot standing for 15 us at ff, where the preset lies furthest above the operating point. Attempt 10 was the design until the preset of entry 18 replaced the timer and the pull-down on c. The preset is a fixed multiple of the reference current, while the tail that the loop needs rises with temperature, so the preset lies above the operating point at ss (overshoot to about 85 uA) and below it at ff (slow growth). The ripple figure moves by several tenths of a percent with small changes of the pull-down or the capacitor, so the agc_stability row has less margin than its figures suggest.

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

The settling times above are what kq_ctrl must wait for before it raises ready (design review R12). Entry 18 gives the figures after the start-up was changed, and the crossing stands in signoff/pending until the loop settles there within the bench's window.

## 14 Where the harmonics arise in one section

benches/section_hd.sp (bench `section_hd`) drives one kq_allpass at its input with 10 uA peak at 1 MHz from a current source with a 10 MOhm shunt. Its x+ and x- each drive a replica section input with its own trim bank, and xo drives 1 kOhm to vdd/2. Bias and vref come from a kq_bias. The deck bisects the code on the x+ phase at 1 MHz (-90 degrees at the section's own f0), then bisects vctl on the product of the x+ and x- gains (the loop gain), and runs a 20 us transient there. Harmonics come from ngspice's fourier over the last period. pair_modulation is the largest excursion of each pair side current about that side's mean tail current, worst side, with the side currents rebuilt from the tail and degeneration resistor voltages and lone copies of those resistors read at the corner. The deck's code and vctl agree with section_ac (ss code 10 and 0.560 V against 10 and 0.561 V, ff 47 and 0.575 V against 47 and 0.578 V).

The design of note 12 reads as below (section_hd).

| Figure | tt | ss | ff |
|---|---|---|---|
| code | 26 | 10 | 47 |
| vctl (V) | 0.537 | 0.560 | 0.575 |
| HD2 / HD3 at z (dBc) | -52.5 / -67.0 | -43.3 / -56.1 | -39.1 / -48.7 |
| HD2 / HD3 at x+ (dBc) | -49.6 / -44.7 | -45.1 / -36.7 | -35.3 / -58.1 |
| HD2 / HD3 at x- (dBc) | -49.1 / -44.9 | -48.0 / -36.9 | -36.5 / -57.0 |
| HD2 / HD3 at xo (dBc) | -50.2 / -45.0 | -41.0 / -36.9 | -42.0 / -54.0 |
| tail half (uA) | 11.5 | 8.9 | 17.4 |
| pair_modulation | 0.46 | 0.63 | 0.34 |
| xo DC (uA) | -2.9 | +1.4 | -6.2 |

The node extremes over the last period (by hand) show four mechanisms.

1. Third harmonic at ss. HD3 is -37 dBc at x+, x- and xo but -56 dBc at z, so it arises in the pair, which runs at 0.63 modulation on 8.9 uA per side.
2. Headroom under vdd at ss. With vref at 0.84 V on 1.14 V the z peak reaches 0.94 V, so XMPc keeps 0.20 V. The pair drain d1 falls to 0.61 V while sa rises to 0.535 V, so XMa has 0.075 V of VDS at the z peak.
3. Second harmonic at z at ff (-39 dBc). With 0 V probes in a copy of the cell, Ip and In each carry about 87 nA of 2 f0 in opposite phase. The current circulates from pin through R and C to nin, because each FVF input voltage holds a term in the square of its own current while Ip and In are in quadrature, and it appears twice in Iz = In - Ip. The follower M1p has 0.10 V of VDS (ap - pin) at the ap trough at ff, where 4 Ut is 0.12 V. section_ac reads an FVF input resistance of 244 Ohm at tt and 363 Ohm at ff.
4. Second harmonic at x+ and x- at ff (-35 to -36 dBc, xo -42 dBc). The next input swings 0.19 to 0.41 V, and the x+ cascode source xk runs 0.107 to 0.143 V, so XMXn and XMXk both reach the edge of saturation at the trough. With x+ and x- held at a fixed 0.3 V instead of a replica input (by hand), HD2 at x+ fell from -34.3 to -40.3 dBc. xo sits at vdd/2 under the higher vcn and is clear of this.

Mechanism R18 of the design review (unequal loads on d1, d2 and c1, c2) was not isolated. x+ and xo take i1 and i2 through the same nodes and still differ by up to 7 dB at ff, which the output-stack headroom of item 4 explains.

## 15 Attempts at the second and third harmonic

The table below gives each attempt with its figures. Open-loop figures are the worst output of section_hd. THD, HD2 and HD3 in the last column are the osc bench's, worse of I and Q.

| Attempt | Change | section_hd worst HD2 / HD3 (dBc) | osc THD (HD2 / HD3), dBc |
|---|---|---|---|
| 0 | design of note 12 | ss -41.0 / -36.7, ff -35.3 / -48.7 | tt -43.5, ss -35.4, ff -35.9 |
| 1 | vref 0.09 V lower (XRr 43 to 34 kOhm) | tt -48.7 / -44.0, ss -46.9 / -36.9, ff -34.3 / -49.0 | tt -43.9 (-45.7 / -48.3), ss -37.5 (-39.0 / -42.6), ff -35.1 (-35.2 / -53.8) |
| 2 | as 1, XRd 9.4 to 10.6 kOhm, XRb 30 to 33 kOhm (pin and nin at 0.33 V) | tt -43.6 / -54.5, ss -46.6 / -43.6, ff -35.2 / -46.8 | tt -42.3 (-42.5 / -58.0), ss -42.1 (-43.1 / -49.1), ff -38.2 (-38.2 / -61.1) |
| 3 | as 2, XRb 31.5 kOhm (pin at 0.315 V) | ff -35.7 / -47.7 (by hand) | tt -43.5 (-43.8 / -55.5), ff -37.6 (-37.6 / -59.1) |

Attempt 1 holds every row that the design of note 12 meets (checks below). XMPc keeps 0.29 V at the ss z peak, qout DC at ss falls from +9.1 to +6.4 uA, and HD2 at ss falls from -36.5 dBc (design review R13) to -39.0 dBc in the whole macro. At ff the lower vref costs 0.8 dB. The supply current is 0.710 mA at tt.

Attempt 2 raised the ss tail half at unity gain from 8.3 to 10.8 uA (pair_modulation 0.65 to 0.59), which took HD3 at ss from -37 to -44 dBc open loop and -42.6 to -49.1 dBc closed loop. The higher pin level cleared most of the output-stack loss at x+. It also broke three rows that attempt 1 meets:

| Row | Attempt 1 | Attempt 2 | Command |
|---|---|---|---|
| agc_margin at tt (at least 60 degrees) | 68.3 | 54.1 (56.7 with XRd alone) | `agc --corner tt` |
| amp_match_mismatch at ff (at most 3 %, 20 samples) | 2.44 | 3.78 | `section_ac --corner ff` |
| amp_match at ff, nominal devices | 0.91 % | 1.84 % (2.15 % with XRd alone) | `section_ac --corner ff --samples 0` |
| startup_settling at ff (at most 40 us) | 38.4 | 43.5 | `osc --corner ff` |

The likely reasons, not isolated by a run, are that a more linear pair compresses the amplitude less, so the envelope comes closer to an integrator and the amplitude loop loses phase at its crossover (36 kHz), and that the larger ff tail (about 20 uA per side) leaves the x+ and x- copies with less headroom, which moves their gains apart. Both need changes outside kq_allpass (kq_ota's integrator zero, and the plan change C of the design review, section 2), so the committed design is attempt 1 with the note 12 degeneration and FVF level. Attempt 3 is the third attempt that missed at ff, so the circuit was not changed further.

Open-loop trials that were rejected before an osc run (section_hd by hand):

| Trial | Result |
|---|---|
| XRd 12 and 14 kOhm with vref unchanged | tail 18 and 27 uA at ss, but the tails and XMa leave saturation, HD2 -33 and -24 dBc at ss; 22 uA at tt, about 0.96 mA of supply |
| pin at 0.36 V, vref 0.34 V lower | z HD2 -30.7 dBc at ff (M1p left about 0.07 V of VDS) |
| x+ and x- copies without their cascodes | HD2 at x+ -32 dBc at ss and -32.5 dBc at ff, because the copy VDS follows the next input |
| vcl replica XRl at 18 and 15 kOhm (attempt 2 otherwise) | x+ and x- HD2 -35 to -33 dBc at ff, worse than 21 kOhm |
| FVF at 40 uA (XMPp, XMPn 16 um, M1 to M4 scaled) | z HD2 -38.4 dBc at ff, 0.8 dB better, 80 uA more supply |
| M2 and M3 at 12/3, 6/1.5 or 4/4 um | z HD2 -29 to -30 dBc at ff |

One trial points the other way and was not taken to the osc bench because the attempts were used up: with attempt 2 and XRl at 24 kOhm (copies near 0.12 V) x+ HD2 at ff read -42.6 dBc against -38.3 dBc at 21 kOhm, and x- -36.1 against -35.2 dBc.

z HD2 at ff against the pin level (attempt 2 otherwise, by hand) was -38.0, -40.7, -37.6 and -30.7 dBc at 0.30, 0.315, 0.33 and 0.36 V. The pin level is held between the FVF follower's VDS and the x+ and x- stacks below the next input, and neither side can be met at ff by sizing. The plan changes that would meet it were reviewed (design review, section 2, R20 to R27) and are not built.

The committed design (attempt 1) was checked as below.

It was run on every bench that the vref level touches, one corner a run (`loops --corner CORNER`, `agc --corner CORNER`, `section_ac --corner CORNER` with and without `--samples 0`). The agc margin at ss moved from 91.8 degrees (README table) to 72.5 degrees and its crossover up to 52 kHz (the cause was not looked into), and at ff from 96.7 to 86.7 degrees. Both hold the 60 degree row.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc THD (HD2 / HD3), dBc | -43.9 (-45.7 / -48.3) | -37.5 (-39.0 / -42.6) | -35.1 (-35.2 / -53.8) |
| osc dc_i_ua / dc_q_ua | -2.94 / +0.96 | -2.45 / +6.36 | -2.79 / -0.92 |
| osc settle_us | 21.6 | 36.9 | 38.4 |
| section_hd pair_modulation | 0.49 | 0.65 | 0.38 |
| section_ac angle / amplitude match, nominal | 90.53 deg / 0.19 % | not run | 90.55 deg / 0.91 % |
| section_ac 20 samples | not run | 90.23 to 91.02 deg, at most 2.39 % | 90.26 to 90.96 deg, at most 2.44 % |
| loops pm_deg | 65.9 | 63.3 | 70.3 |
| agc agc_pm_deg (crossover) | 68.3 (40.3 kHz) | 72.5 (51.9 kHz) | 86.7 (21.5 kHz) |
| rin_ohm (section_ac) | 244.5 | 164.7 to 176.1 (samples) | 363 (nominal), 340 to 386 (samples) |

## 16 FVF input impedance

The section_ac bench now prints the input impedance of both FVF inputs of both sections at 1 MHz (rin_p_ohm, rin_n_ohm, worst as rin_ohm), taken at code 63 from the voltages at a_in, a_pin and a_nin and the test current, with R's current from the bench's lone R. It reads 244 Ohm at p and 197 Ohm at n at tt on the schematic, 176 Ohm at ss and 340 to 386 Ohm at ff under mismatch, against the plan's 100 Ohm. A drive at pin or nin alone (kq_allpass by itself, 1 A of AC into one input) reads 237 and 239 Ohm at 1 MHz and 239 Ohm at 10 kHz at tt, so the impedance is resistive and the FVF loop gain is low, not a pole. The n side reads about 20 % lower under the section's own drive because the two inputs couple through the shared follower gate vb.

At tt the follower M1p (20/1 um at 29 uA) has gm 0.47 mS and gds 24 uS (gm/gds 20 at 0.18 V of VDS), and M2p (6/3 um) has gm 0.19 mS, so Rin is close to 1/(gm1 ro1 gm2), 268 Ohm. The attempts below were run with the single-section drive at pin at tt (schematic, outside signoff, on a copy of the cell).

| Attempt | Change | Rin at 1 MHz |
|---|---|---|
| 1 | M1 at 40/2, 60/3, 20/2 and 10/2 um, M2 and M3 at 3/3, 4/3, 6/1.5, 12/3 and 3/1.5 um | best 200 Ohm (M1 60/3, M2 4/3). A wider or shorter M2 lowers VGS2, so M1's VDS falls and its gds rises (12/3 um: 873 Ohm) |
| 2 | M1 at 40/2 um with XMb1 at 13.4/2 um, input rest about 0.28 V | 187 Ohm |
| 3 | regulated FVF: each follower gate driven by a common-source NMOS (2/2 um) whose gate is the input, its PMOS load mirrored from a replica with its gate at vbx (0.30 V) | 7.8 Ohm at 100 kHz, 38 Ohm at 1 MHz and 118 Ohm at 3 MHz, input at 0.296 V; an unreplicated 8/1 um stage rested the input at 0.22 V |

No size of the plain FVF reaches 100 Ohm at 30 uA, because gm2 times gm1 ro1 would have to reach about 0.01 S. The regulated FVF of attempt 3 changes the plan, and its review (design review, section 2, R20 to R22) found that its gain stage starves at ss with bcs passives and that its rest level follows the passives, so it is not built. The row fvf_input_resistance stands in signoff/pending. The same low loop gain is one source of the second harmonic at ff (entry 14).

## 17 Drawing the core

layout/kq_core.py draws kq_core from the kit's PCells, one section drawn once and placed as drawn for A and mirrored about the centre line for B. The R of both sections are four series segments each (XR1 to XR4), placed in one row in the order A B B A B A A B with a shorted dummy at each end. The fixed C and both trim banks share one array of 7.3 um unit capacitors, 16 active columns in the order ABBAABBA BAABBAAB, in a ring of shorted dummies. Weights 4 to 32 take whole orbits of four cells about the centre, weights 1 and 2 the cells nearest it. In each section the pair, the pair loads with their output copies, the NMOS diodes with their copies and the FVF mirrors M2 and M3 are split into single fingers, interleaved and mirrored about the group's centre. How signoff lists a drawn block that holds both sections was settled on a small first piece with `signoff extract` on a scratch configuration. kq_core is one [[cell]] whose schematic is the list of cells/kq_core.spice, cells/kq_allpass.spice and cells/kq_trim_bank.spice, with its layout key and parasitics "c". It is listed so in signoff/kq_core.toml and in signoff/kaza_quad.toml, where kq_allpass and kq_trim_bank stay listed for the benches that use them alone (section_hd and the replica loads of section_ac and core_ac). The decks no longer include cells/kq_core.spice, so every bench takes the extracted core that signoff supplies (its netlist is headed "kq_core, extracted by Magic"). Failures met on the way are listed below, each checked with `signoff extract` and `signoff run signoff/kq_core.toml --only drc,lvs`.

| Failure | Cause | Fix |
|---|---|---|
| R chain open at a_in and b_pin in the first extraction | each Metal2 track stopped half a wire short of the Metal3 spine, so the Via2 hung outside it | tracks run 0.2 um past the spine |
| NBL.a at every ntap1 (maximal deck) | the deck grows nBuLay 1 um inside every NWell wider than 3 um, and a tap near the well edge left a strip under 1 um beside the PCell's own | the row NWell reaches 1.4 um past every tie |
| M5.d at the dummy ring's vss ties | the Metal5 strap stopped 0.4 um short of its pad | the strap runs through the pad |
| extracted core trimmed at code 14 (tt) and 1 (ss) against 25 on the schematic | an open switch leaves its bottom-plate net floating, and that net's capacitance (130 to 640 fF, mostly neighbouring column tracks and buses at 0.6 um pitch) adds to C in series with the weight | switches on their own short row, column tracks at 1.8 um pitch and minimum width, buses at 1.2 um; the open weights add 0.63 pF at code 0 against 0.9 pF |
| trim still about eight codes low on the extracted core | the remaining layout capacitance at in | fixed C from 83 to 75 units (6.64 to 6.0 pF); the drawn core trims at code 25 (tt), 10 (ss) and 48 (ff) in core_ac, and the schematic alone about eight codes higher |
| sections 217 um wide | the 66 fingers of the pair loads and copies on one row | that group and the NMOS copies folded on two rows each; core area from 2.26e5 to 1.77e5 um2 |
| fixed C centroid 0.67 column pitch off centre | the spare cells were the ones farthest from the centre | spares chosen in pairs about the middle row, centroid within 0.007 pitch |
| every operating point of the extracted core fell back to gmin stepping or a transient, and a section_ac run at tt took about 4 minutes | each shorted spare unit was a net of capacitors alone, which leaves the matrix singular | spares strapped to the dummy ring through their neighbours; the same run takes 1.6 minutes |

The series segments cost three more pairs of rppd heads (about 35 Ohm each), taken back in length (15.2 um each, 16.0 kOhm in all by the kit's model). The section_ac and loops benches copy the segmented R and the unit C for their lone passives.

## 18 Start-up overshoot, settling and power-up with en high

The amplitude loop used to preset vctl and c from nine beta-multiplier units for a fixed 3 us after enable and then left the overshoot to a 0.13 uA bang-bang pull-down on c. The envelope rose to 2.1 times its settled value at tt (105 uA), 1.5 times at ss and 1.6 times at ff, and came within 1 % 21 to 46 us after enable. The timer was reset only while en was low, and its MOS capacitor pulled tm up with vdd, so a supply ramp under a held en left the preset unused.

The detector reads a fast-growing envelope about 1.5 us late (vpk at 0.73 vset while the envelope was 1.4 times its final value at tt), and at release vctl stood 45 to 80 mV above its operating point, so any release on vpk near 0.8 vset came too late. The preset now works as follows.

- A latch holds the window open from enable until vpk passes ht (2.7 uA into 32 kOhm, about 0.2 vset), and opens it again only if vpk falls below ht1 (about 0.15 vset, above the 45 mV that vpk shows without oscillation at ff). While en is low the latch is forced open. vpk is zero at every enable, so the window opens at each enable, and no timer is left. At power-up with en held high it opens only if vpk lies below ht1 once bias is up, which the paragraph on the powerup bench below bounds.
- Inside the window vctl is held at p (nine units, as before) and c at pc (six and a half units into a 6.9 kOhm replica), so vctl falls from p to c within about 1 us of the release. pc lies near the operating vctl at tt and below it at ss and ff.
- The overshoot pull is proportional and acts on out rather than on c: a 2:1 pair with a dead zone above vset + 5 %, at most 70 nA, so 10 nA lowers vctl by 8 mV at once while c moves 1.3 mV/us. Its mirror sources sit at ht, so the off device sees a negative VGS and does not leak at ff and 85 C (a source at vss left the ff amplitude 7.5 % low).
- The c switch has its body on c. With the body at vdd it passed only about 2 uA at -40 C (0.55 V of VSG and 0.6 V of body bias), and c was well short of pc when the window closed.
- c and out are emptied while disabled (NMOS with their sources at ht, so they sit at a negative VGS once enabled), so every enable starts as the first one does. c kept through a disable (it lost about 50 mV in 5 us through the upper clamp XMCh, whose reference hi falls to 0 V with bias off) was pulled down to pc by the short window at ff, and the second enable then settled only after 52 us with the ripple row missed (1.17 %).

The attempts that led there were run on the osc deck outside signoff, cut to one 55 us enable, and then with `signoff sim signoff/kaza_quad.toml osc --corner CORNER` (schematic core). They are summarised below.

| Attempt | Change | Result |
|---|---|---|
| A | timer replaced by a memoryless comparator (release near 0.83 vset), proportional pull on out | relaxation cycle at tt and ss (envelope 26 to 85 uA, period about 6 us) |
| B | window latched, pull at most 70 nA, c preset to eight units | overshoot 75 % (tt), 47 % (ss), 36 % (ff), settling 35, 40, 35 us; the release at 0.83 vset came too late, and the ff amplitude settled 7.5 % low from a leaking pull device |
| C to E | release lower, pull sources at ht, c preset to seven units | tt 33 to 64 %; at ss c reached only 0.49 V before the release, because the c switch passed about 2 uA at -40 C |
| F, F2 | body of the c switch on c, c preset to 6.5 units | tt 37 %, ss 25 %, then with release at ht and re-arm at ht1 tt 15.7 %, ff 0.9 % |
| G, J, K | capacitive early pull, or a push-up into c below vset | each raised the tt overshoot (29 to 41 %) and was dropped |
| L to N | preset mixed from a copy of bias | neither mix tracked the operating point better; the tt overshoot rises by about 1.3 % per mV of pc above the operating point |
| final | latch re-armed below ht1, c and out emptied while disabled | rows met at every corner (table below) |

The final design reads as below (`signoff sim signoff/kaza_quad.toml osc --corner CORNER`, worse of the two enables). On the schematic core the ff settling met the 40 us row by 0.03 us, because pc lies 40 mV under the operating vctl at ff and the envelope approaches from below. With the extracted core the envelope approaches from below at tt too.

| Corner | Core | overshoot_pct | settle_us | startup_us | env_ripple_pct | amp_i_ua |
|---|---|---|---|---|---|---|
| tt | schematic | 22.6 | 27.3 | 4.22 | 0.037 | 50.78 |
| ss | schematic | 14.1 | 35.7 | 4.16 | 0.047 | 51.51 |
| ff | schematic | 2.1 | 39.97 | 16.97 | 0.272 | 48.12 |
| tt | extracted | 0.0 | 22.1 | 8.19 | 0.009 | 50.63 |
| ss | extracted | 0.03 | 34.8 | 14.07 | 0.165 | 51.43 |
| ff | extracted | 1.4 | 32.2 | 15.80 | 0.063 | 47.52 |

Before the change the same bench read 113 % and 22.9 us at tt and 61 % and 46.0 us at ff. The amplitude-loop margin on the schematic core stayed within 3 degrees of its earlier values (agc: 68.2 degrees at 38.8 kHz at tt, 91.6 at ss, 93.6 at ff), because every added path is off in steady state.

benches/powerup.sp ramps vdd from 0 to the corner's supply in 10 us. en and the code come from sg13g2_buf_1 cells on a logic supply held at the corner's supply from the start, as a switched analog supply under a held register gives, so en is high before the macro has any supply. The reference current and the load return follow the ramping supply. kaza_quad/powerup.py runs the deck at the corner's trim code, applies the sustained-oscillation check and prints powerup_startup_us, the time from the end of the ramp to 90 % of the amplitude of the last 10 us. A first version of the latch re-armed below 0.05 vset and failed at ff, where vpk rests at 45 mV without oscillation (the detector's standing currents), so the window never opened. On the schematic core it reads 5.25 us (tt), 11.79 us (ss) and 14.10 us (ff), and 13.70 us at ff on the extracted core. The bench holds a 10 us ramp only. With en held high the detector's standing currents can carry vpk past ht while vdd ramps, before the loop runs. On the design of entry 38 (extracted core, powerup deck with the ramp and record lengthened, run once outside CI at ff with vpk, ht, ht1, the latch output wo and vctl saved) vpk fell below ht1 again by the end of a 10 us ramp and the window opened, while through a 50 us ramp it stayed above ht1, the window stayed closed and vctl rose on the integrator alone. Ramps of 50 us at tt, ss and ff and of 100 us at ff reached 90 % of the amplitude 5.6, 8.1, 6.8 and 5.4 us after the ramp on that design. No slower ramp was run, so the datasheet, section 3, asks a slower supply to raise en only once vdd is within range, as kq_ctrl does from reset.

At the ff, 85 C, 1.14 V crossing with bcs passives the osc bench still gives no figure. The operating tail there exceeds nine preset units, so pc lies far under the operating vctl, the envelope sags to 5 uA after each enable, grows again from 30 us, overshoots by 23 % and comes within 1 % only 78 us after the second enable (schematic core, osc command pointed at a header with the crossing's sections). With wcs passives that crossing reads code 4, 50.4 uA, THD -30.6 dBc, overshoot 3.0 % and settling 17.7 us.

## 19 Five-transistor OTA trial

kq_ota's core (degenerated split-tail PMOS pair, 1:40 cascoded output copies and a flip mirror) was replaced once by a five-transistor OTA: PMOS pair at 4/2 um on a 40 nA tail (0.5/64 um from bias), NMOS mirror load at 2/8 um, output straight into the integrator. Its gm came to about 0.58 uS, so the integrator was scaled by 0.12/0.58 to keep the zero and the crossover (Rz 165 kOhm, Ci 36 pF, Cr 2.4 pF). It was run at tt only, with the agc deck outside signoff at code 26 on the schematic core.

| Core | Crossover | Margin | Integrating C |
|---|---|---|---|
| five-transistor, 40 nA tail | 55.3 kHz | 62.4 degrees | 36 pF and 2.4 pF |
| degenerated pair, 1:40 copies | 38.8 kHz | 68.2 degrees | 7.5 pF and 0.5 pF |

The five-transistor core holds the 60 degree row at tt by 2.4 degrees. Its gm is the tail current over 2 n kT/q, so it follows temperature and the bias current, while the degenerated core's gm is set by a 250 kOhm rppd, and at ss its crossover would rise further towards the detector poles. It also needs about five times the capacitor area and a 40 nA tail. The degenerated core is kept, and the README's block table states the deviation. The other corners of the five-transistor core were not run.

## 20 Amplitude match under mismatch on the extracted core

The first whole sign-off run on the extracted core read an I-to-Q amplitude match under mismatch of up to 2.42 % at tt, 3.38 % at ss and 2.64 % at ff (section_ac, 20 fixed-seed samples each), against the specification's 3 % and the schematic core's 1.68, 2.40 and 2.04 % (entry 12). One value of 60 lies outside, and sample 4 is the worst or near it at every corner (2.42, 3.38 and 2.50 %), so one draw of the device mismatch decides the row. The drawn core splits the pair loads, their output copies and the NMOS diodes into single fingers, each an instance of its own with its own draw. The total area per device is unchanged, so the sigma of each copy ratio is the same, but the draws are new, and the schematic figures had about 20 % of margin only. Entry 12 put the cause in the VT mismatch of those copies, and its attempts showed that four times their area costs about 9 % of f0 and 2.4 dB of THD at tt. The row stands in signoff/pending. Larger copies with the fixed C lowered to keep the trim centred, or a lower gm/ID in the copies, are the next attempts.

The same run found the powerup bench at tt without a figure. After the ramp the envelope starts late, overshoots by about 22 % near 45 us and still moved by 5 % between 50 and 100 us, so the steady check failed although the start-up itself took about 25 us. The record now runs 140 us past the ramp.

## 21 Model fit

model/kq_osc.va is fitted to benches/model_ac.sp, which simulates kq_core with the loop broken at a_in, bisects vctl for unity loop gain at the zero-phase frequency of code 25 and then sweeps 300 kHz to 3 MHz at 32 codes. Each sweep gives section A's transfer, section B's transfer and the input impedances. kaza_quad/model.py fits each section as R, C(code) from the input to the FVF inputs (rf in series with lf), a first-order n mirror pole, the pair pole, the current gain, the output conductance at the next input and a grounded capacitance per open bank unit, with a small Levenberg-Marquardt solver in numpy.

The first cuts took the bank as linear in the code and missed. All figures below are on the tt data of `signoff sim signoff/kaza_quad.toml model_fit --corner tt` (extracted core).

| Attempt | Bank model | Broken-loop zero-phase error |
|---|---|---|
| 1 | C0 + Clsb code, 8 codes | -1.17 to +0.42 % |
| 2 | as 1, loop phase weighted near 1 MHz | -0.88 to +0.59 % |
| 3 | C free at each code | within 0.1 % |
| 4 | six bit weights, 13 codes | -0.86 to +0.82 % |
| 5 | bit weights and one term for each pair of bits with exactly one on, 64 codes | 0.04 % peak |

The pair terms are the coupling between the bottom-plate nets of two weights, which joins C while one of the two is open. Adjacent weights couple most (bits 4 and 5 about 60 fF, 3 and 4 35 fF, 2 and 3 31 fF). The model keeps the structure fit with C linear in the code, then fits C alone at each code, then C(code) on the 22 bit and pair terms. Separate FVF impedances at p and n gave a negative inductance in section B and a free grounded input capacitance went negative, so both were dropped. The phase of each transfer is weighted three times, which brought the worst zero-phase error of the ff fit at 85 C and 1.32 V from 0.255 to 0.112 %.

The first model bench run at tt read 0.52 % between the model (1.00000 MHz at code 24) and the transistors (1.00524 MHz), the same gap that the old AC trim search showed at every corner. The block simulation had loaded the spare outputs a_xn and b_xp with 20 kOhm, as section_ac.sp still does. With the real kq_peak and its replica on those outputs, as kq_top connects them, the zero-phase frequency rose by 0.59 %. A 10 uA drive at 1 MHz moved the loop phase by only 0.2 degrees, so the large signal was not the cause. benches/model_ac.sp now loads the spare outputs with the detectors, and section_ac.sp and core_ac.sp keep the 20 kOhm stand-ins, which can put their searched code one step from the closed macro's.

The model's amplitude loop is set by hand, not fitted: an integrator on the error between the envelope sqrt(a_x^2 + b_x^2) and the set point, and one gain V(vctl)/vctl_one on both sections, where vctl_one is the fitted unity-gain vctl. A preset of 1.035 vctl_one with gm_ota 2.5 uA/V, c_int 2 pF and r_zero 2 MOhm settles within 1 uA of 50 uA about 12 us after enable with a 30 % overshoot. The preset is a gain, because vctl_one moves from 0.507 V at -40 C to 0.626 V at 85 C. With en held high from t = 0 the integrator had no operating point and the run stopped with 'timestep too small', so vint has soft clamps that carry no current in normal operation. The model then starts only from the enable edge. The model's frequency does not depend on these values, and its I-to-Q angle (89.1 degrees at tt) is not fitted against the macro's.

The model's count ran out of cycles at ss for codes above 55 (below 0.68 MHz) and now takes 30 cycles, 0.07 % resolution against the 48 MHz reference.

The first whole CI run with the model took 55 minutes on 8 cores, against the 30 minutes that the specification aims at. The model bench ran four whole fits at ss and ff (27 C, the corner, -40 and 85 C), each about 2 minutes of block simulation, and the planted fault on the code bus runs that bench again at every corner after the rest. The fits at the corner and for the drift serve the trimmed code alone, so they now sweep that code and its neighbours and keep the bank's shape (bit and pair terms) from the whole fit at 27 C, scaled to the capacitance fitted near the code. The structure of each section (gain, poles, FVF input, output conductance) is fitted again at each condition. A fit near one code takes about 35 s. In the first CI run with these fits the model at ff (85 C, 1.32 V, code 50) stopped with 'timestep too small', because over three neighbouring codes the open units' capacitance to ground cannot be told from C and was fitted at -25 fF per unit. It is now held at the value of the whole fit, and the same block simulations then gave 0.97760 MHz against 0.97462 MHz for the transistors (0.305 %, as with four whole fits). At tt the agreement read 0.035 % before and after, and at ss 0.141 % before and 0.211 % after (`signoff sim signoff/kaza_quad.toml model --corner ss`), with the drift unchanged at 1.61 %. The model bench at tt now takes 6.3 minutes, of which the whole fit takes 2.2 and the transistor transient 1.8.

Every AC analysis of ngspice solves the operating point again, and section_ac and model_ac ran a second analysis at the zero-phase frequency alone after each sweep to read the loop there. Both now interpolate the loop gain, angle and amplitude ratio at that frequency on the sweep itself (meas find ... when), and the vctl searches sweep only 0.8 to 1.25 times the last zero-phase frequency at the same density. section_ac at tt without mismatch gave the same code, vctl, frequency, loop gain and angle to five digits and an amplitude ratio within 0.0001 %, in 89 s against 144 s.

## 22 Trim on the model

The trim, osc, agc and powerup benches take their code from a binary search on the model, fitted at 27 C and 1.2 V on the corner's process. The trim then runs the transistors at that code and its neighbours and steps on while the error keeps its sign. The reset code is now 25, the typical trim code on the extracted core (28 before), so the untrimmed figure at tt is the trimmed one.

| Corner | Model code | Best transistor code | Trimmed error | Untrimmed error (code 25) | Transients | Run time |
|---|---|---|---|---|---|---|
| tt | 25 | 25 | -0.312 % | -0.312 % | 3 | 5.3 min |
| ss | 8 | 8 | -0.518 % | -14.97 % | 4 | 5.9 min |
| ff | 50 | 50 | -0.415 % | +18.52 % | 4 | 5.5 min |

These come from `signoff sim signoff/kaza_quad.toml trim --corner X`, one corner at a time, on the extracted core. The model against the transistors at the trimmed code and the corner's own temperature and supply (`signoff sim signoff/kaza_quad.toml model --corner X`, four whole fits) read 0.035 % (tt), 0.141 % (ss) and 0.306 % (ff), and the model's drift over -40 to 85 C at the trimmed code 1.48, 1.61 and 1.41 %. With the fits near the trimmed code (entry 21) the final CI run read 0.035, 0.211 and 0.305 %, and 1.40, 1.61 and 1.37 %.

## 23 kq_ctrl and its place in the whole-macro bench

rtl/kq_ctrl.sv holds en and code[5:0] in a register written by wr, resets to en 0 and code 25 (rst_n asserted asynchronously, released through a two-flop synchroniser) and raises ready on the 4096th reference clock edge after the write that enables, 85.3 us at 48 MHz. The count covers the worst settling to 1 % seen, 78 us at the ff, 85 C, 1.14 V crossing (entry 18). A write that changes the code while enabled restarts the count, because the amplitude resettles. rtl/kq_ctrl_tb.sv checks 26 cases against a behavioural macro whose settled flag rises 78 us after each enable or code change, and every clock edge checks that ready is never high before settled. Eight mutations of a copy of kq_ctrl (count one short or long, no restart on a new code, no drop at disable, restart on every write, reset code 28, a one-flop synchroniser, ready not reset) were each caught by the testbench or the reset test. Icarus 13's $isunknown() returned true on known vectors in this testbench, so the X checks use the reduction XOR compared with 1'bx.

In benches/osc.sp kq_ctrl runs under Icarus through d_cosim. Its write bus comes from PWL sources through 200 Ohm and 20 fF into adc_bridges, and en, code and ready leave through dac_bridges and 200 Ohm into the kit's sg13g2_buf_1 cells. Three failures were met on the way.
- With separate bridge thresholds at 0.3 and 0.7 vdd, an input between them read as x, and Verilog took 0 to x and x to 1 as two rising edges, so the count ran at twice the clock. One threshold at vdd/2 fixed it.
- A 48 MHz pulse source with 1 ns edges through 200 Ohm into an adc_bridge made ngspice cut its step at every clock edge. A hand run reached 4.4 us of the 181 us record in 90 s, and the signoff run ran out of its 25 minutes. The clock is now an XSPICE d_osc in the event domain, which reaches only kq_ctrl. This stands in signoff/pending as a skipped item.
- Icarus printed 'time reversal' where an output changed inside an analog step longer than the d_cosim delay, and the deck runner voids such a run. The d_cosim delay is now 10 ns, the transient's largest step, so en, code and ready leave 10 ns after the clock edge.
- At ss the whole-macro operating point has always failed gmin and source stepping and fallen back to a transient operating point (the run logs before kq_ctrl show the same). With the 48 MHz clock running from t = 0 that fallback stopped with 'timestep too small', and the osc bench gave no figure at ss (`signoff sim signoff/kaza_quad.toml osc --corner ss`). A clock held at 1 kHz through the operating point let it finish, and a clock gated off by a logic AND did not, so the oscillator's own events were the cause. The d_osc now runs at 1 kHz until 0.1 us and at 48 MHz after, before the reset is released at 0.3 us. Its phase follows absolute time, so its rising edges still fall on whole microseconds, where the writes are centred.

At tt (`signoff sim signoff/kaza_quad.toml osc --corner tt`) ready rose 85.333 us after the second enable and 62.89 us after the envelope settled to 1 %, and the bench took 303 s against 241 s before.

## 24 kq_ctrl through the stock flow

flow/run_flow.sh runs ORFS's stock flow on kq_ctrl into build/flow with the slow and fast Liberty corners, a 5 % derate in the SDC, a 0.1 ns hold margin, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, track pitches of 0.48 and 0.42 um on Metal1 to Metal5 and a FastRoute layer adjustment of 0.3, at 20.833 ns. The stock report gives only the setup figure, so flow/final_slack.tcl writes the worst setup and hold slack of each corner. Synthesis gives 22 flops. `signoff sim signoff/kaza_quad.toml flow` reads 15.317 ns of setup slack (slow, the 4 ns port budgets bind), 0.100 ns of hold slack (fast, the repair target) and no routing, antenna, slew, fanout, capacitance or DRC violation, in about 67 s. The kit's KLayout deck also flags 15 density and coverage rules over the 115 um block. They are judged on the whole chip after fill, so the bench prints them as density_rules and leaves them out of violations.

## 25 Second circuit fault

tests/faults/code_bus_reversed.patch hands the code bus to the core in reverse bit order in kq_top. The model's block simulations run kq_core alone and do not see it, while the whole macro's transistors run at the reversed code. One run of the model bench at tt on a copy with the patch applied (`signoff sim signoff/kaza_quad.toml model --corner tt`) searched code 25 on the model (0.99723 MHz), and the transistors, running at code 38, gave 0.90396 MHz, so model.freq_agreement_pct read 10.32 % against 2 %. temp_drift_pct (1.48 %) and the fit did not move. A code whose bits read the same in both orders (0, 12, 18, 30, 33, 45, 51 or 63) would hide the slip, and none of the three corners trims to one.

## 26 Quadrature benches loaded as the closed loop

section_ac loaded the spare outputs with 20 kOhm, drove a_in from the test source alone while b_in saw section A's x+ stack, and gave its replica section none of the drawn core's wiring. core_ac took bias from a bench PMOS diode and vref from a source through 300 Ohm (design review R31). Now section_ac loads a_xn and b_xp with kq_peak and its replica as kq_top does, a_in with the x- output stack of a second kq_allpass replica (Vdrive reads its current), and the replica at b_out with 308 fF, the sum of every capacitor on a_in in the extracted core. The loop gain is the current into the replica over the current that enters section A, i(vret)/(1 + i(vdrive)), because a ratio to the test current alone would count section B's stack twice. core_ac takes bias and vref from kq_bias, read in with an .include, because a listed cell without a layout fails every row of an analog configuration whose bench holds it. kq_top's wire loads gained 70 fF on loop_a and loop_b (350 um across the core at 0.2 fF/um), 30 fF on isense_rep as on isense, 40 fF on vref and itarget and 60 fF on bias (R32).

The figures below come from `signoff sim signoff/kaza_quad.toml section_ac --corner tt --samples 0` and `signoff sim signoff/kq_core.toml core_ac --corner tt --samples 0` on the extracted core, one change at a time.

| Step | Code | Zero-phase frequency at code 0 against the search | I-to-Q angle | Amplitude match |
|---|---|---|---|---|
| section_ac before | 24 | -23.54 % | 90.584 deg | 0.050 % |
| detectors on the spare outputs | 25 | -23.03 % | 90.443 deg | 0.177 % |
| x- stack at a_in, loop gain over the current into A | 25 | -22.98 % | 90.473 deg | 0.082 % |
| 308 fF on the replica (kept) | 25 | -22.97 % | 90.482 deg | 0.081 % |
| x- stack, loop gain over the test current (not kept) | 25 | -22.79 % | 90.616 deg | 0.417 % |
| core_ac before | 25 | | 90.644 deg | 0.180 % |
| core_ac with kq_bias | 24 | | 90.584 deg | 0.050 % |

The detectors move the zero-phase frequency by 0.51 %, close to the 0.59 % measured before with a detector copy. The code search lands near 1 MHz each time, so the shift shows in the pull at code 0. With 20 samples at tt the loaded bench reads 90.22 to 90.80 deg and at most 2.47 % (sample 4). The CI run of the README's results table, on the final core, read at most 1.53, 2.31 and 1.85 % amplitude match at tt, ss and ff, so amp_match_mismatch is met again and left signoff/pending. section_ac does not yet carry the 70 fF of the loop nets, and neither core_ac nor model_ac has a stack at a_in or wiring on its replica.

## 27 FVF loop margin with the drawn core's wiring

The loops bench copies the FVF devices and never saw the drawn core's routing (design review R32). With each net's extracted capacitance added to the nodes it breaks (45 fF at ap, 56 fF at an, 61 fF at pin, 394 fF at nin), the worst margin fell from 65.9 to 44.3 deg at tt, 38.4 deg at ss and 54.3 deg at ff (`signoff sim signoff/kaza_quad.toml loops`), against the 45 deg of the loop_stability row. The n loop crosses near 60 MHz, where in follows nin through the 6 pF, so the load on nin brings the loop's second pole down near its crossover. With ap and an alone loaded the margin rose to 68.9 deg. A capacitor from each of ap and an to vss makes that node dominant.

| Added at ap and an | tt | ss | ff |
|---|---|---|---|
| none | 44.3 | 38.4 | 54.3 |
| 150 fF (ideal, in the bench only) | 55.1 | 49.8 | 63.1 |
| 300 fF (ideal, in the bench only) | 62.9 | 58.1 | 69.3 |
| XCap and XCan, 14.1 um cap_cmim in kq_allpass | 62.95 | 59.55 | 68.25 |

The capacitors are drawn in the section's resistor row. In a sign-off run with them (`signoff run signoff/kaza_quad.toml --only spec`) every row held except the trim at tt (entry 29), and the FVF input resistance moved from 168 to 347 Ohm to 163 to 334 Ohm. The trim landed at codes 23, 6 and 47 at tt, ss and ff against 25, 8 and 50 before, so two of the 75 fixed C units were taken out. With both changes the core is 175780 um2, against 177020 um2 before (`signoff run signoff/kq_core.toml`).

## 28 Half the loop current and regulated FVF inputs, not kept

Two changes to the allpass sections were reviewed (design review, section 3) and built on the schematic core, outside signoff, in scratch copies of the project: C, half the loop current (5 uA peak) with xo at ten times the pair difference from ten unit copies of the pair load and of the NMOS diode, and the detector's copy at 2:5 so that vpk, vset and kq_ota's thresholds keep their levels; and A, a common-source gain stage on each follower gate, 2/2 um on 2.5 uA from the bias line with 0.5 pF from its output to vss, so that the input rests at the stage's VGS. Neither is in the design, because neither kept the start-up and amplitude-loop rows met.

Open loop, C did what the plan expected. section_hd at the section's own code and unity-gain vctl (5 uA drive) read as below, against the design of entry 15 (10 uA drive, tt: z -50.5/-65.0, x+ -49.8/-44.0, xo -50.2/-44.2 dBc, pair modulation 0.49).

| Design | Corner | HD2 / HD3 at z | at x+ | at x- | at xo | pair modulation |
|---|---|---|---|---|---|---|
| C | tt | -57.1 / -78.2 | -51.6 / -55.9 | -54.1 / -56.5 | -52.8 / -56.3 | 0.25 |
| C | ss | -57.0 / -77.1 | -51.8 / -49.8 | -51.7 / -50.3 | -49.0 / -50.0 | 0.35 |
| C | ff | -43.3 / -60.8 | -40.4 / -70.5 | -47.0 / -71.4 | -46.4 / -63.3 | 0.20 |
| C and A | tt | -51.2 / -76.2 | -52.1 / -55.2 | -63.3 / -55.8 | -52.3 / -55.6 | 0.26 |
| C and A | ss | -56.3 / -73.7 | -54.2 / -50.2 | -54.1 / -50.7 | -50.4 / -50.4 | 0.34 |
| C and A | ff | -43.2 / -64.9 | -40.0 / -62.4 | -48.0 / -64.3 | -45.4 / -61.1 | 0.23 |
| A alone | ff | -37.1 / -54.3 | -32.8 / -48.9 | -39.1 / -51.5 | | |

A read 20, 15 and 28 Ohm at 1 MHz at tt, ss and ff without XCg, and 45, 34 and 60 Ohm with it. Without it, a step into the n input rang, as design review R34 found. Its input rests at 0.34, 0.40 and 0.28 V, and the loops bench, broken at the M2 and M3 gates with the drawn core's wiring, read 61.0, 59.5 and 64.8 deg.

The second harmonic at ff comes from section A's x+ output into section B, the path of design review R33. x+ reads 7 to 8 dB worse than x- in both designs. With x+ held at a fixed 0.28 V instead of the replica input, its HD2 fell from -40.0 to -44.1 dBc, so about half comes from the stack's headroom under the next input's swing and half from the x+ path itself (d2 and c1 carry the xo units). A 1.4/2 um gain stage, which raises the input's rest by about 30 mV, made z worse (-38.8 dBc), and dummy gate loads on d1 and c2 made x+ worse (-38.6 dBc).

Closed loop, the THD improved at every corner but the amplitude loop no longer held its rows. The attempts are below, each run with `osc` and `agc` on the schematic core at a fixed code.

| Attempt | Change | THD tt / ss / ff (dBc) | Overshoot, settling at tt | agc margin at tt |
|---|---|---|---|---|
| 1 | C | -48.9 / -44.8 / -40.7 | 58.8 %, 52.6 us (ss: ripple 13.5 %) | not run |
| 2 | C and A | -49.6 / not run / -40.1 | 79.3 %, 64.5 us (ff: 140 %) | 39.9 deg at 49 kHz |
| 3 | C and A, 100 kOhm and 20 pF on the bias line, an offset source in kq_peak, detector and ripple capacitors at a quarter, integrating capacitor doubled | -52.5 / no sustained figure / -42.3 | 18.1 %, 39.7 us (ff: 44 %, 65.9 us, ripple 4.0 %) | 34.9 deg at 73 kHz (ff 18.2 deg) |
| A alone | A at 10 uA | -44.8 / not run at its code / -33.7 | 44.9 % (ff 56.8 %) | 66.6 deg at 43 kHz |

Three causes were found by reading vctl, vpk, vset, c and the window latch in the runs.
- The enable edge starts an oscillation of about 8 uA of loop current while the input nodes charge and the tails turn on. At 10 uA this was 80 % of the set point. At 5 uA it is 160 %, so xo reads 82 uA before the loop acts, and the overshoot row fails on the kick alone. Holding vctl empty for 1.5 us after enable moved the kick to the moment the tails turned on (101 uA). Slowing the whole bias line (100 to 200 kOhm with 10 to 20 pF) removed it.
- A's x- output carries 0.65 to 0.95 uA of DC at the detector's input level. Through the 2:5 copy the detector rests at vpk 0.15 V without oscillation, a third of vset and above ht (0.087 V), so the preset window closes at once with c short of pc, and c then winds up for 15 us before the amplitude grows. A 0.33 uA source at the detector's n node, a series pair as the other standing sources, let the window open normally at tt in attempt 3. A single device of the same size sourced 0.65 uA and raised the floor to 0.23 V.
- At half the swing the pair compresses the envelope about four times less. The amplitude plant is then close to an integrator, and the tone table of attempt 2 fits a plant pole near 3.8 kHz. The margin fell from 64 deg (extracted core, sign-off run) to 40 deg (schematic, attempt 2). A lower integrator zero and faster detector poles bought margin but slowed the settling tail past 40 us.

The detector's floor and the window's release are the same mechanism as design review R29 and are the first thing to fix before C is tried again. The amplitude loop then needs a controller whose margin does not rest on the pair's compression. Trials of attempt 3 that softened the bias line also moved the agc bench's low-frequency phase to -177 deg while the osc envelope settled without ringing, so the bench's reading of that loop was not trusted either way.

## 29 Trim transient stopped at the enable edge

In a sign-off run of the final design the trim bench at tt gave no figure: its run at code 24 stopped with 'timestep too small' at iref_s 1.2 us after enable. The same deck ran through with 5 pF on the reference pin instead of 1 pF, and with a 5 ns largest step, and stopped again as it was. The trim deck now has 5 pF on the reference pin.

## 30 Crossings on the extracted core

The two crossings in signoff/pending were run again on the design with XCap and XCan and the loaded benches, before two fixed C units were taken out (entry 27), now on the extracted core. At ff, 85 C and 1.14 V with bcs passives (`signoff sim signoff/kaza_quad.toml osc --corner ff --at vdd=1.14`) the bench still gives no figure: after each enable the envelope sags to 6.7 uA, grows again, peaks at 53.6 uA against 45.1 uA settled and comes within 1 % only 69 us after the second enable, read from the run's waveform file in 1 us windows. With wcs passives (the osc command pointed at the same header with res_wcs and cap_wcs, outside signoff) it reads code 4, 50.4 uA, THD -34.0 dBc, overshoot 0.8 %, settling 29.2 us and 0.78 mA, against -30.6 dBc on the schematic core before. Both causes are those of entries 13 and 18, and both crossings stay in signoff/pending.

## 31 Second circuit fault out of the model bench's range

In the CI run of the README's results table the planted fault code_bus_reversed (entry 25) was not caught. The model's code at tt is 25, which the reversed bus turns into 38, and the transistors there run below 0.86 MHz, so the model bench's transient holds only 8 whole cycles in its last 10.5 us and prints no figure. signoff counts a row without a figure as an error, not as the failure that the fault expects, although the same run failed model_agreement at ss (1.070 MHz for the model's code 8) and ff (1.221 MHz for code 50). Before the FVF compensation and the two fixed units taken out (entry 27), code 38 ran at 0.904 MHz and the bench gave 10.3 %. The fault stays in the configuration and in signoff/pending as not caught. A second slip of the same kind, code bits 3 and 2 crossed where the bus enters the core (tests/faults/code_bits_crossed.patch), runs the transistors at code 21 for 25 at tt and 4 for 8 at ss, inside the bench's range, and leaves ff at code 50, where both bits are 0.

## 32 Model fit on scipy's least_squares

The model fit ran on a Levenberg-Marquardt solver written in the project, and the code search on the model sat in kaza_quad/trim.py, which kaza_quad/model.py reached through an import inside a function. The fit now calls scipy.optimize.least_squares (method "lm", the MINPACK solver, forward-difference Jacobian) with a budget in residual calls, and the bisection sits in kaza_quad/search.py below the model. The model bench at tt gave the same three figures before and after, well inside the fit's own residual.

| Figure | Before (hand-written solver) | After (least_squares) |
|---|---|---|
| freq_agreement_pct | 0.243902 | 0.243902 |
| temp_drift_pct | 1.70092 | 1.70092 |
| fit_residual_pct | 0.331435 | 0.331434 |

Both columns are `signoff sim signoff/kaza_quad.toml model --corner tt` on the extracted core, the first from the sign-off run of the commit before the change and the second from a copy with only the fit changed. The fits of the three corners' block simulations at 27 C and 1.2 V (from that sign-off run's trim bench) were also fitted again offline by both solvers. The rms residual agreed to seven digits at tt, ss and ff, no parameter moved by more than 4e-5 of its value, and each fit took about two thirds of the CPU time.

## 33 One code search

The bisection of the code on the broken loop's zero-phase frequency and of vctl for unity loop gain was written four times in ngspice control language, in section_ac, core_ac, section_hd and model_ac. It now lives in benches/loop_search.ctl, which each deck sources after every analysis. Each deck keeps what it measures and the sweep it reads it from.

Two ways were timed on core_ac at tt, each pair started together on the same load. The control file took 56 and 63 s of wall and CPU time. A Python driver over single-point decks, one ngspice run for each step, took 111 and 101 s, because each of its 30 runs loads the netlist and the kit's models again (1.5 to 2 s each). The control file was kept.

At tt every figure of the four benches came out as before to its printed precision: code, vctl, f0, loop gain, I-to-Q angle, amplitude match, pulls and FVF input impedance of section_ac (two mismatch samples and the nominal deck), every harmonic of section_hd, and core_ac's angle. model_ac's fit, its 32 sweep files and model_params.json were byte-identical. Only its printed f_zero_hz and loop_gain, which no row or fit reads, are now taken at the vctl that the sweeps use (1.00366 MHz and 1.0007, against 1.00374 MHz and 1.00159 read one step earlier).

Two changes then cut the analyses without changing a figure. Each analysis solves the operating point again, which takes about 1.7 s of a 2 s analysis with the default solver, and KLU (`.option klu`) solved it in about 1.05 s with the same figures on section_ac, core_ac and section_hd at tt (the model fit's parameters moved in their sixth digit, its residual not at all). KLU brought nothing to the whole-macro transients (80 s against 84 s for a trim transient), so the transient benches keep the default. The second pass of section_ac and core_ac now starts its code search at the first pass's code and steps to the crossing before it bisects what is left, and it skips the second vctl search when the code has not moved, because that search would repeat the first. The analyses per run fell from 49 to 26 in core_ac at ss and ff and from 36 to 32 or 23 in section_ac, with values.csv byte-identical at tt, ss and ff (section_ac with four samples at tt and two at ss and ff). The plain Newton start of each operating point never converged on this netlist before gmin stepping took over, so it is skipped (`.option noopiter`). That took a further quarter off each analysis, and every figure of section_ac (two samples at tt and ss), core_ac (tt and ss), section_hd and the model fit (tt) stayed as it was. Skipping gmin stepping as well and going straight to source stepping was twice as fast at tt and ff, but source stepping failed on every analysis at ss, where the run took twice as long, and it moved the zero-phase frequency by 3 ppm and the amplitude match of one ss sample from 0.222 to 0.219 %, so it was not taken.

## 34 Fewer transient points where the figures allow

The osc, agc and powerup transients ran with a 10 ns largest step. Each was run again at tt, and at ss or ff, with larger steps and other step control, and every printed figure was read again with the project's own measurement code (`signoff sim` of each bench on the extracted core, from a copy of the project, beside direct ngspice runs of the assembled decks with one line changed).

ngspice cuts the truncation-error tolerance trtol to 1 in any deck with XSPICE devices, so osc alone ran at 1 while the trim transient ran at the default of 7. With `set xtrtol=7` osc counts the same frequency as the trim transient at the same code (1.000959 against 1.000958 MHz at tt, code 25), and its transient took 4.0 instead of 5.6 minutes at tt and 4.6 instead of 7.0 at ss. `.option noopalter` stops the operating point from being solved a second time for the event solution, which saved about 18 s at ss. A 20 ns step in osc moved the frequency by 0.12 to 0.31 % and the overshoot from 0.003 to 8.7 %, so osc keeps 10 ns. The figures before and after are listed below.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| freq_mhz | 1.001194 | 1.000959 | 1.023781 | 1.023464 |
| amp_i_ua | 50.699 | 50.684 | 51.502 | 51.478 |
| thd_dbc | -45.535 | -45.550 | -39.285 | -39.308 |
| iq_phase_deg | 90.4813 | 90.4814 | 90.4813 | 90.4821 |
| startup_us | 5.248 | 5.639 | 13.908 | 15.355 |
| settle_us | 22.407 | 22.287 | 34.519 | 34.629 |
| idd_ma | 0.73549 | 0.73551 | 0.66864 | 0.66848 |
| ready_margin_us | 65.056 | 65.481 | 52.431 | 52.093 |

The first enable's start-up grows from a balanced operating point, so it depends on how that point is solved (at ss it read 2.77 us at trtol 1 and 15.33 us at trtol 7 while the second enable read 13.9 to 14.0 us either way). The row takes the worse enable, so it moved from 13.9 to 15.4 us against 40 us.

agc and powerup read envelopes, not harmonics, and now take a 20 ns step. The amplitude-loop margin moved from 64.15 to 64.12 deg at tt, 66.72 to 66.81 deg at ss and 83.11 to 82.23 deg at ff, and the start-up after the supply ramp by less than 0.5 us at every corner (25.39 to 25.83 us at tt). Their transients took about a third less. A 40 ns step stopped powerup at iref_s with 'timestep too small'. The trim transient keeps 10 ns, because at 20 ns its counted frequency fell by one count (0.21 %).


## 35 Sign-off time

The whole .ci/run on a clean clone took 27 minutes (177 CPU minutes) before the changes of entries 32 to 34, with the sign-off of signoff/kaza_quad.toml at 20 minutes for its rows and 7 for its faults. Most of it went to the 60 section_ac runs, to five model searches at each corner (trim, osc, agc, powerup and model each fitted the same block simulations) and to the whole-macro transients. The table below gives the minutes of every bench, sample and fault of a `make signoff` on the last commit before the changes, read from the run's own log times by `python3 -m kaza_quad.runtimes`. That run shared the machine with two other simulation jobs and took 38 minutes (219 CPU minutes), so its minutes are about a third high. A fault's longest figure is its whole run, which holds its own extraction and its bench runs.

| Configuration | Part | Bench, cell or fault | Runs | Minutes, sum | Minutes, longest |
|---|---|---|---|---|---|
| kaza_quad | spec | section_ac | 60 | 101.2 | 2.5 |
| kaza_quad | spec | osc | 3 | 27.5 | 10.9 |
| kaza_quad | spec | trim | 3 | 21.1 | 7.8 |
| kaza_quad | spec | model | 3 | 19.0 | 6.9 |
| kaza_quad | spec | agc | 3 | 17.6 | 6.5 |
| kaza_quad | faults | code_bits_crossed | 3 | 16.9 | 10.7 |
| kaza_quad | faults | code_bus_reversed | 3 | 16.1 | 10.1 |
| kaza_quad | spec | powerup | 3 | 14.4 | 5.0 |
| kaza_quad | faults | iout_from_section_b | 1 | 8.6 | 8.6 |
| kq_core | spec | core_ac | 3 | 5.5 | 1.9 |
| kaza_quad | spec | flow | 1 | 1.7 | 1.7 |
| kaza_quad | spec | loops | 3 | 0.1 | 0.0 |
| kaza_quad | spec | logic | 1 | 0.0 | 0.0 |
| kaza_quad | faults | ready_count_short | 1 | 0.0 | 0.0 |
| kq_core | faults | bank_b_weights_swapped | 0 | 0.0 | 0.1 |
| all | | | 91 | 249.6 | |

The cuts were these, and none of them changed a row, a sample count or a fault's row other than the one named:
- The model search runs once for each corner and sign-off run in a shared folder (CONFIG/model_search/KEY, keyed on a hash of the header without its temperature and supply, the cells, the fit deck and the model), and the other benches of that corner wait on its lock and read its result. trim, osc, agc, powerup and model gave the same codes.
- The one code search of entry 33 with KLU, no plain Newton start, and a second pass that starts at the first pass's code, which roughly halved the section_ac and core_ac runs with every figure as before.
- osc at trtol 7 with one operating point, agc and powerup at a 20 ns step (entry 34).
- The swapped-output fault is aimed at the new project row powerup_function (the I-to-Q angle after the supply ramp, 80 to 100 deg at every corner), whose bench runs in about half the time of osc. It read 90.48 deg at tt without the fault and -90.48 deg with it (`signoff sim signoff/kaza_quad.toml powerup --corner tt` on a patched copy).

The .ci/run of commit d276569, on a clean clone with an empty HOME, took 21.5 minutes (1289 s of wall time, 131.5 CPU minutes from `time`), with the sign-off of signoff/kaza_quad.toml at 12.9 minutes for its rows and 8.1 for its faults, and SIGNOFF OPEN for kaza_quad (the rows and the fault listed in signoff/pending) and SIGNOFF PASS for kq_core. Its table is below.

| Configuration | Part | Bench, cell or fault | Runs | Minutes, sum | Minutes, longest |
|---|---|---|---|---|---|
| kaza_quad | spec | section_ac | 60 | 44.8 | 1.2 |
| kaza_quad | spec | trim | 3 | 18.9 | 6.8 |
| kaza_quad | faults | code_bits_crossed | 3 | 12.4 | 8.1 |
| kaza_quad | faults | code_bus_reversed | 3 | 11.6 | 7.2 |
| kaza_quad | spec | osc | 3 | 11.1 | 3.9 |
| kaza_quad | faults | iout_from_section_b | 3 | 10.2 | 6.9 |
| kaza_quad | spec | model | 3 | 7.7 | 3.0 |
| kaza_quad | spec | agc | 3 | 6.5 | 2.4 |
| kaza_quad | spec | powerup | 3 | 6.0 | 2.2 |
| kq_core | spec | core_ac | 3 | 2.1 | 0.9 |
| kaza_quad | spec | flow | 1 | 1.1 | 1.1 |
| kaza_quad | spec | loops | 3 | 0.1 | 0.0 |
| kaza_quad | faults | ready_count_short | 1 | 0.0 | 0.0 |
| kaza_quad | spec | logic | 1 | 0.0 | 0.0 |
| kq_core | faults | bank_b_weights_swapped | 0 | 0.0 | 0.1 |
| all | | | 93 | 132.5 | |

The run stays 1.5 minutes over the 20 minutes aimed at and about 30 CPU minutes over 100. What remains is named here. The faults take 8.1 minutes because signoff runs each fault's benches two at a time, so the two code-bus faults run the model bench at tt and ss and then at ff, about 4 minutes each (model search, fits near the code at three conditions and one transistor transient). section_ac is the largest sum at 45 CPU minutes for its 60 mismatch runs, about 45 s each. trim holds 19 CPU minutes, of which the model search of each corner is about 2 and its eleven 60 us transients at 10 ns the rest. On a machine with 2 cores the run needs about 70 minutes of CI's 120.

## 36 Amplitude loop on both phases, figures before the new detector

The detector of the amplitude loop is to sense both phases (plan, section 7). Before it changes, the distortion of each output and the ripple at vctl were read on the design as it stands, so that the same figures can be compared after it. THD, HD2 and HD3 of each output come from the osc waveforms of the CI run of commit d276569 (extracted core, other blocks schematic), read again with the project's own harmonics over the last 10 us. The components of vctl are from `signoff sim signoff/kaza_quad.toml osc` at each corner after osc began to save vctl, whose every other figure matched that CI run to its printed digits.

| Corner | I THD (dBc) | I HD2 | I HD3 | Q THD | Q HD2 | Q HD3 | vctl at f0 (mV) | at 2 f0 | at 4 f0 |
|---|---|---|---|---|---|---|---|---|---|
| tt | -45.55 | -47.52 | -49.94 | -46.97 | -51.29 | -48.99 | 0.290 | 0.030 | 0.0005 |
| ss | -39.31 | -40.74 | -44.85 | -43.96 | -61.20 | -44.08 | 0.221 | 0.013 | 0.0006 |
| ff | -42.87 | -43.07 | -56.61 | -34.35 | -34.42 | -52.89 | 0.816 | 0.065 | 0.0028 |

With the detector's poles near 320 and 430 kHz the ripple at 2 f0 and 4 f0 is far inside its budget (0.25 mV), and the f0 term, which comes from the DC at the one sensed input, is the largest at every corner and nears its 1 mV budget at ff. The worst THD is set by HD2 of one output at ss (I) and ff (Q) and by HD3 at tt.

## 37 Amplitude-loop probe at the OTA input, not kept

Design review R41 expects the agc bench's injection at vctl to read the margin high once the crossover rises, because the impedance ratio there (about 30 at 35 kHz) falls with frequency. The probe was moved, in a copy of the project, to the node between the detector's filter (vpk) and kq_ota's input, where the filter resistor looks back at about 1 MOhm and the OTA and window inputs forward at over 100 MOhm, with five 2 mV tones at the same frequencies. `signoff sim signoff/kaza_quad.toml agc` at each corner on the extracted core read as below, against the probe at vctl in the CI run of commit d276569.

| Corner | Probe at vctl: crossover, margin | Probe at the OTA input: crossover, margin |
|---|---|---|
| tt | 37.4 kHz, 64.1 deg | 39.6 kHz, 61.2 deg |
| ss | 48.4 kHz, 66.8 deg | 48.9 kHz, 66.9 deg |
| ff | 21.1 kHz, 82.2 deg | 19.9 kHz, 100.2 deg |

At tt the reading fell by 3 deg, close to what R41 computes for the impedance ratio. At ff it did not hold together. The lowest tone (12.5 kHz) read -53 deg at 2 mV, -25 deg at 1 mV, and at 0.5 mV |T| stayed under 1 at every tone, while the probe at vctl reads -85 deg there. The reading at the OTA input thus depends on the probe's size at ff, which points at a path that sees the probe directly at that node and is not linear at that level, such as the overshoot pull-down or the window comparators that read the same node. That was not run down, and the reading was not trusted. The probe stays at vctl, where today's crossover keeps the ratio near 30. The injection point is to be settled with the new detector, whose faster crossover is what R41 concerns.

## 38 Amplitude match on kq_top under mismatch

section_ac breaks the loop at a replica load, and it read the systematic part of the I-to-Q amplitude match at ff as 0.35 %, where the whole macro at the same corner read 1.17 %. benches/top_ac.sp runs kq_top's own instances with section B's x- reaching loop_a through a 0 V source, so the DC path round the loop stays closed and every node carries the macro's load. The search runs on the current loop gain, a voltage injection at the point found gives Middlebrook's double-injection loop gain, and I over Q is taken to unity loop gain by the square root of the gain left, because it scales as one over the gain of a section. The project row amp_match_macro holds the mean and three sigma of the signed ratio over 30 fixed-seed samples at ss and ff. On the design of entry 26 it read -3.30 to 3.50 % at ss and -0.95 to 3.14 % at ff (extracted core, sigma 1.13 and 0.68 %, mean +1.10 % at ff), against 3 %.

Three things were needed before the bench read the loop alone. With the detector left to itself, its hold rests near the window's threshold without a signal, and the linearised rectifier carried the loop signal through kq_ota into bias, so the loop gain jumped by up to 3.5 % between vctl steps of 2 mV. The hold is now kept at vset and vctl is set through 1 H, as the settled amplitude loop keeps both. At ss the operating point often fell back to ngspice's transient, in which the closed loop oscillates, and one sample read -7.1 % from such a moment. 10 GOhm from every node to ground (rshunt) lets gmin stepping converge, and the bench checks after its search that loop_a rests within 50 mV of section A's p input. The current and the double-injection loop gains agreed within 0.01 % at ff.

A sensitivity run located the cause. It offset the gate of each MOS of both sections by 1 mV in turn on the schematic, read I over Q at the nominal code and vctl, and weighted each change by the kit's sigma of VT for that device (3.9 and 2.2 mV um for NMOS and PMOS). It gave 1.075 % at ss and 0.677 % at ff for VT alone, close to the extracted core's 1.13 and 0.68 %. At ss the NMOS diodes XMN1 and XMN2 and their copies XMXn, XMYn and XMOn gave about 80 % of the variance. They run in weak inversion at -40 C, where 1 mV moves a copy's current by 3 to 4 %, and section B's XMN1 counts twice, because it moves B's xo and not B's loop output. At ff the x+ and x- copies sat at 0.11 to 0.13 V of VDS, about four kT/q at 85 C, and lost about 8 % of their current through their own gds against the cascode. The pair's drain currents carry a common-mode part of about 8 % of the differential one, which the unequal PMOS and NMOS halves of each output turn into a gain that differs between x+ and x- by 2 %. That is the systematic +1 % at ff.

The attempts are listed below. Each was run on the extracted core, with `signoff sim signoff/kaza_quad.toml top_ac --corner ss|ff --samples 30` and `osc --corner tt|ss|ff` on a copy of the project. The THD before was -45.55, -39.31 and -34.35 dBc (CI run of commit d276569).

| Attempt | Change | VT sigma by sensitivity, ss / ff (schematic) | top_ac mean and 3 sigma, ss / ff | osc THD tt / ss / ff (dBc) | Result |
|---|---|---|---|---|---|
| 1 | vcl raised (XRl 21 to 27 kOhm), NMOS diodes and copies 3 um long at the same width | 0.793 / 0.486 % | -1.55 to 1.96 / -1.31 to 2.32 % | -39.29 / -37.09 / -31.61 | HD2 at tt from -47.5 to -40.4 dBc, and section_hd at tt put xo's HD2 at -46.9 against -53.2 dBc; not kept |
| 2 | as 1, the NMOS diodes at four times the pair side current, from four-times PMOS copies | 0.666 / 0.429 % | not run | -43.73 / -39.37 / -33.18 | the copies lost less gain, so the tail at unity gain fell 5 to 8 % and the overshoot rose to 25.6 % (tt) and 26.5 % (ss) against 25 %; ff THD 1.2 dB worse; not kept |
| 3 | as 2, Rz 11.2 to 10.9 kOhm | 0.619 / 0.449 % | not run | -44.70 / -40.79 / -33.09 | ff THD 1.3 dB worse, led by HD2 of Q, and section_hd at ff put x+ at -32.5 against -34.4 dBc; not kept |
| 4 | as 3, NMOS chain 2.25 um long at W/L 20, fixed C from 73 to 68 units | 0.677 / 0.413 % | -2.09 to 2.08 / -1.03 to 1.60 % | -44.57 / -40.38 / -34.17 | kept |

The fixed C lost five units because the larger mirrors lowered f0 by about five codes, and the model search at ss then reached code 59, where the count stopped (below). With 68 units the trim codes are 26, 10 and 51 at tt, ss and ff.

Two faults of the tools were met on the way and fixed. The model fit gave section A at ss a capacitance per open bank unit of -9.5e-18 F, and the model's transient then stopped at enable with 'timestep too small'. A negative value is now held at zero and the rest fitted again, which left a residual of 0.39 %. The reciprocal counter failed where a record ended a few steps after a rising crossing, because that crossing passed the Schmitt band at the level of the second half but not at the level of the counted cycles. It now ends one crossing earlier in that case, and tests/test_measure.py holds such a record.

The design kept costs supply current. Each diode branch carries four times its pair side, so the supply current at tt rose from 0.736 to 0.895 mA against the specification's 1.0 mA. The FVF input resistance at ff rose from 332 to 363 Ohm over 20 samples (9 %), and from 312 to 336 Ohm without mismatch (`section_ac --corner ff --samples 0` before and after), although no FVF device changed. The cause was not run down, and that row stays in signoff/pending. The THD at ss now meets -40 dBc, and at ff it reads 0.2 dB worse than before. Attempt 4's sign-off figures are those of the README's results table.

With the trim codes of attempt 4 (26, 10 and 51) the reversed code bus of entry 31 runs the transistors at codes 22 and 20 at tt and ss, inside the model bench's range, and a fault run (`signoff run signoff/kaza_quad.toml --only faults` on a copy of the project) failed model_agreement with 2.89 % at tt and 10.3 % at ss, so the fault is caught again and its row left signoff/pending. At ff the code 51 reads the same in both bit orders.

The two crossings in signoff/pending were run again on attempt 4's extracted core. At ff, 85 C and 1.14 V with bcs passives (`signoff sim signoff/kaza_quad.toml osc --corner ff --at vdd=1.14`) the bench now gives figures: code 51, 46.1 uA, THD -33.1 dBc, start-up 20.1 us, overshoot 6.5 % and settling to 1 % after 45.1 us, against 40 us. With wcs passives (the osc command pointed at a header with res_wcs and cap_wcs) it reads code 7, 49.4 uA, THD -34.8 dBc, overshoot 0.02 % and settling 30.1 us.

The .ci/run of commit 44481fc on a clean clone with an empty HOME took 46 minutes of wall time and 293 CPU minutes on 8 cores, with SIGNOFF OPEN for kaza_quad (only the rows in signoff/pending) and SIGNOFF PASS for kq_core, against 21.5 and 131.5 minutes before. Each run of a bench that holds the core takes about 1.5 times as long (core_ac at tt alone: 48.8 s before and 75.7 s after, of which the four-times diode branches take about 30 % and the longer NMOS mirrors the rest), and top_ac adds 41.5 CPU minutes. The minutes of every bench, sample and fault of that run, read from its log times by `python3 -m kaza_quad.runtimes`, are below. On 2 cores the run would take about 150 minutes, beyond CI's 120, so the CPU time stays to be cut.

| Configuration | Part | Bench, cell or fault | Runs | Minutes, sum | Minutes, longest |
|---|---|---|---|---|---|
| kaza_quad | spec | section_ac | 60 | 86.0 | 2.5 |
| kaza_quad | spec | top_ac | 60 | 41.5 | 1.0 |
| kaza_quad | spec | trim | 3 | 35.6 | 13.4 |
| kaza_quad | faults | code_bits_crossed | 3 | 22.9 | 13.7 |
| kaza_quad | faults | code_bus_reversed | 3 | 22.3 | 13.8 |
| kaza_quad | spec | osc | 3 | 20.8 | 7.4 |
| kaza_quad | faults | iout_from_section_b | 3 | 19.3 | 12.5 |
| kaza_quad | spec | model | 3 | 15.5 | 6.0 |
| kaza_quad | spec | agc | 3 | 13.9 | 4.9 |
| kaza_quad | spec | powerup | 3 | 13.0 | 4.7 |
| kq_core | spec | core_ac | 3 | 6.0 | 2.4 |
| kaza_quad | spec | flow | 1 | 1.5 | 1.5 |
| kaza_quad | spec | loops | 3 | 0.1 | 0.0 |
| kaza_quad | faults | ready_count_short | 1 | 0.0 | 0.0 |
| kaza_quad | spec | logic | 1 | 0.0 | 0.0 |
| kq_core | faults | bank_b_weights_swapped | 0 | 0.0 | 0.1 |
| all | | | 153 | 298.3 | |
