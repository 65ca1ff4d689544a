kaza-quad amplitude loop gain by voltage injection at vctl
* ------------------------------------------------------------------------------
* agc.sp -- amplitude loop gain and phase margin
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_top.spice

.param code   = 28
.param ten    = 1u
.param tinj   = 60u
.param inj_mv = 0.5
.param fbase  = 12.5k

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdig    vdig    0  {vdd}
Vhalf   half    0  {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Cref    iref_s  0       1p
Vrefm   iref_s  iref    0

* ------------------------------------------------------------------------------
* Control inputs through kit buffers
* ------------------------------------------------------------------------------
Ven     en_s  0  pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren     en_s  en_r  200
Xben    en    en_r  vdig 0  sg13g2_buf_1
Vc5     c5_s  0  {vdd*(floor(code/32)-2*floor(code/64))}
Vc4     c4_s  0  {vdd*(floor(code/16)-2*floor(code/32))}
Vc3     c3_s  0  {vdd*(floor(code/8)-2*floor(code/16))}
Vc2     c2_s  0  {vdd*(floor(code/4)-2*floor(code/8))}
Vc1     c1_s  0  {vdd*(floor(code/2)-2*floor(code/4))}
Vc0     c0_s  0  {vdd*(code-2*floor(code/2))}
Xb5     code5 c5_s  vdig 0  sg13g2_buf_1
Xb4     code4 c4_s  vdig 0  sg13g2_buf_1
Xb3     code3 c3_s  vdig 0  sg13g2_buf_1
Xb2     code2 c2_s  vdig 0  sg13g2_buf_1
Xb1     code1 c1_s  vdig 0  sg13g2_buf_1
Xb0     code0 c0_s  vdig 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Macro, composed as in kq_top
* ------------------------------------------------------------------------------
Xcore   loop_a loop_b isense iout loop_b loop_a isense_rep qout vref vctl bias
+       code5 code4 code3 code2 code1 code0 vdd 0 kq_core
Xpeak   isense     itarget en vpk  vset  bias vdd 0 kq_peak
Xrep    isense_rep 0       en vpk2 vset2 bias vdd 0 kq_peak
Xota    vset vpk en vctl_ota bias vdd 0 kq_ota
Xbias   iref en bias vref itarget vdd 0 kq_bias
XW      iout qout isense isense_rep loop_a loop_b vpk vset vctl
+       vref bias itarget en 0 kq_top_wires

* ------------------------------------------------------------------------------
* Injection probe
* ------------------------------------------------------------------------------
* The loop is broken at the OTA output pin, so the vctl route load stays on the
* core side. Looking back, the OTA output sees 800 kOhm in series with 7.5 pF,
* shunted by 0.5 pF, about 0.9 MOhm near a 35 kHz crossover. Looking forward,
* vctl carries only the four tail gates and 100 fF of wire, near 150 fF or
* 30 MOhm at 35 kHz. The ratio of about 30 keeps the error of T near crossover
* to a few percent and under 2 degrees.
*
* The envelope settles within 30 us of the enable at tt, so the probe starts at
* 60 us and the analysis takes the last 80 us. Five tones at 1, 2, 4, 8 and 16
* times fbase fit that window in whole periods. Each 0.5 mV tone moves the
* envelope by about 1 %. The probe is 0 V until tinj, so the operating point is
* untouched. It is a B source because a V source carries only one sine.
Binj    vctl  vctl_ota  v = {inj_mv*1m} * (time > {tinj} ?
+       sin(2*pi*{fbase}*(time-{tinj})) + sin(4*pi*{fbase}*(time-{tinj})) +
+       sin(8*pi*{fbase}*(time-{tinj})) + sin(16*pi*{fbase}*(time-{tinj})) +
+       sin(32*pi*{fbase}*(time-{tinj})) : 0)

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Rli     iout  li  1k
Vli     li    half  0
Rlq     qout  lq  1k
Vlq     lq    half  0

.control
set num_threads=1
save v(vctl) v(vctl_ota) i(Vli)
* The margin reads the envelope, which moved by under 0.1 deg at tt and ss
* and 0.9 deg at ff against a 10 ns step.
tran 20n 150u 0 20n
let iout = i(Vli)
let vctl = v(vctl)
let vota = v(vctl_ota)
set wr_singlescale
set wr_vecnames
wrdata agc.dat vctl vota iout
.endc
.end
