* bypass coupling case: sides swapped: dy to Y 410 fF, dy_n to Y_N 300 fF in two pieces, cross couplings 3 fF and 2 fF
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS
X0 dy A_N tail VSS sg13_lv_nmos w=5u l=0.13u
X1 dy_n A tail VSS sg13_lv_nmos w=5u l=0.13u
Rw0 Y_N Y_N__label1xt0 12.5
C0 dy_n__label2xt1 Y_N 100f
C1 Y_N__label1xt0 dy_n 0.2p
C2 Y dy 4.1e-13
C3 dy_n Y 2f
C4 Y_N__label1xt0 dy__label3xt0 3f
C5 dy VSS 12f
.ends cmlbuf_x1
