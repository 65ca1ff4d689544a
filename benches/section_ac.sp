kaza-quad section AC, loop broken at section A input
* ------------------------------------------------------------------------------
* section_ac.sp -- broken-loop angle and gain of the two sections
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdig    vdig    0  {vdd}
Vhalf   half    0  {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Vrefm   iref_s  iref    0
Xbias   iref vdig bias vref itarget vdd 0 kq_bias

* vctl stands in for the amplitude loop, which this bench leaves out; it is
* searched below for unity loop gain (plan review finding R4).
Vctl    vctl_s  0  0.6
Rctl    vctl_s  vctl  10k

* ------------------------------------------------------------------------------
* Code through kit buffers
* ------------------------------------------------------------------------------
Vc5     c5_s  0  0
Vc4     c4_s  0  {vdd}
Vc3     c3_s  0  {vdd}
Vc2     c2_s  0  {vdd}
Vc1     c1_s  0  0
Vc0     c0_s  0  0
Xb5     code5 c5_s  vdig 0  sg13g2_buf_1
Xb4     code4 c4_s  vdig 0  sg13g2_buf_1
Xb3     code3 c3_s  vdig 0  sg13g2_buf_1
Xb2     code2 c2_s  vdig 0  sg13g2_buf_1
Xb1     code1 c1_s  vdig 0  sg13g2_buf_1
Xb0     code0 c0_s  vdig 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Core with the loop broken at a_in
* ------------------------------------------------------------------------------
* The test current enters a_in; b_out drives a replica of section A's input,
* so the break sees the load that the closed loop has.
Itest   0  a_in  dc 0 ac 1
Xcore   a_in ab a_xn a_xo ab b_out b_xp b_xo vref vctl bias
+       code5 code4 code3 code2 code1 code0 vdd 0 kq_core
Vret    b_out  r_in  0
Xrep    r_in r_pin r_nin r_xp r_xn r_xo vref vctl bias vdd 0 kq_allpass
Xrepk   r_in r_nin code5 code4 code3 code2 code1 code0 0 kq_trim_bank
Rrxp    r_xp  half  20k
Rrxn    r_xn  half  20k
Rrxo    r_xo  half  1k

* The replica is schematic, so it is given the wiring that the drawn section
* A has at a_in. That is 308 fF, the sum of every capacitor on a_in in the
* extracted core (signoff extract of kq_core), 176 fF of it to vss and the
* rest to a_nin, b_in, a_pin and the bank nets. The followers hold pin and nin
* low, so all of it is taken to ground. b_in carries 310 fF.
Crin    r_in  0     308f

* Section B's x- stack at a_in
* A second replica, its own input left still, drives a_in from its x-
* output, so a_in sees the stack that drives it in the closed loop as b_in
* sees section A's x+. Vdrive reads the stack's share of the test current.
Xdrive  d_in d_pin d_nin d_xp d_xn d_xo vref vctl bias vdd 0 kq_allpass
Vdrive  d_xn  a_in  0
Rdxp    d_xp  half  20k
Rdxo    d_xo  half  1k

* Spare outputs into the detector and its replica, as in the closed macro
Xpeak   a_xn  itarget vdig vpk  vset  bias vdd 0 kq_peak
Xpeakr  b_xp  0       vdig vpk2 vset2 bias vdd 0 kq_peak

* Outputs into 1 kOhm
Rlai    a_xo  lai   1k
Vlai    lai   half  0
Rlbq    b_xo  lbq   1k
Vlbq    lbq   half  0

* ------------------------------------------------------------------------------
* Lone passives
* ------------------------------------------------------------------------------
* The same R, fixed C and bank unit as the sections, read alone, so the pull
* is taken against this corner's own R and C. R is XR's four segments; the
* fixed C is 68 bank units, so it is read as 68 times the lone unit.
Vpr     pr   0  dc 0 ac 1
XRp1    pr   rp1  0  rppd w=1u l=15.2u
XRp2    rp1  rp2  0  rppd w=1u l=15.2u
XRp3    rp2  rp3  0  rppd w=1u l=15.2u
XRp4    rp3  0    0  rppd w=1u l=15.2u
Vpu     pu   0  dc 0 ac 1
XCu     pu   0     cap_cmim w=7.3u l=7.3u

* Every analysis of the search solves the operating point again. The plain
* Newton start never converges on this netlist before gmin stepping takes
* over, so it is skipped, and KLU solves each step. Both leave every figure
* as it was and take about a third off the run.
.option klu noopiter

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* ------------------------------------------------------------------------------
* Search and reads
* ------------------------------------------------------------------------------
* The code is searched on the zero-phase frequency, then vctl for unity loop
* gain, twice. The outputs are then read at the code and vctl found, and the
* parasitic pull at codes 0 and 63, where the FVF input impedance is taken
* too. Every read sweeps the whole band. The vctl runs sweep a narrower band
* than the code runs, so the second code search runs its first code again.
set search_target = 1e6
set search_code = 32
set search_passes = 2
set search_vctl_steps = 9
set search_reuse = 0
set search_stage = 0
source $ROOT/benches/loop_search.ctl
set reads = 0

while $reads < 3
  * Zero-phase frequency of the broken loop. A vctl step moves it by a few
  * tenths of a percent, so the vctl searches sweep only 0.8 to 1.25 times
  * search_figure, the one the search holds from the run before, at the same
  * density.
  if $search_stage = 2
    let flo = $search_figure*0.8
    let fhi = $search_figure*1.25
    ac dec 200 $&flo $&fhi
  else
    ac dec 200 300k 3meg
  end
  * The loop gain is the current into the replica over the current into
  * section A, which is the test current less the x- stack's share. The
  * stack at b_out is already in the loop, so a ratio to the test current
  * alone would count it twice.
  let loopgain = i(vret)/(1 + i(vdrive))
  let loopphase = 180/pi*cph(loopgain)
  meas ac fzero when loopphase=0 fall=1
  set fz = "$&fzero"

  * Loop and outputs at that frequency, interpolated on the sweep. Every
  * analysis solves the operating point again, and a second one at fz
  * alone took about a third of the run.
  let gmag = mag(loopgain)
  let iq = i(vlai)/i(vlbq)
  let iqangle = 180/pi*cph(iq)
  let iqratio = mag(iq)
  meas ac gzero find gmag when loopphase=0 fall=1
  meas ac azero find iqangle when loopphase=0 fall=1
  meas ac rzero find iqratio when loopphase=0 fall=1
  set gz = "$&gzero"
  set angle = "$&azero"
  set ratio = "$&rzero"
  destroy all

  if $search_stage < 3
    set search_figure = $fz
    set search_gain = $gz
    source $ROOT/benches/loop_search.ctl
  else
    let next = $reads + 1
    set reads = "$&next"

    * outputs at the trim, then codes 0 and 63
    if $reads = 1
      set fbest = $fz
      set gbest = $gz
      set abest = $angle
      set rbest = $ratio
      foreach bit vc5 vc4 vc3 vc2 vc1 vc0
        alter $bit dc = 0
      end
    end
    if $reads = 2
      set f0 = $fz
      foreach bit vc5 vc4 vc3 vc2 vc1 vc0
        alter $bit dc = $vddv
      end
    end
    if $reads = 3
      set f63 = $fz

      * FVF input impedance at 1 MHz under the section's own drive, at
      * code 63, where every bank unit is switched to nin, so the test
      * current and the x- stack's current, less R's current, enter nin.
      * R's current comes from the lone R. Section B's C current takes
      * section A's admittance, since both run at the same code. The p and
      * n inputs couple through vb, so n reads about 20 % below a drive at
      * nin alone.
      ac lin 1 1meg 1meg
      let rr = -1/i(vpr)
      let ira = (v(a_in) - v(xcore.a_pin))/rr
      let ica = 1 + i(vdrive) - ira
      let yc = ica/(v(a_in) - v(xcore.a_nin))
      let irb = (v(ab) - v(xcore.b_pin))/rr
      let icb = (v(ab) - v(xcore.b_nin))*yc
      let zpa = mag(v(xcore.a_pin)/ira)
      let zpb = mag(v(xcore.b_pin)/irb)
      let zna = mag(v(xcore.a_nin)/ica)
      let znb = mag(v(xcore.b_nin)/icb)
      let zp = zpa
      if zpb > zpa
        let zp = zpb
      end
      let zn = zna
      if znb > zna
        let zn = znb
      end
      set rinp = "$&zp"
      set rinn = "$&zn"
      destroy all
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_v = $code
let vctl_v = $vc
let f0_mhz = $fbest/1e6
let loop_gain = $gbest
let iq_phase_deg = $abest
let r = $rbest
if $rbest < 1
  let r = 1/r
end
let amp_match_pct = 100*(r - 1)
ac lin 1 1meg 1meg
let rlone = 1/mag(i(vpr))
let cunit = mag(i(vpu))/(2*pi*1e6)
let cfixed = 68*cunit
let fideal0 = 1/(2*pi*rlone*cfixed)
let fideal63 = 1/(2*pi*rlone*(cfixed + 63*cunit))
let pull_code0_pct = 100*($f0/fideal0 - 1)
let pull_code63_pct = 100*($f63/fideal63 - 1)
echo "code = $&code_v"
echo "vctl_v = $&vctl_v"
echo "f0_mhz = $&f0_mhz"
echo "loop_gain = $&loop_gain"
echo "iq_phase_deg = $&iq_phase_deg"
echo "amp_match_pct = $&amp_match_pct"
let rin_p_ohm = $rinp
let rin_n_ohm = $rinn
let rin_ohm = rin_p_ohm
if rin_n_ohm > rin_p_ohm
  let rin_ohm = rin_n_ohm
end
echo "pull_code0_pct = $&pull_code0_pct"
echo "rin_p_ohm = $&rin_p_ohm"
echo "rin_n_ohm = $&rin_n_ohm"
echo "rin_ohm = $&rin_ohm"
echo "pull_code63_pct = $&pull_code63_pct"
.endc
.end
