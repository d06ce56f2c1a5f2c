speed_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* ideal differential clock at 125 MHz, shaped by two buffers into real CML edges
VIN in 0 pulse({vdd - 0.8} {vdd} 0.5n 30p 30p 3.97n 8n)
VIN_N in_n 0 pulse({vdd} {vdd - 0.8} 0.5n 30p 30p 3.97n 8n)
xshape4 in in_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1
xshape1 in in_n s1 s1_n vbn vdd 0 cmlbuf_x1
xdrv1 s1 s1_n a1 a1_n vbn vdd 0 cmlbuf_x1

* fanout of four
xdut4 a4 a4_n y4 y4_n vbn vdd 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1
xl4_3 y4 y4_n z4_3 z4_n_3 vbn vdd 0 cmlbuf_x1
xl4_4 y4 y4_n z4_4 z4_n_4 vbn vdd 0 cmlbuf_x1

* fanout of one
xdut1 a1 a1_n y1 y1_n vbn vdd 0 cmlbuf_x1
xl1_1 y1 y1_n z1 z1_n vbn vdd 0 cmlbuf_x1

.control
tran 10p 18n
let in4 = v(a4) - v(a4_n)
let out4 = v(y4) - v(y4_n)
let in1 = v(a1) - v(a1_n)
let out1 = v(y1) - v(y1_n)

* differential crossings of the second period, after the bias and the chain have settled
meas tran rise4 trig in4 val=0 rise=2 targ out4 val=0 rise=2
meas tran fall4 trig in4 val=0 fall=2 targ out4 val=0 fall=2
meas tran rise1 trig in1 val=0 rise=2 targ out1 val=0 rise=2
meas tran fall1 trig in1 val=0 fall=2 targ out1 val=0 fall=2

* the slower edge
let delay_ps = 1e12 * max(rise4, fall4)
let delay_fo1_ps = 1e12 * max(rise1, fall1)
let rise_ps = 1e12 * rise4
let fall_ps = 1e12 * fall4
echo delay_ps = $&delay_ps
echo delay_fo1_ps = $&delay_fo1_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
.endc

.end
