sizing static levels

* corner
.lib @models@/cornerMOSlv.lib @mos@
.lib @models@/cornerRES.lib @res@
.temp @temp@
.option seed=@seed@
* Gmin stepping fails on the operating point and costs some 2400 iterations before source stepping
* takes over, so source stepping is taken at once.
.option gminsteps=0
.param vdd=@vdd@
.include @cells@
.include @bias@

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* data and clock drivers, steered fully by ideal levels
* The latch tracks D = 1, holds it while D falls, tracks D = 0 and holds it while D rises.
* Each state is read 49 ns after its last edge. The levels settle through the shifters and the
* bias loop for tens of ns, and a bypass of 400 fF still moved them by 0.3 mV when they were read
* 24 ns after the edge.
VD d_in vdd pwl(0 0 70n 0 70.1n -0.8 190n -0.8 190.1n 0)
VD_N d_in_n vdd pwl(0 -0.8 70n -0.8 70.1n 0 190n 0 190.1n -0.8)
VCK ck_in vdd pwl(0 0 60n 0 60.1n -0.8 120n -0.8 120.1n 0 180n 0 180.1n -0.8)
VCK_N ck_in_n vdd pwl(0 -0.8 60n -0.8 60.1n 0 120n 0 120.1n -0.8 180n -0.8 180.1n 0)
xdrv_d d_in d_in_n d d_n vbn vdd 0 cmlbuf_x1
xdrv_ck ck_in ck_in_n ck ck_n vbn vdd 0 cmlbuf_x1

* buffer and its load
xbuf d d_n y y_n vbn vdd 0 cmlbuf_x1
xbuf_load y y_n z z_n vbn vdd 0 cmlbuf_x1

* latch and its load
xlat d d_n ck ck_n q q_n vbn vdd 0 cmllat_x1
xlat_load q q_n r r_n vbn vdd 0 cmlbuf_x1

.control
save all
save @n.xbuf.xm3.nsg13_lv_nmos[vdss] @n.xbuf.xm4.nsg13_lv_nmos[vdss] @n.xbuf.xm5.nsg13_lv_nmos[vdss]
save @n.xlat.xm7.nsg13_lv_nmos[vdss] @n.xlat.xm8.nsg13_lv_nmos[vdss] @n.xlat.xm9.nsg13_lv_nmos[vdss]
tran 250p 240n

* buffer nodes
let tail = v(xbuf.tail)
let load_tail = v(xbuf_load.tail)
let dy = v(xbuf.dy)
let dy_n = v(xbuf.dy_n)
let tail_vdss = @n.xbuf.xm3.nsg13_lv_nmos[vdss]
let sink_vdss = max(@n.xbuf.xm4.nsg13_lv_nmos[vdss], @n.xbuf.xm5.nsg13_lv_nmos[vdss])
let vgs_rep = v(xbias.replica_gate)

* latch nodes
let lat_tail = v(xlat.tail)
let t_sample = v(xlat.t_sample)
let t_hold = v(xlat.t_hold)
let lat_tail_vdss = @n.xlat.xm7.nsg13_lv_nmos[vdss]
let lat_sink_vdss = max(@n.xlat.xm8.nsg13_lv_nmos[vdss], @n.xlat.xm9.nsg13_lv_nmos[vdss])

let state = 0
foreach time 59n 119n 179n 239n
  let state = state + 1

  * buffer
  meas tran d_at find v(d) at=$time
  meas tran d_n_at find v(d_n) at=$time
  meas tran y_at find v(y) at=$time
  meas tran y_n_at find v(y_n) at=$time
  meas tran dy_at find dy at=$time
  meas tran dy_n_at find dy_n at=$time
  meas tran tail_at find tail at=$time
  meas tran load_tail_at find load_tail at=$time
  meas tran tail_vdss_at find tail_vdss at=$time
  meas tran sink_vdss_at find sink_vdss at=$time
  meas tran vgs_rep_at find vgs_rep at=$time
  let vgs_off_buf = min(d_at, d_n_at) - tail_at
  let vgs_off_load = min(y_at, y_n_at) - load_tail_at
  let swing_buf = abs(y_at - y_n_at)
  let ratio = swing_buf / vgs_rep_at
  let shift = min(dy_at, dy_n_at) - min(y_at, y_n_at)
  let tail_margin_buf = tail_at - tail_vdss_at
  let sink_margin_buf = min(y_at, y_n_at) - sink_vdss_at
  * ngspice reads > in a control line as a redirection, so comparisons use gt.
  let logic_buf = (y_at - y_n_at) * (d_at - d_n_at) gt 0
  echo sizing $&state vgs_off_buf $&vgs_off_buf
  echo sizing $&state vgs_off_load $&vgs_off_load
  echo sizing $&state swing_buf $&swing_buf
  echo sizing $&state ratio $&ratio
  echo sizing $&state shift $&shift
  echo sizing $&state tail_margin_buf $&tail_margin_buf
  echo sizing $&state sink_margin_buf $&sink_margin_buf
  echo sizing $&state logic_buf $&logic_buf

  * latch
  * Only the upper pair that the clock pair steers the tail into carries current, so only that
  * pair is judged.
  meas tran ck_at find v(ck) at=$time
  meas tran ck_n_at find v(ck_n) at=$time
  meas tran q_at find v(q) at=$time
  meas tran q_n_at find v(q_n) at=$time
  meas tran lat_tail_at find lat_tail at=$time
  meas tran t_sample_at find t_sample at=$time
  meas tran t_hold_at find t_hold at=$time
  meas tran lat_tail_vdss_at find lat_tail_vdss at=$time
  meas tran lat_sink_vdss_at find lat_sink_vdss at=$time
  let track = ck_at gt ck_n_at
  let vgs_off_clock = min(ck_at, ck_n_at) - lat_tail_at
  let vgs_off_upper = track * (min(d_at, d_n_at) - t_sample_at) + (1 - track) * (min(q_at, q_n_at) - t_hold_at)
  let swing_lat = abs(q_at - q_n_at)
  let tail_margin_lat = lat_tail_at - lat_tail_vdss_at
  let sink_margin_lat = min(q_at, q_n_at) - lat_sink_vdss_at
  let q_high = q_at gt q_n_at
  echo sizing $&state vgs_off_clock $&vgs_off_clock
  echo sizing $&state vgs_off_upper $&vgs_off_upper
  echo sizing $&state swing_lat $&swing_lat
  echo sizing $&state tail_margin_lat $&tail_margin_lat
  echo sizing $&state sink_margin_lat $&sink_margin_lat
  echo sizing $&state q_high $&q_high
end
.endc

.end
