* cmlbuf_x1 and cmllat_x1 at one sizing point
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS

* input pair
XM1 dy_n A tail VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1
XM2 dy A_N tail VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1

* tail
XM3 tail VBN VSS VSS sg13_lv_nmos w=@tail_w@u l=@tail_l@u ng=@tail_ng@ m=1

* loads
XR1 VDD dy VSS rppd w=@load_w@u l=@load_l@u
XR2 VDD dy_n VSS rppd w=@load_w@u l=@load_l@u

* level shifters
XR3 dy Y VSS rppd w=@shift_w@u l=@shift_l@u
XR4 dy_n Y_N VSS rppd w=@shift_w@u l=@shift_l@u
@bypass_buf@
* sinks
XM4 Y VBN VSS VSS sg13_lv_nmos w=@sink_w@u l=@tail_l@u ng=@sink_ng@ m=1
XM5 Y_N VBN VSS VSS sg13_lv_nmos w=@sink_w@u l=@tail_l@u ng=@sink_ng@ m=1

.ends cmlbuf_x1

.subckt cmllat_x1 D D_N CK CK_N Q Q_N VBN VDD VSS

* clock pair
XM1 t_sample CK tail VSS sg13_lv_nmos w=@clock_w@u l=@pair_l@u ng=@clock_ng@ m=1
XM2 t_hold CK_N tail VSS sg13_lv_nmos w=@clock_w@u l=@pair_l@u ng=@clock_ng@ m=1

* sample pair
XM3 dq_n D t_sample VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1
XM4 dq D_N t_sample VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1

* hold pair on the shifted outputs
XM5 dq_n Q t_hold VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1
XM6 dq Q_N t_hold VSS sg13_lv_nmos w=@pair_w@u l=@pair_l@u ng=@pair_ng@ m=1

* tail
XM7 tail VBN VSS VSS sg13_lv_nmos w=@tail_w@u l=@tail_l@u ng=@tail_ng@ m=1

* loads
XR1 VDD dq VSS rppd w=@load_w@u l=@load_l@u
XR2 VDD dq_n VSS rppd w=@load_w@u l=@load_l@u

* level shifters
XR3 dq Q VSS rppd w=@shift_w@u l=@shift_l@u
XR4 dq_n Q_N VSS rppd w=@shift_w@u l=@shift_l@u
@bypass_lat@
* sinks
XM8 Q VBN VSS VSS sg13_lv_nmos w=@sink_w@u l=@tail_l@u ng=@sink_ng@ m=1
XM9 Q_N VBN VSS VSS sg13_lv_nmos w=@sink_w@u l=@tail_l@u ng=@sink_ng@ m=1

.ends cmllat_x1
