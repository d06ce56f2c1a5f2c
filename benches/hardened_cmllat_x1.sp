hardened_cmllat_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* clock period and clock cycles, set by the search
.param period=20n cycles=8

* divide-by-two of two cmllat_x1, each clocked by its own driver, the second latch on the inverted
* clock, and the buffer after the second latch
* Each ideal clock edge starts at a multiple of half the period. A cmlbuf_x1 shapes it into a CML edge
* for both drivers, so that the latches see the clock that a CML clock tree gives.
VCLK clk_in 0 pulse({vdd - 0.8} {vdd} 0 30p 30p {period / 2 - 30p} {period} {cycles})
VCLK_N clk_in_n 0 pulse({vdd} {vdd - 0.8} 0 30p 30p {period / 2 - 30p} {period} {cycles})
xshape clk_in clk_in_n clk clk_n vbn vdd 0 cmlbuf_x1
xdrv_first clk clk_n clk1 clk1_n vbn vdd 0 cmlbuf_x1
xdrv_second clk clk_n clk2 clk2_n vbn vdd 0 cmlbuf_x1
xfirst out_n out clk1 clk1_n mid mid_n vbn vdd 0 cmllat_x1
xsecond mid mid_n clk2_n clk2 out out_n vbn vdd 0 cmllat_x1
xtap out out_n tap tap_n vbn vdd 0 cmlbuf_x1

* The first latch holds at the operating point, and nothing else would take it off its metastable state.
.ic v(mid)={vdd - 0.2} v(mid_n)={vdd - 0.9}

* With that initial condition gmin stepping fails on the operating point, and ngspice reaches source
* stepping only after some 3000 iterations, so source stepping is taken at once.
.option gminsteps=0

.control
* Vectors that the search carries from one transient to the next are made here, in the constant plot,
* because a vector made after a tran belongs to that tran's plot and is lost with it.
let low = 20e6
let high = 160e6
let steps = 6
let settle = 4
let window = 4
let points_per_period = 100
let guard = 10e-12
let step = 0
let passed = 0
let failed = 0
let frequency = 0
let clock_period = 0
let cycles = settle + window + 1
let stop = 0
let point = 0
let worst = 0
let index = 0
let worst_pairs = vector(9)

* highest clock at which every judged pair is off with its source above its gate at the end of
* each half period, by bisection on the logarithm of the clock frequency
* Six halvings of the band from 20 to 160 MHz leave a step of 3.3%.
while step < steps
  let frequency = sqrt(low * high)
  let clock_period = 1 / frequency
  let stop = cycles * clock_period
  let point = clock_period / points_per_period
  alterparam period = $&clock_period
  alterparam cycles = $&cycles
  reset
  tran $&point $&stop 0 $&point

  * off-side VGS of each judged pair: the pairs of both clock drivers, the clock, sample and hold
  * pairs of both latches and the pair of the buffer after the second latch, as the static benches
  * judge a cell and its load
  * The shaping buffer is steered by ideal levels and is not judged.
  let drive_first = v(clk) - pos(v(clk) - v(clk_n)) * (v(clk) - v(clk_n)) - v(xdrv_first.tail)
  let drive_second = v(clk) - pos(v(clk) - v(clk_n)) * (v(clk) - v(clk_n)) - v(xdrv_second.tail)
  let first_clock = v(clk1) - pos(v(clk1) - v(clk1_n)) * (v(clk1) - v(clk1_n)) - v(xfirst.tail)
  let first_sample = v(out_n) - pos(v(out_n) - v(out)) * (v(out_n) - v(out)) - v(xfirst.t_sample)
  let first_hold = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xfirst.t_hold)
  let second_clock = v(clk2_n) - pos(v(clk2_n) - v(clk2)) * (v(clk2_n) - v(clk2)) - v(xsecond.tail)
  let second_sample = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xsecond.t_sample)
  let second_hold = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xsecond.t_hold)
  let buffer = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xtap.tail)
  let shaped = v(clk) - v(clk_n)
  let first_clock_diff = v(clk1) - v(clk1_n)
  let second_clock_diff = v(clk2) - v(clk2_n)

  * each pair just before the gates of its stage begin to move on every clock edge of the window
  * The drivers' gates begin to move when the shaped clock has moved 2 mV toward its crossing, and the
  * latches' stage begins with the earlier of the two latch clocks. Each onset is found on every edge,
  * and the pairs are read a guard of 10 ps before it, on the points of the transient. A clock pair
  * moves with its own gates, so a larger threshold would judge it partly switched. The search for each
  * onset starts two guards before the ideal edge, since a crossing in the step of the transient that
  * holds the start of the search is not found.
  let worst_pairs = vector(9) * 0 - 1
  let index = 1
  while index <= 2 * window
    let edge = (settle + index / 2) * clock_period - 2 * guard
    meas tran settled find shaped at=$&edge
    let target = settled - 0.002 * (2 * pos(settled) - 1)
    meas tran moved when shaped=$&target cross=1 td=$&edge
    let instant = moved - guard
    meas tran value find drive_first at=$&instant
    let worst_pairs[0] = max(worst_pairs[0], value)
    meas tran value find drive_second at=$&instant
    let worst_pairs[1] = max(worst_pairs[1], value)
    meas tran settled find first_clock_diff at=$&edge
    let target = settled - 0.002 * (2 * pos(settled) - 1)
    meas tran moved when first_clock_diff=$&target cross=1 td=$&edge
    let instant = moved
    meas tran settled find second_clock_diff at=$&edge
    let target = settled - 0.002 * (2 * pos(settled) - 1)
    meas tran moved when second_clock_diff=$&target cross=1 td=$&edge
    let instant = min(instant, moved) - guard
    meas tran value find first_clock at=$&instant
    let worst_pairs[2] = max(worst_pairs[2], value)
    meas tran value find first_sample at=$&instant
    let worst_pairs[3] = max(worst_pairs[3], value)
    meas tran value find first_hold at=$&instant
    let worst_pairs[4] = max(worst_pairs[4], value)
    meas tran value find second_clock at=$&instant
    let worst_pairs[5] = max(worst_pairs[5], value)
    meas tran value find second_sample at=$&instant
    let worst_pairs[6] = max(worst_pairs[6], value)
    meas tran value find second_hold at=$&instant
    let worst_pairs[7] = max(worst_pairs[7], value)
    meas tran value find buffer at=$&instant
    let worst_pairs[8] = max(worst_pairs[8], value)
    let index = index + 1
  end
  let worst = vecmax(worst_pairs)

  * The divider must divide as well: one output crossing for each clock period of the window.
  linearize
  let begin = settle * clock_period
  let finish = (settle + window) * clock_period
  let out_diff = v(out) - v(out_n)
  let side = pos(out_diff)
  let last = length(time) - 1
  let before = last - 1
  let changes = abs(side[1,$&last] - side[0,$&before])
  let count = mean(changes * pos(time[1,$&last] - begin) * pos(finish - time[0,$&before])) * last

  let megahertz = 1e-6 * frequency
  let worst_mv = 1000 * worst
  let pairs_mv = 1000 * worst_pairs
  echo search at $&megahertz MHz: worst VGS_off $&worst_mv mV and $&count output crossings in $&window clock periods
  echo pairs at $&megahertz MHz (drivers first and second, first clock sample hold, second clock sample hold, buffer): $&pairs_mv mV

  if (worst <= 0) and (abs(count - window) < 0.5)
    let low = frequency
    let passed = 1
  else
    let high = frequency
    let failed = 1
  end
  let step = step + 1
end

* A search that never held prints no figure, and one that never failed gives its highest step.
if passed > 0
  let hardened_ghz = 1e-9 * low
  echo hardened_ghz = $&hardened_ghz
end
if failed = 0
  let megahertz = 1e-6 * low
  echo note: the rule held at every step up to $&megahertz MHz
end
.endc

.end
