* cmllat_x1
.subckt cmllat_x1 D D_N CK CK_N Q Q_N VBN VDD VSS

* clock pair
XM1 t_sample CK tail VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=1
XM2 t_hold CK_N tail VSS sg13_lv_nmos w=60u l=0.13u ng=8 m=1

* sample pair
XM3 dq_n D t_sample VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XM4 dq D_N t_sample VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1

* hold pair on the shifted outputs
XM5 dq_n Q t_hold VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XM6 dq Q_N t_hold VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1

* tail
XM7 tail VBN VSS VSS sg13_lv_nmos w=112u l=1u ng=14 m=1

* loads
XR1 VDD dq VSS rppd w=1u l=14.3u
XR2 VDD dq_n VSS rppd w=1u l=14.3u

* level shifters
* Their bypass capacitors (dq to Q and dq_n to Q_N) are metal combs, not devices, so only the extracted
* netlist holds them.
XR3 dq Q VSS rppd w=0.5u l=7.81u
XR4 dq_n Q_N VSS rppd w=0.5u l=7.81u

* sinks
XM8 Q VBN VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2 m=1
XM9 Q_N VBN VSS VSS sg13_lv_nmos w=11.2u l=1u ng=2 m=1

.ends cmllat_x1
