dc_cmllat_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* data and clock drivers steered fully by ideal differential sources
* The latch tracks D = 1, holds it while D falls, tracks D = 0 and holds it while D rises.
VD d_in vdd pwl(0 0 80n 0 80.1n -0.8 200n -0.8 200.1n 0)
VD_N d_in_n vdd pwl(0 -0.8 80n -0.8 80.1n 0 200n 0 200.1n -0.8)
VCK ck_in vdd pwl(0 0 40n 0 40.1n -0.8 120n -0.8 120.1n 0 160n 0 160.1n -0.8)
VCK_N ck_in_n vdd pwl(0 -0.8 40n -0.8 40.1n 0 120n 0 120.1n -0.8 160n -0.8 160.1n 0)
xdrv_d d_in d_in_n d d_n vbn vdd 0 cmlbuf_x1
xdrv_ck ck_in ck_in_n ck ck_n vbn vdd 0 cmlbuf_x1

* device under test and its load
xdut d d_n ck ck_n q q_n vbn vdd 0 cmllat_x1
xload q q_n z z_n vbn vdd 0 cmlbuf_x1

.control
tran 100p 240n
linearize

let vgs_off = -1
let worst_clock = -1
let worst_sample = -1
let worst_hold = -1
let worst_load = -1
* the high levels start above and the low levels below any level a cell can reach
let q_high = 10
let q_low = -10
let q_n_high = 10
let q_n_low = -10

* Each state is read 39 ns after its last edge, from the waveforms resampled every 100 ps.
* After a D edge in hold, the idle t_sample charges slowly through a device in weak inversion and
* moves Q and CK by a few tenths of a mV for tens of ns, toward a higher VGS_off and a smaller swing.
let state = 0
foreach point 390 790 1190 1590 1990 2390
  let state = state + 1
  let d_at = v(d)[$point]
  let d_n_at = v(d_n)[$point]
  let ck_at = v(ck)[$point]
  let ck_n_at = v(ck_n)[$point]
  let q_at = v(q)[$point]
  let q_n_at = v(q_n)[$point]
  let tail_at = v(xdut.tail)[$point]
  let sample_at = v(xdut.t_sample)[$point]
  let hold_at = v(xdut.t_hold)[$point]
  let load_tail_at = v(xload.tail)[$point]

  * off side of each pair
  let vgs_off_clock = min(ck_at, ck_n_at) - tail_at
  let vgs_off_sample = min(d_at, d_n_at) - sample_at
  let vgs_off_hold = min(q_at, q_n_at) - hold_at
  let vgs_off_load = min(q_at, q_n_at) - load_tail_at
  let vgs_off = max(vgs_off, max(max(vgs_off_clock, vgs_off_sample), max(vgs_off_hold, vgs_off_load)))
  let worst_clock = max(worst_clock, vgs_off_clock)
  let worst_sample = max(worst_sample, vgs_off_sample)
  let worst_hold = max(worst_hold, vgs_off_hold)
  let worst_load = max(worst_load, vgs_off_load)
  * output levels, Q high in the first three states
  if state <= 3
    let q_high = min(q_high, q_at)
    let q_n_low = max(q_n_low, q_n_at)
  else
    let q_low = max(q_low, q_at)
    let q_n_high = min(q_n_high, q_n_at)
  end
end

let vgs_off_mv = 1000 * vgs_off
let swing_mv = 1000 * min(q_high - q_low, q_n_high - q_n_low)
echo vgs_off_mv = $&vgs_off_mv
echo swing_mv = $&swing_mv

* each pair's own worst, reported beside the judged figure
let vgs_off_clock_mv = 1000 * worst_clock
let vgs_off_sample_mv = 1000 * worst_sample
let vgs_off_hold_mv = 1000 * worst_hold
let vgs_off_load_mv = 1000 * worst_load
echo vgs_off_clock_mv = $&vgs_off_clock_mv
echo vgs_off_sample_mv = $&vgs_off_sample_mv
echo vgs_off_hold_mv = $&vgs_off_hold_mv
echo vgs_off_load_mv = $&vgs_off_load_mv
.endc

.end
