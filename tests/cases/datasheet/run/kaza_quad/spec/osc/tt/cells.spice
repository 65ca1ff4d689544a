* The cells of bench osc
* kq_core, extracted by Magic
.subckt kq_core a b
.ends
