kaza-quad trim transient of the whole macro at one code
* ------------------------------------------------------------------------------
* trim_tran.sp -- whole-macro transient at one trim code
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_top.spice

* The trim command rewrites this line for each code it runs.
.param code = 28
.param ten = 1u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdig    vdig    0  {vdd}
Vhalf   half    0  {vdd/2}
* The reference pin carries 5 pF. With 1 pF the run at code 24, tt, stopped
* with 'timestep too small' at iref_s 1.2 us after enable.
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Cref    iref_s  0       5p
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
* Macro and loads
* ------------------------------------------------------------------------------
Xdut    iref en code5 code4 code3 code2 code1 code0 iout qout vdd 0 kq_top
Rli     iout  li  1k
Vli     li    half  0
Rlq     qout  lq  1k
Vlq     lq    half  0

.control
set num_threads=1
save i(Vli)
tran 10n 60u 0 10n
let iout = i(Vli)
set wr_singlescale
set wr_vecnames
wrdata trim_iout.dat iout
.endc
.end
