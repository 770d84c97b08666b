* level_up.sp  level shifter delay and static current
* ----------------------------------------------------------------------------
* level_up.sp                      level shifter delay and static current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* ---------------------------------------------------------------- stimulus
vin_src in_src 0 pulse(0 {vdd} 5n 100p 100p 20n 1)
rin     in_src in 1k

* ---------------------------------------------------------------- level shifter
xdut in out outb vdd18 vdd33 vss level_up
cout  out  0 100f
coutb outb 0 100f

.options reltol=1e-3 trtol=1

.control
save v(in) v(out) v(outb) v(vdd18) v(vdd33) i(vdd18) i(vdd33)
tran 5p 50n 0 5p

meas tran half18 find v(vdd18) at=1n
meas tran half33 find v(vdd33) at=1n
let half18 = half18/2
let half33 = half33/2

* both outputs, both edges
meas tran out_rise  trig v(in) val=$&half18 rise=1 targ v(out)  val=$&half33 rise=1
meas tran out_fall  trig v(in) val=$&half18 fall=1 targ v(out)  val=$&half33 fall=1
meas tran outb_fall trig v(in) val=$&half18 rise=1 targ v(outb) val=$&half33 fall=1
meas tran outb_rise trig v(in) val=$&half18 fall=1 targ v(outb) val=$&half33 rise=1
let worst = max(out_rise, out_fall)
let worst = max(worst, outb_fall)
let worst = max(worst, outb_rise)
let delay_ns = worst*1e9

* static current of both rails, input high and input low
meas tran high18 avg i(vdd18) from=18n to=24n
meas tran high33 avg i(vdd33) from=18n to=24n
meas tran low18  avg i(vdd18) from=42n to=50n
meas tran low33  avg i(vdd33) from=42n to=50n
let high_na = 1e9*(abs(high18) + abs(high33))
let low_na  = 1e9*(abs(low18) + abs(low33))
let static_na = max(high_na, low_na)

let out_rise_ns  = out_rise*1e9
let out_fall_ns  = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"
echo "outb_rise_ns = $&outb_rise_ns"
echo "outb_fall_ns = $&outb_fall_ns"
echo "delay_ns = $&delay_ns"
echo "static_na = $&static_na"
rusage all
.endc
.end
