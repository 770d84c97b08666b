* Todrik rate testbench: burst, isolated and Poisson steps at one code
* ----------------------------------------------------------------------------
* rate.sp                        step against event rate and interval
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/clocks.spice
.include $ROOT/tests/cases/rate_spad.spice

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

* ---------------------------------------------------------------- code 32
vhigh high 0 {vdd}
xb5 high 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2
xb4 0    0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb3 0    0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb2 0    0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb1 0    0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb0 0    0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- stimulus
* A calibration burst (one inject 1.5 ns after each PHI rise, as the search
* launches them), then isolated SPAD events 100 ns apart, then SPAD events
* at Poisson intervals.  Both bins are reset before each part.
vinject inject_src 0 pulse(0 {vdd} {burst_start + 1.5n} 100p 100p 9.9n 20n 32)
xinj    inject_src 0 0 vdd18 vdd18 inject sky130_fd_sc_hd__buf_2
vreset  reset_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0
+                       {isolated_reset} 0 {isolated_reset + 0.2n} {vdd}
+                       {isolated_reset + 80n} {vdd} {isolated_reset + 80.2n} 0
+                       {poisson_reset} 0 {poisson_reset + 0.2n} {vdd}
+                       {poisson_reset + 80n} {vdd} {poisson_reset + 80.2n} 0)
xrst    reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xup_e   reset_lv rst_early rst_early_b vdd18 vdd33 0 level_up
xup_l   reset_lv rst_late  rst_late_b  vdd18 vdd33 0 level_up
xfire   fire rate_fire
xspad   spad fire spad_bench
vlow    low 0 0
xblock  low 0 0 vdd18 vdd18 spad_block sky130_fd_sc_hd__buf_2
xread   low 0 0 vdd18 vdd18 read       sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- circuit
xbias  read low low ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 0 bias
xvs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 0 vs_path
xphoton spad inject spad_block read phi phib vs rst_early rst_early_b rst_late rst_late_b
+       vcap_early vcap_late vdd18 vdd33 0 photon_path
xfollow_early vcap_early out_early read ib_fol_early vdd33 0 follower
xfollow_late  vcap_late  out_late  read ib_fol_late  vdd33 0 follower
cout_early out_early 0 500f
cout_late  out_late  0 500f

* comparator parked on both bins, as after calibration
vtarget_src target_src 0 {vdd33 - 0.192}
rtarget     target_src vtarget 1k
xup_zero   low autozero autozero_b vdd18 vdd33 0 level_up
xup_strobe low strobe   strobe_b   vdd18 vdd33 0 level_up
xup_enable low enable   enable_b   vdd18 vdd33 0 level_up
xcomp vcap_early vcap_late vtarget autozero autozero_b strobe strobe_b enable enable_b
+     ib_comp decision vdd33 vdd18 0 comparator
xload_rx ib_rx ib_rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The errors are judged to 0.05 %, and at reltol 3e-4 the steps still moved
* by 0.39 % against a third of it, so this testbench runs at 1e-4.
.options reltol=1e-4 trtol=1 klu
.tran 0.5n {stop_time} 0 0.5n

.control
save v(vcap_early) v(vcap_late) v(xphoton.event) v(vs)
run
meas tran vs_mean avg v(vs) from=100n to=180n
echo "vs_v = $&vs_mean"
linearize v(vcap_early) v(vcap_late) v(xphoton.event)
wrdata bins.txt v(vcap_early) v(vcap_late) v(xphoton.event)
rusage all
.endc
.end
