sizing static levels

* corner
.lib @models@/cornerMOSlv.lib @mos@
.lib @models@/cornerRES.lib @res@
.temp @temp@
.option seed=1
.param vdd=@vdd@
.include @cells@
.include @bias@

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* data and clock drivers, steered fully by ideal levels
* The stacks track D = 1, hold it while D falls, track D = 0 and hold it while D rises.
* Each state is read 24 ns after its last edge, because a clock driver settles into the gates of
* the clock pair through its shifter with a time constant of several ns.
VD d_in vdd pwl(0 0 35n 0 35.1n -0.8 95n -0.8 95.1n 0)
VD_N d_in_n vdd pwl(0 -0.8 35n -0.8 35.1n 0 95n 0 95.1n -0.8)
VCK ck_in vdd pwl(0 0 30n 0 30.1n -0.8 60n -0.8 60.1n 0 90n 0 90.1n -0.8)
VCK_N ck_in_n vdd pwl(0 -0.8 30n -0.8 30.1n 0 60n 0 60.1n -0.8 90n -0.8 90.1n 0)
xdrv_d d_in d_in_n d d_n vbn vdd 0 cmlbuf_x1
xdrv_ck2 ck_in ck_in_n ck2 ck_n2 vbn vdd 0 cmlbuf_x1
xdrv_ck4 ck_in ck_in_n ck4 ck_n4 vbn vdd 0 cmlbuf_x1

* buffer and its load
xbuf d d_n y y_n vbn vdd 0 cmlbuf_x1
xbuf_load y y_n z z_n vbn vdd 0 cmlbuf_x1

* stacks with clock devices of two and four times the pair width, each with a load
xlat2 d d_n ck2 ck_n2 q2 q_n2 vbn vdd 0 cmllat_x1 clock_w=@clock2_w@u clock_ng=@clock2_ng@
xlat2_load q2 q_n2 r2 r_n2 vbn vdd 0 cmlbuf_x1
xlat4 d d_n ck4 ck_n4 q4 q_n4 vbn vdd 0 cmllat_x1 clock_w=@clock4_w@u clock_ng=@clock4_ng@
xlat4_load q4 q_n4 r4 r_n4 vbn vdd 0 cmlbuf_x1

.control
save all
save @n.xbuf.xm3.nsg13_lv_nmos[vdss] @n.xbuf.xm4.nsg13_lv_nmos[vdss] @n.xbuf.xm5.nsg13_lv_nmos[vdss]
save @n.xlat2.xm7.nsg13_lv_nmos[vdss] @n.xlat2.xm8.nsg13_lv_nmos[vdss] @n.xlat2.xm9.nsg13_lv_nmos[vdss]
save @n.xlat4.xm7.nsg13_lv_nmos[vdss] @n.xlat4.xm8.nsg13_lv_nmos[vdss] @n.xlat4.xm9.nsg13_lv_nmos[vdss]
tran 100p 120n

* buffer nodes
let tail = v(xbuf.tail)
let load_tail = v(xbuf_load.tail)
let dy = v(xbuf.dy)
let dy_n = v(xbuf.dy_n)
let tail_vdss = @n.xbuf.xm3.nsg13_lv_nmos[vdss]
let sink_vdss = max(@n.xbuf.xm4.nsg13_lv_nmos[vdss], @n.xbuf.xm5.nsg13_lv_nmos[vdss])
let vgs_rep = v(xbias.replica_gate)

* stack nodes
* A loop variable cannot stand before the dot of a hierarchical name, so the nodes of each
* stack are copied to plain names that end in its clock ratio.
let lat_tail2 = v(xlat2.tail)
let sample2 = v(xlat2.sample)
let hold2 = v(xlat2.hold)
let lat_tail_vdss2 = @n.xlat2.xm7.nsg13_lv_nmos[vdss]
let lat_sink_vdss2 = max(@n.xlat2.xm8.nsg13_lv_nmos[vdss], @n.xlat2.xm9.nsg13_lv_nmos[vdss])
let lat_tail4 = v(xlat4.tail)
let sample4 = v(xlat4.sample)
let hold4 = v(xlat4.hold)
let lat_tail_vdss4 = @n.xlat4.xm7.nsg13_lv_nmos[vdss]
let lat_sink_vdss4 = max(@n.xlat4.xm8.nsg13_lv_nmos[vdss], @n.xlat4.xm9.nsg13_lv_nmos[vdss])

let state = 0
foreach time 29n 59n 89n 119n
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

  * stacks
  * Only the upper pair that the clock pair steers the tail into carries current, so only
  * that pair is judged.
  foreach clock 2 4
    meas tran ck_at find v(ck$clock) at=$time
    meas tran ck_n_at find v(ck_n$clock) at=$time
    meas tran q_at find v(q$clock) at=$time
    meas tran q_n_at find v(q_n$clock) at=$time
    meas tran lat_tail_at find lat_tail$clock at=$time
    meas tran sample_at find sample$clock at=$time
    meas tran hold_at find hold$clock at=$time
    meas tran lat_tail_vdss_at find lat_tail_vdss$clock at=$time
    meas tran lat_sink_vdss_at find lat_sink_vdss$clock at=$time
    let track = ck_at gt ck_n_at
    let vgs_off_clock = min(ck_at, ck_n_at) - lat_tail_at
    let vgs_off_upper = track * (min(d_at, d_n_at) - sample_at) + (1 - track) * (min(q_at, q_n_at) - hold_at)
    let swing_lat = abs(q_at - q_n_at)
    let tail_margin_lat = lat_tail_at - lat_tail_vdss_at
    let sink_margin_lat = min(q_at, q_n_at) - lat_sink_vdss_at
    let q_high = q_at gt q_n_at
    echo sizing $&state vgs_off_clock$clock $&vgs_off_clock
    echo sizing $&state vgs_off_upper$clock $&vgs_off_upper
    echo sizing $&state swing_lat$clock $&swing_lat
    echo sizing $&state tail_margin_lat$clock $&tail_margin_lat
    echo sizing $&state sink_margin_lat$clock $&sink_margin_lat
    echo sizing $&state q_high$clock $&q_high
  end
end
.endc

.end
