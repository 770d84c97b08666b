dac testbench: trim transfer, Vend of M1 and code settling
* ----------------------------------------------------------------------------
* dac.sp                       trim code sweep, M1 end voltage, settling
* ----------------------------------------------------------------------------

.param vdd33_drain = {vdd33 - 0.2}

* ------------------------------------------------------------------ supplies
vdd18 vdd18 0 {vdd}
vss   vss   0 0

* ------------------------------------------------------------------ trim code
* The code is a voltage (0 to 63) decoded into six 1.8 V bits, each through
* 1 kohm into 50 fF, which gives edges of about 100 ps.
vcode code 0 dc 0 pwl(0 31 150n 31 150.01n 32 300n 32 300.01n 16 450n 16 450.01n 32
+ 600n 32 600.01n 48 750n 48 750.01n 0 900n 0 900.01n 63 1050n 63)
bd0 d0s 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
bd1 d1s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bd2 d2s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
bd3 d3s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
bd4 d4s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
bd5 d5s 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
cd0 d0 0 50f
cd1 d1 0 50f
cd2 d2 0 50f
cd3 d3 0 50f
cd4 d4 0 50f
cd5 d5 0 50f

* ------------------------------------------------------------------ dac and its load
* The bias block and the Vs buffer have their own supplies so that the dac
* current is read alone.
vddb  vddb 0 {vdd}
xbias 0 0 0 ib_dac ib_buf nc_comp nc_fole nc_foll nc_rx vddb vss bias
vm_ib ib_dac ib 0
xdut  d0 d1 d2 d3 d4 d5 ib vsref vdd18 vss dac
xbuf  vsref vs vs ib_buf vddb vss vs_buffer
cwire vs 0 40f

* ------------------------------------------------------------------ M1 end voltage
* M1 as in the counter: drain near 3 V, source on 4 fF, gate pulsed to
* vdd18 for 2.5 ns with 0.2 ns edges.  Started from 0.42 V, the source is
* lifted above Vin - Vth by the rising gate alone and the drain gives almost
* no charge (q042_fc), so Vend is taken from the copy started at 0 V, where
* conduction ends the transfer.
vsel  sel_src 0 pulse(0 {vdd} 20n 200p 200p 2.3n 1u)
rsel  sel_src sel 1k
csel  sel 0 10f
vdrna drna 0 {vdd33_drain}
vdrnb drnb 0 {vdd33_drain}
xm1a  drna sel cpa 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=3.5 nf=1 ad=1.0 as=1.0 pd=7.58 ps=7.58
xm1b  drnb sel cpb 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=3.5 nf=1 ad=1.0 as=1.0 pd=7.58 ps=7.58
cpa   cpa 0 4f
cpb   cpb 0 4f
.ic v(cpa)=0.42 v(cpb)=0

.control
set num_threads=1
save vsref cpa cpb code vdd18 xdut.tap i(vdd18) i(vm_ib) i(vdrna)

* ------------------------------------------------------------------ code sweep
dc vcode 0 63 1
let vsr = v(vsref)
let idd = -i(vdd18)
let iib = i(vm_ib)
let vgs = v(xdut.tap) - v(vsref)
let vddv = v(vdd18)

* ------------------------------------------------------------------ transient
tran 20p 30n
meas tran vend_042 find v(cpa) at=22.5n
meas tran vend     find v(cpb) at=22.5n
meas tran q042     integ i(vdrna) from=19n to=30n
tran 0.5n 1050n

let vsr  = dc1.vsr
let vend = tran1.vend
let vend_042 = tran1.vend_042
let q042 = tran1.q042
* Vend already holds Vin - Vth, so the overdrive is Vend - vsref
let vov  = vend - vsr
let vov32 = vov[32]
let dvov = abs(vov[1,63] - vov[0,62])
let lsb_pct     = 100 * vecmax(dvov) / vov32
let lsb_min_pct = 100 * vecmin(dvov) / vov32
let span_down_pct = 100 * (vov32 - vov[0]) / vov32
let span_up_pct   = 100 * (vov[63] - vov32) / vov32
let idd_ua = 1e6 * (dc1.idd[32] + dc1.iib[32])
let q042_fc = -1e15 * q042

* settling to a tenth of the mean code step: 31 to 32 flips every bit,
* 32 to 16 and 32 to 48 are the first moves of the search, 48 to 0 and
* 0 to 63 are full scale.  A transition that never settles reads the
* whole 150 ns window.
let tol = 0.1 * (vsr[0] - vsr[63]) / 63
let slow = 0
let slow_search = 0
let tstart = 150n
foreach c 32 16 32 48 0 63
  let err = abs(v(vsref) - vsr[$c])
  let tstop = tstart + 150n
  let tcross = tstop
  meas tran tcross when err=tol fall=last from=$&tstart to=$&tstop
  let settle = tcross - tstart
  if settle > slow
    let slow = settle
  end
  if abs(tstart - 300n) < 1n
    let slow_search = settle
  end
  if abs(tstart - 600n) < 1n
    if settle > slow_search
      let slow_search = settle
    end
  end
  let tstart = tstop
end
let settle_ns = 1e9 * slow
let settle_search_ns = 1e9 * slow_search
let vend_v = vend
let vend_042_v = vend_042
let vov32_v = vov32
let vsref32_v = vsr[32]
let vgs_rep_v = dc1.vgs[32]
let vin_vend_v = dc1.vddv[32] - vend

* ------------------------------------------------------------------ figures
echo vend_v           = $&vend_v
echo vend_042_v       = $&vend_042_v
echo q042_fc          = $&q042_fc
echo vsref32_v        = $&vsref32_v
echo vin_vend_v       = $&vin_vend_v
echo vgs_rep_v        = $&vgs_rep_v
echo vov32_v          = $&vov32_v
echo lsb_pct          = $&lsb_pct
echo lsb_min_pct      = $&lsb_min_pct
echo span_down_pct    = $&span_down_pct
echo span_up_pct      = $&span_up_pct
echo idd_ua           = $&idd_ua
echo settle_ns        = $&settle_ns
echo settle_search_ns = $&settle_search_ns
.endc
.end
