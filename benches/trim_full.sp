* Todrik full trim testbench: the step at every code in one transient
* ----------------------------------------------------------------------------
* trim_full.sp                   steps of all 64 codes, eight injects each
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/clocks.spice

* Each code has 300 ns: both bins reset for 100 ns while the code and Vs
* settle, then eight injects at 50 MHz from 121.5 ns.  The early bin is read
* 2 ns before the first inject and 25 ns after the last.

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

* ---------------------------------------------------------------- trim code
* The code is a voltage decoded into six 1.8 V bits, each through a kit
* buffer, so one source serves the DC sweep and the transients.
bcode code 0 v = min(floor(time / 300n), 63)
bbit0 bit0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bbit1 bit1 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
bbit2 bit2 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 4) - 2 * floor((floor(v(code) + 0.5)) / 8))
bbit3 bit3 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 8) - 2 * floor((floor(v(code) + 0.5)) / 16))
bbit4 bit4 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 16) - 2 * floor((floor(v(code) + 0.5)) / 32))
bbit5 bit5 0 v = {vdd} * (floor((floor(v(code) + 0.5)) / 32) - 2 * floor((floor(v(code) + 0.5)) / 64))
xb0 bit0 0 0 vdd18 vdd18 code0 sky130_fd_sc_hd__buf_2
xb1 bit1 0 0 vdd18 vdd18 code1 sky130_fd_sc_hd__buf_2
xb2 bit2 0 0 vdd18 vdd18 code2 sky130_fd_sc_hd__buf_2
xb3 bit3 0 0 vdd18 vdd18 code3 sky130_fd_sc_hd__buf_2
xb4 bit4 0 0 vdd18 vdd18 code4 sky130_fd_sc_hd__buf_2
xb5 bit5 0 0 vdd18 vdd18 code5 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- reset and inject
* inject rises 1.5 ns after each PHI crossing in the eight cycles of a code
vreset  reset_src 0 pulse({vdd} 0 100n 100p 100p 199.8n 300n)
vclock  clock_src 0 pulse(0 1 121.6875n 100p 100p 9.9n 20n)
vgate   gate_src  0 pulse(0 1 120n 100p 100p 160n 300n)
binject inject_src 0 v = {vdd} * v(clock_src) * v(gate_src)
xrst   reset_src 0 0 vdd18 vdd18 reset_lv sky130_fd_sc_hd__buf_2
xinj   inject_src 0 0 vdd18 vdd18 inject sky130_fd_sc_hd__buf_2
xup_e  reset_lv rst_early rst_early_b vdd18 vdd33 0 level_up
xup_l  reset_lv rst_late  rst_late_b  vdd18 vdd33 0 level_up
vblock block_src 0 {vdd}
xblock block_src 0 0 vdd18 vdd18 spad_block sky130_fd_sc_hd__buf_2
vlow    low 0 0
xread   low 0 0 vdd18 vdd18 read sky130_fd_sc_hd__buf_2
vspad   spad 0 0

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

.options reltol=3e-4 trtol=1 klu
.tran 0.5n 19200n 0 0.5n

.control
save v(vcap_early) v(vs)
run
linearize v(vcap_early)
wrdata trim_full.txt v(vcap_early)
rusage all
.endc
.end
