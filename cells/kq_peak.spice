* ------------------------------------------------------------------------------
* kq_peak.spice -- full-wave averaging detector with target replica
* ------------------------------------------------------------------------------

.subckt kq_peak isense itarget en vpk vset bias vdd vss

* ------------------------------------------------------------------------------
* Input follower
* ------------------------------------------------------------------------------
* isense rests one follower VGS below vb, near 0.5 V.
XMPv  vb     bias vdd    vdd  sg13_lv_pmos w=1u   l=2u      $ 2.5 uA
XMv   vb     vb   vx     vss  sg13_lv_nmos w=1u   l=1u      $ follower replica at 2.5 uA/um
XRv   vx     vss  vss    rppd w=0.5u l=390u                 $ 200 kOhm, 0.5 V at 2.5 uA
* The standing sources are series pairs, since a moves by 0.3 V with the
* signal and a single device would leak that into the detected amplitude.
XMPa1 pa     bl   vdd    vdd  sg13_lv_pmos w=80u  l=2u ng=16 $ 26 uA with XMPa2, above the 16 uA input peak
XMPa2 a      bl   pa     vdd  sg13_lv_pmos w=80u  l=2u ng=16 $ upper half of the pair
XM1   a      vb   isense vss  sg13_lv_nmos w=10u  l=1u      $ follower, gm1 ro1 sets the input impedance
XM2   isense a    vss    vss  sg13_lv_nmos w=2.5u l=5u ng=5 $ a stays 0.1 V above isense at 14 uA
XM3   n      a    vss    vss  sg13_lv_nmos w=0.5u l=5u      $ one finger of XM2, 5 uA + isense/5
XMPn1 pn     bl   vdd    vdd  sg13_lv_pmos w=16u  l=2u ng=4  $ 5 uA with XMPn2, cancels the standing part
XMPn2 n      bl   pn     vdd  sg13_lv_pmos w=16u  l=2u ng=4  $ one fifth of XMPa2

* ------------------------------------------------------------------------------
* Standing source gate
* ------------------------------------------------------------------------------
* a peaks near 0.9 V and n near 0.85 V at ff, 85 C and 1.14 V, where pairs
* gated from bias leave saturation and lose part of the positive half wave.
* bl is taken from a wide diode instead, so the pairs need 0.2 V less VSG.
XMPl  nl     bias vdd    vdd  sg13_lv_pmos w=1u   l=8u      $ 0.7 uA
XMNl  nl     nl   vss    vss  sg13_lv_nmos w=1u   l=4u      $ long against the VDS step to XMNk
XMNk  bl     nl   vss    vss  sg13_lv_nmos w=1u   l=4u      $ 0.8 uA into the diode
XMPk1 pk     bl   vdd    vdd  sg13_lv_pmos w=2.3u l=2u      $ XMPa1 runs 35 times wider
XMPk2 bl     bl   pk     vdd  sg13_lv_pmos w=2.3u l=2u      $ XMPa2 runs 35 times wider
* Pull bl up while disabled. Left alone, the gate charge of the pairs holds
* them on for microseconds after en falls.
XMPu  bl     en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ minimum switch

* ------------------------------------------------------------------------------
* Class AB split at n
* ------------------------------------------------------------------------------
* The replicas are 20 times wider, so each half idles near 70 nA.
XMPr  vg     bias vdd    vdd  sg13_lv_pmos w=0.5u l=2u      $ 1.5 uA
XMAr  vg     vg   nr     vss  sg13_lv_nmos w=40u  l=1u ng=4 $ XMA replica
XMBr  vbp    vbp  nr     vdd  sg13_lv_pmos w=40u  l=1u ng=4 $ XMB replica
XRr   vbp    vss  vss    rppd w=0.5u l=560u                 $ 280 kOhm, n idles near 0.7 V
XMA   pd     vg   n      vss  sg13_lv_nmos w=2u   l=1u      $ feeds n while the copy sinks more than 5 uA
XMB   vpk1   vbp  n      vdd  sg13_lv_pmos w=2u   l=1u      $ takes the excess from n straight to the load

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
XMPd  pd     pd   vdd    vdd  sg13_lv_pmos w=8u   l=4u      $ weak inversion keeps pd high
XMPc  vpk1   pd   vdd    vdd  sg13_lv_pmos w=8u   l=4u      $ other half wave into the load

* ------------------------------------------------------------------------------
* Load and ripple filter
* ------------------------------------------------------------------------------
XRd1  vpk1   r1   vss    rppd w=0.5u l=60u                  $ detector load, 12 units
XRd2  r1     r2   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd3  r2     r3   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd4  r3     r4   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd5  r4     r5   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd6  r5     r6   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd7  r6     r7   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd8  r7     r8   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd9  r8     r9   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd10 r9     r10  vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd11 r10    r11  vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRd12 r11    vss  vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XC1   vpk1   vss         cap_cmim w=30u l=30u               $ 1.35 pF, first pole near 320 kHz
XRf   vpk1   vpk  vss    rppd w=0.5u l=1200u                $ 620 kOhm, second pole near 430 kHz
XC2   vpk    vss         cap_cmim w=20u l=20u               $ 0.6 pF, light against the load

* ------------------------------------------------------------------------------
* Target replica
* ------------------------------------------------------------------------------
* The full-wave average of a sine is 2/pi of its peak. The set load is 7/12 of
* the detector load, not 7/11, because the class AB split and the copy lose
* about 9 % of the half waves; vset = vpk at a peak equal to itarget.
XMTd  itarget itarget vss vss sg13_lv_nmos w=2.5u l=5u ng=5 $ XM2 replica
XMTc  td     itarget vss  vss sg13_lv_nmos w=0.5u l=5u      $ XM3 replica
XMTp  td     td   vdd    vdd  sg13_lv_pmos w=8u   l=4u      $ as XMPd
XMTs  vset   td   vdd    vdd  sg13_lv_pmos w=8u   l=4u      $ as XMPc
XRs1  vset   s1   vss    rppd w=0.5u l=60u                  $ set load, 7 units
XRs2  s1     s2   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRs3  s2     s3   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRs4  s3     s4   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRs5  s4     s5   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRs6  s5     s6   vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XRs7  s6     vss  vss    rppd w=0.5u l=60u                  $ 31 kOhm unit
XCs   vset   vss         cap_cmim w=20u l=20u               $ 0.6 pF, settles in 1 us at enable

* ------------------------------------------------------------------------------
* Discharge while disabled
* ------------------------------------------------------------------------------
XMIp  enb    en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ minimum inverter
XMIn  enb    en   vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter
XMD1  vpk1   enb  vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ empties 1.35 pF in a few ns
XMD2  vpk    enb  vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ as XMD1

.ends kq_peak
