step_cmllat_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* the divider of hardened_cmllat_x1 on a 25 MHz clock
VCLK clk_in 0 pulse({vdd - 0.8} {vdd} 0 30p 30p 19.97n 40n)
VCLK_N clk_in_n 0 pulse({vdd} {vdd - 0.8} 0 30p 30p 19.97n 40n)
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
* Vectors made before the first analysis live in the constant plot, so they outlast linearize.
let point = 20e-12
let largest = 100e-12
let guard = 10e-12
let period = 40e-9
let onsets = vector(8)
* The solver takes steps of up to 100 ps, and linearize puts its points on the 20 ps grid. On the
* extracted cells at ss_cold, steps of 20 ps took three to four times as long and moved no figure
* by more than 0.3%.
tran $&point 120n 0 $&largest

* hardened clock of the divider from the settling after each clock edge
* The search reads each pair a guard before the onset of its stage's clock on every edge. On a slow
* clock, a pair is off again by the next such instant when the time from the onset of its stage on
* this edge to the last time its VGS_off stands above 0 V, plus the guard, is at most half a period.
* A half period of 20 ns is more than twice the longest settling of the landed cells.
let shaped = v(clk) - v(clk_n)
let first_clock_diff = v(clk1) - v(clk1_n)
let second_clock_diff = v(clk2) - v(clk2_n)
let edge = 2
while edge < 6
  let start = edge * period / 2 - 2 * guard
  meas tran settled find shaped at=$&start
  let target = settled - 0.002 * (2 * pos(settled) - 1)
  meas tran moved when shaped=$&target cross=1 td=$&start
  let onsets[2 * (edge - 2)] = moved
  meas tran settled find first_clock_diff at=$&start
  let target = settled - 0.002 * (2 * pos(settled) - 1)
  meas tran moved when first_clock_diff=$&target cross=1 td=$&start
  let earlier = moved
  meas tran settled find second_clock_diff at=$&start
  let target = settled - 0.002 * (2 * pos(settled) - 1)
  meas tran moved when second_clock_diff=$&target cross=1 td=$&start
  let onsets[2 * (edge - 2) + 1] = min(earlier, moved)
  let edge = edge + 1
end
linearize

let drive_first = v(clk) - pos(v(clk) - v(clk_n)) * (v(clk) - v(clk_n)) - v(xdrv_first.tail)
let drive_second = v(clk) - pos(v(clk) - v(clk_n)) * (v(clk) - v(clk_n)) - v(xdrv_second.tail)
let first_clock = v(clk1) - pos(v(clk1) - v(clk1_n)) * (v(clk1) - v(clk1_n)) - v(xfirst.tail)
let first_sample = v(out_n) - pos(v(out_n) - v(out)) * (v(out_n) - v(out)) - v(xfirst.t_sample)
let first_hold = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xfirst.t_hold)
let second_clock = v(clk2_n) - pos(v(clk2_n) - v(clk2)) * (v(clk2_n) - v(clk2)) - v(xsecond.tail)
let second_sample = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xsecond.t_sample)
let second_hold = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xsecond.t_hold)
let buffer = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xtap.tail)

* the four half periods of the last two clock periods, each from its edge to the next
let half = 1000
let needed = 0
let edge = 2
while edge < 6
  let begin = edge * half
  let finish = begin + half - 1
  let drivers = onsets[2 * (edge - 2)]
  let latches = onsets[2 * (edge - 2) + 1]
  let needed = max(needed, vecmax(pos(drive_first[$&begin,$&finish]) * time[$&begin,$&finish]) - drivers)
  let needed = max(needed, vecmax(pos(drive_second[$&begin,$&finish]) * time[$&begin,$&finish]) - drivers)
  let needed = max(needed, vecmax(pos(first_clock[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(first_sample[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(first_hold[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(second_clock[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(second_sample[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(second_hold[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let needed = max(needed, vecmax(pos(buffer[$&begin,$&finish]) * time[$&begin,$&finish]) - latches)
  let edge = edge + 1
end
let needed = needed + guard
let needed_ps = 1e12 * needed
echo half period needed: $&needed_ps ps
let estimate_ghz = 1e-9 / (2 * needed)
echo estimate_ghz = $&estimate_ghz
.endc

.end
