* receiver.sp  search clock receiver delay, duty cycle and off current
* ----------------------------------------------------------------------------
* receiver.sp                  receiver delay, duty cycle and off current
* ----------------------------------------------------------------------------

.include $ROOT/benches/clocks.spice

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vss   vss   0 0

* bias from the bias block, off with en
iib vdd18 ib pwl(0 2u 65n 2u 65.1n 0)

* ---------------------------------------------------------------- stimulus
xclocks phi phib gating_clocks
ven_src en_src 0 pwl(0 {vdd} 65n {vdd} 65.1n 0)
ren     en_src en 1k

* ---------------------------------------------------------------- receiver
xdut phi phib en ib clk vdd18 vss receiver
* search logic clock load
cclk clk 0 50f

.options reltol=1e-3 trtol=1

.control
save v(phi) v(phib) v(clk) v(vdd18) i(vdd18)
tran 25p 120n 0 25p

meas tran half find v(vdd18) at=1n
let half = half/2
let diff = v(phi) - v(phib)

* second period: PHI crossings at 20.1875 ns and 30.1875 ns
meas tran cross_up   when diff=0 rise=2
meas tran clk_up     when v(clk)=$&half rise=2
meas tran clk_down   when v(clk)=$&half fall=2
meas tran clk_next   when v(clk)=$&half rise=3
meas tran cross_down when diff=0 fall=2
let delay_ns     = (clk_up - cross_up)*1e9
let delay_fall_ns = (clk_down - cross_down)*1e9
let duty_pct     = 100*(clk_down - clk_up)/(clk_next - clk_up)

* off: en low from 65 ns
meas tran off_i avg i(vdd18) from=80n to=120n
meas tran clk_off max v(clk) from=70n to=120n
let off_na = 1e9*abs(off_i)
meas tran on_i avg i(vdd18) from=20.1875n to=40.1875n
let on_ua = 1e6*abs(on_i)

echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "duty_pct = $&duty_pct"
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
echo "clk_off_v = $&clk_off"
rusage all
.endc
.end
