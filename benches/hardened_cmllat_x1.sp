hardened_cmllat_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* clock period and clock cycles, set by the search
.param period=20n cycles=8

* divide-by-two of two cmllat_x1, each clocked by its own driver, the second latch on the inverted
* clock, and the buffer after the second latch
* Each clock edge starts at a multiple of half the period.
VCLK clk_in 0 pulse({vdd - 0.8} {vdd} 0 30p 30p {period / 2 - 30p} {period} {cycles})
VCLK_N clk_in_n 0 pulse({vdd} {vdd - 0.8} 0 30p 30p {period / 2 - 30p} {period} {cycles})
xdrv_first clk_in clk_in_n clk1 clk1_n vbn vdd 0 cmlbuf_x1
xdrv_second clk_in clk_in_n clk2 clk2_n vbn vdd 0 cmlbuf_x1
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
let low = 12.5e6
let high = 400e6
let steps = 7
let settle = 4
let window = 4
let points_per_period = 100
let step = 0
let passed = 0
let failed = 0
let frequency = 0
let clock_period = 0
let cycles = settle + window
let stop = 0
let point = 0
let worst = 0
let index = 0
let instant = 0

* highest clock at which every judged pair is off with its source above its gate at the end of
* each half period, by bisection on the logarithm of the clock frequency
while step < steps
  let frequency = sqrt(low * high)
  let clock_period = 1 / frequency
  let stop = cycles * clock_period
  let point = clock_period / points_per_period
  alterparam period = $&clock_period
  alterparam cycles = $&cycles
  reset
  tran $&point $&stop 0 $&point
  linearize

  * off-side VGS of each judged pair: the clock, sample and hold pairs of both latches and the pair
  * of the buffer after the second latch, as the static benches judge them
  let first_clock = v(clk1) - pos(v(clk1) - v(clk1_n)) * (v(clk1) - v(clk1_n)) - v(xfirst.tail)
  let first_sample = v(out_n) - pos(v(out_n) - v(out)) * (v(out_n) - v(out)) - v(xfirst.t_sample)
  let first_hold = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xfirst.t_hold)
  let second_clock = v(clk2_n) - pos(v(clk2_n) - v(clk2)) * (v(clk2_n) - v(clk2)) - v(xsecond.tail)
  let second_sample = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xsecond.t_sample)
  let second_hold = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xsecond.t_hold)
  let buffer = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xtap.tail)

  * each pair at the last point before every clock edge of the window, where the clock drivers'
  * inputs begin to switch
  let worst_first_clock = -1
  let worst_first_sample = -1
  let worst_first_hold = -1
  let worst_second_clock = -1
  let worst_second_sample = -1
  let worst_second_hold = -1
  let worst_buffer = -1
  let index = 1
  while index <= 2 * window
    let instant = (2 * settle + index) * points_per_period / 2 - 1
    let worst_first_clock = max(worst_first_clock, first_clock[$&instant])
    let worst_first_sample = max(worst_first_sample, first_sample[$&instant])
    let worst_first_hold = max(worst_first_hold, first_hold[$&instant])
    let worst_second_clock = max(worst_second_clock, second_clock[$&instant])
    let worst_second_sample = max(worst_second_sample, second_sample[$&instant])
    let worst_second_hold = max(worst_second_hold, second_hold[$&instant])
    let worst_buffer = max(worst_buffer, buffer[$&instant])
    let index = index + 1
  end
  let worst = max(max(max(worst_first_clock, worst_first_sample), max(worst_first_hold, worst_second_clock)), max(max(worst_second_sample, worst_second_hold), worst_buffer))

  * The divider must divide as well: one output crossing for each clock period of the window.
  let begin = settle * clock_period
  let finish = cycles * clock_period
  let out_diff = v(out) - v(out_n)
  let side = pos(out_diff)
  let last = length(time) - 1
  let before = last - 1
  let changes = abs(side[1,$&last] - side[0,$&before])
  let count = mean(changes * pos(time[1,$&last] - begin) * pos(finish - time[0,$&before])) * last

  let megahertz = 1e-6 * frequency
  let worst_mv = 1000 * worst
  echo search at $&megahertz MHz: worst VGS_off $&worst_mv mV and $&count output crossings in $&window clock periods
  let pairs_mv = 1000 * vector(7)
  let pairs_mv[0] = 1000 * worst_first_clock
  let pairs_mv[1] = 1000 * worst_first_sample
  let pairs_mv[2] = 1000 * worst_first_hold
  let pairs_mv[3] = 1000 * worst_second_clock
  let pairs_mv[4] = 1000 * worst_second_sample
  let pairs_mv[5] = 1000 * worst_second_hold
  let pairs_mv[6] = 1000 * worst_buffer
  echo pairs at $&megahertz MHz (first clock, sample, hold, second clock, sample, hold, buffer): $&pairs_mv mV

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
