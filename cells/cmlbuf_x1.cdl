* cmlbuf_x1
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS

* input pair
XM1 dy_n A tail VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XM2 dy A_N tail VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1

* tail
XM3 tail VBN VSS VSS sg13_lv_nmos w=112u l=1u ng=16 m=1

* loads
XR1 VDD dy VSS rppd w=1u l=14.3u
XR2 VDD dy_n VSS rppd w=1u l=14.3u

* level shifters
XR3 dy Y VSS rppd w=0.5u l=12.5u
XR4 dy_n Y_N VSS rppd w=0.5u l=12.5u

* sinks
XM4 Y VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=1 m=1
XM5 Y_N VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=1 m=1

.ends cmlbuf_x1
