kaza-quad core AC, loop broken at section A input, core alone
* ------------------------------------------------------------------------------
* core_ac.sp -- broken-loop angle of the drawn core alone
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_allpass.spice
.include $ROOT/cells/kq_trim_bank.spice
.include $ROOT/cells/kq_bias.spice

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
* bias and vref come from kq_bias as in the closed macro. itarget, which
* feeds the detector there, goes into 40 kOhm.
Vdd     vdd     0       {vdd}
Vdig    vdig    0       {vdd}
Vhalf   half    0       {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Vrefm   iref_s  iref    0
Xbias   iref vdig bias vref itarget vdd 0 kq_bias
Rtgt    itarget 0       40k

* vctl stands in for the amplitude loop, searched below for unity loop gain
Vctl    vctl_s  0       0.6
Rctl    vctl_s  vctl    10k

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

* Spare outputs into their detector-input level, outputs into 1 kOhm
Raxn    a_xn  half  20k
Rbxp    b_xp  half  20k
Rlai    a_xo  lai   1k
Vlai    lai   half  0
Rlbq    b_xo  lbq   1k
Vlbq    lbq   half  0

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
* Search
* ------------------------------------------------------------------------------
* The code is searched on the zero-phase frequency, then vctl for unity loop
* gain, twice. The last vctl run is at the code and vctl found, so the
* outputs are read there. A vctl run takes fz as a code run does, so the
* second code search takes the last vctl run as its run at the first code.
set search_target = 1e6
set search_code = 32
set search_passes = 2
set search_vctl_steps = 9
set search_reuse = 1
set search_stage = 0
source $ROOT/benches/loop_search.ctl

while $search_stage < 3
  * zero-phase frequency of the broken loop
  ac dec 200 300k 3meg
  let loopgain = i(vret)
  let loopphase = 180/pi*cph(loopgain)
  meas ac fzero when loopphase=0 fall=1
  set fz = "$&fzero"

  * Loop and outputs at that frequency. The code search reads fz alone, so
  * this second analysis, which solves the operating point again, is left
  * out there. A second code search that keeps the code runs no vctl search,
  * so f0 is taken here and not from the last run.
  if $search_stage = 2
    set f0 = $fz
    ac lin 1 $fz $fz
    let loopgain = i(vret)
    let gmag = mag(loopgain)
    set gz = "$&gmag"
    let iq = i(vlai)/i(vlbq)
    let angle = 180/pi*ph(iq)
    let ratio = mag(iq)
    set angle = "$&angle"
    set ratio = "$&ratio"
    set search_gain = $gz
  end
  destroy all

  set search_figure = $fz
  source $ROOT/benches/loop_search.ctl
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_v = $code
let vctl_v = $vc
let f0_mhz = $f0/1e6
let loop_gain = $gz
let iq_phase_deg = $angle
let r = $ratio
if $ratio < 1
  let r = 1/r
end
let amp_match_pct = 100*(r - 1)
echo "code = $&code_v"
echo "vctl_v = $&vctl_v"
echo "f0_mhz = $&f0_mhz"
echo "loop_gain = $&loop_gain"
echo "iq_phase_deg = $&iq_phase_deg"
echo "amp_match_pct = $&amp_match_pct"
.endc
.end
