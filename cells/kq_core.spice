* ------------------------------------------------------------------------------
* kq_core.spice -- two allpass sections with their trim banks
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Loop nodes run about 150 um between the sections, the rest stay local.
* Taken at 0.2 fF/um of Metal2 and Metal3 over substrate; the drawn core loses
* this subcircuit and gets its extracted capacitance instead.
.subckt kq_core_wires a_in b_in a_out b_out a_xo b_xo vref vctl bias vss
Ca_in   a_in   vss  30f
Cb_in   b_in   vss  30f
Ca_out  a_out  vss  30f
Cb_out  b_out  vss  30f
Ca_xo   a_xo   vss  20f
Cb_xo   b_xo   vss  20f
Cvref   vref   vss  60f
Cvctl   vctl   vss  60f
Cbias   bias   vss  60f
.ends kq_core_wires

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* Section A feeds section B from x+ and section B feeds A from x-, the sign
* inversion that closes the loop. iout is a_xo and qout is b_xo.
.subckt kq_core a_in a_out a_xn a_xo b_in b_out b_xp b_xo vref vctl bias
+ code5 code4 code3 code2 code1 code0 vdd vss

XA   a_in a_pin a_nin a_out a_xn a_xo vref vctl bias vdd vss kq_allpass
XKA  a_in a_nin code5 code4 code3 code2 code1 code0 vss kq_trim_bank

XB   b_in b_pin b_nin b_xp b_out b_xo vref vctl bias vdd vss kq_allpass
XKB  b_in b_nin code5 code4 code3 code2 code1 code0 vss kq_trim_bank

XW   a_in b_in a_out b_out a_xo b_xo vref vctl bias vss kq_core_wires

.ends kq_core
