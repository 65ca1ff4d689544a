* The cells of bench loops
* kq_bias
.subckt kq_bias a b
.ends
