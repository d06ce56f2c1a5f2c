step_cmllat_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* the divider of hardened_cmllat_x1 on a 25 MHz clock
VCLK clk_in 0 pulse({vdd - 0.8} {vdd} 0 30p 30p 19.97n 40n)
VCLK_N clk_in_n 0 pulse({vdd} {vdd - 0.8} 0 30p 30p 19.97n 40n)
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
let point = 20e-12
tran $&point 120n 0 $&point
linearize

* hardened clock of the divider from the settling after each clock edge
* Each pair must be off again by the end of the half period that an edge starts. On a slow clock the
* time after each edge at which a pair's VGS_off last stands above 0 V is the shortest half period it
* needs, from the same edges that the search judges before. A half period of 20 ns is more than twice
* the longest settling of the landed cells.
let first_clock = v(clk1) - pos(v(clk1) - v(clk1_n)) * (v(clk1) - v(clk1_n)) - v(xfirst.tail)
let first_sample = v(out_n) - pos(v(out_n) - v(out)) * (v(out_n) - v(out)) - v(xfirst.t_sample)
let first_hold = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xfirst.t_hold)
let second_clock = v(clk2_n) - pos(v(clk2_n) - v(clk2)) * (v(clk2_n) - v(clk2)) - v(xsecond.tail)
let second_sample = v(mid) - pos(v(mid) - v(mid_n)) * (v(mid) - v(mid_n)) - v(xsecond.t_sample)
let second_hold = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xsecond.t_hold)
let buffer = v(out) - pos(v(out) - v(out_n)) * (v(out) - v(out_n)) - v(xtap.tail)

* the four half periods of the last two clock periods
let half = 1000
let settle = 0
let edge = 2
while edge < 6
  let begin = edge * half
  let finish = begin + half - 1
  let start_time = time[$&begin]
  let settle = max(settle, vecmax(pos(first_clock[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(first_sample[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(first_hold[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(second_clock[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(second_sample[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(second_hold[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let settle = max(settle, vecmax(pos(buffer[$&begin,$&finish]) * time[$&begin,$&finish]) - start_time)
  let edge = edge + 1
end
let settle_ps = 1e12 * settle
echo settling: $&settle_ps ps
let estimate_ghz = 1e-9 / (2 * settle)
echo estimate_ghz = $&estimate_ghz
.endc

.end
