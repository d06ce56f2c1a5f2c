speed_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* supply of the fanout-of-four device under test alone, read by a 0 V source
VDUT vdd vdd_dut 0

* ideal differential clock at 62.5 MHz, shaped by two buffers into real CML edges
* Each half period is long enough for the fanout-of-four chain to settle, so that every edge starts
* from the same levels.
VIN in 0 pulse({vdd - 0.8} {vdd} 0.5n 30p 30p 7.97n 16n)
VIN_N in_n 0 pulse({vdd} {vdd - 0.8} 0.5n 30p 30p 7.97n 16n)
xshape4 in in_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1

* The driver of the fanout-of-four device under test has a fanout of four as well, as in a chain of
* equal stages, so that the device under test sees the edges of such a chain. Its extra loads are one
* instance with m=3.
xdl4 a4 a4_n d4 d4_n vbn vdd 0 cmlbuf_x1 m=3

* fanout of four, three of the loads as one instance with m=3, which is the same circuit with fewer nodes
xdut4 a4 a4_n y4 y4_n vbn vdd_dut 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1 m=3

* fanout of one
xshape1 in in_n s1 s1_n vbn vdd 0 cmlbuf_x1
xdrv1 s1 s1_n a1 a1_n vbn vdd 0 cmlbuf_x1
xdut1 a1 a1_n y1 y1_n vbn vdd 0 cmlbuf_x1
xl1_1 y1 y1_n z1 z1_n vbn vdd 0 cmlbuf_x1

.control
* The edges are an RC of about 1 ns, so a step limit of 50 ps keeps the delays within a picosecond of a 10 ps limit.
tran 10p 36n 0 50p
let in4 = v(a4) - v(a4_n)
let out4 = v(y4) - v(y4_n)
let in1 = v(a1) - v(a1_n)
let out1 = v(y1) - v(y1_n)

* differential crossings of the second period, after the bias and the chain have settled
meas tran rise4 trig in4 val=0 rise=2 targ out4 val=0 rise=2
meas tran fall4 trig in4 val=0 fall=2 targ out4 val=0 fall=2
meas tran rise1 trig in1 val=0 rise=2 targ out1 val=0 rise=2
meas tran fall1 trig in1 val=0 fall=2 targ out1 val=0 fall=2

* supply current of the device under test over the second period
meas tran current avg i(vdut) from=16.5n to=32.5n

* the slower edge
let delay_ps = 1e12 * max(rise4, fall4)
let delay_fo1_ps = 1e12 * max(rise1, fall1)

* each edge and the supply current
let rise_ps = 1e12 * rise4
let fall_ps = 1e12 * fall4
let rise_fo1_ps = 1e12 * rise1
let fall_fo1_ps = 1e12 * fall1
let current_ua = 1e6 * current
echo delay_ps = $&delay_ps
echo delay_fo1_ps = $&delay_fo1_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo rise_fo1_ps = $&rise_fo1_ps
echo fall_fo1_ps = $&fall_fo1_ps
echo current_ua = $&current_ua
.endc

.end
