* ------------------------------------------------------------------------------
* kq_bias.spice -- bias mirror, power-down and vref buffer
* ------------------------------------------------------------------------------

.subckt kq_bias iref en bias vref itarget vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMEp  enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u  $ minimum inverter
XMEn  enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u  $ minimum inverter

* Disabled, iref is shunted to vss, so every NMOS copy below loses its gates
* and the reference current is the only current left.
XMSi  iref enb  vss  vss  sg13_lv_nmos w=1u   l=0.5u   $ long, so its leakage steals under 0.1 % of iref
XMSb  bias en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u  $ bias to vdd, every PMOS copy off
XMSo  o1   en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u  $ buffer output device off
XMSv  vref enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u  $ vref to vss

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------
* Wide-swing cascode biased by the drop on XRi. iref is the cascode gate and
* gb the mirror gate, so the lower devices sit near 0.28 V of VDS with no
* second branch and nothing to start up. Copies hold 0.5 % from 0.4 to 0.7 V.
XRi   iref gb   vss  rppd w=0.5u l=38.5u               $ 20 kOhm, 0.2 V at 10 uA
XMIc  gb   iref ni   vss  sg13_lv_nmos w=4u   l=0.5u   $ cascode, wide so its VGS stays low
XMIm  ni   gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ mirror, long for matching

* ------------------------------------------------------------------------------
* PMOS bias
* ------------------------------------------------------------------------------
XMDt  bias iref nd   vss  sg13_lv_nmos w=4u   l=0.5u   $ 10 uA, cascode
XMDb  nd   gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ as XMIm
XMPd  bias bias vdd  vdd  sg13_lv_pmos w=4u   l=2u     $ unit diode, 10 uA

* ------------------------------------------------------------------------------
* Target current
* ------------------------------------------------------------------------------
XMPt  itarget bias vdd vdd sg13_lv_pmos w=4u  l=2u     $ unit copy, 10 uA out

* ------------------------------------------------------------------------------
* vref level
* ------------------------------------------------------------------------------
* One pair VGS at the pair's current density and source level, plus 0.34 V on
* rppd. The level follows the NMOS threshold. At 0.43 V the z peak left XMPc
* 0.20 V and the pair 0.08 V of VDS at ss. At 0.34 V they keep 0.29 and 0.15 V,
* and the split tails keep 0.16 V at the sa trough at ff.
XMPr  vrep bias vdd  vdd  sg13_lv_pmos w=4u   l=2u     $ unit copy, 10 uA
XMR   vrep vrep vrs  vss  sg13_lv_nmos w=10u  l=1u     $ one pair finger, 1 uA/um as XMa
XRr   vrs  vss  vss  rppd w=0.5u l=65.4u               $ 34 kOhm, 0.34 V at 10 uA

* ------------------------------------------------------------------------------
* vref buffer
* ------------------------------------------------------------------------------
* Two-stage amplifier in unity gain. The 30 uA sink leaves 10 uA in the PMOS
* output device at a 20 uA sink peak. Keep PMOS fingers at 10 um or less,
* since a single 48 um finger collapses in the kit model.
XMTt  tail iref nt   vss  sg13_lv_nmos w=4u   l=0.5u   $ 10 uA tail, cascode
XMTb  nt   gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ as XMIm
XMA1  da   vref tail vss  sg13_lv_nmos w=4u   l=1u     $ 5 uA, inverting input
XMA2  o1   vrep tail vss  sg13_lv_nmos w=4u   l=1u     $ 5 uA, matched to XMA1
XMLa  da   da   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u   $ mirror load
XMLb  o1   da   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u   $ mirror load
XMO   vref o1   vdd  vdd  sg13_lv_pmos w=48u  l=0.5u ng=6 $ 6 times XMLa at 30 uA, gm near 0.5 mS
XMKt1 vref iref nk1  vss  sg13_lv_nmos w=4u   l=0.5u   $ 10 uA sink, cascode
XMKb1 nk1  gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ as XMIm
XMKt2 vref iref nk2  vss  sg13_lv_nmos w=4u   l=0.5u   $ 10 uA sink, cascode
XMKb2 nk2  gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ as XMIm
XMKt3 vref iref nk3  vss  sg13_lv_nmos w=4u   l=0.5u   $ 10 uA sink, cascode
XMKb3 nk3  gb   vss  vss  sg13_lv_nmos w=2u   l=2u     $ as XMIm

* Compensation
XCc   o1   cc             cap_cmim w=21.6u l=21.6u     $ 0.7 pF Miller, 17 MHz unity gain
XRc   cc   vref vss  rppd w=1u l=11.5u                 $ 3 kOhm, zero past the output pole

.ends kq_bias
