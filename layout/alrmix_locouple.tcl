# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_locouple.tcl (run in the output folder)

set top alrmix_locouple

# SIZES
# These must equal ip/alrmix_locouple.spice: LVS compares every device's size.
set cl_w 22.4           ;# Cl, lop to glp, um
set cl_l 22.4
set cs_w 24.0           ;# Cs, glp to vss, um
set cs_l 9.35
set rl_l 19.5           ;# Rl, vlo to glp, res_high_po 0.35 um

# DRAWING HELPERS
# The leaf is drawn as the p half at x < 0 and its mirror image about x = 0. Every shape of a half
# goes through rect or place, which negate x while flip is -1.
set flip 1

source [file join [file dirname [info script]] draw.tcl]

# UNIT CELLS
# Cells left by an earlier run would be drawn over, not replaced.
foreach cell [list loc_cl loc_cs loc_rl $top] {
    file delete -force $cell.mag
}

drc off
foreach {cell w l} [list loc_cl $cl_w $cl_l loc_cs $cs_w $cs_l] {
    load $cell -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l]]
    save $cell
}

load loc_rl -force
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list l $rl_l guard 1]]
save loc_rl

load $top -force
box values 0 0 0 0

# GENERATOR FACTS
# MIM, centred and unflipped, w across and l up:
#   m3 bottom plate  -w/2 - 0.93 to w/2 + 0.93, +-(l/2 + 0.2)
#   capm             -w/2 - 0.73 to w/2 - 0.73, +-l/2
#   m4 top plate     -w/2 - 0.535 to w/2 - 0.925, +-(l/2 - 0.195)
#   m4 pickup        w/2 + 0.43 to w/2 + 0.91, +-(l/2 + 0.14), on the bottom plate
# Resistor, centred: m1 heads 0.25 um wide from 9.695 to 11.8 either side for l 19.5 (19.34 um of
# body), and a guard ring of li 0.17 um wide whose sides lie at +-0.74 and ends at +-12.395.
set rl_head_low 9.695
set rl_head_high 11.8
set ring_side 0.74
set ring_end 12.395

# FLOOR PLAN
# One column a half, its bottom plates' right edges 2 um from the axis. Cl lies under the north edge and
# Cs under Cl, and the pins and two m2 tracks take the strip along the south edge. Rl stands outside the
# column. Cl's pickup faces the axis and carries glp down to Cs's top plate. Cs is mirrored, so that its
# own pickup, on vss, faces out.
set column_right -2.0
set cl_x [expr {$column_right - $cl_w / 2.0 - 0.93}]
set cs_x [expr {$column_right - $cs_w / 2.0 - 0.93}]
set cs_bottom 4.0             ;# 2 um above the vlo pin
set cs_y [expr {$cs_bottom + $cs_l / 2.0 + 0.2}]
set cs_top [expr {$cs_y + $cs_l / 2.0 + 0.2}]
set cl_y [expr {$cs_top + 1.2 + $cl_l / 2.0 + 0.2}]     ;# bottom plates 1.2 um apart (capm.2b)
set rl_x -30.0
set rl_y 17.6

# pins, and the m2 tracks that join the halves
set pin_lo_x -4.0           ;# lop, m4, 3 um wide
set pin_lo_low 38.0
set pin_gate_x -3.0         ;# glp, m3, 1 um square
set pin_vss_x -20.0         ;# vss, m3, 2 um square
set pin_vlo_x 20.0          ;# vlo, m3, 2 um square
set y_vlo 2.4               ;# its m3 keeps 1.34 um from the capm of the n half's Cs above it
set y_vss 3.4
set vss_drop_x -10.0

# HALVES
foreach flip {1 -1} {
    place loc_cl $cl_x $cl_y
    place loc_cs $cs_x $cs_y h
    place loc_rl $rl_x $rl_y

    # lop: out of Cl's top plate, then widened into the pin above the bottom plate
    set plate_right [expr {$cl_x + $cl_w / 2.0 - 0.925}]
    rect m4 [expr {$plate_right - 2.1}] [expr {$cl_y + $cl_l / 2.0 - 1.0}] [expr {$plate_right - 0.05}] $pin_lo_low
    rect m4 [expr {$pin_lo_x - 1.5}] $pin_lo_low [expr {$pin_lo_x + 1.5}] 40.0

    # glp: Cl's pickup down to Cs's top plate, and Cs's top plate down to the pin
    set pickup_right [expr {$cl_x + $cl_w / 2.0 + 0.91}]
    rect m4 [expr {$pickup_right - 0.98}] [expr {$cs_y + $cs_l / 2.0 - 0.55}] $pickup_right \
        [expr {$cl_y - $cl_l / 2.0 + 0.7}]
    rect m4 [expr {$pin_gate_x - 0.5}] 0.0 [expr {$pin_gate_x + 0.5}] [expr {$cs_y - $cs_l / 2.0 + 0.8}]
    rect m3 [expr {$pin_gate_x - 0.5}] 0.0 [expr {$pin_gate_x + 0.5}] 1.0
    via3 $pin_gate_x 0.5

    # Rl's upper head onto Cl's bottom plate, lower head down to the vlo track
    set head [expr {$rl_y + ($rl_head_low + $rl_head_high) / 2.0}]
    via1 $rl_x $head
    via2 $rl_x $head
    rect m3 [expr {$rl_x - 0.3}] [expr {$head - 0.3}] [expr {$cl_x - $cl_w / 2.0 - 0.5}] [expr {$head + 0.3}]
    rect m1 [expr {$rl_x - 0.145}] [expr {$y_vlo - 0.19}] [expr {$rl_x + 0.145}] [expr {$rl_y - $rl_head_low - 0.5}]
    via1 $rl_x $y_vlo

    # Rl's guard ring on the vss track, from its lower corner on the column's side
    set corner [expr {$rl_x + $ring_side}]
    set ring_low [expr {$rl_y - $ring_end}]
    rect mcon [expr {$corner - 0.085}] [expr {$ring_low - 0.085}] [expr {$corner + 0.085}] [expr {$ring_low + 0.085}]
    rect m1 [expr {$corner - 0.145}] [expr {$y_vss - 0.19}] [expr {$corner + 0.145}] [expr {$ring_low + 0.145}]
    via1 $corner $y_vss

    # Cs's bottom plate down to the vss track; a via under capm is not allowed
    via2 $vss_drop_x $y_vss
    rect m3 [expr {$vss_drop_x - 0.3}] $y_vss [expr {$vss_drop_x + 0.3}] [expr {$cs_bottom + 0.1}]
}
set flip 1

# SHARED SHAPES
track $y_vlo [expr {$rl_x - 0.19}] [expr {-$rl_x + 0.19}]
track $y_vss [expr {$rl_x + $ring_side - 0.19}] [expr {-$rl_x - $ring_side + 0.19}]
via2 $pin_vlo_x $y_vlo
rect m3 [expr {$pin_vlo_x - 1.0}] 0.0 [expr {$pin_vlo_x + 1.0}] [expr {$y_vlo + 0.3}]
rect m3 [expr {$pin_vss_x - 1.0}] 0.0 [expr {$pin_vss_x + 1.0}] [expr {$cs_bottom + 0.3}]

# PORTS
label_on lop m4 [expr {$pin_lo_x - 1.5}] $pin_lo_low [expr {$pin_lo_x + 1.5}] 40.0
label_on lon m4 [expr {-$pin_lo_x - 1.5}] $pin_lo_low [expr {-$pin_lo_x + 1.5}] 40.0
label_on glp m3 [expr {$pin_gate_x - 0.5}] 0.0 [expr {$pin_gate_x + 0.5}] 1.0
label_on gln m3 [expr {-$pin_gate_x - 0.5}] 0.0 [expr {-$pin_gate_x + 0.5}] 1.0
label_on vlo m3 [expr {$pin_vlo_x - 1.0}] 0.0 [expr {$pin_vlo_x + 1.0}] 2.0
label_on vss m3 [expr {$pin_vss_x - 1.0}] 0.0 [expr {$pin_vss_x + 1.0}] 2.0

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
