* cmlbias
.subckt cmlbias VBN VDD VSS

* replica at the input pair's density
XM1 replica_drain replica_gate VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
XR1 replica_gate replica_mid VSS rppd w=1u l=17.25u
XR2 replica_mid replica_drain VSS rppd w=1u l=17.25u

* reference resistor
XR3 reference reference_mid VSS rppd w=1u l=21.42u
XR4 reference_mid VSS VSS rppd w=1u l=21.42u

* matched sources
XM2 replica_gate pbias VDD VDD sg13_lv_pmos w=40u l=2u ng=4 m=1
XM3 reference pbias VDD VDD sg13_lv_pmos w=40u l=2u ng=4 m=1
XM4 VBN pbias VDD VDD sg13_lv_pmos w=40u l=2u ng=4 m=1

* vbn diode
XM5 VBN VBN VSS VSS sg13_lv_nmos w=28u l=1u ng=4 m=1

* ota
XM6 ota_mirror reference ota_tail VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM7 pbias replica_gate ota_tail VSS sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM8 ota_mirror ota_mirror VDD VDD sg13_lv_pmos w=5.2u l=2u ng=2 m=1
XM9 pbias ota_mirror VDD VDD sg13_lv_pmos w=5.2u l=2u ng=2 m=1
XM10 ota_tail VBN VSS VSS sg13_lv_nmos w=7u l=1u ng=1 m=1

* start-up
* The pull-up is a long-channel sg13_lv_pmos, because a 400 kOhm rppd would be about 770 um long.
XM11 startup VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 m=1
XM12 startup VBN VSS VSS sg13_lv_nmos w=3.5u l=1u ng=1 m=1
XM13 pbias startup VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* loop compensation
XM14 VDD pbias VDD VDD sg13_lv_pmos w=20u l=10u ng=2 m=1

.ends cmlbias
