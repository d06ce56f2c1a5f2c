speed_cmllat_x1

* supply and the divider's bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* clock period and clock cycles of the divider (set by the search), and the latch under test (first
* transient only)
.param period=4n cycles=11 delays=1

* divide-by-two loop, each latch clocked by its own driver, the second latch on the inverted clock
* A cmlbuf_x1 shapes the ideal clock into a CML edge for both drivers, so that the latches see the
* clock that a CML clock tree gives.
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

.if (delays == 1)

* The latch under test has a bias of its own, because it switches while the divider runs and a shared
* VBN would carry the switching of each into the other.
xbias_dut vbn_dut vdd 0 cmlbias

* supply of the latch under test alone, read by a 0 V source
VDUT vdd vdd_dut 0

* latch under test, steered fully by ideal differential sources through drivers
* CK stays high while D rises at 2 ns and falls at 20 ns. The latch holds from 26 ns, D rises at 28 ns
* and CK rises at 38 ns, then it holds again from 44 ns, D falls at 46 ns and CK rises at 56 ns.
* Each timed edge comes some 15 ns after Q last crossed, because the fanout of four gives Q a time
* constant of about 3 ns and an edge that starts from an unsettled Q is timed early.
VD d_in vdd pwl(0 -0.8 2n -0.8 2.03n 0 20n 0 20.03n -0.8 28n -0.8 28.03n 0 46n 0 46.03n -0.8)
VD_N d_in_n vdd pwl(0 0 2n 0 2.03n -0.8 20n -0.8 20.03n 0 28n 0 28.03n -0.8 46n -0.8 46.03n 0)
VCK ck_in vdd pwl(0 0 26n 0 26.03n -0.8 38n -0.8 38.03n 0 44n 0 44.03n -0.8 56n -0.8 56.03n 0)
VCK_N ck_in_n vdd pwl(0 -0.8 26n -0.8 26.03n 0 38n 0 38.03n -0.8 44n -0.8 44.03n 0 56n 0 56.03n -0.8)
xdrv_d d_in d_in_n d d_n vbn_dut vdd 0 cmlbuf_x1
xdrv_ck ck_in ck_in_n ck ck_n vbn_dut vdd 0 cmlbuf_x1
xdut d d_n ck ck_n q q_n vbn_dut vdd_dut 0 cmllat_x1

* fanout of four
xload1 q q_n z1 z1_n vbn_dut vdd 0 cmlbuf_x1
xload2 q q_n z2 z2_n vbn_dut vdd 0 cmlbuf_x1
xload3 q q_n z3 z3_n vbn_dut vdd 0 cmlbuf_x1
xload4 q q_n z4 z4_n vbn_dut vdd 0 cmlbuf_x1

.endif

.control
* Vectors that the search carries from one transient to the next are made here, in the constant plot,
* because a vector made after a tran belongs to that tran's plot and is lost with it.
let low = 100e6
let high = 800e6
let steps = 7
let settle = 5
let window = 6
let sequence = 62e-9
let step = 0
let passed = 0
let failed = 0
let frequency = 0
let clock_period = 0
let cycles = settle + window
let stop = 0

* highest toggle frequency, by bisection on its logarithm
* Seven halvings of the band from 100 to 800 MHz leave a step of 1.6%. The divider is clocked for
* eleven periods, five to settle and six to be judged. The first transient also carries the delay
* sequence of the latch under test, and the later ones leave that latch out.
while step < steps
  let frequency = sqrt(low * high)
  let clock_period = 1 / frequency
  let stop = cycles * clock_period
  if step > 0
    alterparam delays = 0
  else
    let stop = max(stop, sequence)
  end
  alterparam period = $&clock_period
  alterparam cycles = $&cycles
  reset
  let point = clock_period / 40
  tran $&point $&stop 0 $&point

  * delays and current of the latch under test, between the differential crossings of its ports
  if step = 0
    let d_diff = v(d) - v(d_n)
    let ck_diff = v(ck) - v(ck_n)
    let q_diff = v(q) - v(q_n)
    meas tran track_rise trig d_diff val=0 rise=1 targ q_diff val=0 rise=1
    meas tran track_fall trig d_diff val=0 fall=1 targ q_diff val=0 fall=1
    meas tran clk_q_rise trig ck_diff val=0 rise=1 targ q_diff val=0 rise=2
    meas tran clk_q_fall trig ck_diff val=0 rise=2 targ q_diff val=0 fall=2
    meas tran current avg i(vdut) from=0 to=$&sequence

    * the slower edge
    let delay_ps = 1e12 * max(track_rise, track_fall)
    let clk_q_ps = 1e12 * max(clk_q_rise, clk_q_fall)

    * each edge and the supply current
    let track_rise_ps = 1e12 * track_rise
    let track_fall_ps = 1e12 * track_fall
    let clk_q_rise_ps = 1e12 * clk_q_rise
    let clk_q_fall_ps = 1e12 * clk_q_fall
    let current_ua = 1e6 * current
    echo delay_ps = $&delay_ps
    echo clk_q_ps = $&clk_q_ps
    echo track_rise_ps = $&track_rise_ps
    echo track_fall_ps = $&track_fall_ps
    echo clk_q_rise_ps = $&clk_q_rise_ps
    echo clk_q_fall_ps = $&clk_q_fall_ps
    echo current_ua = $&current_ua
  end

  * crossings of the divider's output in the window
  * A crossing just outside the window can be counted as well, so one crossing fewer than the window
  * holds is measured.
  let begin = settle * clock_period
  let finish = begin + window * clock_period
  let out_diff = v(out) - v(out_n)
  let side = pos(out_diff)
  let points = length(time)
  let last = points - 1
  let before = points - 2
  let changes = abs(side[1,$&last] - side[0,$&before])
  let count = mean(changes * pos(time[1,$&last] - begin) * pos(finish - time[0,$&before])) * last

  * every output period against two clock periods, and the swing of each output period
  let deviation = 1
  let swing = 0
  if (count > window - 0.5) and (count < window + 2.5)
    let deviation = 0
    let earlier = 0
    let previous = 0
    let index = 1
    while index < window
      meas tran crossing when out_diff=0 cross=$&index td=$&begin
      if index > 2
        let deviation = max(deviation, abs(crossing - earlier - 2 * clock_period) / clock_period)
      end
      let earlier = previous
      let previous = crossing
      let index = index + 1
    end
    let swing = 1
    let index = 0
    while index < window
      let opening = begin + index * clock_period
      let closing = opening + 2 * clock_period
      meas tran out_top max v(out) from=$&opening to=$&closing
      meas tran out_bottom min v(out) from=$&opening to=$&closing
      meas tran out_n_top max v(out_n) from=$&opening to=$&closing
      meas tran out_n_bottom min v(out_n) from=$&opening to=$&closing
      let swing = min(swing, min(out_top - out_bottom, out_n_top - out_n_bottom))
      let index = index + 2
    end
  end
  let divides = 0
  if (deviation < 0.02) and (swing >= 0.45)
    let divides = 1
  end
  let megahertz = 1e-6 * frequency
  let swing_mv = 1000 * swing
  echo search at $&megahertz MHz: $&count crossings in the window with period deviation $&deviation and swing $&swing_mv mV

  if divides > 0
    let low = frequency
    let passed = 1
  else
    let high = frequency
    let failed = 1
  end
  let step = step + 1
end

* A search that never divided prints no figure, and one that never failed gives its highest step.
if passed > 0
  let toggle_ghz = 1e-9 * low
  echo toggle_ghz = $&toggle_ghz
end
if failed = 0
  let megahertz = 1e-6 * low
  echo note: the divider divided at every step, up to $&megahertz MHz
end
.endc

.end
