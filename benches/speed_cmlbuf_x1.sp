speed_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* supply of the fanout-of-four device under test alone, read by a 0 V source
VDUT vdd vdd_dut 0

* ideal differential clock at 125 MHz, shaped by two buffers into real CML edges
VIN in 0 pulse({vdd - 0.8} {vdd} 0.5n 30p 30p 3.97n 8n)
VIN_N in_n 0 pulse({vdd} {vdd - 0.8} 0.5n 30p 30p 3.97n 8n)
xshape4 in in_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1
xshape1 in in_n s1 s1_n vbn vdd 0 cmlbuf_x1
xdrv1 s1 s1_n a1 a1_n vbn vdd 0 cmlbuf_x1

* fanout of four
xdut4 a4 a4_n y4 y4_n vbn vdd_dut 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1
xl4_3 y4 y4_n z4_3 z4_n_3 vbn vdd 0 cmlbuf_x1
xl4_4 y4 y4_n z4_4 z4_n_4 vbn vdd 0 cmlbuf_x1

* fanout of one
xdut1 a1 a1_n y1 y1_n vbn vdd 0 cmlbuf_x1
xl1_1 y1 y1_n z1 z1_n vbn vdd 0 cmlbuf_x1

.control
* Vectors made before the first analysis live in the constant plot, so they outlast each tran.
let delay = 0
let low = 0
let high = 0
let scales = vector(8) * 0.4 + 2.8
let index = 0
let bit = 0
let period = 0
let width = 0
let settled = 0
let stop = 0
let swing = 0
let last_rate = 0
let last_swing = 0
let rate = 0
let rate_gbps = 0
let found = 0

* The edges are an RC of about 1 ns, so a step limit of 50 ps keeps the delays within a picosecond of a 10 ps limit.
tran 10p 18n 0 50p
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
meas tran current avg i(vdut) from=8.5n to=16.5n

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

* highest data rate
* Alternating bits run from 2.8 fanout-of-four delays a bit up, in steps of 0.4, until the device under
* test swings 450 mV on both outputs. The rate is interpolated between that step and the one before it,
* so a swing of 450 mV already at the shortest bit, or never, prints no rate.
let delay = max(rise4, fall4)
let high = v(vdd)[0]
let low = high - 0.8
while index < length(scales)
  let bit = scales[index] * delay
  let period = 2 * bit
  let width = bit - 30e-12
  alter @vin[pulse] = [ $&low $&high 0.5e-9 30e-12 30e-12 $&width $&period ]
  alter @vin_n[pulse] = [ $&high $&low 0.5e-9 30e-12 30e-12 $&width $&period ]

  * three bits to settle, then the swing over the next two
  let settled = 0.5e-9 + 3 * bit + 0.5 * delay
  let stop = settled + period
  tran 10p $&stop 0 100p
  meas tran y_top max v(y4) from=$&settled to=$&stop
  meas tran y_bottom min v(y4) from=$&settled to=$&stop
  meas tran y_n_top max v(y4_n) from=$&settled to=$&stop
  meas tran y_n_bottom min v(y4_n) from=$&settled to=$&stop
  let swing = min(y_top - y_bottom, y_n_top - y_n_bottom)
  let rate = 1e-9 / bit
  echo step: bit $&bit s, swing $&swing V

  if swing >= 0.45
    if index > 0
      let rate_gbps = rate + (last_rate - rate) * (swing - 0.45) / (swing - last_swing)
      let found = 1
    end
    break
  end
  let last_rate = rate
  let last_swing = swing
  let index = index + 1
end
if found > 0
  echo rate_gbps = $&rate_gbps
end
.endc

.end
