* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* driver steered fully by an ideal differential source
VA in vdd 0
VA_N in_n vdd -0.8
xdrv in in_n a a_n vbn vdd 0 cmlbuf_x1

* device under test and its load, every cell at the same step
xdut a a_n y y_n vbn vdd 0 @dut@
xload y y_n z z_n vbn vdd 0 cmlbuf_x1

* copy of the tail of the device under test, with its drain held at that tail, which the transform
* doses with the cells
XMT mt vbn 0 0 sg13_lv_nmos w=112u l=1u ng=14 m=1
VMT ht mt 0
EMT ht 0 xdut.@inner@tail 0 1

.control
let vgs_off = -1
let errors = 0
let y_high = 0
let y_n_low = 0
let swing = 0
let vbn_mv = 0
let tail_ua = 0
let bias_error = 0

* A high, then A low
foreach state 1 2
  if $state = 2
    alter va dc = -0.8
    alter va_n dc = 0
  end
  op

  * off side of each pair
  let vgs_off = max(vgs_off, min(v(a), v(a_n)) - v(xdut.@inner@tail))
  let vgs_off = max(vgs_off, min(v(y), v(y_n)) - v(xload.tail))

  * the two inputs of the cmlbias OTA, which the bias loop holds equal
  let bias_error = max(bias_error, abs(v(xbias.reference) - v(xbias.replica_gate)))

  * Y follows A, and so does Z
  if $state = 1
    if (v(y) <= v(y_n)) | (v(z) <= v(z_n))
      let errors = errors + 1
    end
    let y_high = v(y)
    let y_n_low = v(y_n)
    let vbn_mv = 1000 * v(vbn)
    let tail_ua = 1e6 * i(vmt)
  else
    if (v(y) >= v(y_n)) | (v(z) >= v(z_n))
      let errors = errors + 1
    end
    let swing = min(y_high - v(y), v(y_n) - y_n_low)
  end
end

let vgs_off_mv = 1000 * vgs_off
let swing_mv = 1000 * swing
echo step_swing_mv = $&swing_mv
echo step_vgs_off_mv = $&vgs_off_mv
echo step_errors = $&errors
echo step_vbn_mv = $&vbn_mv
let bias_error_mv = 1000 * bias_error
echo step_tail_ua = $&tail_ua
echo step_bias_error_mv = $&bias_error_mv
.endc
