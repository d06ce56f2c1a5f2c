* a MOSFET written as a primitive, not through the kit's subcircuit
.subckt tidprimitive D G S B
M1 D G S B nmos w=5u l=0.13u
.ends tidprimitive
