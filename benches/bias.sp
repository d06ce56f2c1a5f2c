bias

* supply
VDD vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* driver
* The driver takes its VBN from a cmlbias of its own, which keeps the load count of each measured cmlbias exact.
xbias_drv vbn_drv vdd 0 cmlbias
VA in vdd 0
VA_N in_n vdd -0.8
xdrv in in_n a a_n vbn_drv vdd 0 cmlbuf_x1

* one load
xbias1 vbn1 vdd 0 cmlbias
x1_1 a a_n y1_1 y1_n_1 vbn1 vdd 0 cmlbuf_x1

* sixteen loads
xbias16 vbn16 vdd 0 cmlbias
x16_1 a a_n y16_1 y16_n_1 vbn16 vdd 0 cmlbuf_x1
x16_2 a a_n y16_2 y16_n_2 vbn16 vdd 0 cmlbuf_x1
x16_3 a a_n y16_3 y16_n_3 vbn16 vdd 0 cmlbuf_x1
x16_4 a a_n y16_4 y16_n_4 vbn16 vdd 0 cmlbuf_x1
x16_5 a a_n y16_5 y16_n_5 vbn16 vdd 0 cmlbuf_x1
x16_6 a a_n y16_6 y16_n_6 vbn16 vdd 0 cmlbuf_x1
x16_7 a a_n y16_7 y16_n_7 vbn16 vdd 0 cmlbuf_x1
x16_8 a a_n y16_8 y16_n_8 vbn16 vdd 0 cmlbuf_x1
x16_9 a a_n y16_9 y16_n_9 vbn16 vdd 0 cmlbuf_x1
x16_10 a a_n y16_10 y16_n_10 vbn16 vdd 0 cmlbuf_x1
x16_11 a a_n y16_11 y16_n_11 vbn16 vdd 0 cmlbuf_x1
x16_12 a a_n y16_12 y16_n_12 vbn16 vdd 0 cmlbuf_x1
x16_13 a a_n y16_13 y16_n_13 vbn16 vdd 0 cmlbuf_x1
x16_14 a a_n y16_14 y16_n_14 vbn16 vdd 0 cmlbuf_x1
x16_15 a a_n y16_15 y16_n_15 vbn16 vdd 0 cmlbuf_x1
x16_16 a a_n y16_16 y16_n_16 vbn16 vdd 0 cmlbuf_x1

* tail copies
* A device of an extracted cell cannot be probed, so a copy of the cmlbuf_x1 tail carries the current with its drain held at the tail voltage of a load.
XMT1 mt1 vbn1 0 0 sg13_lv_nmos w=112u l=1u ng=14 m=1
VMT1 ht1 mt1 0
EMT1 ht1 0 x1_1.tail 0 1
XMT16 mt16 vbn16 0 0 sg13_lv_nmos w=112u l=1u ng=14 m=1
VMT16 ht16 mt16 0
EMT16 ht16 0 x16_1.tail 0 1

* Gmin stepping fails on this deck at every corner, and ngspice reaches source stepping only after
* some 2000 iterations, so source stepping is taken at once.
.option gminsteps=0

.control
let supply = 0
let settled = 0
let late = 0
let startup_errors = 0

* tail current
op
let tail_ua = 1e6 * i(vmt1)
echo tail_ua = $&tail_ua
let tail_ua = 1e6 * i(vmt16)
echo tail_ua = $&tail_ua
let supply = v(vdd)
let settled = v(vbn16)

* ramp of 1 us
* Each transient run stops 1 us after the end of its ramp, and its last point is judged.
tran 2n 2u
let late = v(vbn16)[length(v(vbn16)) - 1]
if abs(late - settled) > 0.1 * settled
  let startup_errors = startup_errors + 1
end

* ramp of 1 ms
alter @vdd[pwl] = [ 0 0 1m $&supply ]
tran 2u 1.001m
let late = v(vbn16)[length(v(vbn16)) - 1]
if abs(late - settled) > 0.1 * settled
  let startup_errors = startup_errors + 1
end

echo startup_errors = $&startup_errors
.endc

.end
