# ----------------------------------------------------------------------------
# latch.tcl                      StrongARM bin latch and select logic
# ----------------------------------------------------------------------------

drc off
snap internal

# ---------------------------------------------------------------- floorplan
# Two tiers share the vdd18 rail in the middle.  Tier A (below) holds the
# StrongARM and the idle NOR, tier B (above) the select logic.  In
# each tier an NMOS row faces a PMOS row across the gate channel CG, and the
# drains and sources reach their own channels (CN, CP) on metal1.  Channels
# carry metal2 tracks, and metal3 columns join them.

# Gate contact centres sit 0.28 um (NMOS) and 0.32 um (PMOS) beyond their
# diffusion, a via stands 0.16 um inside it, and every diffusion keeps
# 0.28 um from the tap under a rail.
set pitch       0.50
set rail        0.48
array set tracks {CN_A 3 CG_A 5 CP_A 3 CP_B 5 CG_B 6 CN_B 4}

set n_top_a     [expr {$rail - 0.10 + 0.28 + 2.5}]
set cn_a        [expr {$n_top_a - 0.16}]
set cg_a        [expr {$n_top_a + 0.28}]
set p_bottom_a  [expr {$cg_a + ($tracks(CG_A) - 1) * $pitch + 0.32}]
set cp_a        [expr {$p_bottom_a + 0.16}]
set vdd_bottom  [expr {$cp_a + ($tracks(CP_A) - 1) * $pitch + 0.30}]
set p_top_b     [expr {$vdd_bottom + $rail + 0.16 + ($tracks(CP_B) - 1) * $pitch + 0.27}]
set cp_b        [expr {$p_top_b - 0.16}]
set cg_b        [expr {$p_top_b + 0.32}]
set n_bottom_b  [expr {$cg_b + ($tracks(CG_B) - 1) * $pitch + 0.28}]
set cn_b        [expr {$n_bottom_b + 0.16}]
set vss_bottom  [expr {$n_bottom_b + 2.0 + 0.28 - 0.10}]
set top         [expr {$vss_bottom + $rail}]
set ports_down  {event phi phib discharge}
set ports_up    {sel_early sel_late}

# ---------------------------------------------------------------- helpers
proc grid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}]  [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

proc device {cell model params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
}

# bounding boxes of the diffusion, its contacts and the gate contact (the
# generators read box sizes in internal units, so units are restored)
proc measure {cell diffusion contact} {
    load $cell -silent
    set saved [units]
    units microns
    set found {}
    foreach layer [list $diffusion $contact pc] {
        box values -30um -30um 30um 30um
        select clear
        select area $layer
        lappend found [select bbox]
    }
    select clear
    units {*}$saved
    return $found
}

# ---------------------------------------------------------------- device cells
# One finger each, gate contact towards the gate channel of its tier.  Wide
# devices are split into parallel units of one cell.  The long enable-delay
# device gets a short gate contact, which leaves room for its drain to turn
# down past it.
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set contacts {A,n {topc 1 botc 0} A,p {topc 0 botc 1} B,n {topc 0 botc 1} B,p {topc 1 botc 0}}

foreach {cell model w l} {n042 nfet 0.42 0.15  n050 nfet 0.5 0.15  n100 nfet 1 0.15
                          n150 nfet 1.5 0.15   n200 nfet 2 0.15     nlong nfet 0.42 2.4
                          npair nfet 2.5 0.25  p050 pfet 0.5 0.15   p084 pfet 0.84 0.15
                          p100 pfet 1 0.15     p150 pfet 1.5 0.15   preq pfet 0.42 0.3} {
    set kind($cell) [string index $model 0]
    set diffusion [expr {$kind($cell) eq "n" ? "ndiff" : "pdiff"}]
    foreach side {A B} {
        set params [dict merge {guard 0 nf 1} [dict get $contacts $side,$kind($cell)] [list w $w l $l]]
        if {$l > 1} {dict set params polycov 40; dict set params viagate 40}
        device latch_${cell}_$side [set $model] $params
        set geometry(${cell}_$side) [measure latch_${cell}_$side $diffusion ${diffusion}c]
    }
}

# ---------------------------------------------------------------- placement
# Each column holds an NMOS and the PMOS that shares its gate, at the gate
# centre x.  Tier A aligns the NMOS tops and PMOS bottoms on its gate
# channel, tier B the PMOS tops and NMOS bottoms.
load latch_parts -silent
set gap 0.30

proc half {cell} {
    global geometry
    set diffusion [lindex $geometry(${cell}_A) 0]
    expr {([lindex $diffusion 2] - [lindex $diffusion 0]) / 2.0}
}

proc tier {name offset} {
    global tier n_edge p_edge right_edge
    if {[info exists n_edge]} {set right_edge [expr {max($right_edge, $n_edge, $p_edge)}]} else {set right_edge 0.0}
    set tier $name
    set n_edge $offset
    set p_edge $offset
}

proc put {spec x} {
    global geometry kind tier n_top_a p_bottom_a p_top_b n_bottom_b terminal nets devices pmos_span
    lassign $spec name cell gate left right
    lassign $geometry(${cell}_$tier) diffusion contact pad
    set dx [expr {$x - ([lindex $diffusion 0] + [lindex $diffusion 2]) / 2.0}]
    switch $tier$kind($cell) {
        An {set dy [expr {$n_top_a - [lindex $diffusion 3]}];    set side down}
        Ap {set dy [expr {$p_bottom_a - [lindex $diffusion 1]}]; set side up}
        Bp {set dy [expr {$p_top_b - [lindex $diffusion 3]}];    set side down}
        Bn {set dy [expr {$n_bottom_b - [lindex $diffusion 1]}]; set side up}
    }
    box values [grid $dx]um [grid $dy]um [grid $dx]um [grid $dy]um
    getcell latch_${cell}_$tier child 0 0

    set bottom [expr {[lindex $diffusion 1] + $dy}]
    set up     [expr {[lindex $diffusion 3] + $dy}]
    set pad_y  [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0 + $dy}]
    set terminal($name.left)  [list [expr {[lindex $contact 0] + 0.085 + $dx}] $bottom $up $side]
    set terminal($name.right) [list [expr {[lindex $contact 2] - 0.085 + $dx}] $bottom $up $side]
    set terminal($name.gate)  [list $x $pad_y $pad_y gate]
    set nets($name) [list $gate $left $right $tier $kind($cell) $side]
    if {$kind($cell) eq "p"} {
        lappend pmos_span($tier) [list [expr {[lindex $diffusion 0] + $dx}] [expr {[lindex $diffusion 2] + $dx}]]
    }
    lappend devices $name
}

proc column {nspec pspec} {
    global n_edge p_edge gap
    set x 0.0
    foreach spec [list $nspec $pspec] edge [list $n_edge $p_edge] {
        if {$spec ne "-"} {set x [expr {max($x, $edge + [half [lindex $spec 1]])}]}
    }
    if {$nspec ne "-"} {
        put $nspec $x
        set n_edge [expr {$x + [half [lindex $nspec 1]] + $gap}]
    }
    if {$pspec ne "-"} {
        put $pspec $x
        set p_edge [expr {$x + [half [lindex $pspec 1]] + $gap}]
    }
}

proc skip {width} {
    global n_edge p_edge
    set n_edge [expr {max($n_edge, $p_edge) + $width}]
    set p_edge $n_edge
}

# idle NOR and discharge drivers, then the StrongARM mirrored about its centre
#       name    cell  gate          left          right                name   cell gate          left          right
tier A 0.0
column {MNDIS2  n050  discharge_n   discharge     vss}                {MPDIS2 p100 discharge_n   discharge     vdd18}
column {MNDIS1  n042  idle          discharge_n   vss}                {MPDIS1 p084 idle          discharge_n   vdd18}
column {MN1DIS  n042  sel_early     idle          vss}                {MP1DIS p050 sel_early     p0_DIS        p1_DIS}
column {MN2DIS  n042  sel_late      vss           idle}               {MP2DIS p050 sel_late      p1_DIS        idle}
column {MN0DIS  n042  event         idle          vss}                {MP0DIS p050 event         p0_DIS        vdd18}
column {MTAIL_1 n200  event         vss           tail}               -
column {DUMMY_1 npair vss           vss           vss}                -
column {MINP_1  npair phi           x1            tail}               -
column {MINP_2  npair phi           tail          x1}                 -
column {MINP_3  npair phi           x1            tail}               {MRX1   p050 event         vdd18         x1}
column {MINP_4  npair phi           tail          x1}                 {MRA    p050 event         vdd18         oa}
column {MNREQE  n100  oa            req_early     vss}                {MPREQE preq oa            req_early     vdd18}
column {MXNA    n200  ob            x1            oa}                 {MXPA   p100 ob            vdd18         oa}
column {MXNB    n200  oa            ob            x2}                 {MXPB   p100 oa            ob            vdd18}
column {MNREQL  n100  ob            vss           req_late}           {MPREQL preq ob            vdd18         req_late}
column {MINN_4  npair phib          x2            tail}               {MRB    p050 event         ob            vdd18}
column {MINN_3  npair phib          tail          x2}                 {MRX2   p050 event         x2            vdd18}
column {MINN_2  npair phib          x2            tail}               -
column {MINN_1  npair phib          tail          x2}                 -
column {DUMMY_2 npair vss           vss           vss}                -
column {MTAIL_2 n200  event         tail          vss}                -

# select logic: the two select drivers above the idle NOR, their NANDs, the
# enable delay, then the grant inverters and the cross-coupled grant gates.
# Each early device and its late twin are alike and one or two columns apart.
#       name    cell  gate          left          right                name   cell gate          left          right
tier B 1.5
column -                                                              {MPSE_1 p150 sel_early_n   vdd18         sel_early}
column {MNSE    n150  sel_early_n   sel_early     vss}                {MPSE_2 p150 sel_early_n   sel_early     vdd18}
column -                                                              {MPSL_1 p150 sel_late_n    vdd18         sel_late}
column {MNSL    n150  sel_late_n    sel_late      vss}                {MPSL_2 p150 sel_late_n    sel_late      vdd18}
column {MNASE   n100  grant_early   sel_early_n   n_SE}               {MPASE  p100 grant_early   sel_early_n   vdd18}
column {MNBSE   n100  discharge_off n_SE          vss}                {MPBSE  p100 discharge_off vdd18         sel_early_n}
column {MNASL   n100  grant_late    sel_late_n    n_SL}               {MPASL  p100 grant_late    sel_late_n    vdd18}
column {MNBSL   n100  discharge_off n_SL          vss}                {MPBSL  p100 discharge_off vdd18         sel_late_n}
column {MNEN1   n042  discharge     enable_a      vss}                {MPEN1  p100 discharge     enable_a      vdd18}
column {MNEN2   nlong enable_a      vss           enable_b}           {MPEN2  p050 enable_a      enable_b      vdd18}
column {MNEN3   n042  enable_b      vss           discharge_off}      {MPEN3  p100 enable_b      vdd18         discharge_off}

# The req_late column rises between the enable delay and the grant
# inverters, so a gap keeps the grant_late column 0.3 um clear of it.
skip 1.10
column {MFNL    n042  grant_late_n  grant_late    vss}                {MFPL   p100 grant_late_n  grant_late    grant_early_n}
column {MFNE    n042  grant_early_n grant_early   vss}                {MFPE   p100 grant_early_n grant_early   grant_late_n}
column {MNAMXE  n100  req_early     grant_early_n n_MXE}              {MPAMXE p100 req_early     grant_early_n vdd18}
column {MNBMXE  n100  grant_late_n  n_MXE         vss}                {MPBMXE p100 grant_late_n  vdd18         grant_early_n}
column {MNAMXL  n100  req_late      grant_late_n  n_MXL}              {MPAMXL p100 req_late      grant_late_n  vdd18}
column {MNBMXL  n100  grant_early_n n_MXL         vss}                {MPBMXL p100 grant_early_n vdd18         grant_late_n}

set x_left  -0.80
set x_right [expr {max($right_edge, $n_edge, $p_edge) - $gap + 0.80}]

# ---------------------------------------------------------------- supplies
# metal1 rails over their taps, joined at both ends on metal2
proc rail {y tap contact} {
    global x_left x_right rail
    rect metal1 $x_left $y $x_right [expr {$y + $rail}]
    rect $tap   [expr {$x_left + 0.20}] [expr {$y + 0.10}]  [expr {$x_right - 0.20}] [expr {$y + 0.38}]
    rect $contact [expr {$x_left + 0.32}] [expr {$y + 0.155}] [expr {$x_right - 0.32}] [expr {$y + 0.325}]
    rect viali  [expr {$x_left + 0.32}] [expr {$y + 0.155}] [expr {$x_right - 0.32}] [expr {$y + 0.325}]
}
rail 0.0         psd psc
rail $vdd_bottom nsd nsc
rail $vss_bottom psd psc

# n-well over both PMOS rows and the tap, less the stretches of tier A
# without PMOS, which would only add well capacitance to vdd18.  The edges
# follow the generators' own well, 0.5 um past the gate side of each PMOS.
set well_low  [expr {$p_bottom_a - 0.50}]
set well_high [expr {$p_top_b + 0.50}]
set tap_low   [expr {$vdd_bottom - 0.08}]
rect nwell $x_left $well_low $x_right $well_high

proc notch {x1 x2} {
    global well_low tap_low
    box values [grid $x1]um [grid $well_low]um [grid $x2]um [grid $tap_low]um
    erase nwell
}
set edge $x_left
foreach span [lsort -real -index 0 $pmos_span(A)] {
    lassign $span low high
    if {$low - 0.18 - $edge >= 1.27} {notch $edge [expr {$low - 0.18}]}
    set edge [expr {max($edge, $high + 0.18)}]
}
if {$x_right > $edge} {notch $edge $x_right}
foreach x [list [expr {$x_left + 0.30}] [expr {$x_right - 0.30}]] {
    via1 $x [expr {$rail / 2}]
    via1 $x [expr {$vss_bottom + $rail / 2}]
    rect metal2 [expr {$x - 0.16}] [expr {$rail / 2}] [expr {$x + 0.16}] [expr {$vss_bottom + $rail / 2}]
}

# sources on the rails, each straight onto the rail of its tier
set rail_y(vss,A)   [expr {$rail / 2}]
set rail_y(vss,B)   [expr {$vss_bottom + $rail / 2}]
set rail_y(vdd18,A) [expr {$vdd_bottom + $rail / 2}]
set rail_y(vdd18,B) [expr {$vdd_bottom + $rail / 2}]
foreach name $devices {
    lassign $nets($name) gate left right level type side
    foreach strip {left right} net [list $left $right] {
        if {$net ni {vss vdd18}} continue
        lassign $terminal($name.$strip) x bottom up
        if {$side eq "down"} {
            rect metal1 [expr {$x - 0.115}] $rail_y($net,$level) [expr {$x + 0.115}] $bottom
        } else {
            rect metal1 [expr {$x - 0.115}] $up [expr {$x + 0.115}] $rail_y($net,$level)
        }
    }
    # dummy gates tied to their right-hand source
    if {$gate eq "vss"} {
        set x [lindex $terminal($name.gate) 0]
        set x_strip [lindex $terminal($name.right) 0]
        rect metal1 $x [expr {$n_top_a - 0.10}] [expr {$x_strip + 0.115}] [expr {$n_top_a + 0.39}]
    }
}

# ---------------------------------------------------------------- wiring
proc position {reference} {
    global terminal
    set sum 0.0
    foreach one $reference {
        if {[string is double $one]} {set x $one} else {set x [lindex $terminal($one) 0]}
        set sum [expr {$sum + $x}]
    }
    expr {$sum / [llength $reference]}
}

# A wire is one metal2 track: a metal1 stub and via from each terminal, and
# a via2 on each metal3 column of the net that it passes.
proc wire {net channel track terminals columns} {
    global terminal column_span pitch tracks cn_a cg_a cp_a cp_b cg_b cn_b
    set base [dict get [list CN_A $cn_a CG_A $cg_a CP_A $cp_a CP_B $cp_b CG_B $cg_b CN_B $cn_b] $channel]
    set step [expr {$channel in {CN_A CP_B} ? -$pitch : $pitch}]
    if {$track >= $tracks($channel)} {error "$net: $channel has no track $track"}
    set y [expr {$base + $track * $step}]
    set xs {}
    foreach name $terminals {
        lassign $terminal($name) x bottom up side
        switch $side {
            down {if {$y < $bottom} {rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $bottom}}
            up   {if {$y > $up} {rect metal1 [expr {$x - 0.115}] $up [expr {$x + 0.115}] $y}}
            gate {rect metal1 [expr {$x - 0.115}] [expr {min($y, $bottom)}] [expr {$x + 0.115}] [expr {max($y, $bottom)}]}
        }
        via1 $x $y
        lappend xs $x
    }
    foreach reference $columns {
        set x [grid [position $reference]]
        via2 $x $y
        lappend xs $x
        if {[info exists column_span($net,$x)]} {
            lassign $column_span($net,$x) low high
            set column_span($net,$x) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            set column_span($net,$x) [list $y $y]
        }
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.10}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.10}]

    # vias closer than 0.6 um share one full-height pad, to leave no notch
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {rect metal2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}]}
    }
}

# A drain led on metal1 past the end of its diffusion and across to the gate
# contact of the next stage, with no track or column at all.
proc jumper {strip gate} {
    global terminal
    lassign $terminal($strip) x bottom up side
    lassign $terminal($gate) x_gate pad_y
    set y [expr {$side eq "up" ? $bottom : $up}]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $pad_y) - 0.115}] [expr {$x + 0.115}] [expr {max($y, $pad_y) + 0.115}]
    rect metal1 [expr {min($x, $x_gate) - 0.115}] [expr {$pad_y - 0.115}] [expr {max($x, $x_gate) + 0.115}] [expr {$pad_y + 0.115}]
}

# enable_b is the slow node of the enable delay, so it is kept shortest
jumper MNEN2.right MNEN3.gate

# The StrongARM nets keep mirrored tracks, and oa and ob run between two
# event tracks so that both see the same coupling.
#    net           channel track  terminals  columns
wire discharge     CN_A 0 {MNDIS2.left} {MNDIS2.left}
wire discharge     CP_A 0 {MPDIS2.left} {MNDIS2.left}
wire discharge     CG_B 0 {MNEN1.gate MPEN1.gate} {MNDIS2.left}
wire discharge_n   CN_A 0 {MNDIS1.left} {MNDIS1.left}
wire discharge_n   CG_A 0 {MNDIS2.gate MPDIS2.gate} {MNDIS1.left}
wire discharge_n   CP_A 0 {MPDIS1.left} {MNDIS1.left}
wire discharge_off CP_B 0 {MPEN3.right} {MNEN3.gate}
wire discharge_off CG_B 1 {MNBSE.gate MPBSE.gate MNBSL.gate MPBSL.gate} {MNEN3.gate}
wire discharge_off CN_B 0 {MNEN3.right} {MNEN3.gate}
wire enable_a      CP_B 0 {MPEN1.left} {MNEN1.left}
wire enable_a      CG_B 2 {MNEN2.gate MPEN2.gate} {MNEN1.left}
wire enable_a      CN_B 0 {MNEN1.left} {MNEN1.left}
wire enable_b      CP_B 0 {MPEN2.left} {MNEN2.right}
wire enable_b      CG_B 0 {MNEN3.gate MPEN3.gate} {MNEN2.right}
wire event         CG_A 1 {MN0DIS.gate MP0DIS.gate MRA.gate MRB.gate MRX1.gate MRX2.gate MTAIL_1.gate MTAIL_2.gate} {MN0DIS.gate}
wire event         CG_A 4 {MRA.gate MRB.gate} {}
wire grant_early   CP_B 0 {MFPE.left} {MFNE.left}
wire grant_early   CG_B 3 {MNASE.gate MPASE.gate} {MFNE.left}
wire grant_early   CN_B 0 {MFNE.left} {MFNE.left}
wire grant_early_n CP_B 1 {MFPL.right MPAMXE.left MPBMXE.right} {MNAMXE.left}
wire grant_early_n CG_B 2 {MFNE.gate MFPE.gate MNBMXL.gate MPBMXL.gate} {MNAMXE.left}
wire grant_early_n CN_B 0 {MNAMXE.left} {MNAMXE.left}
wire grant_late    CP_B 0 {MFPL.left} {MFNL.left}
wire grant_late    CG_B 4 {MNASL.gate MPASL.gate} {MFNL.left}
wire grant_late    CN_B 0 {MFNL.left} {MFNL.left}
wire grant_late_n  CP_B 2 {MFPE.right MPAMXL.left MPBMXL.right} {MNAMXL.left}
wire grant_late_n  CG_B 0 {MFNL.gate MFPL.gate MNBMXE.gate MPBMXE.gate} {MNAMXL.left}
wire grant_late_n  CN_B 0 {MNAMXL.left} {MNAMXL.left}
wire idle          CN_A 0 {MN0DIS.left MN1DIS.left MN2DIS.right} {1.995}
wire idle          CG_A 1 {MNDIS1.gate MPDIS1.gate} {1.995}
wire idle          CP_A 0 {MP2DIS.right} {1.995}
wire n_MXE         CN_B 1 {MNAMXE.right MNBMXE.left} {}
wire n_MXL         CN_B 1 {MNAMXL.right MNBMXL.left} {}
wire n_SE          CN_B 1 {MNASE.right MNBSE.left} {}
wire n_SL          CN_B 1 {MNASL.right MNBSL.left} {}
wire oa            CN_A 1 {MXNA.right} {{MXNA.gate MXNA.right}}
wire oa            CG_A 2 {MNREQE.gate MPREQE.gate MXNB.gate MXPB.gate} {{MXNA.gate MXNA.right}}
wire oa            CP_A 1 {MRA.right MXPA.right} {{MXNA.gate MXNA.right}}
wire ob            CN_A 1 {MXNB.left} {{MXNB.left MXNB.gate}}
wire ob            CG_A 3 {MNREQL.gate MPREQL.gate MXNA.gate MXPA.gate} {{MXNB.left MXNB.gate}}
wire ob            CP_A 1 {MRB.left MXPB.left} {{MXNB.left MXNB.gate}}
wire p0_DIS        CP_A 1 {MP0DIS.left MP1DIS.left} {}
wire p1_DIS        CP_A 2 {MP1DIS.right MP2DIS.left} {}
wire phi           CG_A 0 {MINP_1.gate MINP_2.gate MINP_3.gate MINP_4.gate} {MINP_2.gate}
wire phib          CG_A 0 {MINN_1.gate MINN_2.gate MINN_3.gate MINN_4.gate} {MINN_2.gate}
wire req_early     CN_A 1 {MNREQE.left} {MNREQE.left}
wire req_early     CP_A 0 {MPREQE.left} {MNREQE.left}
wire req_early     CG_B 5 {MNAMXE.gate MPAMXE.gate} {MNREQE.left}
wire req_late      CN_A 1 {MNREQL.right} {MNREQL.right}
wire req_late      CP_A 0 {MPREQL.right} {MNREQL.right}
wire req_late      CG_B 1 {MNAMXL.gate MPAMXL.gate} {MNREQL.right}
wire sel_early     CG_A 3 {MN1DIS.gate MP1DIS.gate} {MNSE.left}
wire sel_early     CP_B 0 {MPSE_1.right MPSE_2.left} {MNSE.left}
wire sel_early     CN_B 0 {MNSE.left} {MNSE.left}
wire sel_early_n   CP_B 0 {MPASE.left MPBSE.right} {MNASE.left}
wire sel_early_n   CG_B 1 {MNSE.gate MPSE_1.gate MPSE_2.gate} {MNASE.left}
wire sel_early_n   CN_B 0 {MNASE.left} {MNASE.left}
wire sel_late      CG_A 3 {MN2DIS.gate MP2DIS.gate} {MPSL_1.right}
wire sel_late      CP_B 0 {MPSL_1.right MPSL_2.left} {MPSL_1.right}
wire sel_late      CN_B 0 {MNSL.left} {MPSL_1.right}
wire sel_late_n    CP_B 0 {MPASL.left MPBSL.right} {MNASL.left}
wire sel_late_n    CG_B 2 {MNSL.gate MPSL_1.gate MPSL_2.gate} {MNASL.left}
wire sel_late_n    CN_B 0 {MNASL.left} {MNASL.left}
wire tail          CN_A 0 {MINN_1.left MINN_2.right MINN_3.left MINN_4.right MINP_1.right MINP_2.left MINP_3.right MINP_4.left MTAIL_1.right MTAIL_2.left} {}
wire x1            CN_A 2 {MINP_1.left MINP_2.right MINP_3.left MINP_4.right MXNA.left} {MRX1.right}
wire x1            CP_A 0 {MRX1.right} {MRX1.right}
wire x2            CN_A 2 {MINN_1.right MINN_2.left MINN_3.right MINN_4.left MXNB.right} {MRX2.left}
wire x2            CP_A 0 {MRX2.left} {MRX2.left}

# ---------------------------------------------------------------- columns
# metal3 from the lowest to the highest track of each net, ports on to the
# bottom or top edge
set pinned {}
foreach key [lsort [array names column_span]] {
    lassign [split $key ,] net x
    lassign $column_span($key) low high
    set low  [expr {$low - 0.165}]
    set high [expr {$high + 0.165}]
    if {$net in $ports_down && $net ni $pinned} {
        set low 0.0
        pin $net metal3 [expr {$x - 0.165}] 0.0 [expr {$x + 0.165}] 0.30
        lappend pinned $net
    }
    if {$net in $ports_up && $net ni $pinned} {
        set high $top
        pin $net metal3 [expr {$x - 0.165}] [expr {$top - 0.30}] [expr {$x + 0.165}] $top
        lappend pinned $net
    }
    rect metal3 [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
}

# ---------------------------------------------------------------- labels
pin vss   metal1 $x_left 0.0         [expr {$x_left + 1.0}] $rail
pin vdd18 metal1 $x_left $vdd_bottom [expr {$x_left + 1.0}] [expr {$vdd_bottom + $rail}]

# ---------------------------------------------------------------- output
flatten latch
load latch
gds write build/layout/latch.gds
quit -noprompt
