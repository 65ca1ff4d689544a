Peak detector transfer, input node and discharge
* ------------------------------------------------------------------------------
* peak.sp -- kq_peak transfer, input node and discharge
* ------------------------------------------------------------------------------
.param amp=10u
.param ioff=0.5u

* ------------------------------------------------------------------------------
* Supplies, enable and bias
* ------------------------------------------------------------------------------
Vdd     vdd    0  {vdd}
Vref    vddr   0  {vdd}
Vdig    vdig   0  {vdd}
Ven     en_s   0  pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0)
Xen     en     en_s  vdig 0  sg13g2_buf_1

* Bias diode as kq_bias builds it, pulled to vdd while en is low
Ibias   bias   0  pwl(0 0 1u 0 1.2u 10u 21u 10u 21.2u 0)
Rbias   bias   0  10meg
XMbias  bias   bias  vddr vddr sg13_lv_pmos w=4u l=2u
XMboff  bias   en    vddr vddr sg13_lv_pmos w=2u l=0.13u

* Target current from a 10 uA source with 5 MOhm, off while en is low
Itgt    vddr   itarget  pwl(0 0 1u 0 1.2u 10u 21u 10u 21.2u 0)
Rtgt    vddr   itarget  5meg

* ------------------------------------------------------------------------------
* Sense input
* ------------------------------------------------------------------------------
* A 1 MHz current with an offset, through 1 MOhm returned to the node level,
* and the output capacitance of the section's x- devices. The current stops
* with en, as the section's output does; a source left running would drive
* the disabled node far outside the rails.
Bsig    0      isense  i = (v(en_s) > 0.6 ? 1 : 0)*({ioff} + {amp}*sin(2*pi*1e6*(time - 1u)))
Rsig    isense vlev    1meg
Vlev    vlev   0       0.5
Csig    isense 0       60f

Xdut    isense itarget en vpk vset bias vdd 0 kq_peak

* Replica load with its target input grounded, on its own supply
Vdd2    vdd2   0  {vdd}
Bsig2   0      isense2  i = (v(en_s) > 0.6 ? 1 : 0)*({ioff} + {amp}*sin(2*pi*1e6*(time - 1u)))
Rsig2   isense2 vlev    1meg
Csig2   isense2 0       60f
Xrep    isense2 0 en vpk2 vset2 bias vdd2 0 kq_peak

.control
set num_threads=1
save v(vpk) v(vset) v(isense) v(en) v(vset2) i(vdd) i(vdd2)
set tstop = 24u

* ------------------------------------------------------------------------------
* Nominal amplitude
* ------------------------------------------------------------------------------
tran 2n $tstop 0 2n
meas tran vpk_v    avg v(vpk)     from=16u to=20u
meas tran vset_v   avg v(vset)    from=16u to=20u
meas tran isense_v avg v(isense)  from=16u to=20u
meas tran vpk_max  max v(vpk)     from=18u to=20u
meas tran vpk_min  min v(vpk)     from=18u to=20u
let ripple_pk_mv = 1000*(vpk_max - vpk_min)/2
print ripple_pk_mv
meas tran idd      avg i(vdd)  from=16u to=20u
let idd_ua = -1e6*idd
print idd_ua
meas tran idd_off  avg i(vdd)  from=23u to=24u
let idd_off_ua = -1e6*idd_off
print idd_off_ua
meas tran idd2     avg i(vdd2) from=16u to=20u
let idd_rep_ua = -1e6*idd2
print idd_rep_ua
meas tran vset_rep_v avg v(vset2) from=16u to=20u
meas tran ten      when v(en)=0.6 fall=1
* Discharged once vpk is within 5 % of its enabled reading of zero amplitude,
* taken here as 0 V since bias is off.
let vdis = 0.05*vpk_v
meas tran tdis     when v(vpk)=vdis fall=1 from=21u
let discharge_ns = 1e9*(tdis - ten)
print discharge_ns

set vpk10 = "$&vpk_v"
set vset10 = "$&vset_v"

* Input impedance from the fundamental of the node voltage
linearize v(isense)
let tt = time
let vi = v(isense)
let win = (tt ge 16u) & (tt lt 20u)
let nwin = mean(win)
let vs = mean(win*vi*sin(2*pi*1e6*(tt - 1u)))*2/nwin
let vc = mean(win*vi*cos(2*pi*1e6*(tt - 1u)))*2/nwin
let zin_ohm = sqrt(vs*vs + vc*vc)/10u
print zin_ohm
setplot tran1
linearize v(vpk)
let tt = time
let vv = v(vpk)
let win = (tt ge 16u) & (tt lt 20u)
let nwin = mean(win)
let vs = mean(win*vv*sin(2*pi*2e6*(tt - 1u)))*2/nwin
let vc = mean(win*vv*cos(2*pi*2e6*(tt - 1u)))*2/nwin
let ripple_2mhz_mv = 1000*sqrt(vs*vs + vc*vc)
print ripple_2mhz_mv
let vs = mean(win*vv*sin(2*pi*1e6*(tt - 1u)))*2/nwin
let vc = mean(win*vv*cos(2*pi*1e6*(tt - 1u)))*2/nwin
let ripple_1mhz_mv = 1000*sqrt(vs*vs + vc*vc)
print ripple_1mhz_mv

* ------------------------------------------------------------------------------
* Amplitude steps around the target
* ------------------------------------------------------------------------------
set tstop = 18u
alterparam amp=9u
reset
tran 2n $tstop 0 2n
meas tran vpk_9    avg v(vpk)  from=14u to=18u
set vpk9 = "$&vpk_9"
alterparam amp=11u
reset
tran 2n $tstop 0 2n
meas tran vpk_11   avg v(vpk)  from=14u to=18u
set vpk11 = "$&vpk_11"

let gain_mv_per_ua = 1000*($vpk11 - $vpk9)/2
print gain_mv_per_ua
let slope = ($vpk11 - $vpk9)/2u
let peak_at_vset_ua = 1e6*(10u + ($vset10 - $vpk10)/slope)
print peak_at_vset_ua
.endc
.end
