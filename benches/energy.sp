* Todrik energy testbench: supply energy per counted event
* ----------------------------------------------------------------------------
* energy.sp                       burst energy less idle energy, both rails
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice

* Every analog block but the receiver and the comparator, after calibration.
* 32 early avalanches at 25 MHz from 0.2 us fill the burst window (0.2 us
* to 1.48 us); the idle window of the same length follows (1.52 us to
* 2.8 us).
* The SPAD and clock sources lie outside the rails that are measured.

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

vfire  fire_all 0 pulse(0 1 0.2041875u 50p 50p 0.5n 40n)
vgate  gate     0 pulse(0 1 0.2u 1n 1n 1.28u 100u)
bfire  fire 0 v = v(fire_all) * v(gate)
xspad  spad fire spad_bench

* ---------------------------------------------------------------- code 32 and controls
vhigh high 0 {vdd}
xb5 high 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
xb4 0    0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb3 0    0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb2 0    0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb1 0    0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb0 0    0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
vreset reset_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xrst   reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xup_e  reset_lv rst_early rst_early_b vdd18 vdd33 0 level_up
xup_l  reset_lv rst_late  rst_late_b  vdd18 vdd33 0 level_up
xinj   0 0 0 vdd18 vdd18 inject     sky130_fd_sc_hd__buf_2
xblock 0 0 0 vdd18 vdd18 spad_block sky130_fd_sc_hd__buf_2
xread  0 0 0 vdd18 vdd18 read       sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- circuit
xbias  read 0 0 ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 0 vs_path
xphoton spad inject spad_block read phi phib vs rst_early rst_early_b rst_late rst_late_b
+       vcap_early vcap_late vdd18 vdd33 0 photon_path
xfollow_early vcap_early out_early read ib_fol_early vdd33 0 follower
xfollow_late  vcap_late  out_late  read ib_fol_late  vdd33 0 follower
cout_early out_early 0 500f
cout_late  out_late  0 500f
xload_comp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_rx   ib_rx   ib_rx   0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options reltol=1e-3 trtol=1 klu

.tran 0.5n 2.8u 0 0.5n

.control
save vdd18#branch vdd33#branch v(vdd18) v(vdd33)
run
let power = -(vdd18#branch * v(vdd18) + vdd33#branch * v(vdd33))
meas tran burst_j integ power from=0.2u to=1.48u
meas tran idle_j  integ power from=1.52u to=2.8u
let event_pj = (burst_j - idle_j) / 32 * 1e12
echo "event_pj = $&event_pj"
rusage all
.endc
.end
