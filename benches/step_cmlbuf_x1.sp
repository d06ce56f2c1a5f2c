step_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* one data edge at 10 ns, from a settled state
VDATA data 0 pwl(0 {vdd - 0.8} 10n {vdd - 0.8} 10.03n {vdd})
VDATA_N data_n 0 pwl(0 {vdd} 10n {vdd} 10.03n {vdd - 0.8})

* the chain of hardened_cmlbuf_x1
xdrv data data_n n1 n1_n vbn vdd 0 cmlbuf_x1
xstage1 n1 n1_n n2 n2_n vbn vdd 0 cmlbuf_x1
xstage2 n2 n2_n n3 n3_n vbn vdd 0 cmlbuf_x1
xstage3 n3 n3_n n4 n4_n vbn vdd 0 cmlbuf_x1
xstage4 n4 n4_n n5 n5_n vbn vdd 0 cmlbuf_x1
xload n5 n5_n z z_n vbn vdd 0 cmlbuf_x1
xfan1 n1 n1_n f1 f1_n vbn vdd 0 cmlbuf_x1 m=3
xfan2 n2 n2_n f2 f2_n vbn vdd 0 cmlbuf_x1 m=3
xfan3 n3 n3_n f3 f3_n vbn vdd 0 cmlbuf_x1 m=3
xfan4 n4 n4_n f4 f4_n vbn vdd 0 cmlbuf_x1 m=3
xfan5 n5 n5_n f5 f5_n vbn vdd 0 cmlbuf_x1 m=3

* the fanout-of-four path of speed_cmlbuf_x1
xshape4 data data_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1
xdl4 a4 a4_n d4 d4_n vbn vdd 0 cmlbuf_x1 m=3
xdut4 a4 a4_n y4 y4_n vbn vdd 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1 m=3

.control
* Vectors made before the first analysis live in the constant plot, so they outlast linearize.
let lead = 10e-9
let point = 20e-12
let largest = 100e-12
let latency = vector(5)
let settle = vector(5)
* The solver takes steps of up to 100 ps, and linearize puts its points on the 20 ps grid. On the
* extracted cells at ss_cold, steps of 20 ps took three to four times as long and moved no figure
* by more than 0.3%.
tran $&point 70n 0 $&largest

* hardened rate of the chain from one edge
* The search judges the least VGS_off of each pair in the second half of every bit, up to the time
* at which its gates cross. For an isolated bit after a long run, superposition of the pair's step
* response v with itself one bit later gives v(t) + v(t - T) - v(0) over that window, which must reach
* 0 V. The shortest such bit of each pair, up to 20 ns, is found by bisection on its logarithm, on the
* points of a 20 ps grid. The edge comes late enough that the shifted window never starts before 0.
let node_diff = v(n1) - v(n1_n)
meas tran crossing when node_diff=0 cross=1 td=$&lead
let latency[0] = crossing - lead
let node_diff = v(n2) - v(n2_n)
meas tran crossing when node_diff=0 cross=1 td=$&lead
let latency[1] = crossing - lead
let node_diff = v(n3) - v(n3_n)
meas tran crossing when node_diff=0 cross=1 td=$&lead
let latency[2] = crossing - lead
let node_diff = v(n4) - v(n4_n)
meas tran crossing when node_diff=0 cross=1 td=$&lead
let latency[3] = crossing - lead
let node_diff = v(n5) - v(n5_n)
meas tran crossing when node_diff=0 cross=1 td=$&lead
let latency[4] = crossing - lead
linearize

let pair_1 = v(n1) - pos(v(n1) - v(n1_n)) * (v(n1) - v(n1_n)) - v(xstage1.tail)
let pair_2 = v(n2) - pos(v(n2) - v(n2_n)) * (v(n2) - v(n2_n)) - v(xstage2.tail)
let pair_3 = v(n3) - pos(v(n3) - v(n3_n)) * (v(n3) - v(n3_n)) - v(xstage3.tail)
let pair_4 = v(n4) - pos(v(n4) - v(n4_n)) * (v(n4) - v(n4_n)) - v(xstage4.tail)
let pair_5 = v(n5) - pos(v(n5) - v(n5_n)) * (v(n5) - v(n5_n)) - v(xload.tail)
let lead_index = lead / point
let last = length(time) - 1
foreach pair 1 2 3 4 5
  let response = pair_$pair
  let settled = response[0]
  let shortest = 2 * point
  let longest = 20e-9
  let index = 0
  while index < 24
    let bit = sqrt(shortest * longest)
    let shift = floor(bit / point)
    let closing = floor(lead_index + shift + latency[$pair - 1] / point)
    let opening = floor(closing - shift / 2)
    let early_opening = opening - shift
    let early_closing = closing - shift
    let least = vecmin(response[$&opening,$&closing] + response[$&early_opening,$&early_closing]) - settled
    if least <= 0
      let longest = bit
    else
      let shortest = bit
    end
    let index = index + 1
  end
  let settle[$pair - 1] = longest
end
let settle_ps = 1e12 * settle
echo shortest bit (stage 1 to 4, load): $&settle_ps ps
let estimate_gbps = 1e-9 / vecmax(settle)
echo estimate_gbps = $&estimate_gbps

* data rate of the fanout-of-four output from its step response
* By superposition an isolated bit of length T after a long run reaches s(L + T/2) - s(L - T/2) of the
* swing at the centre of its eye, where s is the output's step response from the edge, normalized
* to 1, and L its latency to the crossing. The worst eye is then the swing times twice that less 1.
* The shortest bit that opens 450 mV on both outputs is found by bisection on its logarithm.
let out_diff = v(y4) - v(y4_n)
meas tran crossing when out_diff=0 cross=1 td=$&lead
let output_latency = crossing - lead
let last = length(time) - 1
let y_swing = v(y4)[$&last] - v(y4)[0]
let y_n_swing = v(y4_n)[$&last] - v(y4_n)[0]
let short = 0.1e-9
let long = 20e-9
let index = 0
while index < 30
  let bit = sqrt(short * long)
  let early = max(0, lead + output_latency - bit / 2)
  let late = lead + output_latency + bit / 2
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
