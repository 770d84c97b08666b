* Todrik trim testbench: step against trim code
* ----------------------------------------------------------------------------
* trim.sp                       Vs over all 64 codes, steps at three codes
* ----------------------------------------------------------------------------

.include $ROOT/spice/photon_path.spice
.include $ROOT/spice/vs_path.spice
.include $ROOT/benches/clocks.spice

* Vs is swept over every code at DC.  The step is simulated in transient at
* codes 0, 32 and 63 (4 injects at 50 MHz after 40 ns of reset), and
* todrik/trim_post.py places the other codes on it by their Vs.

vdd18  vdd18 0 {vdd}
vdd33  vdd33 0 {vdd33}
xclocks phi phib gating_clocks

* ---------------------------------------------------------------- trim code
* The code is a voltage decoded into six 1.8 V bits, each through a kit
* buffer, so one source serves the DC sweep and the transients.
vcode code 0 dc 32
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
* Each transient starts from the operating point at its code, so Vs has
* settled and the bins need only their reset.  Inject rises 1.5 ns after
* each PHI crossing from 60 ns, four times.
vreset  reset_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vinject inject_src 0 pulse(0 {vdd} 61.6875n 100p 100p 9.9n 20n 4)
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

.control
save v(vs) v(vcap_early)

* steps at the ends and the middle of the range
alter vcode dc = 0
tran 0.5n 150n 0 0.5n
meas tran before0 find v(vcap_early) at=58n
meas tran after0  find v(vcap_early) at=145n
let step0 = (before0 - after0) / 4 * 1000
echo "step_code0_mv = $&step0"

alter vcode dc = 32
tran 0.5n 150n 0 0.5n
meas tran before32 find v(vcap_early) at=58n
meas tran after32  find v(vcap_early) at=145n
let step32 = (before32 - after32) / 4 * 1000
echo "step_code32_mv = $&step32"

alter vcode dc = 63
tran 0.5n 150n 0 0.5n
meas tran before63 find v(vcap_early) at=58n
meas tran after63  find v(vcap_early) at=145n
let step63 = (before63 - after63) / 4 * 1000
echo "step_code63_mv = $&step63"

* Vs at every code
* Adjacent codes differ by under 1 % of Vs, so the sweep is solved to
* reltol = 1e-5, and with room to iterate: at the default limits the buffer
* output wandered by up to 0.9 mV from code to code, or every point fell
* back to a slow pseudo-transient operating point.  It runs last, so the
* transients keep their own reltol.  KLU placed the string's tap up to
* 0.44 mV off at some codes of this whole circuit, where the DAC alone
* sweeps evenly, so the sweep is solved with the sparse solver.
option reltol=1e-5 itl1=1000 itl2=1000 sparse
dc vcode 0 63 1
wrdata trim_vs.txt v(vs)

rusage all
.endc
.end
