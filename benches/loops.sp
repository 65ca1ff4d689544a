FVF and vref buffer loop margins
* ------------------------------------------------------------------------------
* loops.sp -- phase margin of the FVF loops and the vref buffer
* ------------------------------------------------------------------------------
* Each loop is a copy of the cell's devices, marked "copy CELL.INSTANCE" and
* checked against the cell by tests/test_loops_replica.py. The loops are
* broken by Tian's method (voltage and current injection at one gate node),
* which leaves every operating point as it is.

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vdig    vdig   0      {vdd}
Iref    vdd    iref_s 10u
Rref    vdd    iref_s 10meg
Cref    vdd    iref_s 1p
Vrefm   iref_s iref   0
Ven     en_s   0      {vdd}
Ren     en_s   en_a   1k
Xen     en     en_a   vdig   0      sg13g2_buf_1

Xbias   iref   en     bias   vref   itarget vdd    0      kq_bias
Rtgt    itarget 0      40k
Cbias   bias   0      500f

* ------------------------------------------------------------------------------
* Trim code 28 through kit buffers
* ------------------------------------------------------------------------------
Vc5     c5_s   0      0
Vc4     c4_s   0      {vdd}
Vc3     c3_s   0      {vdd}
Vc2     c2_s   0      {vdd}
Vc1     c1_s   0      0
Vc0     c0_s   0      0
Xb5     code5  c5_s   vdig   0      sg13g2_buf_1
Xb4     code4  c4_s   vdig   0      sg13g2_buf_1
Xb3     code3  c3_s   vdig   0      sg13g2_buf_1
Xb2     code2  c2_s   vdig   0      sg13g2_buf_1
Xb1     code1  c1_s   vdig   0      sg13g2_buf_1
Xb0     code0  c0_s   vdig   0      sg13g2_buf_1

* ==============================================================================
* FVF loops
* ==============================================================================

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
XR1     in     r1     0      rppd   w=1u   l=15.2u         $ copy kq_allpass.XR1
XR2     r1     r2     0      rppd   w=1u   l=15.2u         $ copy kq_allpass.XR2
XR3     r2     r3     0      rppd   w=1u   l=15.2u         $ copy kq_allpass.XR3
XR4     r3     pin    0      rppd   w=1u   l=15.2u         $ copy kq_allpass.XR4
XC      in     nin    cap_cmim w=60.2u l=60.2u             $ area of kq_allpass's 68 fixed units
Xbank   in     nin    code5  code4  code3  code2  code1  code0  0      kq_trim_bank
Cin     in     0      30f

* Previous section's push-pull output, gates held by 20 uA diodes
XMXp    in     dp     vdd    vdd    sg13_lv_pmos w=30u l=1.5u ng=3 $ copy kq_allpass.XMXp
XMXn    in     dn     0      0      sg13_lv_nmos w=45u l=2.25u ng=3 $ copy kq_allpass.XMXn
XDp     dp     dp     vdd    vdd    sg13_lv_pmos w=30u l=1.5u ng=3
XDn     dn     dn     0      0      sg13_lv_nmos w=45u l=2.25u ng=3
Idp     dp     0      20u
Idn     vdd    dn     20u

* ------------------------------------------------------------------------------
* Follower gate bias
* ------------------------------------------------------------------------------
XMPb    vb     bias   vdd    vdd    sg13_lv_pmos w=4u l=2u $ copy kq_allpass.XMPb
XMb1    vb     vb     vbx    0      sg13_lv_nmos w=6.7u l=1u $ copy kq_allpass.XMb1
XRb     vbx    0      0      rppd   w=0.5u l=57.7u         $ copy kq_allpass.XRb

* ------------------------------------------------------------------------------
* p input, broken at ap (drv_p to gate_p)
* ------------------------------------------------------------------------------
XMPp    drv_p  bias   vdd    vdd    sg13_lv_pmos w=12u l=2u $ copy kq_allpass.XMPp
XM1p    drv_p  vb     pin    0      sg13_lv_nmos w=20u l=1u $ copy kq_allpass.XM1p
XM2p    pin    gate_p 0      0      sg13_lv_nmos w=6u l=3u $ copy kq_allpass.XM2p
XM3p    p3     gate_p 0      0      sg13_lv_nmos w=6u l=3u $ copy kq_allpass.XM3p
XM4p    z      vb     p3     0      sg13_lv_nmos w=20u l=1u $ copy kq_allpass.XM4p
XCap    drv_p  0      cap_cmim w=14.1u l=14.1u             $ copy kq_allpass.XCap
Vinjp   gate_p drv_p  dc     0      ac     0
Iinjp   0      drv_p  dc     0      ac     0

* ------------------------------------------------------------------------------
* n input and PMOS mirror, broken at an (drv_n to gate_n)
* ------------------------------------------------------------------------------
XMPn    drv_n  bias   vdd    vdd    sg13_lv_pmos w=12u l=2u $ copy kq_allpass.XMPn
XM1n    drv_n  vb     nin    0      sg13_lv_nmos w=20u l=1u $ copy kq_allpass.XM1n
XM2n    nin    gate_n 0      0      sg13_lv_nmos w=6u l=3u $ copy kq_allpass.XM2n
XM3n    n3     gate_n 0      0      sg13_lv_nmos w=6u l=3u $ copy kq_allpass.XM3n
XM4n    nm     vb     n3     0      sg13_lv_nmos w=20u l=1u $ copy kq_allpass.XM4n
XCan    drv_n  0      cap_cmim w=14.1u l=14.1u             $ copy kq_allpass.XCan
XMPd    nm     nm     vdd    vdd    sg13_lv_pmos w=80u l=2u ng=8 $ copy kq_allpass.XMPd
XMPc    z      nm     vdd    vdd    sg13_lv_pmos w=80u l=2u ng=8 $ copy kq_allpass.XMPc
Vinjn   gate_n drv_n  dc     0      ac     0
Iinjn   0      drv_n  dc     0      ac     0

* ------------------------------------------------------------------------------
* Wiring of the drawn core
* ------------------------------------------------------------------------------
* Section A's wiring at ap, an, pin and nin in the extracted core (signoff
* extract of kq_core), each net's capacitors summed and taken to ground. The
* copies above carry none of it.
Cap     drv_p  0      45f                                  $ ap, 23 fF of it to an
Can     drv_n  0      56f
Cpin    pin    0      61f
Cnin    nin    0      394f                                 $ nin, 207 fF to vss and 62 fF to the b5 bank net

* ------------------------------------------------------------------------------
* z node
* ------------------------------------------------------------------------------
XRz     z      vref   0      rppd   w=1u   l=42.1u         $ copy kq_allpass.XRz
XMa     vdd    z      sa     0      sg13_lv_nmos w=20u l=1u ng=2 $ copy kq_allpass.XMa
XMta    sa     vctl   ta     0      sg13_lv_nmos w=2u l=1u $ copy kq_allpass.XMta
XRta    ta     0      0      rppd   w=1u   l=30u           $ copy kq_allpass.XRta
Vctl    vctl_s 0      0.6
Rctl    vctl_s vctl   10k

* ==============================================================================
* vref buffer loop
* ==============================================================================

* ------------------------------------------------------------------------------
* Reference input and vref level
* ------------------------------------------------------------------------------
Ibref   vdd    bref_s 10u
Rbref   vdd    bref_s 10meg
Vbref   bref_s biref  0
XRi     biref  bgb    0      rppd   w=0.5u l=38.5u         $ copy kq_bias.XRi
XMIc    bgb    biref  bni    0      sg13_lv_nmos w=4u l=0.5u $ copy kq_bias.XMIc
XMIm    bni    bgb    0      0      sg13_lv_nmos w=2u l=2u $ copy kq_bias.XMIm
XMPr    vrep   bias   vdd    vdd    sg13_lv_pmos w=4u l=2u $ copy kq_bias.XMPr
XMR     vrep   vrep   vrs    0      sg13_lv_nmos w=10u l=1u $ copy kq_bias.XMR
XRr     vrs    0      0      rppd   w=0.5u l=65.4u         $ copy kq_bias.XRr

* ------------------------------------------------------------------------------
* Buffer, broken at the inverting input
* ------------------------------------------------------------------------------
XMTt    tail   biref  nt     0      sg13_lv_nmos w=4u l=0.5u $ copy kq_bias.XMTt
XMTb    nt     bgb    0      0      sg13_lv_nmos w=2u l=2u $ copy kq_bias.XMTb
XMA1    da     gate_v tail   0      sg13_lv_nmos w=4u l=1u $ copy kq_bias.XMA1
XMA2    o1     vrep   tail   0      sg13_lv_nmos w=4u l=1u $ copy kq_bias.XMA2
XMLa    da     da     vdd    vdd    sg13_lv_pmos w=8u l=0.5u $ copy kq_bias.XMLa
XMLb    o1     da     vdd    vdd    sg13_lv_pmos w=8u l=0.5u $ copy kq_bias.XMLb
XMO     drv_v  o1     vdd    vdd    sg13_lv_pmos w=48u l=0.5u ng=6 $ copy kq_bias.XMO
XMKt1   drv_v  biref  nk1    0      sg13_lv_nmos w=4u l=0.5u $ copy kq_bias.XMKt1
XMKb1   nk1    bgb    0      0      sg13_lv_nmos w=2u l=2u $ copy kq_bias.XMKb1
XMKt2   drv_v  biref  nk2    0      sg13_lv_nmos w=4u l=0.5u $ copy kq_bias.XMKt2
XMKb2   nk2    bgb    0      0      sg13_lv_nmos w=2u l=2u $ copy kq_bias.XMKb2
XMKt3   drv_v  biref  nk3    0      sg13_lv_nmos w=4u l=0.5u $ copy kq_bias.XMKt3
XMKb3   nk3    bgb    0      0      sg13_lv_nmos w=2u l=2u $ copy kq_bias.XMKb3
XCc     o1     cc     cap_cmim w=21.6u l=21.6u             $ copy kq_bias.XCc
XRc     cc     drv_v  0      rppd   w=1u   l=11.5u         $ copy kq_bias.XRc
XMSo    o1     vdig   vdd    vdd    sg13_lv_pmos w=1u l=0.13u $ copy kq_bias.XMSo
XMSv    drv_v  0      0      0      sg13_lv_nmos w=1u l=0.13u $ copy kq_bias.XMSv
Vinjv   gate_v drv_v  dc     0      ac     0
Iinjv   0      drv_v  dc     0      ac     0

* ------------------------------------------------------------------------------
* Buffer load
* ------------------------------------------------------------------------------
* drv_v is the copy of vref
* Three pair gates with their split tails, and two Rz returns into z nodes
* that each hold one pair gate
Xq1     vdd    drv_v  q1     0      sg13_lv_nmos w=20u l=1u ng=2
Xqt1    q1     vctl   qt1    0      sg13_lv_nmos w=2u l=1u
Xqr1    qt1    0      0      rppd   w=1u   l=30u
Xq2     vdd    drv_v  q2     0      sg13_lv_nmos w=20u l=1u ng=2
Xqt2    q2     vctl   qt2    0      sg13_lv_nmos w=2u l=1u
Xqr2    qt2    0      0      rppd   w=1u   l=30u
Xq3     vdd    drv_v  q3     0      sg13_lv_nmos w=20u l=1u ng=2
Xqt3    q3     vctl   qt3    0      sg13_lv_nmos w=2u l=1u
Xqr3    qt3    0      0      rppd   w=1u   l=30u
Cvr     drv_v  0      100f
Xqza    drv_v  qza    0      rppd   w=1u   l=38.5u
Xqa     vdd    qza    qa     0      sg13_lv_nmos w=20u l=1u ng=2
Xqta    qa     vctl   qta    0      sg13_lv_nmos w=2u l=1u
Xqra    qta    0      0      rppd   w=1u   l=30u
Xqzb    drv_v  qzb    0      rppd   w=1u   l=38.5u
Xqb     vdd    qzb    qb     0      sg13_lv_nmos w=20u l=1u ng=2
Xqtb    qb     vctl   qtb    0      sg13_lv_nmos w=2u l=1u
Xqrb    qtb    0      0      rppd   w=1u   l=30u

.control
set num_threads=1
op
let pin_v = v(pin)
let nin_v = v(nin)
let vref_copy_v = v(drv_v)
echo "pin_v = $&pin_v"
echo "nin_v = $&nin_v"
echo "vref_copy_v = $&vref_copy_v"

* ------------------------------------------------------------------------------
* Tian injection, one loop at a time
* ------------------------------------------------------------------------------
* The voltage run gives tv = -v(driver)/v(gate), the current run
* ti = -i(driver)/i(gate), and the loop gain is (tv ti - 1)/(tv + ti + 2).
set worst = 999
foreach loop p n v
  alter vinj$loop ac = 1
  ac dec 40 1k 10g
  let tv = -v(drv_$loop)/v(gate_$loop)
  set vrun = $curplot
  alter vinj$loop ac = 0

  alter iinj$loop ac = 1
  ac dec 40 1k 10g
  alter iinj$loop ac = 0
  let igate = -i(vinj$loop)
  let ti = -(igate - 1)/igate
  let tv = {$vrun}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)

  * a failed search keeps the old value, so start from -1
  let fu = -1
  meas ac fu when tdb=0 fall=1
  if fu > 0
    meas ac phu find tph at=fu
    let pm = 180 + phu
    let fu_mhz = fu/1e6
    set pm_$loop = "$&pm"
    set fu_$loop = "$&fu_mhz"
    set ok_$loop = 1
    if pm < $worst
      set worst = "$&pm"
    end
  else
    set ok_$loop = 0
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A loop with no crossover prints nothing, so its row and pm_deg fail.
if $ok_p = 1
  echo "pm_fvf_p_deg = $pm_p"
  echo "fu_fvf_p_mhz = $fu_p"
end
if $ok_n = 1
  echo "pm_fvf_n_deg = $pm_n"
  echo "fu_fvf_n_mhz = $fu_n"
end
if $ok_v = 1
  echo "pm_vref_deg = $pm_v"
  echo "fu_vref_mhz = $fu_v"
end
if $ok_p + $ok_n + $ok_v = 3
  echo "pm_deg = $worst"
end
.endc
.end
