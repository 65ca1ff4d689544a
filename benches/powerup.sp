kaza-quad power-up with en held high
* ------------------------------------------------------------------------------
* powerup.sp -- supply ramp with en held high
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_top.spice

.param code  = 28
.param tramp = 10u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The analog supply is switched on under a logic supply that is already up, so
* en and the code come from buffers on the held supply while vdd ramps. The
* reference current and the load return follow the switched supply.
Vdd     vdd     0  pwl(0 0 {tramp} {vdd})
Vdig    vdig    0  {vdd}
Ehalf   half    0  vdd 0 0.5
Biref   vdd     iref_s  i = {10u/vdd} * max(0, min(v(vdd), {vdd}))
Rref    vdd     iref_s  10meg
Cref    iref_s  0       1p
Vrefm   iref_s  iref    0

* ------------------------------------------------------------------------------
* Control inputs through kit buffers
* ------------------------------------------------------------------------------
Ven     en_s  0  {vdd}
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
* Macro and loads
* ------------------------------------------------------------------------------
Xdut    iref en code5 code4 code3 code2 code1 code0 iout qout vdd 0 kq_top
Rli     iout  li  1k
Vli     li    half  0
Rlq     qout  lq  1k
Vlq     lq    half  0

.control
set num_threads=1
save i(Vli) i(Vlq) v(vdd)
* 140 us past the ramp, because at tt the envelope still moves by 5 % 50 us
* after it, and the steady check reads the last 60 us.
* The start-up reads the envelope, which moved by under 0.5 us at every
* corner against a 10 ns step. A 40 ns step stops at iref_s.
tran 20n 150u 0 20n
let iout = i(Vli)
let qout = i(Vlq)
let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat iout qout vsupply
.endc
.end
