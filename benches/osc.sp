kaza-quad whole-macro oscillator, enable, disable and enable again
* ------------------------------------------------------------------------------
* osc.sp -- whole-macro transient with a disable and second enable
* ------------------------------------------------------------------------------
.include $ROOT/cells/kq_top.spice

.param code = 28
.param ten1 = 1u  tdis = 66u  ten2 = 71u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Vdig    vdig    0  {vdd}
Vhalf   half    0  {vdd/2}
Iref    vdd     iref_s  10u
Rref    vdd     iref_s  10meg
Cref    iref_s  0       1p
Vrefm   iref_s  iref    0

* ------------------------------------------------------------------------------
* Reference clock and write bus
* ------------------------------------------------------------------------------
* The reference clock is an oscillator in the event domain, rising at every
* whole period. A 48 MHz pulse source through 200 Ohm into an
* adc_bridge put every clock edge on the macro's matrix and ran at about 21 s
* of CPU per microsecond at tt, some 65 minutes for the record.
*
* Each write is centred on a rising clock edge. At 48 MHz every whole
* microsecond is an edge, so ten1, tdis and ten2 must stay whole.

.param fref = 48meg  twr = 8n  tedge = 1n  rbus = 200  cpin = 20f

* The clock starts at 0.1 us, before the reset is released. At ss the DC
* operating point falls back to a transient one, which a clock running from
* t = 0 stopped with 'timestep too small'. d_osc keeps its phase to absolute
* time, so the rising edges still fall on whole microseconds.
Vckon   ckon  0  pwl(0 0 0.1u 0 {0.1u+1p} 1)
Aclk    ckon  dclk  reference_clock
.model  reference_clock d_osc cntl_array=[0 1] freq_array=[1k {fref}] init_phase=0
Vrst    rst_s   0  pwl(0 0 0.3u 0 {0.3u+tedge} {vdd})
Vwr     wr_s    0  pwl(0 0
+                      {ten1-twr} 0 {ten1-twr+tedge} {vdd} {ten1+twr} {vdd} {ten1+twr+tedge} 0
+                      {tdis-twr} 0 {tdis-twr+tedge} {vdd} {tdis+twr} {vdd} {tdis+twr+tedge} 0
+                      {ten2-twr} 0 {ten2-twr+tedge} {vdd} {ten2+twr} {vdd} {ten2+twr+tedge} 0)
Vend    end_s   0  pwl(0 0 {ten1-2*twr} 0 {ten1-2*twr+tedge} {vdd}
+                      {tdis-2*twr} {vdd} {tdis-2*twr+tedge} 0 {ten2-2*twr} 0 {ten2-2*twr+tedge} {vdd})
Vd5     d5_s    0  {vdd*(floor(code/32)-2*floor(code/64))}
Vd4     d4_s    0  {vdd*(floor(code/16)-2*floor(code/32))}
Vd3     d3_s    0  {vdd*(floor(code/8)-2*floor(code/16))}
Vd2     d2_s    0  {vdd*(floor(code/4)-2*floor(code/8))}
Vd1     d1_s    0  {vdd*(floor(code/2)-2*floor(code/4))}
Vd0     d0_s    0  {vdd*(code-2*floor(code/2))}

Rrst    rst_s   rst_n   {rbus}
Rwr     wr_s    wr      {rbus}
Rend    end_s   en_d    {rbus}
Rd5     d5_s    code_d5 {rbus}
Rd4     d4_s    code_d4 {rbus}
Rd3     d3_s    code_d3 {rbus}
Rd2     d2_s    code_d2 {rbus}
Rd1     d1_s    code_d1 {rbus}
Rd0     d0_s    code_d0 {rbus}
Crst    rst_n   0  {cpin}
Cwr     wr      0  {cpin}
Cend    en_d    0  {cpin}
Cd5     code_d5 0  {cpin}
Cd4     code_d4 0  {cpin}
Cd3     code_d3 0  {cpin}
Cd2     code_d2 0  {cpin}
Cd1     code_d1 0  {cpin}
Cd0     code_d0 0  {cpin}

* ------------------------------------------------------------------------------
* kq_ctrl under Icarus
* ------------------------------------------------------------------------------
* One threshold at half supply. A band between two thresholds reads as x,
* and 0 to x to 1 is two rising edges in Verilog, so the count would run
* at twice the clock.

Ain     [rst_n wr en_d code_d5 code_d4 code_d3 code_d2 code_d1 code_d0]
+       [drst dwr den dd5 dd4 dd3 dd2 dd1 dd0] bus_in
.model  bus_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* The outputs leave 10 ns after the clock edge, no less than the largest
* tran step. With the default 1 ns, an output change falls inside a step
* that ngspice has already taken, d_cosim cuts that step, ngspice steps
* back behind Icarus, and the shim prints "Error: time reversal".
Actrl   [dclk drst dwr den dd5 dd4 dd3 dd2 dd1 dd0]
+       [qen qc5 qc4 qc3 qc2 qc1 qc0 qready] kq_logic
.model  kq_logic d_cosim simulation="ivlng" sim_args=["kq_ctrl_cosim.vvp"] delay=10n

* An unknown output is driven low, so the operating point holds the macro
* disabled as reset will.
Aout    [qen qc5 qc4 qc3 qc2 qc1 qc0 qready]
+       [en_q c5_q c4_q c3_q c2_q c1_q c0_q ready_q] bus_out
.model  bus_out dac_bridge out_low=0 out_high={vdd} out_undef=0

* ------------------------------------------------------------------------------
* Outputs through kit buffers
* ------------------------------------------------------------------------------

Ren     en_q     en_r  {rbus}
Rc5     c5_q     c5_r  {rbus}
Rc4     c4_q     c4_r  {rbus}
Rc3     c3_q     c3_r  {rbus}
Rc2     c2_q     c2_r  {rbus}
Rc1     c1_q     c1_r  {rbus}
Rc0     c0_q     c0_r  {rbus}
Xben    en       en_r  vdig 0  sg13g2_buf_1
Xb5     code5    c5_r  vdig 0  sg13g2_buf_1
Xb4     code4    c4_r  vdig 0  sg13g2_buf_1
Xb3     code3    c3_r  vdig 0  sg13g2_buf_1
Xb2     code2    c2_r  vdig 0  sg13g2_buf_1
Xb1     code1    c1_r  vdig 0  sg13g2_buf_1
Xb0     code0    c0_r  vdig 0  sg13g2_buf_1
Rready  ready_q  ready {rbus}
Cready  ready    0     {cpin}

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
Xdut    iref en code5 code4 code3 code2 code1 code0 iout qout vdd 0 kq_top
Rli     iout  li  1k
Vli     li    half  0
Rlq     qout  lq  1k
Vlq     lq    half  0

* The event solution is not alternated with the analog one at the operating
* point. At ss the alternation ran gmin and source stepping and the transient
* operating point a second time, for bridge outputs that are low either way.
.option noopalter

.control
set num_threads=1
save i(Vli) i(Vlq) i(Vdd) v(en) v(ready) v(xdut.vctl)
* ngspice cuts trtol to 1 in a deck with A devices. xtrtol keeps the default
* of 7 that the trim transient runs with, so both count the same frequency.
set xtrtol=7
tran 10n 181u 0 10n
let iout = i(Vli)
let qout = i(Vlq)
let idd = -i(Vdd)
let ven = v(en)
let vready = v(ready)
let vvctl = v(xdut.vctl)
meas tran idd_off_a avg idd from=0.5u to=0.95u
let idd_off_ua = idd_off_a*1e6
echo "idd_off_ua = $&idd_off_ua"
set wr_singlescale
set wr_vecnames
wrdata osc.dat iout qout idd ven vready vvctl
.endc
.end
