hardened_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* PRBS-7 data, written into both sources by the search
VDATA data 0 pwl(0 {vdd} 1 {vdd})
VDATA_N data_n 0 pwl(0 {vdd - 0.8} 1 {vdd - 0.8})

* driver, a chain of four and the load of the last stage, each output with a fanout of four
* Three loads in parallel are one instance with m=3, which is the same circuit with fewer nodes.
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

.control
* Vectors that the search carries from one transient to the next are made here, in the constant plot,
* because a vector made after a tran belongs to that tran's plot and is lost with it.
let low = 35e6
let high = 280e6
let steps = 6
let settle = 10
let window = 127
let bits = settle + window + 1
let points_per_bit = 10
let lead = 2e-9
let edge = 30e-12
let tail_time = 30e-9
let step = 0
let passed = 0
let failed = 0
let rate = 0
let bit = 0
let stop = 0
let point = 0
let high_level = 0
let low_level = 0
let latency = vector(5)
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
* Six halvings of the band from 35 to 280 Mb/s leave a step of 3.3%.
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

  * off-side VGS of the pairs of the four stages and of the load, as the static bench judges a
  * buffer and its load
  * The driver from ideal levels is not judged, nor are the extra loads, which are equal to the load.
  let pair_1 = v(n1) - pos(v(n1) - v(n1_n)) * (v(n1) - v(n1_n)) - v(xstage1.tail)
  let pair_2 = v(n2) - pos(v(n2) - v(n2_n)) * (v(n2) - v(n2_n)) - v(xstage2.tail)
  let pair_3 = v(n3) - pos(v(n3) - v(n3_n)) * (v(n3) - v(n3_n)) - v(xstage3.tail)
  let pair_4 = v(n4) - pos(v(n4) - v(n4_n)) * (v(n4) - v(n4_n)) - v(xstage4.tail)
  let pair_5 = v(n5) - pos(v(n5) - v(n5_n)) * (v(n5) - v(n5_n)) - v(xload.tail)

  * latency of each gate node, from the lead edge to its first crossing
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

  * Each pair must reach VGS_off at or below 0 V by the end of every bit. Its least value in the second
  * half of each bit, up to the time at which its gates cross when the next bit differs, is judged.
  * That least value lies just before the gates turn, wherever a pattern moves the crossing within
  * half a bit, and it is read on the points of the transient.
  let worst_pairs = vector(5) * 0 - 1
  let index = settle + 1
  while index <= settle + window
    let boundary = lead + index * bit
    let opening = boundary - bit / 2 + latency[0]
    let closing = boundary + latency[0]
    meas tran value min pair_1 from=$&opening to=$&closing
    let worst_pairs[0] = max(worst_pairs[0], value)
    let opening = boundary - bit / 2 + latency[1]
    let closing = boundary + latency[1]
    meas tran value min pair_2 from=$&opening to=$&closing
    let worst_pairs[1] = max(worst_pairs[1], value)
    let opening = boundary - bit / 2 + latency[2]
    let closing = boundary + latency[2]
    meas tran value min pair_3 from=$&opening to=$&closing
    let worst_pairs[2] = max(worst_pairs[2], value)
    let opening = boundary - bit / 2 + latency[3]
    let closing = boundary + latency[3]
    meas tran value min pair_4 from=$&opening to=$&closing
    let worst_pairs[3] = max(worst_pairs[3], value)
    let opening = boundary - bit / 2 + latency[4]
    let closing = boundary + latency[4]
    meas tran value min pair_5 from=$&opening to=$&closing
    let worst_pairs[4] = max(worst_pairs[4], value)
    let index = index + 1
  end
  let worst = vecmax(worst_pairs)

  let megabits = 1e-6 * rate
  let worst_mv = 1000 * worst
  let pairs_mv = 1000 * worst_pairs
  let latency_ps = 1e12 * latency
  echo search at $&megabits Mb/s: worst VGS_off $&worst_mv mV
  echo pairs at $&megabits Mb/s (stage 1 to 4, load): $&pairs_mv mV
  echo latencies at $&megabits Mb/s (n1 to n5): $&latency_ps ps

  * The last window closes within the run only while the latest latency is shorter than the time
  * after the last bit.
  if (worst <= 0) and (latency[4] < tail_time)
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
