=========================
kaza-quad design review
=========================

1 Findings
==========

The plan was reviewed before any design work, by reviewers who had only the specification and the plan, and a second time later by reading the plan against the specification. The table below holds each finding that a worked case showed, its severity, the fix and the test or run that covers it. R11 and R12 come from the second reading, in which nothing was simulated.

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
     - trim at every corner, tests/test_trim.py on a table whose crossing lies outside the first window.
   * - R11
     - A 20 kHz envelope oscillation of 10 % peak to peak reads below 1 % in a 10 us window centred on a crest, so agc_stability passes an unstable amplitude loop.
     - medium
     - env_ripple_pct is taken over the last 60 us of a run that settles first, and the amplitude loop's phase margin is printed at each corner.
     - osc (env_ripple_pct over the 60 us after settling), agc (crossover and phase margin by voltage injection at vctl, row agc_margin), tests/test_measure.py (20 kHz ringing case) and tests/test_agc.py.
   * - R12
     - ready is a fixed count of a reference clock whose frequency is never stated, so a faster clock raises ready before the amplitude settles.
     - medium
     - kq_ctrl must size its count for the worst settling time at its highest accepted clock, and the whole-macro bench must check ready against the settled envelope.
     - Not yet built: kq_ctrl does not exist; the rule stands in signoff/pending with the settling times measured so far (envelope within 1 % of its final value up to 46 us after enable at ff, 62 us at the ff, 85 C, 1.14 V crossing; design notes, entry 13).
