* behavioural cmlbias and sg13_lv_nmos for the bench tests
.subckt cmlbias VBN VDD VSS

* bias output
* VBN is scaled only while the time lies strictly between startup_from and startup_until. The operating point is taken at time zero, so its value stays unscaled.
* With startup_stuck set, VBN stays at 0 V unless the node primed stood above 0.6 V. It charges from
* VDD through 1 GOhm into 1 nF, so it follows VDD in the operating point but takes seconds in a
* transient: such a bias comes up only from a state in which it was already powered.
BVBN VBN VSS V = {vbn_ratio} * V(VDD,VSS) * (((time > {startup_from}) && (time < {startup_until})) ? {startup_scale} : 1) * ((({startup_stuck} == 0) || (V(primed,VSS) > 0.6)) ? 1 : 0)
Rprimed VDD primed 1G
Cprimed primed VSS 1n

.ends cmlbias

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1

* drain current
Bdrain d s I = {m} * 1m * V(g,s)

.ends sg13_lv_nmos
