* ----------------------------------------------------------------------------
* clocks.spice                      gating clocks PHI and PHIB, bench sources
* ----------------------------------------------------------------------------

* 50 MHz, 0.8 V common mode, 100 mV each, 375 ps 0-100 % ramps (300 ps
* 10-90 %), each through 50 ohm.  The sources cross at 0.1875 ns + k * 10 ns,
* and PHI is high (early bin) from 0.1875 ns to 10.1875 ns of each period.
.subckt gating_clocks phi phib
vphi   phi_src  0  pulse(0.75 0.85 0 375p 375p 9.625n 20n)
vphib  phib_src 0  pulse(0.85 0.75 0 375p 375p 9.625n 20n)
rphi   phi_src  phi   50
rphib  phib_src phib  50
.ends gating_clocks
