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

* c and out are emptied while disabled, so every enable starts as the first
* one does. c left at its operating point was pulled 40 mV down to pc by the
* short window at ff, and the envelope then took 50 us to settle. The sources
* sit at ht, which is 0 V while disabled and 80 mV above vss once enabled, so
* both devices are off with a negative VGS and do not leak.
XMCz  c      enb  ht     vss  sg13_lv_nmos w=0.5u l=0.13u   $ empties c while disabled
XMCy  out    enb  ht     vss  sg13_lv_nmos w=0.5u l=0.13u   $ and out

* ------------------------------------------------------------------------------
* Overshoot pull-down
* ------------------------------------------------------------------------------
* The inn side is twice as wide, so kq carries current only once inn exceeds
* inp by n kT/q ln 2, about 5 % of vset. The copy pulls out rather than c, so
* 10 nA lowers vctl by 8 mV at once while c moves only 1.3 mV/us. Both
* sources sit at ht, so XMKx sees a negative VGS while off and does not leak
* from out at ff and 85 C.
XMKt  sk     bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XMKp  kq     inp  sk     vdd  sg13_lv_pmos w=1u   l=2u      $ weak inversion, unit width
XMKn  kd     inn  sk     vdd  sg13_lv_pmos w=2u   l=2u      $ two units, sets the dead zone
XMKd  kd     kd   vss    vss  sg13_lv_nmos w=2u   l=2u      $ mirror load
XMKm  kq     kd   vss    vss  sg13_lv_nmos w=2u   l=2u      $ as XMKd
XMKo  kq     kq   ht     vss  sg13_lv_nmos w=3u   l=4u      $ takes the excess of XMKp over XMKm
XMKx  out    kq   ht     vss  sg13_lv_nmos w=0.5u l=4u      $ a sixth of it, at most 70 nA
* kq would float while disabled, and XMKx then drained c through out.
XMKz  kq     enb  vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ kq to vss while disabled

* ------------------------------------------------------------------------------
* Preset window
* ------------------------------------------------------------------------------
* The window closes once vpk passes ht, about 0.2 vset, and opens again only
* while vpk lies below ht1, about 0.15 vset. kq_peak empties vpk while en is
* low, so the window opens at every enable. With en held high while vdd
* ramps, the detector's standing currents can carry vpk past ht before the
* loop runs. At ff vpk falls below ht1 again by the end of a 10 us ramp and
* the window opens, but through a 50 us ramp it stays above ht1 and the
* integrator alone brings vctl up. The detector reads a fast-growing envelope
* about 1.5 us late, so the release level is low.
XMWc  sw     bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XMWa  wa     inn  sw     vdd  sg13_lv_pmos w=2u   l=2u      $ vpk side
XMWb  tm     ht   sw     vdd  sg13_lv_pmos w=2u   l=2u      $ against ht
XMWd  wa     wa   vss    vss  sg13_lv_nmos w=2u   l=2u      $ mirror load
XMWm  tm     wa   vss    vss  sg13_lv_nmos w=2u   l=2u      $ tm high once the amplitude is up
XMVc  sv     bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA
XMVa  ls     inn  sv     vdd  sg13_lv_pmos w=1u   l=2u      $ vpk side
XMVb  va     ht1  sv     vdd  sg13_lv_pmos w=1u   l=2u      $ against ht1, 2.7 uA into 24 kOhm
XMVd  va     va   vss    vss  sg13_lv_nmos w=2u   l=2u      $ mirror load
XMVm  ls     va   vss    vss  sg13_lv_nmos w=2u   l=2u      $ ls high while the amplitude is lost

* Full-swing outputs, low while each condition holds
XMWl  tmb    bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA pull-up
XMWi  tmb    tm   vss    vss  sg13_lv_nmos w=2u   l=0.5u    $ tm reaches only about 0.9 V
XMVl  lsb    bias vdd    vdd  sg13_lv_pmos w=0.5u l=8u      $ about 0.4 uA pull-up
XMVi  lsb    ls   vss    vss  sg13_lv_nmos w=2u   l=0.5u    $ ls reaches only about 0.5 V
* The comparators lose their bias while disabled, so lsb is held low then and
* every enable starts with the window open.
XMVz  lsb    enb  vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ window open while disabled

* Latch, wo high while the window is open
XMLp1 wo     lsb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND of lsb and wc
XMLp2 wo     wc   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND
XMLn1 wo     lsb  wo1    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMLn2 wo1    wc   vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMLp3 wc     tmb  vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND of tmb and wo
XMLp4 wc     wo   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND
XMLn3 wc     tmb  wc1    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair
XMLn4 wc1    wo   vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair

* Window gate, pb low while en is high and the window open
XMEp  enb    en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ minimum inverter
XMEn  enb    en   vss    vss  sg13_lv_nmos w=0.5u l=0.13u   $ minimum inverter
XMBp1 pb     en   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND of en and wo
XMBp2 pb     wo   vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u   $ NAND
XMBn1 pb     en   bn     vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair, twice as wide
XMBn2 bn     wo   vss    vss  sg13_lv_nmos w=1u   l=0.13u   $ series pair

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
* Nine unit copies hold vctl at 1.1 to 1.5 times the operating tail half over
* the corners, so the envelope grows fast inside the window, and vctl falls to
* c as the window closes. The c level pc is six and a half units into a
* replica with 6.9 kOhm instead of 8 kOhm. The shorter resistor takes most off
* pc where the current is high, so pc lies near the operating point at tt,
* about 10 mV under it at ss and 40 mV under it at ff.
XMSw  vp     pb   vdd    vdd  sg13_lv_pmos w=8u   l=0.13u   $ supply switch, drops a few mV at 30 uA
XMS1  p      pg   vp     vdd  sg13_lv_pmos w=16u  l=2u ng=8 $ eight units, 16 uA
XMS2  p      pg   vp     vdd  sg13_lv_pmos w=2u   l=2u      $ one unit, 2 uA
XMSr  p      p    ps     vss  sg13_lv_nmos w=2u   l=1u      $ tail replica
XRSr  ps     vss  vss    rppd w=1u   l=30u                  $ 8 kOhm, as the tail
XMS3  pc     pg   vp     vdd  sg13_lv_pmos w=12u  l=2u ng=6 $ six units, 12 uA
XMS4  pc     pg   vp     vdd  sg13_lv_pmos w=1u   l=2u      $ half unit
XMSq  pc     pc   qs     vss  sg13_lv_nmos w=2u   l=1u      $ tail replica
XRSq  qs     vss  vss    rppd w=1u   l=26u                  $ 6.9 kOhm
* PMOS switches only, because an off NMOS switch leaks nanoamperes into out at
* ff and 85 C. The c switch has its body on c: at -40 C a body at vdd left it
* passing about 2 uA, and c short of pc when the window closed. Its junctions
* are reverse-biased once pc falls with the window closed.
XMSc  c      pb   pc     c    sg13_lv_pmos w=16u  l=0.13u   $ integrating capacitor to pc
XMSo  out    pb   p      vdd  sg13_lv_pmos w=4u   l=0.5u    $ output to p

.ends kq_ota
