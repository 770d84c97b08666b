* Todrik droop testbench: bin hold over 20 us with its loads
* ----------------------------------------------------------------------------
* droop.sp                         bin droop after counting and after reset
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice

* Two counters with their followers (read low) and the parked comparator.
* The counted bin takes 64 transfers at 50 MHz from 500 ns, the other stays
* at its reset level.  Both are read at 2 us and 22 us.

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}

* ---------------------------------------------------------------- Vs and drivers
vvs_src vs_src 0 0.42
rvs     vs_src vs 1k
cvs     vs 0 2p

vreset reset_src 0 pwl(0 {vdd} 300n {vdd} 300.2n 0)
xrst   reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xup_c  reset_lv rst_count rst_count_b vdd18 vdd33 0 level_up
xup_h  reset_lv rst_hold  rst_hold_b  vdd18 vdd33 0 level_up

* 64 transfer pulses of 2 ns at 50 MHz, discharge opened around each
vtick   tick   0 pulse(0 {vdd} 500n 100p 100p 2n 20n 64)
vopen   open   0 pulse({vdd} 0 499.5n 100p 100p 3n 20n 64)
xsel    tick 0 0 vdd18 vdd18 sel sky130_fd_sc_hd__buf_2
xdis    open 0 0 vdd18 vdd18 discharge sky130_fd_sc_hd__buf_2
vlow    low 0 0
xidle   low 0 0 vdd18 vdd18 sel_idle sky130_fd_sc_hd__buf_2
csel    sel 0 10f
cdis    discharge 0 16f

* ---------------------------------------------------------------- circuit
xcount sel      discharge vs rst_count rst_count_b vcap_count vdd33 0 counter
xhold  sel_idle discharge vs rst_hold  rst_hold_b  vcap_hold  vdd33 0 counter
xwires vcap_count vcap_hold 0 bin_wires
xbias low low low ib_dac ib_buf ib_comp ib_early ib_late ib_rx vdd18 0 bias
xload_dac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_rx  ib_rx  ib_rx  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_count vcap_count out_count low ib_early vdd33 0 follower
xfollow_hold  vcap_hold  out_hold  low ib_late  vdd33 0 follower
cout_count out_count 0 500f
cout_hold  out_hold  0 500f

vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k
xup_zero   low autozero autozero_b vdd18 vdd33 0 level_up
xup_strobe low strobe   strobe_b   vdd18 vdd33 0 level_up
xup_enable low enable   enable_b   vdd18 vdd33 0 level_up
xcomp vcap_count vcap_hold vtarget autozero autozero_b strobe strobe_b enable enable_b
+     ib_comp decision vdd33 vdd18 0 comparator

.options reltol=1e-3 trtol=1 klu

.tran 10n 22.2u 0 10n

.control
save v(vcap_count) v(vcap_hold)
run
meas tran count_start find v(vcap_count) at=2u
meas tran count_end   find v(vcap_count) at=22u
meas tran hold_start  find v(vcap_hold)  at=2u
meas tran hold_end    find v(vcap_hold)  at=22u
let droop_counted_lsb = abs(count_end - count_start) / 6e-3
let droop_reset_lsb = abs(hold_end - hold_start) / 6e-3
let droops = vector(2)
let droops[0] = droop_counted_lsb
let droops[1] = droop_reset_lsb
let droop_lsb = vecmax(droops)
echo "droop_counted_lsb = $&droop_counted_lsb"
echo "droop_reset_lsb = $&droop_reset_lsb"
echo "droop_lsb = $&droop_lsb"
rusage all
.endc
.end
