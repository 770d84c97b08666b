# ----------------------------------------------------------------------------
# follower.tcl                   bin follower with its read-gated current sink
# ----------------------------------------------------------------------------

drc off
snap internal

# ---------------------------------------------------------------- helpers
# corners may be sums such as $top+0.39
proc rect {layer x1 y1 x2 y2} {
    box values [expr $x1]um [expr $y1]um [expr $x2]um [expr $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [expr $x1]um [expr $y1]um [expr $x2]um [expr $y2]um
    label $name c $layer
}

proc device {cell kind params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# ---------------------------------------------------------------- devices
# The sink and the diode share one source, so they are one device of two
# fingers. Drain and source of a finger are interchangeable, and each finger
# is wired by position: left drain, middle source, right drain.
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

device follower_sink   $nfet {w 2 l 4 nf 2 botc 0}
device follower_source $nfet {w 1 l 0.5 topc 0}
device follower_nread  $nfet {w 0.42 l 0.5 botc 0}
device follower_clamp  $nfet {w 0.42 l 0.5 botc 0}
device follower_pread  $pfet {w 0.42 l 10 topc 0}

# ---------------------------------------------------------------- placement
# Neighbouring substrate rings overlap to one tap 0.35 um wide. A shared
# ring of 0.29 um leaves the tip implants of the two devices 0.66 um apart,
# under the 0.7 um of hvntm.2. The pread row sits as low as the 0.76 um
# from its well tap to the nread ring allows. The follower device sits
# 0.5 um low, so its gate contact and lower ring line up with the sink's.
set top 4.43
load follower_parts -silent
place follower_sink    0      0
place follower_source  6.085 -0.5
place follower_clamp  -6.085 -0.79
place follower_nread  -6.085  1.31
place follower_pread  -1.1    $top

# ---------------------------------------------------------------- vss
# sources to the substrate rings
rect locali  -7.235 -1.095  -6.395 -0.795
rect locali  -5.775  1.005  -4.875  1.305
rect locali  -0.085 -1.895   0.085 -1.095

# strap on the lower ring for the port
rect viali   -1.0   -1.895   1.0   -1.725
rect metal1  -1.06  -1.925   1.06  -1.695
pin  vss     metal1 -1.06   -1.925  1.06  -1.695

# ---------------------------------------------------------------- vdd33
# pread source to its well ring, and the follower drain up to it
rect locali   3.96   $top+0.03  4.80  $top+0.33
rect metal1   6.365 -0.815      6.595 $top+0.28
rect metal1   3.93   $top-0.03  6.595 $top+0.28
pin  vdd33   metal1  6.365  1.5   6.595  2.5

# ---------------------------------------------------------------- vin
# gate contact out through the lower ring, short and away from read
rect metal1   5.855 -2.05    6.315 -1.005
pin  vin     metal1  5.855 -2.05   6.315 -1.5

# ---------------------------------------------------------------- vout
rect metal1   4.175 -0.815   5.805  0.815
pin  vout    metal1  4.175 -0.815  5.805  0.815

# ---------------------------------------------------------------- ib
# clamp drain to the diode drain, and the diode drain to both gates
rect metal1  -5.805 -1.125  -4.175 -0.765
rect metal1  -4.405  0.70   -4.0    1.235
rect metal1  -0.30   1.005   0.30   1.235
pin  ib      metal1 -5.805  -1.125 -4.175 -0.765

# ---------------------------------------------------------------- read
# nread gate up to the long pread gate
rect metal1  -6.20   1.525  -5.97  $top-0.235
pin  read    metal1 -6.20    2.5   -5.97   3.5

# ---------------------------------------------------------------- read_n
# nread drain down to the clamp gate, and round the read wire up to pread
rect metal1  -6.595 -0.575  -6.365  1.335
rect metal1  -6.595 -0.575  -6.0   -0.345
rect metal1  -7.30   0.975  -6.365  1.335
rect metal1  -7.30   0.975  -7.0   $top+0.39
rect metal1  -7.30   $top+0.08 -6.13 $top+0.39

# ---------------------------------------------------------------- output
flatten follower
load follower
gds write build/layout/follower.gds
quit -noprompt
