* ------------------------------------------------------------------------------
* kq_allpass.spice -- CDTA first-order allpass section
* ------------------------------------------------------------------------------

.subckt kq_allpass in pin nin xp xn xo vref vctl bias vdd vss

* ------------------------------------------------------------------------------
* Allpass passives
* ------------------------------------------------------------------------------
* R and C meet at in. The trim bank sits in parallel with C, in to nin.
* XR is four equal segments, which the layout interdigitates with those of the
* other section. Each added pair of heads adds 70 Ohm, taken back in length.
XR1   in   r1   vss  rppd w=1u l=15.2u                 $ 16 kOhm in all, 60.8 sq at 260 Ohm/sq and four pairs of heads
XR2   r1   r2   vss  rppd w=1u l=15.2u                 $ second segment of XR
XR3   r2   r3   vss  rppd w=1u l=15.2u                 $ third segment of XR
XR4   r3   pin  vss  rppd w=1u l=15.2u                 $ fourth segment of XR
* The fixed C is 68 bank units (80 fF each, 5.44 pF), so that it shares one
* common-centroid array with both trim banks. The drawn core adds about 0.3 pF
* at in and more on the open bank nets, and the larger NMOS mirrors add delay,
* so 68 units trim the extracted core near code 26 at tt.
XC_0   in   nin       cap_cmim w=7.3u l=7.3u
XC_1   in   nin       cap_cmim w=7.3u l=7.3u
XC_2   in   nin       cap_cmim w=7.3u l=7.3u
XC_3   in   nin       cap_cmim w=7.3u l=7.3u
XC_4   in   nin       cap_cmim w=7.3u l=7.3u
XC_5   in   nin       cap_cmim w=7.3u l=7.3u
XC_6   in   nin       cap_cmim w=7.3u l=7.3u
XC_7   in   nin       cap_cmim w=7.3u l=7.3u
XC_8   in   nin       cap_cmim w=7.3u l=7.3u
XC_9   in   nin       cap_cmim w=7.3u l=7.3u
XC_10  in   nin       cap_cmim w=7.3u l=7.3u
XC_11  in   nin       cap_cmim w=7.3u l=7.3u
XC_12  in   nin       cap_cmim w=7.3u l=7.3u
XC_13  in   nin       cap_cmim w=7.3u l=7.3u
XC_14  in   nin       cap_cmim w=7.3u l=7.3u
XC_15  in   nin       cap_cmim w=7.3u l=7.3u
XC_16  in   nin       cap_cmim w=7.3u l=7.3u
XC_17  in   nin       cap_cmim w=7.3u l=7.3u
XC_18  in   nin       cap_cmim w=7.3u l=7.3u
XC_19  in   nin       cap_cmim w=7.3u l=7.3u
XC_20  in   nin       cap_cmim w=7.3u l=7.3u
XC_21  in   nin       cap_cmim w=7.3u l=7.3u
XC_22  in   nin       cap_cmim w=7.3u l=7.3u
XC_23  in   nin       cap_cmim w=7.3u l=7.3u
XC_24  in   nin       cap_cmim w=7.3u l=7.3u
XC_25  in   nin       cap_cmim w=7.3u l=7.3u
XC_26  in   nin       cap_cmim w=7.3u l=7.3u
XC_27  in   nin       cap_cmim w=7.3u l=7.3u
XC_28  in   nin       cap_cmim w=7.3u l=7.3u
XC_29  in   nin       cap_cmim w=7.3u l=7.3u
XC_30  in   nin       cap_cmim w=7.3u l=7.3u
XC_31  in   nin       cap_cmim w=7.3u l=7.3u
XC_32  in   nin       cap_cmim w=7.3u l=7.3u
XC_33  in   nin       cap_cmim w=7.3u l=7.3u
XC_34  in   nin       cap_cmim w=7.3u l=7.3u
XC_35  in   nin       cap_cmim w=7.3u l=7.3u
XC_36  in   nin       cap_cmim w=7.3u l=7.3u
XC_37  in   nin       cap_cmim w=7.3u l=7.3u
XC_38  in   nin       cap_cmim w=7.3u l=7.3u
XC_39  in   nin       cap_cmim w=7.3u l=7.3u
XC_40  in   nin       cap_cmim w=7.3u l=7.3u
XC_41  in   nin       cap_cmim w=7.3u l=7.3u
XC_42  in   nin       cap_cmim w=7.3u l=7.3u
XC_43  in   nin       cap_cmim w=7.3u l=7.3u
XC_44  in   nin       cap_cmim w=7.3u l=7.3u
XC_45  in   nin       cap_cmim w=7.3u l=7.3u
XC_46  in   nin       cap_cmim w=7.3u l=7.3u
XC_47  in   nin       cap_cmim w=7.3u l=7.3u
XC_48  in   nin       cap_cmim w=7.3u l=7.3u
XC_49  in   nin       cap_cmim w=7.3u l=7.3u
XC_50  in   nin       cap_cmim w=7.3u l=7.3u
XC_51  in   nin       cap_cmim w=7.3u l=7.3u
XC_52  in   nin       cap_cmim w=7.3u l=7.3u
XC_53  in   nin       cap_cmim w=7.3u l=7.3u
XC_54  in   nin       cap_cmim w=7.3u l=7.3u
XC_55  in   nin       cap_cmim w=7.3u l=7.3u
XC_56  in   nin       cap_cmim w=7.3u l=7.3u
XC_57  in   nin       cap_cmim w=7.3u l=7.3u
XC_58  in   nin       cap_cmim w=7.3u l=7.3u
XC_59  in   nin       cap_cmim w=7.3u l=7.3u
XC_60  in   nin       cap_cmim w=7.3u l=7.3u
XC_61  in   nin       cap_cmim w=7.3u l=7.3u
XC_62  in   nin       cap_cmim w=7.3u l=7.3u
XC_63  in   nin       cap_cmim w=7.3u l=7.3u
XC_64  in   nin       cap_cmim w=7.3u l=7.3u
XC_65  in   nin       cap_cmim w=7.3u l=7.3u
XC_66  in   nin       cap_cmim w=7.3u l=7.3u
XC_67  in   nin       cap_cmim w=7.3u l=7.3u

* ------------------------------------------------------------------------------
* Follower gate bias
* ------------------------------------------------------------------------------
* vb sits one follower VGS above 0.30 V, so pin and nin rest at 0.30 V.
XMPb  vb   bias vdd  vdd  sg13_lv_pmos w=4u  l=2u      $ 10 uA unit copy
XMb1  vb   vb   vbx  vss  sg13_lv_nmos w=6.7u l=1u     $ follower replica at 1.5 uA/um
XRb   vbx  vss  vss  rppd w=0.5u l=57.7u               $ 30 kOhm, 0.30 V at 10 uA

* ------------------------------------------------------------------------------
* p input, flipped voltage follower
* ------------------------------------------------------------------------------
* The drawn core puts about 60 fF on pin and 390 fF on nin, which brings the
* second pole of each FVF loop down near its crossover (44 degrees at tt and
* 38 at ss for the n input). XCap and XCan make ap and an dominant.
XMPp  ap   bias vdd  vdd  sg13_lv_pmos w=12u l=2u      $ 30 uA, 7 uA peak of Ip is 23 %
XM1p  ap   vb   pin  vss  sg13_lv_nmos w=20u l=1u      $ follower, low VDSAT in the 0.18 V left by M2p
XM2p  pin  ap   vss  vss  sg13_lv_nmos w=6u  l=3u      $ low overdrive, saturated at the 0.30 V of pin
XM3p  p3   ap   vss  vss  sg13_lv_nmos w=6u  l=3u      $ Ib + Ip into z, matched to M2p
XM4p  z    vb   p3   vss  sg13_lv_nmos w=20u l=1u      $ cascode as M1p, holds M3p at the VDS of M2p
XCap  ap   vss       cap_cmim w=14.1u l=14.1u          $ 0.3 pF, ap dominant once nin carries its wiring

* ------------------------------------------------------------------------------
* n input, flipped voltage follower and PMOS mirror
* ------------------------------------------------------------------------------
XMPn  an   bias vdd  vdd  sg13_lv_pmos w=12u l=2u      $ 30 uA, as the p side
XM1n  an   vb   nin  vss  sg13_lv_nmos w=20u l=1u      $ follower, as M1p
XM2n  nin  an   vss  vss  sg13_lv_nmos w=6u  l=3u      $ as M2p
XM3n  n3   an   vss  vss  sg13_lv_nmos w=6u  l=3u      $ Ib + In, matched to M2n
XM4n  nm   vb   n3   vss  sg13_lv_nmos w=20u l=1u      $ cascode as XM4p
XCan  an   vss       cap_cmim w=14.1u l=14.1u          $ as XCap
XMPd  nm   nm   vdd  vdd  sg13_lv_pmos w=80u l=2u ng=8 $ wide and long, XMPc keeps its ro at the ss peak of z
XMPc  z    nm   vdd  vdd  sg13_lv_pmos w=80u l=2u ng=8 $ Ib + In out of z, so Iz = In - Ip

* ------------------------------------------------------------------------------
* z node
* ------------------------------------------------------------------------------
XRz   z    vref vss  rppd w=1u l=42.1u                 $ 10.9 kOhm, unity loop gain at the tail half of 11 uA (tt)

* ------------------------------------------------------------------------------
* Degenerated pair with split tails
* ------------------------------------------------------------------------------
* Split tails carry no DC in the degeneration resistor, which saves headroom.
XMa   d1   z    sa   vss  sg13_lv_nmos w=20u l=1u ng=2 $ gm/ID near 18, 1/gm about 2.8 kOhm
XMb   d2   vref sb   vss  sg13_lv_nmos w=20u l=1u ng=2 $ matched to XMa
XRd   sa   sb   vss  rppd w=1u l=36u                   $ 9.4 kOhm, 4.7 kOhm per side
XMta  sa   vctl ta   vss  sg13_lv_nmos w=2u  l=1u      $ half of the 40 uA tail
XRta  ta   vss  vss  rppd w=1u l=30u                   $ 8 kOhm, vctl to current mostly resistive
XMtb  sb   vctl tb   vss  sg13_lv_nmos w=2u  l=1u      $ other half
XRtb  tb   vss  vss  rppd w=1u l=30u                   $ as XRta

* ------------------------------------------------------------------------------
* Pair loads and output copies
* ------------------------------------------------------------------------------
* The VT mismatch of these copies sets each section's gain to x+ and xo, and
* so the I-to-Q amplitude match. The NMOS diodes and copies, in weak
* inversion where 1 mV moves a copy by 3 to 4 %, set most of it. Their diode
* takes four times the pair side current on four times the width, so its own
* mismatch halves and c1 and c2 stay fast enough to keep the second harmonic
* of the x+ and xo halves cancelling. All NMOS of the chain are 2.25 um long
* at W/L 20, 2.25 times the area at the same inversion. A lower W/L would move
* the x+ copies towards moderate inversion at ff and raise their HD2.
XML1  d1   d1   vdd  vdd  sg13_lv_pmos w=30u l=1.5u ng=3 $ i1, low VSG keeps the pair saturated; 45 um2 per copy for gain match
XML2  d2   d2   vdd  vdd  sg13_lv_pmos w=30u l=1.5u ng=3 $ i2
XMC1  c1   d1   vdd  vdd  sg13_lv_pmos w=120u l=1.5u ng=12 $ four times i1 into the NMOS diode for x+ and xo
XMC2  c2   d2   vdd  vdd  sg13_lv_pmos w=120u l=1.5u ng=12 $ four times i2 into the NMOS diode for x-
XMN1  c1   c1   vss  vss  sg13_lv_nmos w=180u l=2.25u ng=12 $ four copy widths at 4 i1, 405 um2
XMN2  c2   c2   vss  vss  sg13_lv_nmos w=180u l=2.25u ng=12 $ as XMN1

* Cascode gates
* vcn holds the copies under the xo cascode at the diode's own VDS. vcl sits
* lower, so the x+ and x- cascodes keep some headroom while the next input
* node swings down to 0.19 V. Near 0.11 V of VDS the x+ and x- copies lose
* several percent of their current through their own gds at ff and 85 C, and
* the pair's common-mode current then sets x+ below x-, so vcl holds them at
* 0.15 V (ff) to 0.19 V (ss).
XMPk  vcn  bias vdd  vdd  sg13_lv_pmos w=2u  l=2u      $ 5 uA
XMKc  vcn  vcn  vk   vss  sg13_lv_nmos w=5u  l=0.5u    $ cascode replica, 1 uA/um as the cascodes
XMKd  vk   vk   vss  vss  sg13_lv_nmos w=15.75u l=2.25u   $ mirror replica, 5 uA near the density of XMN1
XMPl  vcl  bias vdd  vdd  sg13_lv_pmos w=2u  l=2u      $ 5 uA
XMLc  vcl  vcl  vl   vss  sg13_lv_nmos w=5u  l=0.5u    $ cascode replica
XRl   vl   vss  vss  rppd w=0.5u l=53u                 $ 27 kOhm, copies at 0.15 to 0.19 V VDS

* x+ = i2 - i1, non-inverting since Iz = In - Ip
* Both loop outputs carry the same cascode, so their output resistance
* against the next section's R and C is the same and the two gains match.
XMXp  xp   d2   vdd  vdd  sg13_lv_pmos w=30u l=1.5u ng=3 $ i2 out
XMXk  xp   vcl  xk   vss  sg13_lv_nmos w=20u l=0.5u ng=2 $ cascode
XMXn  xk   c1   vss  vss  sg13_lv_nmos w=45u l=2.25u ng=3 $ i1 in

* x- = i1 - i2
XMYp  xn   d1   vdd  vdd  sg13_lv_pmos w=30u l=1.5u ng=3 $ i1 out
XMYk  xn   vcl  yk   vss  sg13_lv_nmos w=20u l=0.5u ng=2 $ cascode
XMYn  yk   c2   vss  vss  sg13_lv_nmos w=45u l=2.25u ng=3 $ i2 in

* xo = 5 (i2 - i1), in phase with x+, on its own branch
XMOp  xo   d2   vdd  vdd  sg13_lv_pmos w=150u l=1.5u ng=15 $ 5 times XML2
XMOk  xo   vcn  ok   vss  sg13_lv_nmos w=100u l=0.5u ng=10 $ cascode
XMOn  ok   c1   vss  vss  sg13_lv_nmos w=225u l=2.25u ng=15 $ 5 times XMXn

.ends kq_allpass
