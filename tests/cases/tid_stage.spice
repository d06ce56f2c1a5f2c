* a CML stage of kit devices for the transform tests: pair and tail with two fingers each, and a
* PMOS that holds Y_N a little higher
.subckt tidstage A A_N Y Y_N VBN VDD VSS
R1 VDD Y 2.5k
R2 VDD Y_N 2.5k
X1 Y_N A tail VSS sg13_lv_nmos w=5u l=0.13u ng=2
X2 Y A_N tail VSS sg13_lv_nmos w=5u l=0.13u ng=2
X3 tail VBN VSS VSS sg13_lv_nmos w=8u
+ l=1u ng=2
X4 Y_N VSS VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
C1 Y VSS 10f
.ends tidstage
