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

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"

* ------------------------------------------------------------------------------
* Search state
* ------------------------------------------------------------------------------
* Phases 0 and 2 bisect the code on the zero-phase frequency (f falls as the
* code rises), 1 and 3 bisect vctl for unity loop gain, 4 reads the outputs.
set ftarget = 1e6
set code = 32
set clo = 0
set chi = 63
set fclo = -1
set fchi = -1
set vc = 0.6
set vlo = 0.3
set vhi = 1.0
set vsteps = 0
set phase = 0
set best = 32
set count = 0

while $count < 40
  let count = $count + 1
  set count = "$&count"

  * code bits and vctl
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
  alter vctl dc = $vc

  * zero-phase frequency of the broken loop
  ac dec 200 300k 3meg
  let loopgain = i(vret)
  let loopphase = 180/pi*cph(loopgain)
  meas ac fzero when loopphase=0 fall=1
  set fz = "$&fzero"

  * loop and outputs at that frequency
  ac lin 1 $fz $fz
  let loopgain = i(vret)
  let gmag = mag(loopgain)
  set gz = "$&gmag"
  let iq = i(vlai)/i(vlbq)
  let angle = 180/pi*ph(iq)
  let ratio = mag(iq)
  set angle = "$&angle"
  set ratio = "$&ratio"
  destroy all

  * update the state
  if $phase = 0 | $phase = 2
    if $fz > $ftarget
      set clo = $code
      set fclo = $fz
    else
      set chi = $code
      set fchi = $fz
    end
    if $chi - $clo > 1
      let c = floor(($clo + $chi)/2)
      set code = "$&c"
    else
      if $fclo < 0
        set best = $chi
      else
        if $fchi < 0
          set best = $clo
        else
          if $fclo - $ftarget < $ftarget - $fchi
            set best = $clo
          else
            set best = $chi
          end
        end
      end
      set code = $best
      set vlo = 0.3
      set vhi = 1.0
      set vsteps = 0
      let ph = $phase + 1
      set phase = "$&ph"
    end
  else
    if $phase = 1 | $phase = 3
      if $vsteps > 0
        if $gz < 1
          set vlo = $vc
        else
          set vhi = $vc
        end
      end
      let vsteps = $vsteps + 1
      set vsteps = "$&vsteps"
      if $vsteps > 9
        let ph = $phase + 1
        set phase = "$&ph"
        if $phase = 2
          set clo = 0
          set chi = 63
          set fclo = -1
          set fchi = -1
          set code = $best
        end
      else
        let v = ($vlo + $vhi)/2
        set vc = "$&v"
      end
    else
      set fbest = $fz
      set gbest = $gz
      set abest = $angle
      set rbest = $ratio
      set count = 99
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_v = $best
let vctl_v = $vc
let f0_mhz = $fbest/1e6
let loop_gain = $gbest
let iq_phase_deg = $abest
let r = $rbest
if $rbest < 1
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
