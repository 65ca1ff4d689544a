kaza-quad model fit data, kq_core with the loop broken
* ------------------------------------------------------------------------------
* model_ac.sp -- section transfers and input impedances for the model fit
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

* vctl stands in for the amplitude loop and is searched for unity loop gain
Vctl    vctl_s  0  0.6
Rctl    vctl_s  vctl  10k

* ------------------------------------------------------------------------------
* Code through kit buffers
* ------------------------------------------------------------------------------
Vc5     c5_s  0  0
Vc4     c4_s  0  0
Vc3     c3_s  0  0
Vc2     c2_s  0  0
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
* Vab reads section A's output current into section B. b_out drives a replica
* of section A's input, so the break sees the load that the closed loop has.
Itest   0  a_in  dc 0 ac 1
Xcore   a_in a_out a_xn a_xo b_in b_out b_xp b_xo vref vctl bias
+       code5 code4 code3 code2 code1 code0 vdd 0 kq_core
Vab     a_out  b_in  0
Vret    b_out  r_in  0
Xrep    r_in r_pin r_nin r_xp r_xn r_xo vref vctl bias vdd 0 kq_allpass
Xrepk   r_in r_nin code5 code4 code3 code2 code1 code0 0 kq_trim_bank
Rrxp    r_xp  half  20k
Rrxn    r_xn  half  20k
Rrxo    r_xo  half  1k

* Spare outputs into the detector and its replica, as in the closed macro.
* Against a 20 kOhm stand-in the detector input raises the zero-phase
* frequency by about 0.6 % at tt, so the real detectors are kept.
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
set wr_singlescale
set wr_vecnames
op
let vddv = v(vdd)
set vddv = "$&vddv"

* ------------------------------------------------------------------------------
* Unity loop gain at the search code
* ------------------------------------------------------------------------------
* vctl is bisected for unity loop gain at the zero-phase frequency of code
* 25. A failed meas keeps the -1 set here, and stops the search.
set search_code = 25
set search_passes = 0
set search_vctl_steps = 11
set search_stage = 0
source $ROOT/benches/loop_search.ctl
set failed = 0
set fz = 0

while $search_stage < 3
  * After the first step only 0.8 to 1.25 times the last zero-phase
  * frequency is swept, at the same density.
  if $fz = 0
    ac dec 100 300k 3meg
  else
    let flo = $fz*0.8
    let fhi = $fz*1.25
    ac dec 100 $&flo $&fhi
  end
  let loopgain = i(vret)
  let loopphase = 180/pi*cph(loopgain)
  let fzero = -1
  meas ac fzero when loopphase=0 fall=1
  set fz = "$&fzero"
  if $fz < 0
    set failed = 1
    destroy all
    break
  end
  let gmag = mag(loopgain)
  meas ac gzero find gmag when loopphase=0 fall=1
  set gz = "$&gzero"
  destroy all

  set search_gain = $gz
  source $ROOT/benches/loop_search.ctl
end

* ------------------------------------------------------------------------------
* Sweeps at the fit codes
* ------------------------------------------------------------------------------
* kaza_quad/model.py writes this list on every run (FIT_CODES for a whole
* fit, a code and its neighbours for a fit near one code) and reads one file
* for each code.
if $failed = 0
  foreach code 0 1 2 3 4 5 6 8 9 10 12 16 17 18 20 21 24 25 31 32 33 34 36 40 42 47 48 55 59 61 62 63
    let c = $code
    let bit5 = $vddv*(floor(c/32) - 2*floor(c/64))
    let bit4 = $vddv*(floor(c/16) - 2*floor(c/32))
    let bit3 = $vddv*(floor(c/8) - 2*floor(c/16))
    let bit2 = $vddv*(floor(c/4) - 2*floor(c/8))
    let bit1 = $vddv*(floor(c/2) - 2*floor(c/4))
    let bit0 = $vddv*(c - 2*floor(c/2))
    alter vc5 dc = $&bit5
    alter vc4 dc = $&bit4
    alter vc3 dc = $&bit3
    alter vc2 dc = $&bit2
    alter vc1 dc = $&bit1
    alter vc0 dc = $&bit0
    ac dec 40 300k 3meg
    let ha = i(vab)
    let hb = i(vret)/i(vab)
    let za = v(a_in)
    let zb = v(b_in)/i(vab)
    let zr = v(r_in)/i(vret)
    let ha_re = real(ha)
    let ha_im = imag(ha)
    let hb_re = real(hb)
    let hb_im = imag(hb)
    let za_re = real(za)
    let za_im = imag(za)
    let zb_re = real(zb)
    let zb_im = imag(zb)
    let zr_re = real(zr)
    let zr_im = imag(zr)
    wrdata model_ac_{$code}.dat ha_re ha_im hb_re hb_im za_re za_im zb_re zb_im zr_re zr_im
    destroy all
  end

  * lone R and bank unit at this temperature
  ac lin 1 1meg 1meg
  let r_lone_ohm = 1/mag(i(vpr))
  let c_unit_f = mag(i(vpu))/(2*pi*1e6)
  let vctl_v = $vc
  let f_zero_hz = $fz
  let loop_gain = $gz
  echo "vctl_v = $&vctl_v"
  echo "f_zero_hz = $&f_zero_hz"
  echo "loop_gain = $&loop_gain"
  echo "r_lone_ohm = $&r_lone_ohm"
  echo "c_unit_f = $&c_unit_f"
else
  echo "model_ac: no zero-phase crossing between 300 kHz and 3 MHz at code 25"
end
.endc
.end
