* behavioural cmlbias and sg13_lv_nmos for the bench tests
.subckt cmlbias VBN VDD VSS

* bias output
* VBN is scaled only while the time lies strictly between startup_from and startup_until. The operating point is taken at time zero, so its value stays unscaled.
BVBN VBN VSS V = {vbn_ratio} * V(VDD,VSS) * (((time > {startup_from}) && (time < {startup_until})) ? {startup_scale} : 1)

.ends cmlbias

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1

* drain current
Bdrain d s I = {m} * 1m * V(g,s)

.ends sg13_lv_nmos
