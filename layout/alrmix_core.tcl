# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_core.tcl [bare] (run in the output folder; "bare" draws alrmix_core_bare, without Cn)

# SIZES
# These must equal ip/alrmix_core.spice: LVS compares every device's size.
set gm_w 3.5            ;# gm finger width, um
set gm_l 0.35           ;# gm finger length, um
set gm_fingers 40       ;# fingers a side
set gm_group 10         ;# fingers a unit: units a side = gm_fingers / gm_group, a multiple of four
set sw_w 5.0            ;# quad finger width, um
set sw_l 0.15           ;# quad finger length, um
set sw_fingers 8        ;# fingers of each quad device, a multiple of eight
set load_w 5.73         ;# res_high_po load, um
set load_l 7.3          ;# total load length, um: any value from 5 to 10
set cn_w 2.87           ;# fixed part of each Cn, MIM, um
set cn_l 2.87
set bank_caps {1.1 2.2 4.4 8.8 10.8}           ;# bank unit width of each bit, um; bit 4 is two units
set bank_switches {1.2 2.4 4.8 9.6 11.7}       ;# lvt switch width of each bit, um; bit 4 is two units
set gate_r_l 9.0                               ;# res_high_po 0.35 um feeding each bit's switch gates
set bank_units {1 1 1 1 2}
set bank_l 0.15
set diode_w 0.42
set diode_l 1.0

set bare [expr {[lsearch -exact $argv bare] >= 0}]
set top [expr {$bare ? "alrmix_core_bare" : "alrmix_core"}]

# DRAWING HELPERS
# The core is drawn as a left half and its mirror image about x = 0. Every shape of a half goes
# through rect or place, which negate x while flip is -1.
set flip 1

source [file join [file dirname [info script]] draw.tcl]

# TWIST
# Two tracks y1 < y2 swap heights at xc. The net on the left's lower track stays on m2; the other
# hops to m3 across it. Left of xc the lower track must end at xc - 0.15 and the upper at xc - 0.9,
# right of it the lower track must start at xc + 0.15 and the upper at xc + 0.9. A mirror image
# cannot cross the axis without meeting itself, so this is the one place where the halves differ.
proc twist {xc y1 y2} {
    rect m2 [expr {$xc - 0.45}] [expr {$y1 - 0.15}] [expr {$xc - 0.15}] [expr {$y2 + 0.15}]
    rect m2 [expr {$xc - 0.45}] [expr {$y2 - 0.15}] [expr {$xc + 0.9}] [expr {$y2 + 0.15}]
    via2 [expr {$xc - 0.9}] $y2
    via2 [expr {$xc + 0.3}] $y1
    rect m3 [expr {$xc - 0.9}] [expr {$y2 - 0.15}] [expr {$xc + 0.6}] [expr {$y2 + 0.15}]
    rect m3 $xc $y1 [expr {$xc + 0.6}] $y2
}

# UNIT CELLS
# Each unit is one generator call with its own guard ring, centred on its origin.
proc unit_cell {name parameters {device sky130_fd_pr__nfet_01v8}} {
    load $name -force
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    save $name
}

# Cells left by an earlier run would be drawn over, not replaced.
set bank_cells {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend bank_cells bank_cap$bit bank_switch$bit
}
foreach cell [concat [list gm_unit gm_dummy sw_unit load_unit cn_unit bank_diode bank_gate_r $top] $bank_cells] {
    file delete -force $cell.mag
}

drc off
unit_cell gm_unit [list w $gm_w l $gm_l nf $gm_group guard 1 topc 1 botc 0]
unit_cell gm_dummy [list w $gm_w l $gm_l nf 2 guard 1 topc 1 botc 0]
unit_cell sw_unit [list w $sw_w l $sw_l nf 1 guard 1 topc 1 botc 0]
if {!$bare} {
    for {set bit 0} {$bit < 5} {incr bit} {
        unit_cell bank_cap$bit [list w [lindex $bank_caps $bit] l $bank_l nf 1 guard 1 topc 1 botc 0]
        unit_cell bank_switch$bit [list w [lindex $bank_switches $bit] l $bank_l nf 1 guard 1 topc 1 botc 0] \
            sky130_fd_pr__nfet_01v8_lvt
    }
    unit_cell bank_diode [list w $diode_w l $diode_l nf 1 guard 1 topc 1 botc 0]
    load bank_gate_r -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $gate_r_l guard 0]]
    save bank_gate_r
}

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

# a dummy unit: gate, strips and ring all on vss
proc dummy_unit {cell x y pitch nf bottom topedge half bar1 bar2 vss_top} {
    place $cell $x $y
    gate_bar $x $pitch $nf [expr {$y + $topedge}]
    gate_riser $x [expr {$y + $topedge}] $vss_top
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [strip_x $x $pitch $nf $i]
        rect m1 [expr {$sx - 0.115}] $bar2 [expr {$sx + 0.115}] [expr {$y + $bottom}]
    }
    # riser on the outer ring wall joins the vss bar and the top vss track
    set wall [expr {$x - $half + 0.21}]
    rect m1 [expr {$wall - 0.15}] $bar1 [expr {$wall + 0.15}] $vss_top
    via1 $wall $vss_top
    ring_contacts $x $half [expr {$y + $bottom}]
}

set ring_gap 0.6

# GM ROW GEOMETRY
# Left half from the axis outward B A A B ..., A being M1 (gp, dp) and B M2 (gn, dn); the mirror
# puts A where the left has B, so both centroids sit on the axis. Dummies at both ends.
lassign [unit_shape $gm_w $gm_l $gm_group] gm_pitch gm_bottom gm_top gm_half
lassign [unit_shape $gm_w $gm_l 2] gmd_pitch gmd_bottom gmd_top gmd_half
set gm_units [expr {$gm_fingers / $gm_group}]
set gm_kind {}
set gm_x {}
for {set k 0} {$k < $gm_units} {incr k} {
    lappend gm_kind [lindex {B A A B} [expr {$k % 4}]]
    lappend gm_x [expr {-($ring_gap / 2.0 + $gm_half + $k * (2 * $gm_half + $ring_gap))}]
}
set gm_dummy_x [expr {[lindex $gm_x end] - $gm_half - $ring_gap - $gmd_half}]
set gm_end [expr {$gm_dummy_x - $gmd_half}]

# gm row tracks: drains over the fingers, gates and vss above the ring
set y_d1 [expr {$gm_bottom + 0.9}]
set y_d2 [expr {$gm_bottom + 1.9}]
set y_g1 [expr {$gm_top + 1.45}]
set y_g2 [expr {$gm_top + 2.15}]
set y_gm_vss_top [expr {$gm_top + 2.85}]
set y_gm_bar1 [expr {$gm_bottom - 0.62}]
set y_gm_bar2 [expr {$gm_bottom - 0.30}]

# QUAD ROW GEOMETRY
# Single-finger units, source strip outside and drain strip inside on the left half:
# a M3 (ifp, glp, dp), b M4 (ifn, gln, dp), c M5 (ifp, gln, dn), d M6 (ifn, glp, dn).
# The mirror maps a to d and b to c, so glp and gln each map onto themselves. Each half is an inner
# and an outer zone of a b c d d c b a groups; the LO tracks swap heights between the zones, so
# both LO nets spend the same length next to the ring and next to the vss track.
lassign [unit_shape $sw_w $sw_l 1] sw_pitch sw_bottom sw_top sw_half
set sw_groups [expr {$sw_fingers / 4}]
set sw_axis_gap 1.6
set sw_zone_gap 1.6
set sw_kind {}
set sw_x {}
set sw_zone {}
set edge [expr {-$sw_axis_gap / 2.0}]
for {set g 0} {$g < $sw_groups} {incr g} {
    set zone [expr {$g < $sw_groups / 2 ? "inner" : "outer"}]
    if {$g == $sw_groups / 2} {
        set lo_twist_x [expr {$edge - $sw_zone_gap / 2.0}]
        set edge [expr {$edge - $sw_zone_gap}]
    } elseif {$g > 0} {
        set edge [expr {$edge - $ring_gap}]
    }
    foreach kind {a b c d d c b a} {
        lappend sw_kind $kind
        lappend sw_zone $zone
        lappend sw_x [expr {$edge - $sw_half}]
        set edge [expr {$edge - 2 * $sw_half - $ring_gap}]
    }
    set edge [expr {$edge + $ring_gap}]
}
set sw_dummy_x [expr {$edge - $ring_gap - $sw_half}]
set sw_end [expr {$sw_dummy_x - $sw_half}]
set lo_end [expr {2 * $lo_twist_x}]

set sw_y [expr {$y_gm_vss_top + 1.2 - ($sw_bottom - 0.685)}]
set y_sw_bar1 [expr {$sw_y + $sw_bottom - 0.62}]
set y_sw_bar2 [expr {$sw_y + $sw_bottom - 0.30}]
set y_s1 [expr {$sw_y + $sw_bottom + 0.7}]
set y_s2 [expr {$sw_y + $sw_bottom + 1.7}]
set y_i1 [expr {$sw_y + $sw_bottom + 2.9}]
set y_i2 [expr {$sw_y + $sw_bottom + 3.9}]
set y_l1 [expr {$sw_y + $sw_top + 1.45}]
set y_l2 [expr {$sw_y + $sw_top + 2.15}]
set y_sw_vss_top [expr {$sw_y + $sw_top + 2.85}]

# left-half tracks of each net
array set sw_track [list \
    a [list $y_s2 $y_i1 glp] b [list $y_s2 $y_i2 gln] c [list $y_s1 $y_i1 gln] d [list $y_s1 $y_i2 glp]]
array set lo_track [list inner,glp $y_l1 inner,gln $y_l2 outer,glp $y_l2 outer,gln $y_l1]

# LOAD GEOMETRY
# Each load is two series segments of half the length in columns D p n | p n D. A p segment's
# mirror is an n segment. The outer pair's top heads go to the IF tracks, the inner pair's to vdd;
# the bottom heads meet their partners across the axis on two tracks that twist.
set segment_l [expr {$load_l / 2.0}]
set load_pitch [expr {$load_w + 0.35 + 1.0}]
set load_y [expr {$y_sw_vss_top + 3.0 + $segment_l / 2.0 + 2.3}]
set head_low [expr {$load_y - $segment_l / 2.0 - 1.0}]
set head_high [expr {$load_y + $segment_l / 2.0 + 1.0}]
set y_vdd [expr {$head_high + 1.2}]
set y_m1 [expr {$head_low - 2.2}]
set y_m2 [expr {$head_low - 1.2}]

# EDGE GEOMETRY
# Cn beyond the gm dummy with room for the largest side swept, then the drain straps, then vss.
set cn_room 5.0
set cn_x [expr {$gm_end - 1.0 - $cn_room / 2.0 - 2.6}]
set cn_y [expr {($y_d2 + $y_g1) / 2}]
set cn_top_drop [expr {$cn_x + $cn_room / 2.0 + 2.6}]
set cn_bottom_drop [expr {$cn_x - $cn_room / 2.0 - 2.6}]
set cn_drain $y_d2         ;# the opposite drain track (dn on the left)
set strap_inner [expr {min($cn_bottom_drop, $sw_end) - 1.4}]
set strap_outer [expr {$strap_inner - 1.2}]
set vss_strap [expr {$strap_outer - 1.8}]

# BANK GEOMETRY
# One row under the gm row, single-finger units with their own rings, diffusion bottoms on one line.
# From the axis outward each bit is its diode, its gate resistor, its switches and its units. Over the
# diffusion run gp (unit strips) and dn (switch drains); below, vss (ring corners, diode sources) and the
# bit's node, which the units reach upside down with their gates at the bottom; above, the switch gates
# and the five code tracks. An m3 link joins the resistor's lower head to the switch gates.
set y_bank -21.8
set y_bank_gp [expr {$y_bank + 0.3}]
set y_bank_dn [expr {$y_bank + 0.92}]
set y_bank_vss [expr {$y_bank - 0.475}]
set y_node_low [expr {$y_bank - 1.35}]
set y_gate [expr {$y_bank + 15.0}]
set y_code {}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend y_code [expr {$y_gate + 0.7 * ($bit + 1)}]
}
set gate_r_half [expr {0.635 + 0.3}]
set gate_r_y [expr {$y_bank + 0.3 + ($gate_r_l + 4.16) / 2.0}]
set bank_pitch [expr {$bank_l + 0.29}]
set bank_half [expr {$bank_pitch / 2.0 + 0.78}]
set diode_half [expr {($diode_l + 0.29) / 2.0 + 0.78}]
set bank_unit_x {}     ;# per bit: diode x, switch xs, unit xs, resistor x
# The start keeps every resistor feed clear of the m3 drops (checked below).
set edge -1.6
for {set bit 0} {$bit < 5} {incr bit} {
    set diode_x [expr {$edge - $diode_half}]
    set edge [expr {$diode_x - $diode_half - $ring_gap}]
    set resistor_x [expr {$edge - $gate_r_half}]
    set edge [expr {$resistor_x - $gate_r_half - $ring_gap}]
    set switch_xs {}
    set cap_xs {}
    for {set k 0} {$k < [lindex $bank_units $bit]} {incr k} {
        lappend switch_xs [expr {$edge - $bank_half}]
        set edge [expr {$edge - 2 * $bank_half - $ring_gap}]
    }
    for {set k 0} {$k < [lindex $bank_units $bit]} {incr k} {
        lappend cap_xs [expr {$edge - $bank_half}]
        set edge [expr {$edge - 2 * $bank_half - $ring_gap}]
    }
    lappend bank_unit_x [list $diode_x $switch_xs $cap_xs $resistor_x]
}
set bank_end [expr {$edge + $ring_gap}]

# Each resistor's m3 feed runs up through the row beside the m3 drops of Cn and vss; a start that puts
# one within a track of a drop would short them, so the drawing stops there.
foreach unit $bank_unit_x {
    set feed [lindex $unit 3]
    foreach drop [list $cn_top_drop $cn_bottom_drop $vss_strap] {
        if {abs($feed - $drop) < 0.9} {
            error "bank: the resistor feed at x = $feed meets the m3 drop at x = $drop; move the row's start"
        }
    }
}

# the ring's two bottom corners onto the vss track
proc ring_ties {x0 ring_half y_bottom y_track} {
    foreach corner [list [expr {$x0 - $ring_half + 0.085}] [expr {$x0 + $ring_half - 0.085}]] {
        rect mcon [expr {$corner - 0.085}] [expr {$y_bottom - 0.56}] [expr {$corner + 0.085}] [expr {$y_bottom - 0.39}]
        via1 $corner $y_track
    }
}

# HALVES
foreach flip {1 -1} {
    # gm units
    foreach kind $gm_kind x $gm_x {
        place gm_unit $x 0
        gate_bar $x $gm_pitch $gm_group $gm_top
        gate_riser $x $gm_top [expr {$kind eq "A" ? $y_g1 : $y_g2}]
        set y_drain [expr {$kind eq "A" ? $y_d1 : $y_d2}]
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
    dummy_unit gm_dummy $gm_dummy_x 0 $gmd_pitch 2 $gmd_bottom $gmd_top $gmd_half \
        $y_gm_bar1 $y_gm_bar2 $y_gm_vss_top

    # gm tracks: gates to the twist at the axis, gp on to Cn; drains out to their straps
    track $y_g1 $cn_top_drop -0.15
    track $y_g2 [expr {[lindex $gm_x end] - 0.3}] -0.9
    track $y_d1 $strap_outer -0.15
    track $y_d2 $strap_inner -0.9

    # quad units
    foreach kind $sw_kind zone $sw_zone x $sw_x {
        place sw_unit $x $sw_y
        set top_edge [expr {$sw_y + $sw_top}]
        gate_bar $x $sw_pitch 1 $top_edge
        lassign $sw_track($kind) y_source y_drain gate
        gate_riser $x $top_edge $lo_track($zone,$gate)
        via1 [strip_x $x $sw_pitch 1 0] $y_source
        via1 [strip_x $x $sw_pitch 1 1] $y_drain
        ring_contacts $x $sw_half [expr {$sw_y + $sw_bottom}]
    }
    dummy_unit sw_unit $sw_dummy_x $sw_y $sw_pitch 1 $sw_bottom $sw_top $sw_half \
        $y_sw_bar1 $y_sw_bar2 $y_sw_vss_top

    # quad tracks: sources out to the straps, IF to the twist at the axis, LO in two zones
    set inner [expr {[lindex $sw_x 0] + 0.3}]
    set outer [expr {[lindex $sw_x end] - 0.5}]
    track $y_s1 $strap_inner $inner
    track $y_s2 $strap_outer $inner
    track $y_i1 $outer -0.15
    track $y_i2 $outer -0.9
    track $y_l1 [expr {$lo_twist_x + 0.15}] 0
    track $y_l2 [expr {$lo_twist_x + 0.9}] 0
    track $y_l1 $lo_end [expr {$lo_twist_x - 0.15}]
    track $y_l2 $lo_end [expr {$lo_twist_x - 0.9}]

    # drain straps on m3: dn inside, dp outside
    foreach x [list $strap_inner $strap_outer] low [list $y_d2 $y_d1] high [list $y_s1 $y_s2] {
        via2 $x $low
        via2 $x $high
        rect m3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    }

    # vss strap on m3 joins both rows' bars and top tracks
    foreach y [list [expr {($y_gm_bar1 + $y_gm_bar2) / 2}] $y_gm_vss_top [expr {($y_sw_bar1 + $y_sw_bar2) / 2}] $y_sw_vss_top] {
        via1 $vss_strap $y
        via2 $vss_strap $y
    }
    rect m3 [expr {$vss_strap - 0.3}] [expr {($y_gm_bar1 + $y_gm_bar2) / 2}] [expr {$vss_strap + 0.3}] $y_sw_vss_top

    # loads: dummy, p, n from the left end to the axis
    foreach column {-2.5 -1.5 -0.5} role {dummy if vdd} mid {{} y_m1 y_m2} {
        set x [expr {$column * $load_pitch}]
        place load_unit $x $load_y
        via1 $x $head_high
        via1 $x $head_low
        switch $role {
            dummy {
                rect m2 [expr {$x - 0.3}] $head_low [expr {$x + 0.3}] $y_vdd
            }
            vdd {
                rect m2 [expr {$x - 0.3}] $head_high [expr {$x + 0.3}] $y_vdd
            }
            if {
                # the head drops to its IF track on m3
                via2 $x $head_high
                rect m3 [expr {$x - 0.3}] $y_i1 [expr {$x + 0.3}] $head_high
                via2 $x $y_i1
            }
        }
        if {$mid ne ""} {
            rect m2 [expr {$x - 0.3}] [set $mid] [expr {$x + 0.3}] $head_low
        }
    }
    track $y_m1 [expr {-1.5 * $load_pitch - 0.3}] -0.15
    track $y_m2 [expr {-0.5 * $load_pitch - 0.3}] -0.9

    # Cnp (gp to dn) on the left, Cnn (gn to dp) its mirror. The top plate (m4) comes first in
    # the schematic and goes to the gate track; the bottom plate leaves through the generator's
    # own pickup strip (w/2 + 0.43 to w/2 + 0.91 out, on the far side once flipped) to the drain.
    if {!$bare} {
        place cn_unit $cn_x $cn_y h
        set bottom_pickup [expr {$cn_x - $cn_w / 2.0 - 0.67}]
        foreach {from to y_track} [list $cn_x $cn_top_drop $y_g1 $bottom_pickup $cn_bottom_drop $cn_drain] {
            rect m4 [expr {min($from, $to) - 0.24}] [expr {$cn_y - 0.35}] [expr {max($from, $to) + 0.24}] [expr {$cn_y + 0.35}]
            via3 $to $cn_y
            rect m3 [expr {$to - 0.3}] [expr {min($y_track, $cn_y)}] [expr {$to + 0.3}] [expr {max($y_track, $cn_y)}]
            via2 $to $y_track
        }

        # bank: gp and dn come down on m3 from the Cn drops
        rect m3 [expr {$cn_top_drop - 0.3}] $y_bank_gp [expr {$cn_top_drop + 0.3}] $cn_y
        via2 $cn_top_drop $y_bank_gp
        rect m3 [expr {$cn_bottom_drop - 0.3}] $y_bank_dn [expr {$cn_bottom_drop + 0.3}] [expr {min($cn_y, $cn_drain)}]
        via2 $cn_bottom_drop $y_bank_dn
        set track_end [expr {min($bank_end, $cn_bottom_drop) - 0.3}]
        track $y_bank_gp $track_end -0.5
        track $y_bank_dn $track_end -0.5
        track $y_bank_vss [expr {min($vss_strap, $bank_end) - 0.3}] -0.5
        rect m3 [expr {$vss_strap - 0.3}] $y_bank_vss [expr {$vss_strap + 0.3}] [expr {($y_gm_bar1 + $y_gm_bar2) / 2}]
        via2 $vss_strap $y_bank_vss

        for {set bit 0} {$bit < 5} {incr bit} {
            lassign [lindex $bank_unit_x $bit] diode_x switch_xs cap_xs resistor_x
            set strip [expr {$bank_pitch / 2.0}]
            set ring_half [expr {$bank_pitch / 2.0 + 0.655}]

            # diode: gate over the ring's outer side and down to the node, drain down to the node,
            # source down to vss
            place bank_diode $diode_x [expr {$y_bank + $diode_w / 2.0 + 0.155}]
            set top_edge [expr {$y_bank + $diode_w}]
            gate_bar $diode_x [expr {$diode_l + 0.29}] 1 $top_edge
            set diode_strip [expr {($diode_l + 0.29) / 2.0}]
            set jumper_x [expr {$diode_x - $diode_strip - 0.655 - 0.45}]
            set jumper_y [expr {$top_edge + 0.9}]
            rect m1 [expr {$diode_x - 0.15}] [expr {$top_edge + 0.16}] [expr {$diode_x + 0.15}] [expr {$jumper_y + 0.15}]
            rect m1 [expr {$jumper_x - 0.15}] [expr {$jumper_y - 0.15}] [expr {$diode_x + 0.15}] [expr {$jumper_y + 0.15}]
            rect m1 [expr {$jumper_x - 0.15}] $y_node_low [expr {$jumper_x + 0.15}] [expr {$jumper_y + 0.15}]
            via1 $jumper_x $y_node_low
            set drain_x [expr {$diode_x - $diode_strip}]
            set source_x [expr {$diode_x + $diode_strip}]
            rect m1 [expr {$drain_x - 0.115}] $y_node_low [expr {$drain_x + 0.115}] $y_bank
            via1 $drain_x $y_node_low
            rect m1 [expr {$source_x - 0.115}] $y_bank_vss [expr {$source_x + 0.115}] $y_bank
            via1 $source_x $y_bank_vss
            ring_ties $diode_x [expr {$diode_strip + 0.655}] $y_bank $y_bank_vss

            # gate resistor: upper head up to the code track, lower head on m3 to the switch gates
            place bank_gate_r $resistor_x $gate_r_y
            set upper_head [expr {$gate_r_y + $gate_r_l / 2.0 + 0.2}]
            rect m1 [expr {$resistor_x - 0.15}] $upper_head [expr {$resistor_x + 0.15}] [lindex $y_code $bit]
            via1 $resistor_x [lindex $y_code $bit]
            set lower_head [expr {$y_bank + 2.0}]
            via1 $resistor_x $lower_head
            via2 $resistor_x $lower_head
            rect m3 [expr {$resistor_x - 0.3}] $lower_head [expr {$resistor_x + 0.3}] $y_gate
            via2 $resistor_x $y_gate
            track $y_gate [expr {[lindex $switch_xs end] - 0.19}] [expr {$resistor_x + 0.3}]

            # switches: gate up to the gate track, outer strip down to the node, inner strip to dn
            set w [lindex $bank_switches $bit]
            foreach x $switch_xs {
                place bank_switch$bit $x [expr {$y_bank + $w / 2.0 + 0.155}]
                set top_edge [expr {$y_bank + $w}]
                gate_bar $x $bank_pitch 1 $top_edge
                gate_riser $x $top_edge $y_gate
                set node_x [expr {$x - $strip}]
                rect m1 [expr {$node_x - 0.115}] $y_node_low [expr {$node_x + 0.115}] $y_bank
                via1 $node_x $y_node_low
                via1 [expr {$x + $strip}] $y_bank_dn
                ring_ties $x $ring_half $y_bank $y_bank_vss
            }

            # units, upside down: gate down to the node, both strips to gp; the ring's lower side is
            # 0.87 um below the diffusion, under the gate pad
            set w [lindex $bank_caps $bit]
            foreach x $cap_xs {
                place bank_cap$bit $x [expr {$y_bank + $w / 2.0 - 0.155}] v
                rect m1 [expr {$x - 0.4}] [expr {$y_bank - 0.39}] [expr {$x + 0.4}] [expr {$y_bank - 0.16}]
                rect m1 [expr {$x - 0.15}] $y_node_low [expr {$x + 0.15}] [expr {$y_bank - 0.16}]
                via1 $x $y_node_low
                via1 [expr {$x - $strip}] $y_bank_gp
                via1 [expr {$x + $strip}] $y_bank_gp
                foreach corner [list [expr {$x - $ring_half + 0.085}] [expr {$x + $ring_half - 0.085}]] {
                    rect mcon [expr {$corner - 0.085}] [expr {$y_bank - 0.87}] [expr {$corner + 0.085}] [expr {$y_bank - 0.70}]
                    rect m1 [expr {$corner - 0.145}] [expr {$y_bank - 0.90}] [expr {$corner + 0.145}] $y_bank_vss
                    via1 $corner $y_bank_vss
                }
            }

            # the node
            track $y_node_low [expr {[lindex $cap_xs end] - 0.19}] [expr {max($drain_x, [lindex $switch_xs 0] - $strip) + 0.19}]
        }
    }
}
set flip 1

# bank code tracks across the axis, labelled at the left end
if {!$bare} {
    set code_end [expr {[lindex [lindex [lindex $bank_unit_x 4] 1] end] - 0.5}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set y [lindex $y_code $bit]
        track $y $code_end [expr {-$code_end}]
        label_on cn$bit m2 $code_end [expr {$y - 0.15}] [expr {$code_end + 0.6}] [expr {$y + 0.15}]
    }
}

# SHARED SHAPES
# vss bars and top tracks, the vdd track and the twists are drawn once across the axis.
rect m1 [expr {$vss_strap - 0.3}] $y_gm_bar1 [expr {-$vss_strap + 0.3}] $y_gm_bar2
rect m1 [expr {$vss_strap - 0.3}] $y_sw_bar1 [expr {-$vss_strap + 0.3}] $y_sw_bar2
track $y_gm_vss_top [expr {$vss_strap - 0.3}] [expr {-$vss_strap + 0.3}]
track $y_sw_vss_top [expr {$vss_strap - 0.3}] [expr {-$vss_strap + 0.3}]
set vdd_left [expr {-2.5 * $load_pitch - 3.0}]
rect m2 $vdd_left [expr {$y_vdd - 0.4}] [expr {-$vdd_left}] [expr {$y_vdd + 0.4}]

twist 0 $y_d1 $y_d2
twist 0 $y_g1 $y_g2
twist 0 $y_i1 $y_i2
twist 0 $y_m1 $y_m2
twist $lo_twist_x $y_l1 $y_l2
twist [expr {-$lo_twist_x}] $y_l1 $y_l2

# PORTS
# Each label sits on the left half; its mirror net is labelled at the mirror point.
set gx [expr {$gm_end + 0.2}]
label_on gp m2 $gx [expr {$y_g1 - 0.15}] [expr {$gx + 0.6}] [expr {$y_g1 + 0.15}]
label_on gn m2 [expr {-$gx - 0.6}] [expr {$y_g1 - 0.15}] [expr {-$gx}] [expr {$y_g1 + 0.15}]
label_on dp m2 $gx [expr {$y_d1 - 0.15}] [expr {$gx + 0.6}] [expr {$y_d1 + 0.15}]
label_on dn m2 [expr {-$gx - 0.6}] [expr {$y_d1 - 0.15}] [expr {-$gx}] [expr {$y_d1 + 0.15}]
set qx [expr {$lo_end + 0.2}]
label_on glp m2 $qx [expr {$y_l2 - 0.15}] [expr {$qx + 0.6}] [expr {$y_l2 + 0.15}]
label_on gln m2 $qx [expr {$y_l1 - 0.15}] [expr {$qx + 0.6}] [expr {$y_l1 + 0.15}]
set ix [expr {[lindex $sw_x end] - 0.45}]
label_on ifp m2 $ix [expr {$y_i1 - 0.15}] [expr {$ix + 0.3}] [expr {$y_i1 + 0.15}]
label_on ifn m2 [expr {-$ix - 0.3}] [expr {$y_i1 - 0.15}] [expr {-$ix}] [expr {$y_i1 + 0.15}]
label_on vdd m2 [expr {$vdd_left + 0.2}] [expr {$y_vdd - 0.4}] [expr {$vdd_left + 1.0}] [expr {$y_vdd + 0.4}]
label_on vss m1 [expr {$vss_strap - 0.3}] $y_gm_bar1 [expr {$vss_strap + 0.5}] $y_gm_bar2

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
