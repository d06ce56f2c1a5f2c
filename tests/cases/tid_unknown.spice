* a device of a model that the transform does not know
.subckt tidunknown D G S B
X1 D G S B sg13_lv_nmos w=5u l=0.13u
X2 D G S B nokit_nmos w=5u l=0.13u
.ends tidunknown
