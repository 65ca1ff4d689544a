* ------------------------------------------------------------------------------
* kq_core.spice -- two allpass sections with their trim banks
* ------------------------------------------------------------------------------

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

.ends kq_core
