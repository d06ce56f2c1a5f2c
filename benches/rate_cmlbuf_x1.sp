rate_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* PRBS-7 data, written into both sources by the search, shaped by two buffers into real CML edges
VIN in 0 pwl(0 {vdd} 1 {vdd})
VIN_N in_n 0 pwl(0 {vdd - 0.8} 1 {vdd - 0.8})
xshape4 in in_n s4 s4_n vbn vdd 0 cmlbuf_x1
xdrv4 s4 s4_n a4 a4_n vbn vdd 0 cmlbuf_x1

* The driver of the device under test has a fanout of four as well, as in a chain of equal stages,
* so that the device under test sees the edges of such a chain. Its extra loads are one instance
* with m=3, which is the same circuit with fewer nodes.
xdl4 a4 a4_n d4 d4_n vbn vdd 0 cmlbuf_x1 m=3

* device under test with a fanout of four
xdut4 a4 a4_n y4 y4_n vbn vdd 0 cmlbuf_x1
xl4_1 y4 y4_n z4_1 z4_n_1 vbn vdd 0 cmlbuf_x1
xl4_2 y4 y4_n z4_2 z4_n_2 vbn vdd 0 cmlbuf_x1 m=3

.control
* Vectors made before the first analysis live in the constant plot, so they outlast each tran.
let low = 60e6
let high = 480e6
let steps = 7
let settle = 4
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
let latency = 0
let opening = 0
let rate_gbps = 0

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

* levels of the data, from the supply of the operating point
op
let high_level = v(vdd)
let low_level = high_level - 0.8

* highest data rate of a PRBS-7 pattern, by bisection on the logarithm of the rate
* Seven halvings of the band from 60 to 480 Mb/s leave a step of 1.6%. The data holds the
* complement of the first bit up to the lead edge, so that the output crosses once from a settled
* state, and that crossing gives its latency. A rate passes when, at the centre of each bit of the
* output eye (the latency plus half a bit after each boundary), the lowest high level of each output
* stands at least 450 mV above its highest low level, with a fanout of four.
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
  alter @vin[pwl] = [ $data_points ]
  alter @vin_n[pwl] = [ $data_n_points ]
  tran $&point $&stop 0 $&point

  * output latency on the lead edge
  let out4 = v(y4) - v(y4_n)
  meas tran crossing when out4=0 cross=1 td=$&lead
  let latency = crossing - lead
  linearize

  * eye of each output at the centre of every judged bit
  let one_y = 10
  let zero_y = -10
  let one_y_n = 10
  let zero_y_n = -10
  let index = settle
  while index < settle + window
    let instant = floor((lead + (index + 0.5) * bit + latency) / point)
    let y_at = v(y4)[$&instant]
    let y_n_at = v(y4_n)[$&instant]
    if pattern[index] = 1
      let one_y = min(one_y, y_at)
      let zero_y_n = max(zero_y_n, y_n_at)
    else
      let zero_y = max(zero_y, y_at)
      let one_y_n = min(one_y_n, y_n_at)
    end
    let index = index + 1
  end
  let opening = min(one_y - zero_y, one_y_n - zero_y_n)

  let megabits = 1e-6 * rate
  let opening_mv = 1000 * opening
  let latency_ps = 1e12 * latency
  echo search at $&megabits Mb/s: eye opening $&opening_mv mV, output latency $&latency_ps ps

  * The last bit centre lies within the run only while the latency is shorter than the time after
  * the last bit.
  if (opening >= 0.45) and (latency < tail_time)
    let low = rate
    let passed = 1
  else
    let high = rate
    let failed = 1
  end
  let step = step + 1
end

* A search that never opened the eye prints no figure, and one that never failed gives its highest step.
if passed > 0
  let rate_gbps = 1e-9 * low
  echo rate_gbps = $&rate_gbps
end
if failed = 0
  let megabits = 1e-6 * low
  echo note: the eye was open at every step up to $&megabits Mb/s
end
.endc

.end
