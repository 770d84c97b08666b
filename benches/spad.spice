* ----------------------------------------------------------------------------
* spad.spice                          passively quenched SPAD, bench model only
* ----------------------------------------------------------------------------

* The avalanche is a switch closed by the fire pulse of the deck (0 to 1 V,
* 0.5 ns per avalanche), so event times are fixed by the deck and repeat
* exactly.  Quench is the switch opening once the anode has reached the
* excess bias; recharge is through the quench resistor.
.subckt spad_bench anode fire
vexcess  bias  0      1.5
savalanche bias  path   fire  0  sw_avalanche
ravalanche path  anode  1k
cjunction  anode 0      50f
rquench    anode 0      200k
.model sw_avalanche sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.ends spad_bench
