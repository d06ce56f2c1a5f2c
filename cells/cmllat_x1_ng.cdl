* cmllat_x1_ng, the unhardened twin of cmllat_x1: the same circuit without guard rings
.subckt cmllat_x1_ng D D_N CK CK_N Q Q_N VBN VDD VSS
x1 D D_N CK CK_N Q Q_N VBN VDD VSS cmllat_x1
.ends cmllat_x1_ng
