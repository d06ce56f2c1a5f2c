* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* divide-by-two of two latches under test at the clock period that the bench sets, each clocked by
* its own driver from a clock that a cmlbuf_x1 shapes, and the buffer after the second latch, as in
* speed_cmllat_x1 and hardened_cmllat_x1
.param period=@period@ cycles=11
VCLK clk_in 0 pulse({vdd - 0.8} {vdd} 0 30p 30p {period / 2 - 30p} {period} {cycles})
VCLK_N clk_in_n 0 pulse({vdd} {vdd - 0.8} 0 30p 30p {period / 2 - 30p} {period} {cycles})
xshape clk_in clk_in_n clk clk_n vbn vdd 0 cmlbuf_x1
xdrv_first clk clk_n clk1 clk1_n vbn vdd 0 cmlbuf_x1
xdrv_second clk clk_n clk2 clk2_n vbn vdd 0 cmlbuf_x1
xfirst out_n out clk1 clk1_n mid mid_n vbn vdd 0 @dut@
xsecond mid mid_n clk2_n clk2 out out_n vbn vdd 0 @dut@
xtap out out_n tap tap_n vbn vdd 0 cmlbuf_x1

* The first latch holds at the operating point, and nothing else would take it off its metastable state.
.ic v(mid)={vdd - 0.2} v(mid_n)={vdd - 0.9}

* The operating point is left to gmin stepping. With the dosed cells, the source stepping that
* speed_cmllat_x1 takes at once fails at step 0 and ss_cold, and gmin stepping completes. For the
* twin at step 1 and ss_cold every method failed until each node got 1 TOhm to ground, which
* carries 1 pA a volt against the 1 nA of the smallest edge step.
.option rshunt=1e12


.control
let clock_period = @period@
let settle = 5
let window = 6
let point = clock_period / 40
let stop = 11 * clock_period
tran $&point $&stop 0 $&point

* crossings of the output in the window, one fewer than the window holds being measured, as in
* speed_cmllat_x1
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
let errors = 1
if (deviation < 0.02) and (swing >= 0.45)
  let errors = 0
end
let swing_mv = 1000 * swing
echo step_divider_swing_mv = $&swing_mv
echo step_divider_errors = $&errors
.endc
