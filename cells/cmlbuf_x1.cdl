* cmlbuf_x1
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS

* input pair
XM1 dy_n A tail VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XM2 dy A_N tail VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1

* tail
XM3 tail VBN VSS VSS sg13_lv_nmos w=112u l=1u ng=14 m=1

* loads
XR1 VDD dy VSS rppd w=1u l=14.3u
XR2 VDD dy_n VSS rppd w=1u l=14.3u

* level shifters
* Their bypass capacitors (dy to Y and dy_n to Y_N) are metal combs, not devices, so only the extracted
* netlist holds them.
XR3 dy Y VSS rppd w=0.5u l=7.81u
XR4 dy_n Y_N VSS rppd w=0.5u l=7.81u

* sinks
XM4 Y VBN VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2 m=1
XM5 Y_N VBN VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2 m=1

.ends cmlbuf_x1
