* ----------------------------------------------------------------------------
* photon_path.spice                 front end, latch and both bin counters
* ----------------------------------------------------------------------------

.subckt photon_path spad inject spad_block read phi phib vs
+ rst_early rst_early_b rst_late rst_late_b vcap_early vcap_late vdd18 vdd33 vss

xfrontend  spad inject spad_block read event vdd18 vss                frontend
xlatch     event phi phib sel_early sel_late discharge vdd18 vss      latch
xearly     sel_early discharge vs rst_early rst_early_b vcap_early vdd33 vss  counter
xlate      sel_late  discharge vs rst_late  rst_late_b  vcap_late  vdd33 vss  counter

* ---------------------------------------------------------------- wire estimates
* 0.2 fF/um of routing for the lengths noted
cw_event      event      vss  4f    $ 20 um, latch beside the front end
cw_sel_early  sel_early  vss  10f   $ 50 um to the early counter
cw_sel_late   sel_late   vss  10f
cw_discharge  discharge  vss  16f   $ 80 um to both counters
xbin_wires    vcap_early vcap_late vss                                bin_wires

.ends photon_path

* ---------------------------------------------------------------- bin wires
* Every wire that a bin sees, for every testbench that holds the bins, so
* that a slice counts the step of the whole channel
.subckt bin_wires vcap_early vcap_late vss
cw_vcap_early vcap_early vss  2f    $ inside the counter pair
cw_vcap_late  vcap_late  vss  2f
cw_read_early vcap_early vss  6f    $ bin to follower and comparator, 30 um
cw_read_late  vcap_late  vss  6f
.ends bin_wires
