* behavioural cmlbuf_x1 for the bench tests
.subckt cmlbuf_x1 A A_N Y Y_N VBN VDD VSS

* outputs
* Each output falls by its gain times the input difference, so the driver, the device under test and its load see different input swings.
BY Y VSS V = V(VDD,VSS) - {output_drop} - (V(A) < V(A_N) ? {gain_y} * abs(V(A,A_N)) : 0)
BY_N Y_N VSS V = V(VDD,VSS) - {output_drop} - (V(A) > V(A_N) ? {gain_y_n} * abs(V(A,A_N)) : 0)

* tail
BT tail VSS V = max(V(A,VSS), V(A_N,VSS)) - (V(A) > V(A_N) ? {vgs_on_a} : {vgs_on_a_n})

.ends cmlbuf_x1
