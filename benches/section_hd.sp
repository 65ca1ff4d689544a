kaza-quad open-loop section distortion at 10 uA peak, 1 MHz
* ------------------------------------------------------------------------------
* section_hd.sp -- open-loop harmonics of one allpass section
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdig    vdig    0  {vdd}
Vhalf   half    0  {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Vrefm   iref_s  iref    0
Xbias   iref vdig bias vref itarget vdd 0 kq_bias
Vtgt    itarget tgt 0
Rtgt    tgt     0   40k
Cvref   vref    0   60f
Cbias   bias    0   60f

* vctl stands in for the amplitude loop and is searched below for unity loop
* gain, taken as the product of the x+ and x- gains of this one section.
Vctl    vctl_s  0  0.6
Rctl    vctl_s  vctl  10k
Cvctl   vctl    0   60f

* ------------------------------------------------------------------------------
* Code through kit buffers
* ------------------------------------------------------------------------------
Vc5     c5_s  0  0
Vc4     c4_s  0  {vdd}
Vc3     c3_s  0  {vdd}
Vc2     c2_s  0  {vdd}
Vc1     c1_s  0  0
Vc0     c0_s  0  0
Xb5     code5 c5_s  vdig 0  sg13g2_buf_1
Xb4     code4 c4_s  vdig 0  sg13g2_buf_1
Xb3     code3 c3_s  vdig 0  sg13g2_buf_1
Xb2     code2 c2_s  vdig 0  sg13g2_buf_1
Xb1     code1 c1_s  vdig 0  sg13g2_buf_1
Xb0     code0 c0_s  vdig 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 10 uA peak is the loop's own drive at 50 uA out of xo. The 10 MOhm shunt
* takes about 30 nA of the input's 0.3 V rest level.
Isig    0    in   dc 0 ac 1 sin(0 10u 1meg)
Rsig    in   0    10meg
Cin     in   0    30f

* ------------------------------------------------------------------------------
* Section under test
* ------------------------------------------------------------------------------
Xdut    in   pin  nin  xp   xn   xo   vref vctl bias vdd 0 kq_allpass
Xdutk   in   nin  code5 code4 code3 code2 code1 code0 0 kq_trim_bank

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* x+ and x- each drive a replica section input, as the next section in the
* loop, and xo drives 1 kOhm to vdd/2.
Vxp     xp   lp_in  0
Cxp     xp   0      30f
Xlp     lp_in lp_pin lp_nin lp_xp lp_xn lp_xo vref vctl bias vdd 0 kq_allpass
Xlpk    lp_in lp_nin code5 code4 code3 code2 code1 code0 0 kq_trim_bank
Rlpxp   lp_xp half  20k
Rlpxn   lp_xn half  20k
Rlpxo   lp_xo half  1k

Vxn     xn   ln_in  0
Cxn     xn   0      30f
Xln     ln_in ln_pin ln_nin ln_xp ln_xn ln_xo vref vctl bias vdd 0 kq_allpass
Xlnk    ln_in ln_nin code5 code4 code3 code2 code1 code0 0 kq_trim_bank
Rlnxp   ln_xp half  20k
Rlnxn   ln_xn half  20k
Rlnxo   ln_xo half  1k

Cxo     xo   0      20f
Rxo     xo   lo     1k
Vxo     lo   half   0

* ------------------------------------------------------------------------------
* Lone resistors
* ------------------------------------------------------------------------------
* The tail and degeneration resistors of kq_allpass, read alone at this
* corner, turn the pair's node voltages into side currents.
Vpt     pt   0  dc 0.1
XRpt    pt   0  0  rppd w=1u l=30u
Vpd     pd   0  dc 0.1
XRpd    pd   0  0  rppd w=1u l=36u

* Every analysis of the search solves the operating point again. The plain
* Newton start never converges on this netlist before gmin stepping takes
* over, so it is skipped, and KLU solves each step. Both leave every figure
* as it was and take about a third off the run.
.option klu noopiter

.control
set num_threads=1
op
let vddv = v(vdd)
set vddv = "$&vddv"
let rtail = 0.1/abs(i(vpt))
let rdegen = 0.1/abs(i(vpd))
set rtail = "$&rtail"
set rdegen = "$&rdegen"

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* The code is bisected on the x+ phase at 1 MHz, which is -90 degrees at the
* section's own f0 and falls as the code rises. vctl is then bisected on the
* product of the x+ and x- gains.
set search_target = -90
set search_code = 32
set search_passes = 1
set search_vctl_steps = 10
set search_stage = 0
source $ROOT/benches/loop_search.ctl

while $search_stage < 3
  ac lin 1 1meg 1meg
  let gp = i(vxp)
  let gn = i(vxn)
  let pdeg = 180/pi*ph(gp)
  let gprod = mag(gp)*mag(gn)
  set pdeg = "$&pdeg"
  set gprod = "$&gprod"
  destroy all

  set search_figure = $pdeg
  set search_gain = $gprod
  source $ROOT/benches/loop_search.ctl
end

* ------------------------------------------------------------------------------
* Transient at the code and vctl found
* ------------------------------------------------------------------------------
save i(vxp) i(vxn) i(vxo) v(xdut.z) v(vref) v(xdut.sa) v(xdut.sb) v(xdut.ta) v(xdut.tb)
tran 1n 20u 0 1n
let za = v(xdut.z) - v(vref)
let tailp = v(xdut.ta)/$rtail
let tailn = v(xdut.tb)/$rtail
let ipair = (v(xdut.sa) - v(xdut.sb))/$rdegen
let side1 = tailp + ipair
let side2 = tailn - ipair
let ixp = i(vxp)
let ixn = i(vxn)
let ixo = i(vxo)

* harmonics over the last period, rows frequency, magnitude and phase
set fourgridsize = 1000
fourier 1meg za ixp ixn ixo side1 side2
let hz = fourier11
let hp = fourier12
let hn = fourier13
let ho = fourier14
let h1 = fourier15
let h2 = fourier16

* pair modulation from each side's excursion about its own tail
meas tran tail1 avg tailp from=19u to=20u
meas tran tail2 avg tailn from=19u to=20u
meas tran side1_max max side1 from=19u to=20u
meas tran side1_min min side1 from=19u to=20u
meas tran side2_max max side2 from=19u to=20u
meas tran side2_min min side2 from=19u to=20u
let swing1 = max(side1_max - tail1, tail1 - side1_min)
let swing2 = max(side2_max - tail2, tail2 - side2_min)
let modulation1 = swing1/tail1
let modulation2 = swing2/tail2
let pair_modulation = max(modulation1, modulation2)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let code_v = $code
let vctl_v = $vc
let gain_product = $gprod
let hd2_z_dbc = db(hz[1][2]/hz[1][1])
let hd3_z_dbc = db(hz[1][3]/hz[1][1])
let hd2_xp_dbc = db(hp[1][2]/hp[1][1])
let hd3_xp_dbc = db(hp[1][3]/hp[1][1])
let hd2_xn_dbc = db(hn[1][2]/hn[1][1])
let hd3_xn_dbc = db(hn[1][3]/hn[1][1])
let hd2_xo_dbc = db(ho[1][2]/ho[1][1])
let hd3_xo_dbc = db(ho[1][3]/ho[1][1])
let xo_ua = ho[1][1]*1e6
let xo_dc_ua = ho[1][0]*1e6
let xp_dc_ua = hp[1][0]*1e6
let xn_dc_ua = hn[1][0]*1e6
let tail1_ua = tail1*1e6
let tail2_ua = tail2*1e6
echo "code = $&code_v"
echo "vctl_v = $&vctl_v"
echo "gain_product = $&gain_product"
echo "hd2_z_dbc = $&hd2_z_dbc"
echo "hd3_z_dbc = $&hd3_z_dbc"
echo "hd2_xp_dbc = $&hd2_xp_dbc"
echo "hd3_xp_dbc = $&hd3_xp_dbc"
echo "hd2_xn_dbc = $&hd2_xn_dbc"
echo "hd3_xn_dbc = $&hd3_xn_dbc"
echo "hd2_xo_dbc = $&hd2_xo_dbc"
echo "hd3_xo_dbc = $&hd3_xo_dbc"
echo "xo_ua = $&xo_ua"
echo "xo_dc_ua = $&xo_dc_ua"
echo "xp_dc_ua = $&xp_dc_ua"
echo "xn_dc_ua = $&xn_dc_ua"
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "pair_modulation = $&pair_modulation"
.endc
.end
