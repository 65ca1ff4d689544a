* ------------------------------------------------------------------------------
* kq_ota.spice -- amplitude loop integrator with preset and clamps
* ------------------------------------------------------------------------------

.subckt kq_ota inp inn en out bias vdd vss

* ------------------------------------------------------------------------------
* Degenerated input pair
* ------------------------------------------------------------------------------
* Split tails carry no DC in the degeneration resistor, so it costs no headroom.
XMTa  sa     bias vdd    vdd  sg13_lv_pmos w=0.5u l=4u      $ about 0.6 uA
XMTb  sb     bias vdd    vdd  sg13_lv_pmos w=0.5u l=4u      $ as XMTa
XRs   sa     sb   vdd    rppd w=0.5u l=480u                 $ 250 kOhm, pair gm near 5 uS
XMIp  dp     inp  sa     vdd  sg13_lv_pmos w=4u   l=2u      $ weak inversion
XMIn  dn     inn  sb     vdd  sg13_lv_pmos w=4u   l=2u      $ matched to XMIp

* ------------------------------------------------------------------------------
* Loads and scaled outputs
* ------------------------------------------------------------------------------
* The outputs are one finger of the forty-finger loads, so gm falls to 0.12 uS.
XMLp  dp     dp   vss    vss  sg13_lv_nmos w=20u  l=6u ng=40 $ 40 fingers of the output copy, long for low CLM
XMLn  dn     dn   vss    vss  sg13_lv_nmos w=20u  l=6u ng=40 $ as XMLp
* Both copies are cascoded from hi, so the levels of out and fo do not move
* their currents and the systematic offset stays below 2 mV.
XMOp  kp     dp   vss    vss  sg13_lv_nmos w=0.5u l=6u      $ one finger, sinks 1/40 of the inp side
XMGp  out    hi   kp     vss  sg13_lv_nmos w=1u   l=1u      $ cascode, weak inversion at 30 nA
XMOn  kn     dn   vss    vss  sg13_lv_nmos w=0.5u l=6u      $ one finger, 1/40 of the inn side
XMGn  fo     hi   kn     vss  sg13_lv_nmos w=1u   l=1u      $ as XMGp
XMFd  fo     fo   vdd    vdd  sg13_lv_pmos w=0.5u l=24u     $ long, the flip sees 0.5 V of VSD difference
XMFc  out    fo   vdd    vdd  sg13_lv_pmos w=0.5u l=24u     $ sources it into out

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* The capacitor is MIM because an lv MOS capacitor of this size leaks about
* 100 nA through its gate, more than the OTA can deliver.
XRz   out    c    vss    rppd w=0.5u l=1540u                $ 800 kOhm, zero near 27 kHz
XCi1  c      vss         cap_cmim w=71u l=71u               $ 7.5 pF, margin near 70 degrees at tt
XCr   out    vss         cap_cmim w=18u l=18u               $ 0.5 pF, ripple pole near 400 kHz

* ------------------------------------------------------------------------------
* Clamp levels
* ------------------------------------------------------------------------------
* Both references are quarter-width tails over four times 8 kOhm. The clamps
* engage near 2 and 0.25 times the typical tail current, not closer, because
* each is a subthreshold device and must sit about 0.2 V from the operating
* point for its leakage into out to stay below 1 nA.
XMHc  hi     bias vdd    vdd  sg13_lv_pmos w=1u   l=2u      $ 2.7 uA
XMHt  hi     hi   ht     vss  sg13_lv_nmos w=0.5u l=1u      $ quarter tail
XRh1  ht     ht1  vss    rppd w=1u   l=30u                  $ 8 kOhm each
XRh2  ht1    ht2  vss    rppd w=1u   l=30u                  $ as XRh1
XRh3  ht2    ht3  vss    rppd w=1u   l=30u                  $ as XRh1
XRh4  ht3    vss  vss    rppd w=1u   l=30u                  $ as XRh1
XMRc  glo    bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XMRl  glo    glo  lo     vss  sg13_lv_nmos w=2u   l=1u      $ XMCl at 160 times its W/L
XMRt  lo     lo   rt     vss  sg13_lv_nmos w=0.5u l=1u      $ quarter tail
XRt1  rt     rt1  vss    rppd w=1u   l=30u                  $ 8 kOhm each
XRt2  rt1    rt2  vss    rppd w=1u   l=30u                  $ as XRt1
XRt3  rt2    rt3  vss    rppd w=1u   l=30u                  $ as XRt1
XRt4  rt3    vss  vss    rppd w=1u   l=30u                  $ as XRt1

* Clamps
XMCl  vdd    glo  out    vss  sg13_lv_nmos w=0.5u l=40u     $ sources tens of nA once out falls to lo
XMCh  out    out  hi     vss  sg13_lv_nmos w=0.5u l=80u     $ sinks once out is a diode drop above hi

* ------------------------------------------------------------------------------
* Fast pull-down
* ------------------------------------------------------------------------------
* The inn side is four times wider, so kq rises only once inn exceeds inp by
* n kT/q ln 4, about 45 mV or 10 % of vset.
XMKt  sk     bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XMKp  kq     inp  sk     vdd  sg13_lv_pmos w=1u   l=2u      $ weak inversion, unit width
XMKn  kd     inn  sk     vdd  sg13_lv_pmos w=4u   l=2u      $ four units, sets the offset
XMKd  kd     kd   vss    vss  sg13_lv_nmos w=2u   l=2u      $ mirror load
XMKm  kq     kd   vss    vss  sg13_lv_nmos w=2u   l=2u      $ as XMKd
* A PMOS held off with its gate at vdd, because an NMOS with its gate at 0 V
* still leaks about 1 nA from the capacitor at ff and 85 C.
XMQp  kqb    kq   vdd    vdd  sg13_lv_pmos w=0.5u l=1u      $ long, kq moves slowly
XMQn  kqb    kq   vss    vss  sg13_lv_nmos w=0.5u l=1u      $ as XMQp
XMPd  vss    kqb  c      vdd  sg13_lv_pmos w=0.5u l=12u     $ about 0.13 uA, trims the overshoot without undershoot

* ------------------------------------------------------------------------------
* Preset window
* ------------------------------------------------------------------------------
* The timer charges from a bias copy, so the window opens only once bias is up
* and closes about 3 us later.
XMEp  enb    en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ minimum inverter
XMEn  enb    en   vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter
XMWc  tm     bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XCw   vdd    tm   vdd    vdd  sg13_lv_pmos w=15u  l=15u     $ MOS capacitor, about 2 pF
XMWr  tm     enb  vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ timer reset while disabled
XMAp  tmb    tm   vdd    vdd  sg13_lv_pmos w=0.5u l=1u      $ long, the slow ramp crosses slowly
XMAn  tmb    tm   vss    vss  sg13_lv_nmos w=0.5u l=1u      $ as XMAp
* pb is low while the window is open.
XMBp1 pb     en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND of en and tmb
XMBp2 pb     tmb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND
XMBn1 pb     en   bn     vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair, twice as wide
XMBn2 bn     tmb  vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair

* ------------------------------------------------------------------------------
* Preset current
* ------------------------------------------------------------------------------
* The tail that gives unity loop gain grows with temperature and falls with the
* rppd sheet, so the preset comes from a weak-inversion beta multiplier, whose
* current n Ut ln 8 / Rb follows both. A fixed copy of bias left the preset 15 %
* below the operating tail at ff, 85 C and 1.14 V with bcs passives, and 86 %
* above it at ss and -40 C.
XMB1  nb     nb   vss    vss  sg13_lv_nmos w=40u  l=1u ng=4 $ unit, deep weak inversion at 2 uA
XMB2  pg     nb   rb     vss  sg13_lv_nmos w=320u l=1u ng=32 $ eight units
XRb   rb     vss  vss    rppd w=0.5u l=67u                  $ 35 kOhm, 2 uA at 27 C
XMBd  pg     pg   vdd    vdd  sg13_lv_pmos w=2u   l=2u      $ mirror diode
XMBp  nb     pg   vdd    vdd  sg13_lv_pmos w=2u   l=2u      $ copy into the unit

* Off while disabled
XMBo  pg     en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ mirror gate to vdd
XMBz  nb     enb  vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ unit gate to vss

* The multiplier also rests at zero current. su stays low until the mirror
* carries current, and while it is low XMUs feeds the unit gate.
XMUc  su     pg   vdd    vdd  sg13_lv_pmos w=2u   l=2u      $ mirror copy, 2 uA once running
XMUl  su     en   vss    vss  sg13_lv_nmos w=0.5u l=40u     $ weak load, below the copy at every corner
XMUd  su     en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ su high while disabled
XMUs  nb     su   vdd    vdd  sg13_lv_pmos w=0.5u l=4u      $ start-up push into the unit

* ------------------------------------------------------------------------------
* Preset level
* ------------------------------------------------------------------------------
* Nine unit copies give 18 uA at 27 C, 1.1 to 1.5 times the operating tail
* half over the corners. They run only inside the window.
XMSw  vp     pb   vdd    vdd  sg13_lv_pmos w=4u   l=0.13u   $ supply switch, drops a few mV at 18 uA
XMS1  p      pg   vp     vdd  sg13_lv_pmos w=16u  l=2u ng=8 $ eight units, 16 uA
XMS2  p      pg   vp     vdd  sg13_lv_pmos w=2u   l=2u      $ one unit, 2 uA
XMSr  p      p    ps     vss  sg13_lv_nmos w=2u   l=1u      $ tail replica
XRSr  ps     vss  vss    rppd w=1u   l=30u                  $ 8 kOhm, as the tail
* PMOS switches only: the preset is above 0.6 V, where they pass well, and an
* off NMOS switch leaks nanoamperes into out at ff and 85 C.
XMSc  c      pb   p      vdd  sg13_lv_pmos w=4u   l=0.5u    $ integrating capacitor to the preset
XMSo  out    pb   p      vdd  sg13_lv_pmos w=1u   l=0.5u    $ output to the preset

.ends kq_ota
