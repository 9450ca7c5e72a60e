# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_core.tcl [bare] (run in the output folder; "bare" draws alrmix_core_bare, without Cn)

# SIZES
# These must equal ip/alrmix_core.spice: LVS compares every device's size.
set gm_w 3.5            ;# gm finger width, um
set gm_l 0.35           ;# gm finger length, um
set gm_fingers 40       ;# fingers a side
set gm_group 10         ;# fingers a unit: units a side = gm_fingers / gm_group, an even count
set sw_w 5.0            ;# quad finger width, um
set sw_l 0.15           ;# quad finger length, um
set sw_fingers 8        ;# fingers of each quad device, an even count
set load_w 5.73         ;# res_high_po load, um
set load_l 10.0
set cn_w 4.05           ;# neutralizing MIM capacitor, um
set cn_l 4.05

set bare [expr {[lsearch -exact $argv bare] >= 0}]
set top [expr {$bare ? "alrmix_core_bare" : "alrmix_core"}]

# DRAWING HELPERS
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# m1 to m2 at (x, y): the m1 pad is narrow in x to clear the next finger's strip
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.19}] [expr {$x + 0.145}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.15}] [expr {$x + 0.19}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc place {cell x y {orient 0}} {
    set x [grid $x]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# UNIT CELLS
# Each unit is one generator call with its own guard ring, centred on its origin.
proc unit_cell {name parameters} {
    load $name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters]
    save $name
}

# Cells left by an earlier run would be drawn over, not replaced.
foreach cell [list gm_unit gm_dummy sw_unit load_unit cn_unit $top] {
    file delete -force $cell.mag
}

drc off
unit_cell gm_unit [list w $gm_w l $gm_l nf $gm_group guard 1 topc 1 botc 0]
unit_cell gm_dummy [list w $gm_w l $gm_l nf 2 guard 1 topc 1 botc 0]
unit_cell sw_unit [list w $sw_w l $sw_l nf 1 guard 1 topc 1 botc 0]

load load_unit -force
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_5p73_draw [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
    [list w $load_w l [expr {$load_l / 2.0}] guard 0]]
save load_unit

load cn_unit -force
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cn_w l $cn_l bconnect 0]]
save cn_unit

load $top -force
box values 0 0 0 0

# UNIT GEOMETRY
# Generator facts for an nfet with its gate contact on top: finger pitch l + 0.29, diffusion from
# -w/2 - 0.155 to w/2 - 0.155, gate pads 0.16 to 0.39 above it, guard ring 0.78 beyond the outer
# strips and 0.685 below the diffusion (0.995 above).
proc unit_shape {w l nf} {
    set pitch [expr {$l + 0.29}]
    set bottom [expr {-$w / 2.0 - 0.155}]
    set topedge [expr {$w / 2.0 - 0.155}]
    set half [expr {$nf * $pitch / 2.0 + 0.78}]
    return [list $pitch $bottom $topedge $half]
}

# strip i of an nf-finger unit at x0
proc strip_x {x0 pitch nf i} {
    return [expr {$x0 + ($i - $nf / 2.0) * $pitch}]
}

# gate pads joined into one bar, at least 0.8 um long for its area
proc gate_bar {x0 pitch nf topedge} {
    set left [expr {$x0 - max(($nf - 1) * $pitch / 2.0 + 0.145, 0.4)}]
    set right [expr {$x0 + max(($nf - 1) * $pitch / 2.0 + 0.145, 0.4)}]
    rect m1 $left [expr {$topedge + 0.16}] $right [expr {$topedge + 0.39}]
}

# m1 riser from the gate bar up to a track
proc gate_riser {x0 topedge track_y} {
    rect m1 [expr {$x0 - 0.15}] [expr {$topedge + 0.16}] [expr {$x0 + 0.15}] $track_y
    via1 $x0 $track_y
}

# the ring's bottom side on the row's vss bar, through li contacts
proc ring_contacts {x0 half bottom} {
    set y1 [expr {$bottom - 0.56}]
    for {set x [expr {$x0 - $half + 0.5}]} {$x <= $x0 + $half - 0.5} {set x [expr {$x + 0.6}]} {
        rect mcon $x $y1 [expr {$x + 0.17}] [expr {$y1 + 0.17}]
    }
}

# ROW PLACEMENT
# A row of units left to right, pattern of names; returns the unit centres.
proc row_centres {widths gap} {
    set total [expr {[::tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set centres {}
    foreach width $widths {
        lappend centres [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    return $centres
}

set ring_gap 0.6
set track 0.3

# GM ROW
# Units ABBA...: A is M1 (gp, dp), B is M2 (gn, dn), dummies at both ends.
lassign [unit_shape $gm_w $gm_l $gm_group] gm_pitch gm_bottom gm_top gm_half
lassign [unit_shape $gm_w $gm_l 2] gmd_pitch gmd_bottom gmd_top gmd_half
set gm_units [expr {$gm_fingers / $gm_group}]
set gm_pattern {D}
for {set k 0} {$k < $gm_units / 2} {incr k} { lappend gm_pattern A B B A }
lappend gm_pattern D
set widths {}
foreach kind $gm_pattern {
    lappend widths [expr {$kind eq "D" ? 2 * $gmd_half : 2 * $gm_half}]
}
set gm_x [row_centres $widths $ring_gap]
set gm_left [expr {[lindex $gm_x 0] - $gmd_half}]
set gm_right [expr {[lindex $gm_x end] + $gmd_half}]

# gm row tracks: drains over the fingers, gates and vss above the ring
set y_dp [expr {$gm_bottom + 0.9}]
set y_dn [expr {$gm_bottom + 1.9}]
set y_gp [expr {$gm_top + 1.45}]
set y_gn [expr {$gm_top + 2.15}]
set y_gm_vss_top [expr {$gm_top + 2.85}]
set y_gm_bar1 [expr {$gm_bottom - 0.62}]
set y_gm_bar2 [expr {$gm_bottom - 0.30}]

foreach kind $gm_pattern x $gm_x {
    if {$kind eq "D"} {
        place gm_dummy $x 0
        gate_bar $x $gmd_pitch 2 $gmd_top
        gate_riser $x $gmd_top $y_gm_vss_top
        for {set i 0} {$i <= 2} {incr i} {
            set sx [strip_x $x $gmd_pitch 2 $i]
            rect m1 [expr {$sx - 0.115}] $y_gm_bar2 [expr {$sx + 0.115}] $gmd_bottom
        }
        # riser on the outer ring wall joins the vss bar and the top vss track
        set wall [expr {$x < 0 ? $x - $gmd_half + 0.21 : $x + $gmd_half - 0.21}]
        rect m1 [expr {$wall - 0.15}] $y_gm_bar1 [expr {$wall + 0.15}] $y_gm_vss_top
        via1 $wall $y_gm_vss_top
        ring_contacts $x $gmd_half $gmd_bottom
        continue
    }
    place gm_unit $x 0
    gate_bar $x $gm_pitch $gm_group $gm_top
    gate_riser $x $gm_top [expr {$kind eq "A" ? $y_gp : $y_gn}]
    set y_drain [expr {$kind eq "A" ? $y_dp : $y_dn}]
    for {set i 0} {$i <= $gm_group} {incr i} {
        set sx [strip_x $x $gm_pitch $gm_group $i]
        if {$i % 2 == 0} {
            rect m1 [expr {$sx - 0.115}] $y_gm_bar2 [expr {$sx + 0.115}] $gm_bottom
        } else {
            via1 $sx $y_drain
        }
    }
    ring_contacts $x $gm_half $gm_bottom
}
rect m1 $gm_left $y_gm_bar1 $gm_right $y_gm_bar2

# QUAD ROW
# Single-finger units abcd dcba ...: a M3 (ifp, glp, dp), b M4 (ifn, gln, dp),
# c M5 (ifp, gln, dn), d M6 (ifn, glp, dn); source strip left, drain strip right.
lassign [unit_shape $sw_w $sw_l 1] sw_pitch sw_bottom sw_top sw_half
set sw_pattern {D}
for {set k 0} {$k < $sw_fingers / 2} {incr k} { lappend sw_pattern a b c d d c b a }
lappend sw_pattern D
set widths {}
foreach kind $sw_pattern { lappend widths [expr {2 * $sw_half}] }
set sw_x [row_centres $widths $ring_gap]
set sw_left [expr {[lindex $sw_x 0] - $sw_half}]
set sw_right [expr {[lindex $sw_x end] + $sw_half}]

set sw_y [expr {$y_gm_vss_top + 1.2 - ($sw_bottom - 0.685)}]
set y_sw_bar1 [expr {$sw_y + $sw_bottom - 0.62}]
set y_sw_bar2 [expr {$sw_y + $sw_bottom - 0.30}]
set y_qdp [expr {$sw_y + $sw_bottom + 0.7}]
set y_qdn [expr {$sw_y + $sw_bottom + 1.7}]
set y_ifp [expr {$sw_y + $sw_bottom + 2.9}]
set y_ifn [expr {$sw_y + $sw_bottom + 3.9}]
set y_glp [expr {$sw_y + $sw_top + 1.45}]
set y_gln [expr {$sw_y + $sw_top + 2.15}]
set y_sw_vss_top [expr {$sw_y + $sw_top + 2.85}]

array set sw_net {
    a {dp ifp glp} b {dp ifn gln} c {dn ifp gln} d {dn ifn glp}
}
foreach kind $sw_pattern x $sw_x {
    place sw_unit $x $sw_y
    set top_edge [expr {$sw_y + $sw_top}]
    set bottom_edge [expr {$sw_y + $sw_bottom}]
    gate_bar $x $sw_pitch 1 $top_edge
    set source_x [strip_x $x $sw_pitch 1 0]
    set drain_x [strip_x $x $sw_pitch 1 1]
    if {$kind eq "D"} {
        gate_riser $x $top_edge $y_sw_vss_top
        foreach sx [list $source_x $drain_x] {
            rect m1 [expr {$sx - 0.115}] $y_sw_bar2 [expr {$sx + 0.115}] $bottom_edge
        }
        set wall [expr {$x < 0 ? $x - $sw_half + 0.21 : $x + $sw_half - 0.21}]
        rect m1 [expr {$wall - 0.15}] $y_sw_bar1 [expr {$wall + 0.15}] $y_sw_vss_top
        via1 $wall $y_sw_vss_top
    } else {
        lassign $sw_net($kind) source drain gate
        gate_riser $x $top_edge [set y_$gate]
        via1 $source_x [set y_q$source]
        via1 $drain_x [set y_$drain]
    }
    ring_contacts $x $sw_half [expr {$sw_y + $sw_bottom}]
}
rect m1 $sw_left $y_sw_bar1 $sw_right $y_sw_bar2

# LOADS
# Each load is two series segments of half the length, placed dummy A B B A dummy. A segment's top
# head goes to vdd or to its IF track, its bottom head to its partner's; a dummy's two heads are
# tied by m2 over its own body.
set segment_l [expr {$load_l / 2.0}]
set load_pitch [expr {$load_w + 0.35 + 1.0}]
set load_y [expr {$y_sw_vss_top + 3.0 + $segment_l / 2.0 + 2.3}]
set head_low [expr {$load_y - $segment_l / 2.0 - 1.0}]
set head_high [expr {$load_y + $segment_l / 2.0 + 1.0}]
set y_vdd [expr {$head_high + 1.2}]
set y_load_mid [expr {$head_low - 1.2}]
set load_x {}
for {set k 0} {$k < 6} {incr k} { lappend load_x [expr {($k - 2.5) * $load_pitch}] }
foreach x $load_x upper {vdd vdd vdd ifn ifp vdd} lower {dummy ifp_mid ifn_mid ifn_mid ifp_mid dummy} {
    place load_unit $x $load_y
    via1 $x $head_high
    via1 $x $head_low
    if {$upper eq "vdd"} {
        rect m2 [expr {$x - 0.3}] $head_high [expr {$x + 0.3}] $y_vdd
    } else {
        # the head drops to its quad track on m3
        via2 $x $head_high
        rect m3 [expr {$x - 0.3}] [set y_$upper] [expr {$x + 0.3}] $head_high
        via2 $x [set y_$upper]
    }
    switch $lower {
        dummy { rect m2 [expr {$x - 0.3}] $head_low [expr {$x + 0.3}] $head_high }
        ifp_mid { rect m2 [expr {$x - 0.3}] $y_load_mid [expr {$x + 0.3}] $head_low }
    }
}
# the inner pair's bottom heads meet on m1 across their gap, the outer pair's on an m2 track below
rect m1 [lindex $load_x 2] [expr {$head_low - 0.5}] [lindex $load_x 3] [expr {$head_low + 0.5}]
rect m2 [expr {[lindex $load_x 1] - 0.3}] [expr {$y_load_mid - 0.3}] [expr {[lindex $load_x 4] + 0.3}] [expr {$y_load_mid + 0.3}]

# TRACKS
# Each track runs the whole row and a little beyond, to the straps at both ends.
set span_left [expr {min($gm_left, $sw_left) - 3.0}]
set span_right [expr {max($gm_right, $sw_right) + 3.0}]
foreach y [list $y_dp $y_dn $y_gp $y_gn $y_gm_vss_top] {
    rect m2 $span_left [expr {$y - $track / 2}] $span_right [expr {$y + $track / 2}]
}
foreach y [list $y_qdp $y_qdn $y_ifp $y_ifn $y_glp $y_gln $y_sw_vss_top] {
    rect m2 [expr {$sw_left - 1.0}] [expr {$y - $track / 2}] [expr {$sw_right + 1.0}] [expr {$y + $track / 2}]
}
set vdd_left [expr {[lindex $load_x 0] - 3.0}]
set vdd_right [expr {[lindex $load_x end] + 3.0}]
rect m2 $vdd_left [expr {$y_vdd - 0.4}] $vdd_right [expr {$y_vdd + 0.4}]

# STRAPS
# m3 from the gm drain tracks up to the quad's source tracks, mirrored: dp outside on the
# left, dn outside on the right.
set strap_outer [expr {min($gm_left, $sw_left) - 2.2}]
set strap_inner [expr {min($gm_left, $sw_left) - 1.2}]
foreach {x net} [list $strap_outer dp $strap_inner dn [expr {-$strap_outer}] dn [expr {-$strap_inner}] dp] {
    set low [set y_$net]
    set high [set y_q$net]
    via2 $x $low
    via2 $x $high
    rect m2 [expr {min($x, $sw_left - 1.0) - 0.15}] [expr {$high - 0.15}] [expr {max($x, $sw_right + 1.0) + 0.15}] [expr {$high + 0.15}]
    rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
}

# vss: both rows' bars and top tracks on m3 at the far ends
set vss_strap [expr {$span_left - 1.0}]
foreach x [list $vss_strap [expr {-$vss_strap}]] {
    foreach y [list [expr {($y_gm_bar1 + $y_gm_bar2) / 2}] $y_gm_vss_top [expr {($y_sw_bar1 + $y_sw_bar2) / 2}] $y_sw_vss_top] {
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$x - 0.3}] [expr {($y_gm_bar1 + $y_gm_bar2) / 2}] [expr {$x + 0.3}] $y_sw_vss_top
}
rect m1 [expr {$vss_strap - 0.3}] $y_gm_bar1 [expr {-$vss_strap + 0.3}] $y_gm_bar2
rect m1 [expr {$vss_strap - 0.3}] $y_sw_bar1 [expr {-$vss_strap + 0.3}] $y_sw_bar2
foreach y [list $y_gm_vss_top $y_sw_vss_top] {
    rect m2 [expr {$vss_strap - 0.3}] [expr {$y - $track / 2}] [expr {-$vss_strap + 0.3}] [expr {$y + $track / 2}]
}

# NEUTRALIZATION
# Cnp (gp to dn) left of the gm row and Cnn (gn to dp) its mirror on the right. The top plate
# (m4) comes first in the schematic and goes to the gate.
if {!$bare} {
    set cn_x [expr {$vss_strap - $cn_w / 2.0 - 5.0}]
    set cn_y [expr {($y_dn + $y_gp) / 2}]
    foreach side {-1 1} gate {gp gn} drain {dn dp} {
        set x [expr {-$side * $cn_x}]
        place cn_unit $x $cn_y [expr {$side < 0 ? 0 : "h"}]
        # both plates leave on m4 (the bottom plate through the generator's own pickup strip, w/2 + 0.43
        # to w/2 + 0.91 out), then drop to their tracks clear of the MIM's spacing to m3
        set top_plate $x
        set top_drop [expr {$x + $side * ($cn_w / 2.0 + 2.6)}]
        set bottom_pickup [expr {$x - $side * ($cn_w / 2.0 + 0.67)}]
        set bottom_drop [expr {$x - $side * ($cn_w / 2.0 + 2.6)}]
        foreach {from to net} [list $top_plate $top_drop $gate $bottom_pickup $bottom_drop $drain] {
            rect m4 [expr {min($from, $to) - 0.24}] [expr {$cn_y - 0.35}] [expr {max($from, $to) + 0.24}] [expr {$cn_y + 0.35}]
            via3 $to $cn_y
            set track_y [set y_$net]
            rect m3 [expr {$to - 0.3}] [expr {min($track_y, $cn_y)}] [expr {$to + 0.3}] [expr {max($track_y, $cn_y)}]
            via2 $to $track_y
        }
    }
    foreach y [list $y_dp $y_dn $y_gp $y_gn] {
        rect m2 [expr {$cn_x - 5.0}] [expr {$y - $track / 2}] [expr {-$cn_x + 5.0}] [expr {$y + $track / 2}]
    }
}

# PORTS
set lx [expr {$span_left + 0.5}]
label_on gp m2 $lx [expr {$y_gp - 0.15}] [expr {$lx + 0.6}] [expr {$y_gp + 0.15}]
label_on gn m2 $lx [expr {$y_gn - 0.15}] [expr {$lx + 0.6}] [expr {$y_gn + 0.15}]
label_on dp m2 $lx [expr {$y_dp - 0.15}] [expr {$lx + 0.6}] [expr {$y_dp + 0.15}]
label_on dn m2 $lx [expr {$y_dn - 0.15}] [expr {$lx + 0.6}] [expr {$y_dn + 0.15}]
set qx [expr {$sw_left - 0.9}]
label_on glp m2 $qx [expr {$y_glp - 0.15}] [expr {$qx + 0.6}] [expr {$y_glp + 0.15}]
label_on gln m2 $qx [expr {$y_gln - 0.15}] [expr {$qx + 0.6}] [expr {$y_gln + 0.15}]
label_on ifp m2 $qx [expr {$y_ifp - 0.15}] [expr {$qx + 0.6}] [expr {$y_ifp + 0.15}]
label_on ifn m2 $qx [expr {$y_ifn - 0.15}] [expr {$qx + 0.6}] [expr {$y_ifn + 0.15}]
label_on vdd m2 [expr {$vdd_left + 0.2}] [expr {$y_vdd - 0.4}] [expr {$vdd_left + 1.0}] [expr {$y_vdd + 0.4}]
label_on vss m1 [expr {$vss_strap - 0.3}] $y_gm_bar1 [expr {$vss_strap + 0.5}] $y_gm_bar2

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
