# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_rfcouple.tcl (run in the output folder)

set top alrmix_rfcouple

# SIZES
# These must equal ip/alrmix_rfcouple.spice: LVS compares every device's size.
set cc_w 30.0           ;# Cc unit, um; eleven a side
set cg_w 11.3           ;# gate shunt
set rb_l 20.0           ;# Rb segment length, um: eleven in series make the schematic's 220 um
set rb_segments 11
set sw_w 4.0            ;# pre switch, five a side
set sw_l 0.15
set sw_count 5

# DRAWING HELPERS
# The leaf is the p half (x < 0) and its mirror image about x = 0. While flip is -1, rect and place
# negate x.
set flip 1

source [file join [file dirname [info script]] draw.tcl]

# m1 riser of width 0.3 at x from y1 to y2
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# coordinates as drawn, without the flip
proc label_on {name layer x1 y1 x2 y2} {
    global flip
    set saved $flip
    set flip 1
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
    set flip $saved
}

# UNIT CELLS
# One generator call a cell, centred on its origin.
proc unit_cell {name device parameters} {
    load $name -force
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    save $name
}

# The generator puts a bottom-plate pickup (m3 ledge, via3 and m4 strip) right of every MIM. It is
# erased here: the merged m3 plate joins the bottoms, and four pickups a row do not fit in 127 um.
# What stays is the capm with its contact and top plate, and 0.2 um of m3 around it.
proc mim_cell {name w} {
    load $name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $w bconnect 0]]
    set plate_right [expr {$w / 2.0 - 0.53}]
    box values ${plate_right}um [expr {-$w / 2.0 - 0.5}]um [expr {$w / 2.0 + 1.5}]um [expr {$w / 2.0 + 0.5}]um
    erase via3
    erase m4
    erase m3
    save $name
}

foreach cell [list rfc_cc rfc_cg rfc_rb rfc_switch $top] {
    file delete -force $cell.mag
}

drc off
mim_cell rfc_cc $cc_w
mim_cell rfc_cg $cg_w
unit_cell rfc_rb sky130_fd_pr__res_high_po_0p35 [list l $rb_l nx $rb_segments guard 0]
unit_cell rfc_switch sky130_fd_pr__nfet_01v8 [list w $sw_w l $sw_l nf 1 guard 1 topc 1 botc 0]

load $top -force
box values 0 0 0 0

# GENERATOR FACTS
# MIM: the capm is offset 0.73 um left of the origin. Rb: segments 0.83 um apart about the origin,
# head m1 0.25 wide from l/2 - 0.055 to l/2 + 2.05 out. Switch (gate contact on top), y from the
# diffusion's bottom edge: strips at x = +-0.22 with the source left, gate pad 0.16 to 0.39 above the
# diffusion, guard ring 0.56 below it with its sides centred at x = +-0.79, unit edge at x = +-1.0.
set mim_offset 0.73
set rb_pitch 0.83
set sw_strip 0.22
set sw_ring_side 0.79

# ARRAY GEOMETRY
# Per half a 4 x 3 array of 30 um slots, columns counted from the axis and rows from the RF edge.
# Eleven slots hold Cc on one m3 plate. The outer north slot holds Cg, Rb and the switches, with the
# pins of pre (vbg in the n half) and vss at the north edge above them.
set cap_gap 0.84        ;# capm to capm, the minimum
set axis_gap 1.5        ;# capm to the axis: the two plates stand 2.6 um apart
set row_y0 3.805        ;# the m4 sheet starts 2 um above the RF pins
set cc_pitch [expr {$cc_w + $cap_gap}]
proc slot_right {column} {
    global axis_gap cc_pitch
    return [expr {-$axis_gap - $column * $cc_pitch}]
}
proc slot_bottom {row} {
    global row_y0 cc_pitch
    return [expr {$row_y0 + $row * $cc_pitch}]
}
set array_left [expr {[slot_right 3] - $cc_w}]
set array_top [expr {[slot_bottom 2] + $cc_w}]
set slot_top [expr {[slot_bottom 1] + $cc_w}]         ;# top of the outer column's Cc
set inner_left [expr {[slot_right 2] - $cc_w}]         ;# left of column 2's Cc

# SERVICE SLOT GEOMETRY
# Devices stay below m3, and m3 other than the plate keeps 1.34 um from every capm (capm.11).
set y_gp 66.6           ;# channel under the switches
set y_vbg 67.3
set y_vss 68.0
set y_switch 69.4       ;# switch diffusions start here
set y_pre [expr {$y_switch + $sw_w + 1.6}]
set sw_x0 -108.0
set sw_pitch 2.6
set rb_x -120.5
set rb_y 80.0
set cg_x -117.5
set cg_y 84.6
set x_vss_riser -112.8
set x_vbg_riser -110.8
set x_island -95.4
set pin_pre_x -110.0
set pin_vss_x -120.0

# north tracks, shared by the halves
set y_vss_north 92.9
set y_pre_north 93.6
set y_vbg_north 94.3
set edge_top 96.0

# HALVES
foreach flip {1 -1} {
    # Cc units and their plates
    for {set column 0} {$column < 4} {incr column} {
        for {set row 0} {$row < 3} {incr row} {
            if {$column == 3 && $row == 2} { continue }
            set x [expr {[slot_right $column] - $cc_w / 2.0 + $mim_offset}]
            place rfc_cc $x [expr {[slot_bottom $row] + $cc_w / 2.0}]
        }
    }
    rect m3 [expr {$array_left - 0.2}] [expr {$row_y0 - 0.2}] [expr {-$axis_gap + 0.2}] [expr {$slot_top + 0.2}]
    rect m3 [expr {$inner_left - 0.2}] [expr {$row_y0 - 0.2}] [expr {-$axis_gap + 0.2}] [expr {$array_top + 0.2}]
    # The plate's inner corner, where two capms meet diagonally, is filled to 1.2 um around the
    # corner of their bottom plates (capm.2b).
    rect m3 [expr {[slot_right 3] - 0.45}] $slot_top $inner_left [expr {[slot_bottom 2] + 0.45}]

    # top plates joined on one m4 sheet
    rect m4 [expr {$array_left + 0.195}] [expr {$row_y0 + 0.195}] [expr {-$axis_gap - 0.195}] [expr {$slot_top - 0.195}]
    rect m4 [expr {$inner_left + 0.195}] [expr {$row_y0 + 0.195}] [expr {-$axis_gap - 0.195}] [expr {$array_top - 0.195}]

    # Cg, its top plate bridged to the sheet on m4 and its bottom plate up to the vss pin
    place rfc_cg [expr {$cg_x + $mim_offset}] $cg_y
    set cg_half [expr {$cg_w / 2.0}]
    rect m4 [expr {$cg_x + $cg_half - 0.4}] [expr {$cg_y - 1.0}] [expr {$inner_left + 0.4}] [expr {$cg_y + 1.0}]
    rect m3 [expr {$pin_vss_x - 1.0}] [expr {$cg_y + $cg_half}] [expr {$pin_vss_x + 1.0}] $edge_top
    via2 $pin_vss_x $y_vss_north

    # switches: sources, drains and rings down to the channel, gates up to the pre track
    for {set k 0} {$k < $sw_count} {incr k} {
        set x [expr {$sw_x0 + $k * $sw_pitch}]
        place rfc_switch $x [expr {$y_switch + $sw_w / 2.0 + 0.155}]
        set source [expr {$x - $sw_strip}]
        set drain [expr {$x + $sw_strip}]
        rect m1 [expr {$source - 0.115}] $y_vbg [expr {$source + 0.115}] [expr {$y_switch + 0.1}]
        via1 $source $y_vbg
        rect m1 [expr {$drain - 0.115}] $y_gp [expr {$drain + 0.115}] [expr {$y_switch + 0.1}]
        via1 $drain $y_gp
        set side [expr {$x - $sw_ring_side}]
        set ring [expr {$y_switch - 0.56}]
        rect m1 [expr {$side - 0.115}] $y_vss [expr {$side + 0.115}] [expr {$ring + 0.59}]
        via1 $side $y_vss
        foreach y1 [list $ring [expr {$ring + 0.36}]] {
            rect mcon [expr {$side - 0.085}] $y1 [expr {$side + 0.085}] [expr {$y1 + 0.17}]
        }
        riser $x [expr {$y_switch + $sw_w + 0.16}] $y_pre
        via1 $x $y_pre
    }
    set sw_last [expr {$sw_x0 + ($sw_count - 1) * $sw_pitch}]
    track $y_pre [expr {$sw_x0 - 0.19}] [expr {$sw_last + 0.19}]

    # Rb: eleven segments joined alternately at the bottom and the top, vbg at the outer segment's
    # top, gp at the inner segment's bottom
    place rfc_rb $rb_x $rb_y
    set head_inner [expr {$rb_l / 2.0 - 0.055}]
    set head_outer [expr {$rb_l / 2.0 + 2.05}]
    for {set k 0} {$k < $rb_segments - 1} {incr k} {
        set x1 [expr {$rb_x + ($k - ($rb_segments - 1) / 2.0) * $rb_pitch}]
        set x2 [expr {$x1 + $rb_pitch}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x1 - 0.125}] [expr {$rb_y - $head_outer}] [expr {$x2 + 0.125}] [expr {$rb_y - $head_outer + 0.55}]
        } else {
            rect m1 [expr {$x1 - 0.125}] [expr {$rb_y + $head_outer - 0.55}] [expr {$x2 + 0.125}] [expr {$rb_y + $head_outer}]
        }
    }
    set rb_outer [expr {$rb_x - ($rb_segments - 1) / 2.0 * $rb_pitch}]
    set rb_inner [expr {$rb_x + ($rb_segments - 1) / 2.0 * $rb_pitch}]
    riser $rb_outer [expr {$rb_y + $head_inner}] $y_vbg_north
    via1 $rb_outer $y_vbg_north
    riser $rb_inner $y_gp [expr {$rb_y - $head_inner}]
    via1 $rb_inner $y_gp

    # channel tracks and their risers to the north tracks
    track $y_gp [expr {$rb_inner - 0.19}] [expr {$x_island + 0.3}]
    track $y_vbg [expr {$x_vbg_riser - 0.19}] [expr {$sw_last - $sw_strip + 0.19}]
    track $y_vss [expr {$x_vss_riser - 0.19}] [expr {$sw_last - $sw_ring_side + 0.19}]
    riser $x_vbg_riser $y_vbg $y_vbg_north
    via1 $x_vbg_riser $y_vbg
    via1 $x_vbg_riser $y_vbg_north
    riser $x_vss_riser $y_vss $y_vss_north
    via1 $x_vss_riser $y_vss
    via1 $x_vss_riser $y_vss_north
    riser $sw_x0 $y_pre $y_pre_north
    via1 $sw_x0 $y_pre_north

    # gp climbs to the m4 sheet on an m3 island beside the slot
    via2 $x_island $y_gp
    via3 $x_island [expr {$y_gp + 0.85}]
    rect m3 [expr {$x_island - 0.35}] [expr {$y_gp - 0.3}] [expr {$x_island + 0.35}] [expr {$y_gp + 1.2}]
    rect m4 [expr {$x_island - 0.35}] [expr {$y_gp + 0.5}] [expr {$inner_left + 0.4}] [expr {$y_gp + 1.2}]

    # pin pad at x = 110: pre in the p half, vbg in the n half
    set pad_track [expr {$flip > 0 ? $y_pre_north : $y_vbg_north}]
    rect m3 [expr {$pin_pre_x - 1.0}] [expr {$y_pre_north - 0.3}] [expr {$pin_pre_x + 1.0}] $edge_top
    via2 $pin_pre_x $pad_track

    # gate pin: the sheet rises to the north edge
    rect m4 -37.88 [expr {$array_top - 0.5}] -35.88 $edge_top

    # RF pin: a tab under the plate
    rect m3 -66.0 0 -60.0 [expr {$row_y0 - 0.1}]
}
set flip 1

# north tracks across the axis
track $y_vss_north [expr {$pin_vss_x - 0.3}] [expr {-$pin_vss_x + 0.3}]
track $y_pre_north [expr {$pin_pre_x - 0.3}] [expr {-$pin_pre_x + 0.3}]
track $y_vbg_north [expr {$rb_x - ($rb_segments - 1) / 2.0 * $rb_pitch - 0.19}] \
    [expr {-$rb_x + ($rb_segments - 1) / 2.0 * $rb_pitch + 0.19}]

# PORTS
label_on rfp m3 -66.0 0 -60.0 2.0
label_on rfn m3 60.0 0 66.0 2.0
label_on gp m4 -37.88 94.0 -35.88 $edge_top
label_on gn m4 35.88 94.0 37.88 $edge_top
label_on pre m3 [expr {$pin_pre_x - 1.0}] 94.0 [expr {$pin_pre_x + 1.0}] $edge_top
label_on vbg m3 [expr {-$pin_pre_x - 1.0}] 94.0 [expr {-$pin_pre_x + 1.0}] $edge_top
label_on vss m3 [expr {$pin_vss_x - 1.0}] 94.0 [expr {$pin_vss_x + 1.0}] $edge_top
label_on vss m3 [expr {-$pin_vss_x - 1.0}] 94.0 [expr {-$pin_vss_x + 1.0}] $edge_top

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
