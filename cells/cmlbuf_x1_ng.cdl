* cmlbuf_x1_ng, the unhardened twin of cmlbuf_x1: the same circuit without guard rings
.subckt cmlbuf_x1_ng A A_N Y Y_N VBN VDD VSS
x1 A A_N Y Y_N VBN VDD VSS cmlbuf_x1
.ends cmlbuf_x1_ng
