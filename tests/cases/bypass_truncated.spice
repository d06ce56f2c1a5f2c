* the subcircuit is cut before its .ends
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS
X0 dy A_N tail VSS sg13_lv_nmos w=5u l=0.13u
X1 dy_n A tail VSS sg13_lv_nmos w=5u l=0.13u
Rw0 Y Y__label1xt0 12.5
C0 dy__label2xt1 Y 100f
C1 Y__label1xt0 