* one NMOS of eight fingers
.subckt tidfingers D G S B
X1 D G S B sg13_lv_nmos l=0.5u w=40u ng=8 m=1
.ends tidfingers
