=========================
kaza-quad design review
=========================

1 Findings
==========

The plan was reviewed before any design work, by reviewers who had only the specification and the plan, and a second time later by reading the plan against the specification. The table below holds each finding that a worked case showed, its severity, the fix and the test or run that covers it. R11 and R12 come from the second reading, in which nothing was simulated. R13 to R19 come from a review of the first working macro, made by reading its netlists and the whole-macro waveforms of one CI run at tt, ss and ff, whose mechanisms were estimates until a bench showed them. R28 to R33 come from a review of the built macro (core drawn and extracted, model, kq_ctrl and its flow), made by running the sign-off once on a clean clone and reading its waveforms, netlists and logs. R42 comes from a bench that opens the loop inside kq_top.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A proportional amplitude loop leaves a static amplitude error of the gain error over the loop gain, and a 10 % spread of Rz moves the amplitude by a large factor.
     - high
     - Type-2 loop in kq_ota (integrating capacitor, series-resistor zero), vctl preset and clamps, fast pull-down on overshoot.
     - osc at every corner: amp_i, amp_q, startup, agc_stability; agc at every corner: agc_margin (phase margin of the amplitude loop, at least 60 degrees).
   * - R2
     - en falls with the hold capacitor charged. The next enable starts with the detector already at full amplitude, so the loop may never start.
     - high
     - kq_peak discharges its hold capacitor and kq_ota presets vctl at every enable.
     - osc runs from en low, disables for 5 us after settling and enables again; startup_us is the worse of the two.
   * - R3
     - A ring-down just below unity gain shows 90 degrees, a good amplitude and a low THD in its last cycles.
     - high
     - kaza_quad.osc prints no figure unless the last 10 us hold nine cycles on both outputs, iout exceeds half the target and the envelope is steady.
     - tests/test_measure.py (decaying pair and flat trace print nothing).
   * - R4
     - At a fixed vctl the broken loop's gain is not unity at ff and ss, and the amplitude ratio reads the square root of the gain error.
     - high
     - section_ac sets vctl for unity loop gain at the zero-phase frequency before reading angle and ratio.
     - section_ac at every corner, 20 mismatch samples, vctl_v and loop_gain printed.
   * - R5
     - iout taken from section B makes Q lead I.
     - high
     - iout is A.xo and qout is B.xo.
     - Angle test with I and Q swapped in tests/test_measure.py, the function rows, and the planted fault iout_from_section_b.
   * - R6
     - A gate-source replica for vref moves by 70 mV under the quadrature return currents.
     - medium
     - vref buffer in kq_bias that sinks and sources 20 uA at no more than 300 Ohm at 1 MHz.
     - loops (pm_vref_deg), bias (vref_zout_ohm), osc THD at ss.
   * - R7
     - Parasitic pull at ss pins the code at 0 with a 7.9 pF fixed C.
     - medium
     - Fixed C 6.7 pF, 80 fF LSB; the typical process trims near the centre code (26) and ss and ff at 7 and 50.
     - section_ac prints pull_code0_pct and pull_code63_pct and the trimmed code, trim at every corner.
   * - R8
     - THD at ss and -40 C, where the pair's gm/ID is highest and vctl ripple adds HD3.
     - medium
     - Degenerated pair with split tails, ripple filtering in the amplitude loop, load output on its own branch.
     - osc THD at every corner and the crossing runs at slow and cold. Still open: the THD meets -40 dBc at tt but misses it at ss and ff (about -35 dBc); the row stands in signoff/pending with its figures, and the attempts are in the design notes.
   * - R9
     - A 1 % matching budget on the FVF mirrors makes them so large that the input turns inductive.
     - medium
     - Sigmas taken from the rows, area only where the rows need it.
     - section_ac under mismatch, loops.
   * - R10
     - A model fitted at the corner's temperature misplaces the code, and a search whose error keeps its sign over three codes has no minimum in its window.
     - medium
     - Search at 27 C and 1.2 V, step on one code at a time until the sign changes, no figure at code 0 or 63 without a change.
     - trim at every corner, which fits the model at 27 C and 1.2 V on the corner's process, searches the code on it and prints model_code_offset (0 at tt, ss and ff in the runs of design notes, entry 22); tests/test_trim.py on a table whose crossing lies outside the first window; tests/test_model.py on a made-up section and a monotonic table.
   * - R11
     - A 20 kHz envelope oscillation of 10 % peak to peak reads below 1 % in a 10 us window centred on a crest, so agc_stability passes an unstable amplitude loop.
     - medium
     - env_ripple_pct is taken over the last 60 us of a run that settles first, and the amplitude loop's phase margin is printed at each corner.
     - osc (env_ripple_pct over the 60 us after settling), agc (crossover and phase margin by voltage injection at vctl, row agc_margin), tests/test_measure.py (20 kHz ringing case) and tests/test_agc.py.
   * - R12
     - ready is a fixed count of a reference clock whose frequency is never stated, so a faster clock raises ready before the amplitude settles.
     - medium
     - kq_ctrl must size its count for the worst settling time at its highest accepted clock, and the whole-macro bench must check ready against the settled envelope.
     - kq_ctrl raises ready 4096 cycles after the enabling write, 85.3 us at its highest reference clock of 48 MHz, against 22 to 35 us of settling to 1 % at the three corners on the extracted core and 78 us at the ff, 85 C, 1.14 V crossing (design notes, entries 18 and 23). rtl/kq_ctrl_tb.sv checks ready against a macro that settles 78 us after each enable or code change (logic bench, row logic_bench), and osc prints ready after the second enable less its settling to 1 %, held at zero or more at every corner by the project's row ready_margin (59.0, 56.9 and 61.2 us at tt, ss and ff in the sign-off run of the README's results table).
   * - R13
     - THD at ss and ff is led by the second harmonic, the pair runs at about twice the planned modulation at ss, and section B's DC is out of balance with XMPc short of headroom under vref.
     - high
     - section_hd (one section open loop) located the harmonics. At ss the third harmonic comes from the pair (modulation 0.63). At ff the second harmonic comes from the FVF inputs, whose input voltage holds a term in the square of its own current, so a 2 f0 current circulates through R and C, and from the x+ and x- stacks under the next input's swing. vref was lowered by 0.09 V (XRr 34 kOhm), which gives XMPc 0.29 V at the ss peak. Three attempts on sizes and levels are in the design notes (entry 15). The fixes that remain change the plan and were reviewed (R20 to R27), not built.
     - osc at every corner (thd_dbc, hd2_dbc, hd3_dbc), section_hd at every corner (harmonics at z, x+, x- and xo, pair_modulation). Still open: THD is met at tt only, and the row stands in signoff/pending.
   * - R14
     - The envelope overshoots to about twice its settled value after each enable and settles within 1 % only 21 to 46 us after it.
     - medium
     - kq_ota's timer is replaced by a latch that holds the preset until the detected amplitude passes about a fifth of its set point, c is preset below vctl so that vctl falls at the release, the overshoot pull is proportional and acts on out, and c and out are emptied while disabled (design notes, entry 18).
     - osc prints overshoot_pct and settle_us (worse enable), held by the project rows startup_overshoot (25 %) and startup_settling (40 us) at every corner; tests/test_measure.py (overshoot and settling cases in both enable orders). Still open at the ff, 85 C, 1.14 V crossing with bcs passives (signoff/pending).
   * - R15
     - The FVF input resistance is never measured, so a regression of the FVF loop gain would hide behind the trim.
     - medium
     - section_ac prints the input impedance at p and n at 1 MHz, worst of both sections. It reads about 240 Ohm at tt, against the plan's 100 Ohm, because the FVF loop gain (gm1 ro1 gm2) is a third of what the plan assumed. Three attempts are in the design notes (entry 16). The fix that reaches the budget, a regulated FVF, changes the plan and was reviewed (R20 to R22), not built.
     - section_ac at every corner under mismatch (rin_p_ohm, rin_n_ohm, rin_ohm), row fvf_input_resistance. Still open, in signoff/pending.
   * - R16
     - kq_ota is not the five-transistor OTA that the specification names, and the deviation is written nowhere.
     - low
     - One agc run at tt with a five-transistor core (62.4 degrees at 55 kHz with 36 pF, against 68.2 degrees at 39 kHz with 7.5 pF) kept the degenerated core, and the README's block table states the deviation (design notes, entry 19).
     - agc at every corner (row agc_margin); the five-transistor run is recorded, not repeated.
   * - R17
     - iout and qout carry several microamperes of DC, unwelcome at an electrode.
     - low
     - osc prints the DC of each output. The lower vref of R13 took qout's DC at ss from +9.1 to +6.4 uA.
     - osc at every corner (dc_i_ua, dc_q_ua), reported in the README table.
   * - R18
     - The two halves of the pair reach the outputs through unequally loaded nodes, so the 2 f0 terms may not cancel.
     - medium
     - Not isolated. section_hd shows x+ and xo, which take i1 and i2 through the same nodes, differing by up to 7 dB in HD2 at ff, which the output-stack headroom of R13 explains without the load difference.
     - section_hd HD2 at x+, x- and xo at every corner, and osc hd2_dbc at every corner.
   * - R19
     - With en already high at power-up, the preset window never opens and vctl climbs only on the clamp.
     - medium
     - The latch of R14 opens the preset window whenever the detected amplitude is low with bias up, so a supply ramp opens it whatever en does; no timer is left (design notes, entry 18).
     - powerup at every corner (vdd ramped from 0 in 10 us with en high from a held logic supply), row powerup_startup at 40 us; tests/test_powerup.py.
   * - R28
     - With en held high through a supply ramp, the envelope on the extracted core stays below 1.3 uA until 15 us after the ramp, overshoots to +31 % at 35 us and comes within 1 % only 56 us after the ramp (+40 % and 43 us at ss), while the row takes only the time to 90 %.
     - high
     - The power-up path is held to the enable path's overshoot and settling limits and fixed at its cause.
     - Not covered yet. powerup prints only the time to 90 % (row powerup_startup).
   * - R29
     - At ff vpk rests at 45 mV without oscillation, and the preset window opens again only below ht1 (59 to 65 mV), a margin of about 1 % of the detector's copy current against an estimated 2 % sigma of that copy, so a part may never re-open its window.
     - high
     - A margin that is a design property, shown under 20 mismatch samples at every corner.
     - Not covered yet. No bench runs kq_peak or kq_ota under mismatch.
   * - R30
     - kq_ctrl restarts its ready count only on a write, so ready stays high through a loss of the analog supply, and no transistor bench changes the code while enabled.
     - medium
     - A signal from the macro that says the amplitude is up drops ready and restarts the count, and osc steps the code while enabled.
     - Not covered yet.
   * - R31
     - section_ac loads the spare outputs with 20 kOhm instead of the detectors, drives a_in from an ideal source while b_in sees section A's x+ stack, and its replica lacks the extracted input capacitance, while core_ac takes bias and vref from bench sources.
     - medium
     - Detector loads, a replica x- stack at a_in, the extracted input capacitance on the replica, and kq_bias in core_ac.
     - section_ac and core_ac, with the figures before and after in the design notes, entry 26 (amplitude match under mismatch at most 2.31 %, at ss, in the CI run of the README's results table).
   * - R32
     - kq_top's wire loads hold nothing on loop_a, loop_b, vref, bias, itarget and isense_rep, and loops never sees the drawn core's node capacitance.
     - low
     - Estimated wire loads on those nets, alike for both detectors, and the extracted node capacitance added in loops.
     - kq_top's wire loads and loops with the extracted node capacitance (design notes, entries 26 and 27). The margin that this uncovered (44.3 deg at tt, 38.4 at ss) is fixed by XCap and XCan, and loops reads 62.95, 59.55 and 68.25 deg.
   * - R33
     - HD2 differs between I and Q by 8 to 23 dB at ss and ff, so part of the second harmonic comes from a path that differs between the sections.
     - medium
     - The distortion work checks its mechanism against the asymmetry.
     - section_hd at ff: x+ reads 7 to 8 dB worse in HD2 than x-, and about half of it goes with the next input's swing (design notes, entry 28). osc prints only the worse output, so the closed-loop split is not covered by a row.
   * - R42
     - On kq_top itself, mean and three sigma of the I-to-Q amplitude ratio reached 3.5 % (ss) and 3.1 % (ff).
     - medium
     - Larger NMOS mirrors at four-times diode current, higher vcl.
     - top_ac, row amp_match_macro (design notes, entry 38).

2 Review of the proposed allpass changes
========================================

The distortion and input-resistance work of R13 and R15 ended in four proposed changes to kq_allpass: A, a regulated FVF input (a common-source gain stage driving each follower gate, its rest level taken from a replica at vbx); B, a level shift between ap and the mirror gates; C, half the loop current with xo at ten times the pair difference; D, R at 12 kOhm with C scaled by 4/3. A reviewer who had no part in them and had only the specification, the plan and the proposal worked them through by hand, with small operating-point and AC runs on the kit's models. The table below holds its findings. A and C were later built on the schematic core and measured, and section 3 holds their own review; neither is in the design, for the reasons given in the design notes, entry 28.

.. list-table::
   :header-rows: 1
   :widths: 6 6 38 8 30 12

   * - Id
     - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A
     - The gain stage's current is set by a fixed gate voltage on a subthreshold device, 1.63 uA at tt but 0.076 uA at ss, -40 C with bcs passives, where the input resistance at 1 MHz returns to 192 Ohm.
     - medium
     - Bias each gain stage with a defined current from kq_bias, for example a small error amplifier with vbx on its other gate, and add the ss, bcs crossing to the loops bench.
     - Built on the schematic with each gain stage on a 2.5 uA copy of the bias line. The input then read 15 to 60 Ohm at 1 MHz over the corners (design notes, entry 28). Not in the design, because the start-up rows failed with it.
   * - R21
     - A
     - The input rests at vbx, an IR drop on rppd that follows the passives, 0.273 V at ff with bcs, so the input trough falls to 0.160 V and the x+ and x- stacks lose 30 mV.
     - medium
     - Take the rest level from a transistor-referred node, such as vb less the VGS of a follower replica.
     - Built on the schematic with the input resting at the gain device's VGS at that current, 0.34, 0.40 and 0.28 V at tt, ss and ff (design notes, entry 28). Not in the design.
   * - R22
     - A with D
     - Without the FVF input resistance the untrimmed frequency rises by at least 1.2 %, and D lowers the parasitic pull from about 6 to 4.5 %, so the ff code moves from 58 to about 61, one or two codes from the end of the bank.
     - medium
     - Raise the fixed C by the measured shift and print the pull at codes 0 and 63 again at ss and ff.
     - Not measured, because A is not in the design. With C and A together the extracted core trimmed at codes 22, 8 and 42 in core_ac.
   * - R23
     - C
     - With 2/gm at most a quarter of the denominator the section gain cannot exceed 1.33, so a start-up gain of 1.15 needs gm times 2.09. With today's preset step of 1.35 the start-up gain is 1.07 and start-up takes about 43.5 us.
     - high
     - Size the preset, clamps and OTA range for a gm step of at least 2.1, or keep 2/gm near 0.4 of the denominator.
     - answered in section 3
   * - R24
     - C
     - The amplitude loop's plant gain falls with the 2/gm share by at least half, which takes the margin at tt from 68 to about 55 degrees.
     - medium
     - Raise the OTA transconductance or its integrator equivalent by the measured loss.
     - answered in section 3
   * - R25
     - C
     - xo's standing current is the output peak over twice the modulation, 200 uA per section at a modulation of 0.125, so the typical supply rises to about 860 uA.
     - medium
     - Budget the supply again, or set the tail half near 12.5 uA (modulation 0.2).
     - answered in section 3
   * - R26
     - D
     - Scaling C by 4/3 adds 4.15 pF per section (8.3 pF, about 5500 um2 for the core), not the 2.2 pF proposed, and after C the headroom that it buys halves.
     - low
     - Budget the array from 4.15 pF per section and decide on D after C.
     - answered in section 3
   * - R27
     - B
     - The input resistance stays at 177 to 530 Ohm, and the level-shift resistor puts a pole in the FVF loop that needs about 2.7 pF of bypass per input.
     - low
     - Prefer A with the fixes of R20 and R21.
     - not built

3 Review of the revised allpass section
=======================================

The revision halves the loop current to 5 uA peak at every section output and takes xo at ten times the pair difference from ten unit copies of the pair load and of the NMOS diode (change C), with Rz, Rd and the pair as before, and the detector's copy at 2:5 instead of 1:5 so that vpk, vset and kq_ota's thresholds keep their levels. Each FVF input then gets a common-source gain stage on its follower gate, loaded by a 2.5 uA copy of the bias line, so the input rests at the gain device's VGS (change A). A reviewer who had no part in the revision and had only the specification, the plan and the proposal worked it through by hand and with small operating-point and AC runs on the kit's models. The table below holds its findings and the answers to R23 to R26, which concerned an earlier form of C.

.. list-table::
   :header-rows: 1
   :widths: 6 6 38 8 30 12

   * - Id
     - Change
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - C
     - The gain ceiling of 1.33 and the start-up gain of 1.07 came from a form of C that shortened 2/gm against the degeneration.
     - answered
     - Does not apply. Rz, Rd, the pair and its tails are kept, so the preset gives the same start-up gain as before.
     - osc start-up of the revision at tt (design notes, entry 28). Not in the design.
   * - R24
     - C
     - The plant gain per unit vctl falls with the 2/gm share, taking the amplitude-loop margin at tt from 68 to about 55 degrees.
     - answered
     - The reviewer found the plant gain per unit vctl unchanged, since the doubled detector ratio cancels the halved amplitude. The runs disagree for another reason: at half the swing the pair compresses the envelope far less, so the plant comes close to an integrator.
     - agc on the revision: 39.9 deg at 49 kHz at tt against 64.3 deg for the design kept (design notes, entry 28). The revision is not in the design.
   * - R25
     - C
     - xo's standing current is the output peak over twice the modulation, 200 uA per section at a modulation of 0.125.
     - answered
     - At this proposal's modulation of about 0.23 it is 115 uA per section.
     - osc supply current of the revision, 0.79 mA at tt (design notes, entry 28). Not in the design.
   * - R26
     - D
     - Scaling C by 4/3 adds 4.15 pF per section.
     - answered
     - Not part of this revision.
     - none needed
   * - R34
     - A
     - With no compensation and a realistic input-node capacitance (1 pF at in, 0.5 pF at nin), the regulated FVF rings near 60 MHz at tt and ss -40 C. A break at the follower's gate reads 72 and 84 degrees on that unstable circuit, so a gate break can pass it.
     - high
     - 0.5 pF from each gain-stage output to vss, and the loops bench broken at the M2 and M3 gates, which both loops cross.
     - loops broken at the M2 and M3 gates with the drawn core's wiring: 61.0, 59.5 and 64.8 deg with 0.5 pF (design notes, entry 28). A is not in the design.
   * - R35
     - C
     - Taking the pair's largest share out of the ff THD of -34.1 dBc leaves a contributor near -34.2 dBc that is not the pair, which halving the swing lowers by 6 dB at most if it is of second order.
     - high
     - Find the order and node of the ff distortion before relying on C there.
     - section_hd and osc of the revision at ff: -40.1 to -42.3 dBc closed loop, led by HD2 of section A's x+ output (design notes, entry 28). Not in the design, and the thd row stays in signoff/pending.
   * - R36
     - C
     - The amplitude match under mismatch is a copy-ratio error, which halving the signal leaves as it is, so the miss at ss (3.38 %) stays with about 40 % odds per 20-sample run.
     - high
     - Larger load diodes and copies, common-centroid, budgeted to 3 sigma at ss.
     - section_ac under mismatch on the design kept, at most 2.31 % at ss (design notes, entry 26). The revision's copies were not run under mismatch.
   * - R37
     - C
     - The ten NMOS xo units load the i1 diode only, so x- against xo moves 1.40 degrees from antiphase at ss (0.72 with five units), half of which is angle error.
     - low
     - Load the i2 diode alike, or split the units.
     - Not run. Dummy gate loads on d1 and c2 raised the x+ HD2 at ff from -40.0 to -38.6 dBc in section_hd and were dropped (design notes, entry 28).
