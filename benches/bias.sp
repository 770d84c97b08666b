bias testbench: output currents, core current and off leakage
* ----------------------------------------------------------------------------
* bias.sp                          bias outputs into their consumers' diodes
* ----------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
vdd18 vdd18 0 {vdd}
vss   vss   0 0

* ------------------------------------------------------------------ enables
* high for the first microsecond, low for the second
ven  en_src 0 pulse({vdd} 0 1u 100p 100p 2u 4u)
ren  en_src en 1k

xdut en en en ib_dac ib_buf ib_comp ib_fol_early ib_fol_late ib_rx vdd18 vss bias

* ------------------------------------------------------------------ consumer diodes
* Ammeters sit between each output and its diode.  The 3.3 V consumers get
* long, narrow g5v0d10v5 diodes so that their ports reach about 1.2 V.
vm_dac  ib_dac       d_dac  0
vm_buf  ib_buf       d_buf  0
vm_comp ib_comp      d_comp 0
vm_fole ib_fol_early d_fole 0
vm_foll ib_fol_late  d_foll 0
vm_rx   ib_rx        d_rx   0
xl_dac  d_dac  d_dac  vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_buf  d_buf  d_buf  vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_rx   d_rx   d_rx   vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_comp d_comp d_comp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_fole d_fole d_fole vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl_foll d_foll d_foll vss vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.options reltol=1e-3 trtol=1

.control
set num_threads=1
save i(vdd18) i(vm_dac) i(vm_buf) i(vm_comp) i(vm_fole) i(vm_foll) i(vm_rx) d_comp d_fole
tran 2n 2u 0 2n

* ------------------------------------------------------------------ enabled
meas tran i_dac  avg i(vm_dac)  from=0.8u to=0.95u
meas tran i_buf  avg i(vm_buf)  from=0.8u to=0.95u
meas tran i_comp avg i(vm_comp) from=0.8u to=0.95u
meas tran i_fole avg i(vm_fole) from=0.8u to=0.95u
meas tran i_foll avg i(vm_foll) from=0.8u to=0.95u
meas tran i_rx   avg i(vm_rx)   from=0.8u to=0.95u
meas tran i_vdd  avg i(vdd18)   from=0.8u to=0.95u
meas tran v_comp avg v(d_comp)  from=0.8u to=0.95u
meas tran v_fol  avg v(d_fole)  from=0.8u to=0.95u

* ------------------------------------------------------------------ disabled
meas tran o_comp avg i(vm_comp) from=1.8u to=1.95u
meas tran o_fole avg i(vm_fole) from=1.8u to=1.95u
meas tran o_foll avg i(vm_foll) from=1.8u to=1.95u
meas tran o_rx   avg i(vm_rx)   from=1.8u to=1.95u

let core = -i_vdd - i_dac - i_buf - i_comp - i_fole - i_foll - i_rx
let off  = abs(o_comp) + abs(o_fole) + abs(o_foll) + abs(o_rx)

* ------------------------------------------------------------------ figures
let i_dac_ua      = i_dac * 1e6
let i_buf_ua      = i_buf * 1e6
let i_comp_ua     = i_comp * 1e6
let i_fol_ua      = i_fole * 1e6
let i_fol_late_ua = i_foll * 1e6
let i_rx_ua       = i_rx * 1e6
let i_core_ua     = core * 1e6
let i_off_na      = off * 1e9
echo i_dac_ua      = $&i_dac_ua
echo i_buf_ua      = $&i_buf_ua
echo i_comp_ua     = $&i_comp_ua
echo i_fol_ua      = $&i_fol_ua
echo i_fol_late_ua = $&i_fol_late_ua
echo i_rx_ua       = $&i_rx_ua
echo i_core_ua     = $&i_core_ua
echo i_off_na      = $&i_off_na
echo v_comp_port_v = $&v_comp
echo v_fol_port_v  = $&v_fol
rusage all
.endc
.end
