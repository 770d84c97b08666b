* ----------------------------------------------------------------------------
* vs_path.spice                      trim DAC and the Vs unity buffer
* ----------------------------------------------------------------------------

.subckt vs_path code0 code1 code2 code3 code4 code5 ib_dac ib_buf vs vdd18 vss

xdac  code0 code1 code2 code3 code4 code5 ib_dac vsref vdd18 vss     dac
xvs   vsref vs vs ib_buf vdd18 vss                                   vs_buffer

* ---------------------------------------------------------------- wire estimates
cw_vsref  vsref  vss  6f     $ 30 um, buffer beside the string
cw_vs     vs     vss  20f    $ 100 um to both counters

.ends vs_path
