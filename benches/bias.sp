kq_bias block bench
* ------------------------------------------------------------------------------
* bias.sp -- kq_bias levels, vref impedance, power-down, settling
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The loads and the reference source have supplies of their own, so i(vdd)
* is the block's current alone. vddc feeds the PMOS copies, vddl the pairs.
Vdd     vdd     0  {vdd}
Vcopy   vddc    0  {vdd}
Vload   vddl    0  {vdd}
Vdig    vdig    0  {vdd}
Vsrc    vdds    0  {vdd}
Iref    vdds    iref_s  10u
Rref    vdds    iref_s  10meg
Cref    vdds    iref_s  1p
Vrefm   iref_s  iref    0

* ------------------------------------------------------------------------------
* Enable through a kit buffer
* ------------------------------------------------------------------------------
Ven     en_s    0  dc {vdd} pwl(0 0 1u 0 1.002u {vdd})
Ren     en_s    en_a  1k
Xen     en      en_a  vdig  0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
Xbias   iref en bias vref itarget vdd 0 kq_bias

* ------------------------------------------------------------------------------
* Loads on bias
* ------------------------------------------------------------------------------
* One measured unit copy and 29 more unit gates, drains at a typical level
Xunit   du      bias  vddc  vddc  sg13_lv_pmos w=4u l=2u
Vunit   du      0     0.6
Xcopies dc      bias  vddc  vddc  sg13_lv_pmos w=116u l=2u ng=29
Vcopies dc      0     0.6
Cbias   bias    0     60f

* ------------------------------------------------------------------------------
* Loads on vref
* ------------------------------------------------------------------------------
* Three pair devices with their split tails at vctl, the headroom case
Vctl    vctl_s  0     0.9
Rctl    vctl_s  vctl  10k
Xp1     vddl    vref  s1  0  sg13_lv_nmos w=20u l=1u ng=2
Xt1     s1      vctl  t1  0  sg13_lv_nmos w=2u  l=1u
Xr1     t1      0     0      rppd w=1u l=30u
Xp2     vddl    vref  s2  0  sg13_lv_nmos w=20u l=1u ng=2
Xt2     s2      vctl  t2  0  sg13_lv_nmos w=2u  l=1u
Xr2     t2      0     0      rppd w=1u l=30u
Xp3     vddl    vref  s3  0  sg13_lv_nmos w=20u l=1u ng=2
Xt3     s3      vctl  t3  0  sg13_lv_nmos w=2u  l=1u
Xr3     t3      0     0      rppd w=1u l=30u
Cvref   vref    0     100f

* Rz returns, each to a z node that holds one pair gate
Xza     vref    za    0      rppd w=1u l=38.5u
Xpa     vddl    za    sa  0  sg13_lv_nmos w=20u l=1u ng=2
Xta     sa      vctl  ta  0  sg13_lv_nmos w=2u  l=1u
Xra     ta      0     0      rppd w=1u l=30u
Xzb     vref    zb    0      rppd w=1u l=38.5u
Xpb     vddl    zb    sb  0  sg13_lv_nmos w=20u l=1u ng=2
Xtb     sb      vctl  tb  0  sg13_lv_nmos w=2u  l=1u
Xrb     tb      0     0      rppd w=1u l=30u

* 20 uA test current into vref from 6 us, quadrature z currents of 7 uA peak
* each added from 8 us
Itest   0  vref  dc 0 ac 1 sin(0 20u 1meg 6u)
Iza     0  za    dc 0 sin(0 7u 1meg 8u)
Izb     0  zb    dc 0 sin(0 7u 1meg 8.25u)

* ------------------------------------------------------------------------------
* Target input
* ------------------------------------------------------------------------------
* 40 kOhm first, then an NMOS diode
Vtgt    itarget tg    0
Rtgt    tg      0     40k
Rsel    tg      tgd   1e12
Xtd     tgd     tgd   0  0  sg13_lv_nmos w=2u l=1u

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point, enabled
* ------------------------------------------------------------------------------
* op takes the enable source's dc value, the transient its waveform
op
let vddv = v(vdd)
set vddv = "$&vddv"
let vref_v = v(vref)
let bias_ua = 1e6*i(vunit)
let iin = i(vrefm)
let itarget_ua = 1e6*i(vtgt)
let itarget_err_pct = 100*(i(vtgt)/iin - 1)
let bias_err_pct = 100*(i(vunit)/iin - 1)
let idd_on_ua = -1e6*i(vdd)
let tail_vds_v = v(s1) - v(t1)
let vtgt_res_v = v(itarget)
echo "vref_v = $&vref_v"
echo "bias_ua = $&bias_ua"
echo "bias_err_pct = $&bias_err_pct"
echo "itarget_ua = $&itarget_ua"
echo "itarget_err_pct = $&itarget_err_pct"
echo "itarget_res_v = $&vtgt_res_v"
echo "idd_on_ua = $&idd_on_ua"
echo "tail_vds_v = $&tail_vds_v"

alter rtgt = 1e12
alter rsel = 1
op
let itarget_diode_ua = 1e6*i(vtgt)
let itarget_diode_err_pct = 100*(i(vtgt)/i(vrefm) - 1)
let vtgt_dio_v = v(itarget)
echo "itarget_diode_ua = $&itarget_diode_ua"
echo "itarget_diode_err_pct = $&itarget_diode_err_pct"
echo "itarget_diode_v = $&vtgt_dio_v"
alter rtgt = 40k
alter rsel = 1e12

* ------------------------------------------------------------------------------
* vref output impedance
* ------------------------------------------------------------------------------
ac lin 1 1meg 1meg
let vref_zout_ohm = mag(v(vref))
echo "vref_zout_ohm = $&vref_zout_ohm"
destroy all

* ------------------------------------------------------------------------------
* Power-down, enable and settling
* ------------------------------------------------------------------------------
tran 2n 11u
let idd_block = -i(vdd) - i(vcopy)
let idd_pairs = -i(vload)
meas tran idd_off avg idd_block from=0.5u to=0.95u
meas tran idd_pairs_off avg idd_pairs from=0.5u to=0.95u
let idd_off_ua = 1e6*idd_off
let idd_off_pairs_ua = 1e6*idd_pairs_off
echo "idd_off_ua = $&idd_off_ua"
echo "idd_off_pairs_ua = $&idd_off_pairs_ua"
meas tran bias_off avg v(bias) from=0.5u to=0.95u
meas tran vref_off avg v(vref) from=0.5u to=0.95u
meas tran itgt_off avg i(vtgt) from=0.5u to=0.95u
let vddv = $vddv
let bias_off_v = vddv - bias_off
let itarget_off_na = 1e9*itgt_off
echo "bias_off_below_vdd_v = $&bias_off_v"
echo "vref_off_v = $&vref_off"
echo "itarget_off_na = $&itarget_off_na"

* settling to 1 %, from en at half supply
let half = vddv/2
meas tran ten when v(en)=half rise=1
meas tran ifinal avg i(vunit) from=5.5u to=5.9u
meas tran vfinal avg v(vref) from=5.5u to=5.9u
let ibias = i(vunit)
let vr = v(vref)
let ierr = abs(ibias/ifinal - 1) - 0.01
let verr = abs(vr/vfinal - 1) - 0.01
meas tran tib when ierr=0 fall=last from=1u to=5.9u
meas tran tvr when verr=0 fall=last from=1u to=5.9u
let bias_settle_us = 1e6*(tib - ten)
let vref_settle_us = 1e6*(tvr - ten)
let settle_us = bias_settle_us
if vref_settle_us > settle_us
  let settle_us = vref_settle_us
end
echo "bias_settle_us = $&bias_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "settle_us = $&settle_us"

* large signal swing, test current alone, then with the z currents
meas tran vt_max max v(vref) from=7u to=8u
meas tran vt_min min v(vref) from=7u to=8u
meas tran vq_max max v(vref) from=9u to=11u
meas tran vq_min min v(vref) from=9u to=11u
let vref_20ua_pp_mv = 1e3*(vt_max - vt_min)
let vref_all_pp_mv = 1e3*(vq_max - vq_min)
echo "vref_20ua_pp_mv = $&vref_20ua_pp_mv"
echo "vref_all_pp_mv = $&vref_all_pp_mv"
.endc
.end
