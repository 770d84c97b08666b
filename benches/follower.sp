* follower bench
* ----------------------------------------------------------------------------
* follower.sp                    bin follower settling, gain and idle current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd18 vdd18 0 {vdd}
vdd33 vdd33 0 {vdd33}
vss   vss   0 0

* bins at the reset level and 400 mV below it
vbin_high bin_high_source 0 {vdd33}
vbin_low  bin_low_source  0 {vdd33 - 0.4}
rbin_high bin_high_source bin_high 1k
rbin_low  bin_low_source  bin_low  1k

* ---------------------------------------------------------------- read
* read rises at 1 us through two standard cells
vread_in read_in 0 pulse(0 {vdd} 1u 100p 100p 10u 20u)
xread_n read_in vss vss vdd18 vdd18 read_n sky130_fd_sc_hd__inv_2
xread   read_n  vss vss vdd18 vdd18 read   sky130_fd_sc_hd__inv_2

* bias stand-in: 1 uA PMOS mirror from vdd18, switched by read
iref ref 0 1u
xref   ref ref vdd18 vdd18 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmir_a ib_a_switch ref vdd18 vdd18 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_a  ib_a read_n ib_a_switch vdd18 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmir_b ib_b_switch ref vdd18 vdd18 sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_b  ib_b read_n ib_b_switch vdd18 sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- followers
xhigh bin_high out_high read ib_a vdd33 vss follower
xlow  bin_low  out_low  read ib_b vdd33 vss follower
cout_high out_high 0 500f
cout_low  out_low  0 500f

.options reltol=1e-3 trtol=1

.control
save v(out_high) v(out_low) v(read) v(bin_high) v(bin_low) i(vdd33)
tran 1n 3u 0 2n

meas tran read_time when v(read)=0.9 rise=1
meas tran idle_current avg i(vdd33) from=0.5u to=0.95u
meas tran read_current avg i(vdd33) from=2.8u to=3u
meas tran high_final find v(out_high) at=3u
meas tran low_final find v(out_low) at=3u
meas tran high_in find v(bin_high) at=3u
meas tran low_in find v(bin_low) at=3u

* settled once both outputs stay within 1 mV of their final values
let miss_high = abs(v(out_high) - high_final) gt 1m
let miss_low = abs(v(out_low) - low_final) gt 1m
let last_miss = vecmax(time*(miss_high or miss_low))
let settle = 1e9*(last_miss - read_time)
let gain = (high_final - low_final)/(high_in - low_in)
let idle = -1e9*idle_current/2
let reading = -1e6*read_current/2

echo "settle_ns = $&settle"
echo "gain = $&gain"
echo "idle_na = $&idle"
echo "read_ua = $&reading"
echo "out_high_v = $&high_final"
echo "out_low_v = $&low_final"
rusage all
.endc

.end
