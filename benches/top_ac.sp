kaza-quad macro AC, loop opened inside kq_top between section B's x- and loop_a
* ------------------------------------------------------------------------------
* top_ac.sp -- I-to-Q match of the macro with its own loads
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_top.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vdig    vdig    0       {vdd}
Vhalf   half    0       {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Cref    iref_s  0       0.5p
Vrefm   iref_s  iref    0

* vctl stands in for the amplitude loop and is searched for unity loop gain.
* It reaches vctl through 1 H, so the OTA's output and integrator keep their
* load on vctl at 1 MHz while the source sets its level.
Vctl    vctl_s  0       0.6
Lctl    vctl_s  vctl    1

* ------------------------------------------------------------------------------
* en and code through kit buffers
* ------------------------------------------------------------------------------
Ven     en_s  0  {vdd}
Vc5     c5_s  0  0
Vc4     c4_s  0  {vdd}
Vc3     c3_s  0  {vdd}
Vc2     c2_s  0  {vdd}
Vc1     c1_s  0  0
Vc0     c0_s  0  0
Xben    en    en_s  vdig 0  sg13g2_buf_1
Xb5     code5 c5_s  vdig 0  sg13g2_buf_1
Xb4     code4 c4_s  vdig 0  sg13g2_buf_1
Xb3     code3 c3_s  vdig 0  sg13g2_buf_1
Xb2     code2 c2_s  vdig 0  sg13g2_buf_1
Xb1     code1 c1_s  vdig 0  sg13g2_buf_1
Xb0     code0 c0_s  vdig 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* kq_top, opened at loop_a
* ------------------------------------------------------------------------------
* The instances are kq_top's own, with one change: section B's x- leaves the
* core on b_xn and reaches loop_a through Vbrk, so the DC path round the loop
* stays closed. tests/test_top_ac.py holds these lines to kq_top.
Xcore   loop_a loop_b isense iout loop_b b_xn isense_rep qout vref vctl bias
+       code5 code4 code3 code2 code1 code0 vdd 0 kq_core
Xpeak   isense     itarget en vpk  vset  bias vdd 0 kq_peak
Xrep    isense_rep 0       en vpk2 vset2 bias vdd 0 kq_peak
Xota    vset vpk en vctl bias vdd 0 kq_ota
Xbias   iref en bias vref itarget vdd 0 kq_bias
XW      iout qout isense isense_rep loop_a loop_b vpk vset vctl
+       vref bias itarget en 0 kq_top_wires

* The detector's hold is kept at vset, as the settled amplitude loop keeps it,
* so the window and the overshoot pull stay off. Left to itself it rests near
* the window's threshold without a signal, and its linearised rectifier
* carried the loop signal through kq_ota into bias, which moved the loop gain
* by up to 3.5 % between vctl steps of 2 mV.
Evpk    vpk     0       vset 0 1

* Double injection at the break. Iinj drives the search; Vbrk drives one more
* run at the point found, for the voltage ratio.
Vbrk    b_xn    loop_a  dc 0 ac 0
Iinj    0       loop_a  dc 0 ac 1

* Outputs into 1 kOhm
Rli     iout    li      1k
Vli     li      half    0
Rlq     qout    lq      1k
Vlq     lq      half    0

* KLU and no plain Newton start as in section_ac. With the DC path closed the
* operating point at ss often failed gmin and source stepping, and ngspice's
* fallback, a transient from zero, let the loop oscillate and took one moment
* of it as the operating point (loop_a 0.15 V off its rest). 10 GOhm from
* every node to ground lets gmin stepping converge, and draws at most 0.13 nA.
* At 100 GOhm two of 30 samples at ss still fell back during the search, and
* one of them ended 6 % off unity loop gain. The check after the search
* catches a fallback at the point read.
.option klu noopiter rshunt=1e10

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Code on the zero-phase frequency of the current loop gain, then vctl for
* unity gain, once. The current loop gain is what section B's x- delivers over
* what enters section A. I over Q scales as one over the gain of a section, so
* it is taken to unity loop gain by the square root of the gain that the last
* vctl step left, and six vctl steps are enough.
set search_target = 1e6
set search_code = 32
set search_passes = 1
set search_vctl_steps = 6
set search_reuse = 0
set search_stage = 0
source $ROOT/benches/loop_search.ctl

while $search_stage < 3
  if $search_stage = 2
    let flo = $search_figure*0.8
    let fhi = $search_figure*1.25
    ac dec 200 $&flo $&fhi
  else
    ac dec 200 300k 3meg
  end
  let loopgain = i(vbrk)/(1 + i(vbrk))
  let loopphase = 180/pi*cph(loopgain)
  meas ac fzero when loopphase=0 fall=1
  set fz = "$&fzero"
  let gmag = mag(loopgain)
  meas ac gzero find gmag when loopphase=0 fall=1
  set gz = "$&gzero"
  if $search_stage = 2
    let iq = i(vli)/i(vlq)
    let iqangle = 180/pi*cph(iq)
    let iqratio = mag(iq)
    let tire = real(loopgain)
    let tiim = imag(loopgain)
    meas ac azero find iqangle when loopphase=0 fall=1
    meas ac rzero find iqratio when loopphase=0 fall=1
    meas ac tire0 find tire when loopphase=0 fall=1
    meas ac tiim0 find tiim when loopphase=0 fall=1
    set angle = "$&azero"
    set ratio = "$&rzero"
    set tire_s = "$&tire0"
    set tiim_s = "$&tiim0"
  end
  destroy all

  set search_figure = $fz
  set search_gain = $gz
  source $ROOT/benches/loop_search.ctl
end

* ------------------------------------------------------------------------------
* Voltage injection at the point found
* ------------------------------------------------------------------------------
* Middlebrook's double injection gives the loop gain free of the load that
* section A's input puts on section B's x-.
alter @iinj[acmag] = 0
alter @vbrk[acmag] = 1
ac lin 1 $fz $fz
let tv = v(b_xn)/v(loop_a)
let ti = $tire_s + j($tiim_s)
let t = (tv*ti - 1)/(tv + ti - 2)
let t_mag = mag(t)
let ratio_one = $ratio*sqrt(t_mag)
let ratio_pct = 100*(ratio_one - 1)
set ratio_pct = "$&ratio_pct"
set t_mag = "$&t_mag"
destroy all

* ------------------------------------------------------------------------------
* Operating point check
* ------------------------------------------------------------------------------
* An operating point taken from the fallback transient sits off the loop's
* rest, and no figure is printed from it.
op
let rest_offset_mv = 1000*(v(loop_a) - v(xcore.a_pin))
echo "rest_offset_mv = $&rest_offset_mv"
if abs(rest_offset_mv) > 50
  echo "top_ac: loop_a is $&rest_offset_mv mV off section A's p input, not a rest of the loop"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_v = $code
let vctl_v = $vc
let f0_mhz = $fz/1e6
let loop_gain = $t_mag
let iq_phase_deg = $angle
let amp_ratio_pct = $ratio_pct
let amp_match_pct = amp_ratio_pct
if amp_ratio_pct < 0
  let amp_match_pct = 100*(100/(100 + amp_ratio_pct) - 1)
end
echo "code = $&code_v"
echo "vctl_v = $&vctl_v"
echo "f0_mhz = $&f0_mhz"
echo "loop_gain = $&loop_gain"
echo "iq_phase_deg = $&iq_phase_deg"
echo "amp_ratio_pct = $&amp_ratio_pct"
echo "amp_match_pct = $&amp_match_pct"
.endc
.end
