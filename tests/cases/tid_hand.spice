* a CML pair on an ideal tail for the hand estimate of the swing loss: each side has two fingers, so
* four edges, and loads of 2.5 kOhm
* The bulk of the pair is its tail, so that every edge sees VSB = 0 V as where its offset is solved.
* With the bulk at VSS the tail's 0.4 V of body bias cut the loss at step 4 and ss_cold to a third.
.subckt tidhand A A_N Y Y_N VDD VSS
R1 VDD Y 2.5k
R2 VDD Y_N 2.5k
X1 Y_N A tail tail sg13_lv_nmos w=5u l=0.13u ng=2
X2 Y A_N tail tail sg13_lv_nmos w=5u l=0.13u ng=2
I1 tail VSS 200u
.ends tidhand
