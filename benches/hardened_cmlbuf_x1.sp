hardened_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* PRBS-7 data, written into both sources by the search
VDATA data 0 pwl(0 {vdd} 1 {vdd})
VDATA_N data_n 0 pwl(0 {vdd - 0.8} 1 {vdd - 0.8})

* driver, a chain of four and the load of the last stage
xdrv data data_n n1 n1_n vbn vdd 0 cmlbuf_x1
xstage1 n1 n1_n n2 n2_n vbn vdd 0 cmlbuf_x1
xstage2 n2 n2_n n3 n3_n vbn vdd 0 cmlbuf_x1
xstage3 n3 n3_n n4 n4_n vbn vdd 0 cmlbuf_x1
xstage4 n4 n4_n n5 n5_n vbn vdd 0 cmlbuf_x1
xload n5 n5_n z z_n vbn vdd 0 cmlbuf_x1

.control
* Vectors that the search carries from one transient to the next are made here, in the constant plot,
* because a vector made after a tran belongs to that tran's plot and is lost with it.
let low = 25e6
let high = 1.6e9
let steps = 7
let settle = 10
let window = 127
let bits = settle + window + 1
let points_per_bit = 20
let lead = 2e-9
let edge = 30e-12
let tail_time = 10e-9
let step = 0
let passed = 0
let failed = 0
let rate = 0
let bit = 0
let stop = 0
let point = 0
let high_level = 0
let low_level = 0
let onset = vector(5)
let worst_pairs = vector(5)
let worst = 0

* PRBS-7 (x^7 + x^6 + 1) from the all-ones state
let pattern = vector(bits)
let register = vector(7) * 0 + 1
let index = 0
while index < bits
  let pattern[index] = register[6]
  let feedback = (register[6] + register[5]) % 2
  let shift = 6
  while shift > 0
    let register[shift] = register[shift - 1]
    let shift = shift - 1
  end
  let register[0] = feedback
  let index = index + 1
end
let ones = 0
let run = 0
let longest = 0
let index = settle
while index < settle + window
  let ones = ones + pattern[index]
  if pattern[index] ne pattern[index - 1]
    let run = 0
  end
  let run = run + 1
  let longest = max(longest, run)
  let index = index + 1
end
echo pattern: $&ones ones in $&window bits and a longest run of $&longest bits

* levels of the data, from the supply of the operating point
op
let high_level = v(vdd)
let low_level = high_level - 0.8

* highest bit rate at which every judged pair is off with its source above its gate at the end of
* each bit, by bisection on the logarithm of the rate
* The data holds the complement of the first bit up to the lead edge, so that every node crosses
* once from a settled state. That crossing gives each node its latency.
while step < steps
  let rate = sqrt(low * high)
  let bit = 1 / rate
  let point = bit / points_per_bit
  let stop = lead + bits * bit + tail_time

  * the pattern as two piecewise-linear sources, each bit a level of the true or the complement source
  let true_level = low_level + pattern[0] * 0.8
  let complement_level = high_level - pattern[0] * 0.8
  set data_points = ( 0 $&complement_level )
  set data_n_points = ( 0 $&true_level )
  let index = 0
  while index < bits
    let change = 1
    if index > 0
      let change = abs(pattern[index] - pattern[index - 1])
    end
    if change > 0
      let start = lead + index * bit
      let finish = start + edge
      let true_level = low_level + pattern[index] * 0.8
      let complement_level = high_level - pattern[index] * 0.8
      set data_points = ( $data_points $&start $&complement_level $&finish $&true_level )
      set data_n_points = ( $data_n_points $&start $&true_level $&finish $&complement_level )
    end
    let index = index + 1
  end
  alter @vdata[pwl] = [ $data_points ]
  alter @vdata_n[pwl] = [ $data_n_points ]
  tran $&point $&stop 0 $&point

  * Each pair is judged at the last point before the stage that drives its gates begins to switch on
  * each bit boundary. That stage's input is taken to begin when its differential level has moved a
  * tenth of the way from its settled value, measured on the lead edge. A smaller threshold is met
  * early by the gate-drain feedthrough of each pair, which moves every node of the chain by a few mV
  * as soon as the data moves.
  let node_diff = v(data) - v(data_n)
  meas tran settled find node_diff at=$&lead
  let target = 0.9 * settled
  meas tran moved when node_diff=$&target cross=1 td=$&lead
  let onset[0] = moved - lead
  let node_diff = v(n1) - v(n1_n)
  meas tran settled find node_diff at=$&lead
  let target = 0.9 * settled
  meas tran moved when node_diff=$&target cross=1 td=$&lead
  let onset[1] = moved - lead
  let node_diff = v(n2) - v(n2_n)
  meas tran settled find node_diff at=$&lead
  let target = 0.9 * settled
  meas tran moved when node_diff=$&target cross=1 td=$&lead
  let onset[2] = moved - lead
  let node_diff = v(n3) - v(n3_n)
  meas tran settled find node_diff at=$&lead
  let target = 0.9 * settled
  meas tran moved when node_diff=$&target cross=1 td=$&lead
  let onset[3] = moved - lead
  let node_diff = v(n4) - v(n4_n)
  meas tran settled find node_diff at=$&lead
  let target = 0.9 * settled
  meas tran moved when node_diff=$&target cross=1 td=$&lead
  let onset[4] = moved - lead
  linearize

  * off-side VGS of the pairs of the four stages and of the load, as the static bench judges a
  * buffer and its load; the driver from ideal levels is not judged
  let gate_1 = v(n1) - pos(v(n1) - v(n1_n)) * (v(n1) - v(n1_n))
  let gate_2 = v(n2) - pos(v(n2) - v(n2_n)) * (v(n2) - v(n2_n))
  let gate_3 = v(n3) - pos(v(n3) - v(n3_n)) * (v(n3) - v(n3_n))
  let gate_4 = v(n4) - pos(v(n4) - v(n4_n)) * (v(n4) - v(n4_n))
  let gate_5 = v(n5) - pos(v(n5) - v(n5_n)) * (v(n5) - v(n5_n))
  let pair_1 = gate_1 - v(xstage1.tail)
  let pair_2 = gate_2 - v(xstage2.tail)
  let pair_3 = gate_3 - v(xstage3.tail)
  let pair_4 = gate_4 - v(xstage4.tail)
  let pair_5 = gate_5 - v(xload.tail)

  let worst_pairs = vector(5) * 0 - 1
  let index = settle + 1
  while index <= settle + window
    let boundary = lead + index * bit
    let instant = floor((boundary + onset[0]) / point) - 1
    let worst_pairs[0] = max(worst_pairs[0], pair_1[$&instant])
    let instant = floor((boundary + onset[1]) / point) - 1
    let worst_pairs[1] = max(worst_pairs[1], pair_2[$&instant])
    let instant = floor((boundary + onset[2]) / point) - 1
    let worst_pairs[2] = max(worst_pairs[2], pair_3[$&instant])
    let instant = floor((boundary + onset[3]) / point) - 1
    let worst_pairs[3] = max(worst_pairs[3], pair_4[$&instant])
    let instant = floor((boundary + onset[4]) / point) - 1
    let worst_pairs[4] = max(worst_pairs[4], pair_5[$&instant])
    let index = index + 1
  end
  let worst = vecmax(worst_pairs)

  let megabits = 1e-6 * rate
  let worst_mv = 1000 * worst
  let pairs_mv = 1000 * worst_pairs
  let onset_ps = 1e12 * onset
  echo search at $&megabits Mb/s: worst VGS_off $&worst_mv mV
  echo pairs at $&megabits Mb/s (stage 1 to 4, load): $&pairs_mv mV
  echo onsets at $&megabits Mb/s (data, n1 to n4): $&onset_ps ps

  * The last instant lies within the run only while the latest onset is shorter than the time after
  * the last bit.
  if (worst <= 0) and (onset[4] < tail_time)
    let low = rate
    let passed = 1
  else
    let high = rate
    let failed = 1
  end
  let step = step + 1
end

* A search that never held prints no figure, and one that never failed gives its highest step.
if passed > 0
  let hardened_gbps = 1e-9 * low
  echo hardened_gbps = $&hardened_gbps
end
if failed = 0
  let megabits = 1e-6 * low
  echo note: the rule held at every step up to $&megabits Mb/s
end
.endc

.end
