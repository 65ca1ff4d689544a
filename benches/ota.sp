Amplitude loop integrator: gm, zero, preset, clamps and pull-down
* ------------------------------------------------------------------------------
* ota.sp -- kq_ota gm, zero, preset, clamps and pull-down
* ------------------------------------------------------------------------------
.param vsetv=0.44
.param dinn=0
* Expected operating vctl of the corner, told apart by its supply
.param vop={vdd < 1.17 ? 0.69 : vdd > 1.26 ? 0.49 : 0.59}

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vref    vddr   0  {vdd}
Vdig    vdig   0  {vdd}
Ven     en_s   0  dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
Xen     en     en_s  vdig 0  sg13g2_buf_1

* Bias diode as kq_bias builds it, pulled to vdd while en is low
Ibias   bias   0  dc 10u pwl(0 0 1u 0 1.2u 10u)
XMbias  bias   bias  vddr vddr sg13_lv_pmos w=4u l=2u
XMboff  bias   en    vddr vddr sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* vset through the set load, vpk through the detector filter. vpk is zero at
* enable, as after a disable, and reaches vset at 4 us, which closes the preset
* window; a 10 mV, 2 MHz tone on vpk from 8 to 18 us, then a 100 mV overshoot
* from 20 us.
Vset    inp_s  0  {vsetv}
Rset    inp_s  inp  200k
Vpk     inn_a  0  dc {vsetv+dinn} pwl(0 0 4u 0 4.1u {vsetv+dinn} 20u {vsetv+dinn} 20.1u {vsetv+dinn+0.1})
Vrip    inn_s  inn_a  dc 0 sin(0 10m 2meg 8u 0 0 0)
Rpk     inn_s  inn  600k
Cin     inp    0  0.6p
Cin2    inn    0  0.6p

* ------------------------------------------------------------------------------
* Device under test and its load, the four section tails
* ------------------------------------------------------------------------------
Xdut    inp inn en vctl bias vdd 0 kq_ota
XMt1    vtd  vctl t1 0 sg13_lv_nmos w=2u l=1u
XRt1    t1 tm1 0 rppd w=1u l=30u
Vtm1    tm1 0 0
XMt2    vtd  vctl t2 0 sg13_lv_nmos w=2u l=1u
XRt2    t2 0 0 rppd w=1u l=30u
XMt3    vtd  vctl t3 0 sg13_lv_nmos w=2u l=1u
XRt3    t3 0 0 rppd w=1u l=30u
XMt4    vtd  vctl t4 0 sg13_lv_nmos w=2u l=1u
XRt4    t4 0 0 rppd w=1u l=30u
Cw      vctl 0 40f
Vtd     vtd  0 0.6

* Zero: a third copy with its output returned to vop through 100 MOhm, so it
* rests in its linear range, driven at inp
Xz      inz inn en vz bias vdd3 0 kq_ota
Vdd3    vdd3   0  {vdd}
Vinz    inz_s  inp_s dc 0 ac 1
Rinz    inz_s  inz  200k
Rz      vz     vzr  100meg
Vzr     vzr    0    {vop}

* Output held at vop for gm and offset, same inputs
Xgm     inp inn en vgm bias vdd2 0 kq_ota
Vdd2    vdd2   0  {vdd}
Vgm     vgm 0 {vop}

.control
set num_threads=1
save v(vz) v(vctl) v(xdut.c) v(xdut.pb) i(vtm1) i(vdd) i(vgm) v(en) @n.xdut.xmkx.nsg13_lv_nmos[ids]

* ------------------------------------------------------------------------------
* Enable, preset window, ripple and pull-down
* ------------------------------------------------------------------------------
tran 5n 26u 0 5n
meas tran t_on    when v(xdut.pb)=0.6 fall=1
meas tran t_off   when v(xdut.pb)=0.6 rise=1
let window_us = 1e6*(t_off - t_on)
print window_us
let t_pre = t_off - 0.2u
meas tran preset_vctl_v find v(vctl) at=t_pre
meas tran itail   find i(vtm1) at=t_pre
let preset_tail_ua = 1e6*itail
print preset_tail_ua
meas tran idd     avg i(vdd) from=10u to=18u
let idd_ua = -1e6*idd
print idd_ua
meas tran pulldown_a max @n.xdut.xmkx.nsg13_lv_nmos[ids] from=20u to=26u
let pulldown_na = 1e9*pulldown_a
print pulldown_na
meas tran v20 find v(vctl) at=20u
meas tran v25 find v(vctl) at=25u
let pulldown_drop_mv = 1000*(v20 - v25)
print pulldown_drop_mv

* vctl ripple, the 2 MHz part of vctl from 10 to 18 us for 10 mV at inn
set keep_tran = "$curplot"
linearize v(vctl)
let tt = time
let vv = v(vctl)
let win = (tt ge 10u) & (tt lt 18u)
let nwin = mean(win)
let tm = mean(win*tt)/nwin
let vm = mean(win*vv)/nwin
let slope = mean(win*(tt - tm)*(vv - vm))/mean(win*(tt - tm)*(tt - tm))
let vd = vv - vm - slope*(tt - tm)
let vs = mean(win*vd*sin(2*pi*2e6*(tt - 8u)))*2/nwin
let vc = mean(win*vd*cos(2*pi*2e6*(tt - 8u)))*2/nwin
let vctl_ripple_mv = 1000*sqrt(vs*vs + vc*vc)
print vctl_ripple_mv

* ------------------------------------------------------------------------------
* Transconductance and clamps, operating points with en high
* ------------------------------------------------------------------------------
alter Vpk dc = 0.435
op
let i1 = i(vgm)
set gmi1 = "$&i1"
alter Vpk dc = 0.445
op
let i2 = i(vgm)
let gm_us = 1e6*abs(i2 - $gmi1)/10m
print gm_us
set gmv = "$&gm_us"
alter Vpk dc = 0.44
op
let offset_mv = 1000*i(vgm)/($gmv*1e-6)
print offset_mv

ac dec 50 100 1meg
meas ac fz_hz when vp(vz)=-0.785398 from=2k
meas ac hmid find vm(vz) at=100k
let gmr = hmid
print gmr

* Upper clamp with vpk far below vset but above the window's release level,
* lower with vpk just above vset
alter Vpk dc = 0.3
op
let clamp_hi_v = v(vctl)
let clamp_hi_tail_ua = 1e6*i(vtm1)
print clamp_hi_v clamp_hi_tail_ua
alter Vpk dc = 0.47
op
let clamp_lo_v = v(vctl)
let clamp_lo_tail_ua = 1e6*i(vtm1)
print clamp_lo_v clamp_lo_tail_ua
.endc
.end
