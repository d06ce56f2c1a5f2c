step_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* one data edge at 2 ns, from a settled state
VDATA data 0 pwl(0 {vdd - 0.8} 2n {vdd - 0.8} 2.03n {vdd})
VDATA_N data_n 0 pwl(0 {vdd} 2n {vdd} 2.03n {vdd - 0.8})

* the chain of hardened_cmlbuf_x1
xdrv data data_n n1 n1_n vbn vdd 0 cmlbuf_x1
xstage1 n1 n1_n n2 n2_n vbn vdd 0 cmlbuf_x1
xstage2 n2 n2_n n3 n3_n vbn vdd 0 cmlbuf_x1
xstage3 n3 n3_n n4 n4_n vbn vdd 0 cmlbuf_x1
xstage4 n4 n4_n n5 n5_n vbn vdd 0 cmlbuf_x1
xload n5 n5_n z z_n vbn vdd 0 cmlbuf_x1

* the fanout-of-four path of speed_cmlbuf_x1
xshape4 data data_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1
xdut4 a4 a4_n y4 y4_n vbn vdd 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1
xl4_3 y4 y4_n z4_3 z4_n_3 vbn vdd 0 cmlbuf_x1
xl4_4 y4 y4_n z4_4 z4_n_4 vbn vdd 0 cmlbuf_x1

.control
let lead = 2e-9
let point = 20e-12
tran $&point 30n 0 $&point
linearize

* hardened rate of the chain from one edge
* A pair judged at the end of an isolated bit after a long run has had exactly one bit time since
* the stage that drives its gates began to switch. Its step response, from the same onset as the
* search takes, therefore gives the shortest bit at which it is off again: the time after that onset
* at which its VGS_off last stands above 0 V.
let onset = vector(5)
let node_diff = v(data) - v(data_n)
meas tran settled find node_diff at=$&lead
let target = 0.9 * settled
meas tran moved when node_diff=$&target cross=1 td=$&lead
let onset[0] = moved
let node_diff = v(n1) - v(n1_n)
meas tran settled find node_diff at=$&lead
let target = 0.9 * settled
meas tran moved when node_diff=$&target cross=1 td=$&lead
let onset[1] = moved
let node_diff = v(n2) - v(n2_n)
meas tran settled find node_diff at=$&lead
let target = 0.9 * settled
meas tran moved when node_diff=$&target cross=1 td=$&lead
let onset[2] = moved
let node_diff = v(n3) - v(n3_n)
meas tran settled find node_diff at=$&lead
let target = 0.9 * settled
meas tran moved when node_diff=$&target cross=1 td=$&lead
let onset[3] = moved
let node_diff = v(n4) - v(n4_n)
meas tran settled find node_diff at=$&lead
let target = 0.9 * settled
meas tran moved when node_diff=$&target cross=1 td=$&lead
let onset[4] = moved

* latest time at which each pair's VGS_off stands above 0 V
let pair_1 = v(n1) - pos(v(n1) - v(n1_n)) * (v(n1) - v(n1_n)) - v(xstage1.tail)
let pair_2 = v(n2) - pos(v(n2) - v(n2_n)) * (v(n2) - v(n2_n)) - v(xstage2.tail)
let pair_3 = v(n3) - pos(v(n3) - v(n3_n)) * (v(n3) - v(n3_n)) - v(xstage3.tail)
let pair_4 = v(n4) - pos(v(n4) - v(n4_n)) * (v(n4) - v(n4_n)) - v(xstage4.tail)
let pair_5 = v(n5) - pos(v(n5) - v(n5_n)) * (v(n5) - v(n5_n)) - v(xload.tail)
let settle = vector(5)
let settle[0] = vecmax(pos(pair_1) * time) - onset[0]
let settle[1] = vecmax(pos(pair_2) * time) - onset[1]
let settle[2] = vecmax(pos(pair_3) * time) - onset[2]
let settle[3] = vecmax(pos(pair_4) * time) - onset[3]
let settle[4] = vecmax(pos(pair_5) * time) - onset[4]
let settle_ps = 1e12 * settle
echo settling (stage 1 to 4, load): $&settle_ps ps
let estimate_gbps = 1e-9 / vecmax(settle)
echo estimate_gbps = $&estimate_gbps

* data rate of the fanout-of-four output from its step response
* By superposition an isolated bit of length T after a long run reaches s(L + T/2) - s(L - T/2) of the
* swing at the centre of its eye, where s is the output's step response from the edge, normalized
* to 1, and L its latency to the crossing. The worst eye is then the swing times twice that less 1.
* The shortest bit that opens 450 mV on both outputs is found by bisection on its logarithm.
let out_diff = v(y4) - v(y4_n)
meas tran crossing when out_diff=0 cross=1 td=$&lead
let latency = crossing - lead
let last = length(time) - 1
let y_swing = v(y4)[$&last] - v(y4)[0]
let y_n_swing = v(y4_n)[$&last] - v(y4_n)[0]
let short = 0.1e-9
let long = 20e-9
let index = 0
while index < 30
  let bit = sqrt(short * long)
  let early = max(0, lead + latency - bit / 2)
  let late = lead + latency + bit / 2
  meas tran y_early find v(y4) at=$&early
  meas tran y_late find v(y4) at=$&late
  meas tran y_n_early find v(y4_n) at=$&early
  meas tran y_n_late find v(y4_n) at=$&late
  let reach_y = (y_late - y_early) / y_swing
  let reach_y_n = (y_n_late - y_n_early) / y_n_swing
  let opening = min(abs(y_swing) * (2 * reach_y - 1), abs(y_n_swing) * (2 * reach_y_n - 1))
  if opening >= 0.45
    let long = bit
  else
    let short = bit
  end
  let index = index + 1
end
let eye_estimate_gbps = 1e-9 / long
echo eye_estimate_gbps = $&eye_estimate_gbps
.endc

.end
