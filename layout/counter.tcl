# ----------------------------------------------------------------------------
# counter.tcl                    charge-transfer bin with its hard reset
# ----------------------------------------------------------------------------

# Capacitor sides in um, multiples of 0.01 um. The schematic's CINT and CP
# must carry the same W and L.
set cint_side 17.0
set cp_side   1.5

drc off
snap internal
cd build/layout

# ---------------------------------------------------------------- helpers
# corners may be expressions such as $x-0.16
proc rect {layer x1 y1 x2 y2} {
    box values [expr $x1]um [expr $y1]um [expr $x2]um [expr $y2]um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [expr $x1]um [expr $y1]um [expr $x2]um [expr $y2]um
    label $name c $layer
}

# metal1 up to metal4 on one centre
proc stack {x y} {
    rect metal1 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    rect metal2 $x-0.20 $y-0.20 $x+0.20 $y+0.20
    rect metal3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect metal4 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect via1   $x-0.13 $y-0.13 $x+0.13 $y+0.13
    rect via2   $x-0.14 $y-0.14 $x+0.14 $y+0.14
    rect via3   $x-0.16 $y-0.16 $x+0.16 $y+0.16
}

# metal1 up to metal3 only
proc stack3 {x y} {
    rect metal1 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    rect metal2 $x-0.20 $y-0.20 $x+0.20 $y+0.20
    rect metal3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect via1   $x-0.13 $y-0.13 $x+0.13 $y+0.13
    rect via2   $x-0.14 $y-0.14 $x+0.14 $y+0.14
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
# Every gate is contacted at the bottom only, so the gate nets leave
# downwards and vcap and cp leave upwards.
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5
set mim  sky130_fd_pr__cap_mim_m3_1

device counter_reset     $pfet {w 1   l 0.5 topc 0}
device counter_dummy     $pfet {w 0.5 l 0.5 topc 0}
device counter_transfer  $nfet {w 3.5 l 2   topc 0}
device counter_discharge $nfet {w 5   l 0.5 topc 0}
device counter_cint      $mim  [list w $cint_side l $cint_side ccov 25]
device counter_cp        $mim  [list w $cp_side l $cp_side ccov 30]

# ---------------------------------------------------------------- placement
# The two PMOS share one n-tap ring of 0.29 um. The two NMOS rings overlap
# to one p-tap 0.35 um wide, so that their hvntm stays 0.7 um apart. The
# n-tap and p-tap rings are 0.88 um apart (0.76 um minimum).
load counter_parts -silent
place counter_reset     -6.18 0
place counter_dummy     -4.05 0.25
place counter_transfer   0    0
place counter_discharge  2.94 0

# The generator centres a capacitor's bottom plate, which runs on past the
# capm by 1.66 um to the right and 0.2 um elsewhere.
set mim_shift 0.73

# CP sits straight above the cp stack. Its capm must clear the metal3 pad of
# the stack by 1.34 um, because that pad is not part of its bottom plate.
set cp_x      1.845
set cp_bottom 3.40
place counter_cp [expr {$cp_x + $mim_shift}] [expr {$cp_bottom + $cp_side / 2.0}]
set cp_top    [expr {$cp_bottom + $cp_side}]

# Cint above CP on the same bottom plate, at the capm spacing of 0.84 um.
# Both top plates are contacted by a metal4 strip only, centred over the
# stack. Magic counts metal4 over the capm as capacitance to the bottom
# plate, which the capm screens in silicon. A full metal4 plate would add
# about 20 fF of false load to vcap.
set vcap_x      -2.40
set cint_bottom [expr {$cp_top + 0.84}]
place counter_cint [expr {$vcap_x + $mim_shift}] [expr {$cint_bottom + $cint_side / 2.0}]

# ---------------------------------------------------------------- vss
# One bottom plate under both capacitors, tied to the top of the NMOS ring.
# The plate fills the corners between the two capm as well, because two
# plates closer than 1.2 um count as separate (capm.2b).
set cp_plate_left  [expr {$cp_x - $cp_side / 2.0 - 0.2}]
set cp_plate_right [expr {$cp_x + $cp_side / 2.0 + 1.66}]
rect metal3 $cp_plate_left-1.3 $cp_top $cp_plate_right $cint_bottom
rect metal3 3.30 3.05 $cp_plate_right 3.60
rect viali  3.515 3.225 3.685 3.395
stack3 3.60 3.31
pin vss metal1 3.44 3.15 3.76 3.47

# ---------------------------------------------------------------- vdd33
# reset source to its n-tap ring
rect locali -7.20 0.10 -6.55 0.40
pin vdd33 metal1 -6.69 -0.32 -6.46 0.68

# ---------------------------------------------------------------- vcap
# reset drain and both dummy terminals along the top of the PMOS, on to the
# transfer drain, then up to the Cint top plate
rect metal1 -5.90 0.68 -5.67 1.13
rect metal1 -4.56 0.68 -4.33 1.13
rect metal1 -3.77 0.68 -3.54 1.13
rect metal1 -5.90 0.90 -1.03 1.13
stack $vcap_x 1.015
rect metal4 $vcap_x-0.25 0.765 $vcap_x+0.25 $cint_bottom+0.5
pin vcap metal4 $vcap_x-0.25 2.0 $vcap_x+0.25 4.0

# ---------------------------------------------------------------- cp
# transfer source to discharge drain across the shared ring, then up to CP
rect metal1 1.03 1.50 2.66 1.90
stack $cp_x 1.70
rect metal4 $cp_x-0.15 1.45 $cp_x+0.15 $cp_bottom+0.4

# inner net, labelled so that a bench can probe it under a layout fault
pin cp metal1 1.30 1.50 1.60 1.90

# ---------------------------------------------------------------- gates
set pins_bottom -4.0
rect metal1 -6.33 $pins_bottom -6.03 -0.525
pin rstb metal1 -6.33 $pins_bottom -6.03 $pins_bottom+0.3

# The dummy has vcap on both sides of its gate contact, which couples rst
# into vcap by about 0.065 fF more than rstb. A metal1 stub of rstb between
# the reset source and drain restores the balance, which would otherwise
# move the pedestal by -0.4 mV.
rect metal1 -6.25 -0.60 -6.11 0.40

rect metal1 -4.20 $pins_bottom -3.90 -0.025
pin rst metal1 -4.20 $pins_bottom -3.90 $pins_bottom+0.3

rect metal1 -0.15 $pins_bottom 0.15 -1.755
pin sel metal1 -0.15 $pins_bottom 0.15 $pins_bottom+0.3

rect metal1 2.79 $pins_bottom 3.09 -2.505
pin discharge metal1 2.79 $pins_bottom 3.09 $pins_bottom+0.3

# ---------------------------------------------------------------- vs
pin vs metal1 3.22 -1.0 3.45 1.0

# ---------------------------------------------------------------- output
flatten counter
load counter
select top cell
puts "counter bounding box: [box values]"
save counter
gds write counter.gds
quit -noprompt
