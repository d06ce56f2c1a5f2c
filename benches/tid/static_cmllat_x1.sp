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

* device under test and its load, every cell at the same step
xdut d d_n ck ck_n q q_n vbn vdd 0 @dut@
xload q q_n z z_n vbn vdd 0 cmlbuf_x1

* copy of the tail of the device under test, with its drain held at that tail, which the transform
* doses with the cells
XMT mt vbn 0 0 sg13_lv_nmos w=112u l=1u ng=14 m=1
VMT ht mt 0
EMT ht 0 xdut.@inner@tail 0 1

.control
* The states are read long after their edges, so the solver takes steps of up to 1 ns. At step 3
* and ss_cold, steps of 100 ps took four times as long and moved no figure by more than 0.03 mV.
tran 100p 240n 0 1n
linearize
let vgs_off = -1
let errors = 0
let q_high = 10
let q_low = -10
let q_n_high = 10
let q_n_low = -10
let bias_error = 0

* Each state is read 39 ns after its last edge, as in dc_cmllat_x1: track and hold with Q high,
* then track and hold with Q low.
let state = 0
foreach point 390 790 1190 1590 1990 2390
  let state = state + 1
  let q_at = v(q)[$point]
  let q_n_at = v(q_n)[$point]
  let z_at = v(z)[$point]
  let z_n_at = v(z_n)[$point]
  let vgs_off_clock = min(v(ck)[$point], v(ck_n)[$point]) - v(xdut.@inner@tail)[$point]
  let vgs_off_sample = min(v(d)[$point], v(d_n)[$point]) - v(xdut.@inner@t_sample)[$point]
  let vgs_off_hold = min(q_at, q_n_at) - v(xdut.@inner@t_hold)[$point]
  let vgs_off_load = min(q_at, q_n_at) - v(xload.tail)[$point]
  let vgs_off = max(vgs_off, max(max(vgs_off_clock, vgs_off_sample), max(vgs_off_hold, vgs_off_load)))
  let bias_error = max(bias_error, abs(v(xbias.reference)[$point] - v(xbias.replica_gate)[$point]))
  if state <= 3
    if (q_at <= q_n_at) | (z_at <= z_n_at)
      let errors = errors + 1
    end
    let q_high = min(q_high, q_at)
    let q_n_low = max(q_n_low, q_n_at)
  else
    if (q_at >= q_n_at) | (z_at >= z_n_at)
      let errors = errors + 1
    end
    let q_low = max(q_low, q_at)
    let q_n_high = min(q_n_high, q_n_at)
  end
end

let vgs_off_mv = 1000 * vgs_off
let swing_mv = 1000 * min(q_high - q_low, q_n_high - q_n_low)
let vbn_mv = 1000 * v(vbn)[390]
let tail_ua = 1e6 * i(vmt)[390]
echo step_swing_mv = $&swing_mv
echo step_vgs_off_mv = $&vgs_off_mv
echo step_errors = $&errors
echo step_vbn_mv = $&vbn_mv
let bias_error_mv = 1000 * bias_error
echo step_tail_ua = $&tail_ua
echo step_bias_error_mv = $&bias_error_mv
.endc
