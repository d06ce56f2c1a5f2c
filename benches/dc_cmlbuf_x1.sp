dc_cmlbuf_x1

* supply and bias
VDD vdd 0 {vdd}
xbias vbn vdd 0 cmlbias

* driver steered fully by an ideal differential source
VA in vdd 0
VA_N in_n vdd -0.8
xdrv in in_n a a_n vbn vdd 0 cmlbuf_x1

* device under test and its load
xdut a a_n y y_n vbn vdd 0 cmlbuf_x1
xload y y_n z z_n vbn vdd 0 cmlbuf_x1

.control
let vgs_off = -1
let y_high = 0
let y_n_low = 0

* both static input states
foreach state 1 2
  if $state = 2
    alter va dc = -0.8
    alter va_n dc = 0
  end
  op

  * off side of each pair
  let vgs_off = max(vgs_off, min(v(a), v(a_n)) - v(xdut.tail))
  let vgs_off = max(vgs_off, min(v(y), v(y_n)) - v(xload.tail))

  * output levels
  if $state = 1
    let y_high = v(y)
    let y_n_low = v(y_n)
  else
    let swing = min(y_high - v(y), v(y_n) - y_n_low)
  end
end

let vgs_off_mv = 1000 * vgs_off
let swing_mv = 1000 * swing
echo vgs_off_mv = $&vgs_off_mv
echo swing_mv = $&swing_mv
.endc

.end
