# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_dac.tcl (run in the output folder)

# SIZES
# These must equal ip/alrmix_dac.spice: LVS compares every device's size.
set unit_w 10.6         ;# unit source, um
set unit_l 2.0
set switch_l 0.15       ;# steering switch length; its width is 0.5 um times the bit's weight
set inv_wp 0.84         ;# bit driver
set inv_wn 0.42
set inv_l 0.15

# UNIT PLAN
# Active units, top row first: 0 to 5 the bit, h the half-LSB cell. Bit 5 is the checkerboard and
# bit 4 every fourth cell of the rest; each other bit takes point-symmetric pairs about the centre,
# and bit 0 and the half-LSB cell share the pair next to it. A ring of dummies surrounds the plan.
set plan {
    {3 5 4 5 3 5 4 5 2 5 4 5 3 5 4 5}
    {5 3 5 4 5 1 5 4 h 5 5 4 5 2 5 4}
    {4 5 2 5 4 5 5 0 4 5 1 5 4 5 3 5}
    {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5 3}
}

source [file join [file dirname [info script]] draw.tcl]

# li to m1 on a guard ring's side
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc place {cell x y} {
    set x [grid $x]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# m1 strip of width 0.23 at x from y1 to y2
proc strip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# UNIT CELLS
# Each is one generator call with its own guard ring, centred on its origin.
proc unit_cell {name device parameters} {
    load $name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_01v8_draw [dict merge [sky130::sky130_fd_pr__${device}_01v8_defaults] $parameters]
    save $name
}

set switch_cells {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switch_cells dac_switch$bit
}
foreach cell [concat dac_unit dac_inv_p dac_inv_n $switch_cells alrmix_dac] {
    file delete -force $cell.mag
}

drc off
unit_cell dac_unit pfet [list w $unit_w l $unit_l nf 1 guard 1 topc 1 botc 0]
unit_cell dac_inv_p pfet [list w $inv_wp l $inv_l nf 1 guard 1 topc 1 botc 0]
unit_cell dac_inv_n nfet [list w $inv_wn l $inv_l nf 1 guard 1 topc 1 botc 0]
for {set bit 0} {$bit < 6} {incr bit} {
    unit_cell dac_switch$bit pfet [list w [expr {0.5 * (1 << $bit)}] l $switch_l nf 1 guard 1 topc 0 botc 1]
}

load alrmix_dac -force
box values 0 0 0 0

# GENERATOR FACTS
# Unit (10.6/2, gate contact on top): diffusion -5.48 to 5.12, strips at +-1.145, gate pad m1 5.325
# to 5.555, ring sides 5.87 to 6.04 and -6.04 to -5.87. Switches (gate contact below): diffusion
# from the origin - w/2 + 0.18 up, gate pad 0.205 to 0.435 below it. Drivers: strips at +-0.22;
# pfet diffusion -0.6 to 0.24, gate pad 0.445 to 0.675, ring bottom -1.16 to -0.99; nfet
# diffusion -0.365 to 0.055, gate pad 0.215 to 0.445, ring bottom -0.925 to -0.755.
set unit_pitch_x 4.2
set unit_pitch_y 13.2
set unit_strip 1.145
set unit_bottom -5.48
set unit_top 5.12
set small_strip 0.22

# FLOOR PLAN
# From the bottom: the driver row with its vdd and vss tracks, the steering switches, their source
# and output tracks, and the unit array. One slice a bit (then cal) is 10 um wide: driver a
# (nfet, pfet), driver b (pfet, nfet), with the P switch above driver a and the N switch above b.
set slice_pitch 10.0
set y_inv_vdd -1.8
set y_inv_vss -2.6
set y_link_a 1.6            ;# driver a's output: driver b's input and the P switch's gate
set y_link_b 2.4            ;# driver b's output: the N switch's gate
set y_switch 4.0            ;# switch diffusions start here
set switch_track_y0 21.4
set track_pitch 0.8
set nets {vss s0 s1 s2 s3 s4 s5 sh ifp ifn}
foreach net $nets {
    set y_track($net) [expr {$switch_track_y0 + [lsearch $nets $net] * $track_pitch}]
}
set array_y0 35.6
set rows [expr {[llength $plan] + 2}]
set columns [expr {[llength [lindex $plan 0]] + 2}]
set array_right [expr {($columns - 1) * $unit_pitch_x}]
set bit_nets {s0 s1 s2 s3 s4 s5 sh}
set strap_x0 [expr {$array_right + 3.0}]
set vbp_strap -3.0
set vdd_strap -4.5
set vss_strap -6.0

# UNIT ARRAY
# Each active row carries the seven source nets on m2 over the diffusion and vbp above the gates;
# the rows' vdd bars sit on the rings' bottom sides.
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y0 + $row * $unit_pitch_y}]
    set plan_row [expr {[llength $plan] - $row}]
    set bar_low [expr {$y + $unit_bottom - 0.62}]
    set bar_high [expr {$y + $unit_bottom - 0.30}]
    set y_vbp [expr {$y + $unit_top + 1.45}]
    rect m1 [expr {$vdd_strap - 0.3}] $bar_low [expr {$array_right + 1.8}] $bar_high
    set active_row [expr {$row > 0 && $row < $rows - 1}]
    if {$active_row} {
        track $y_vbp [expr {$vbp_strap - 0.3}] [expr {$array_right - $unit_pitch_x + 0.3}]
        via2 $vbp_strap $y_vbp
        foreach net $bit_nets {
            set index [lsearch $bit_nets $net]
            set y_bit($row,$net) [expr {$y + $unit_bottom + 1.0 + $index * 1.3}]
            track $y_bit($row,$net) -1.0 [expr {$strap_x0 + $index * 1.2 + 0.3}]
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_pitch_x}]
        place dac_unit $x $y
        for {set c [expr {$x - 1.3}]} {$c <= $x + 1.2} {set c [expr {$c + 0.6}]} {
            mcon [expr {$c + 0.085}] [expr {$y - 5.955}]
        }
        strip [expr {$x - $unit_strip}] $bar_high [expr {$y + $unit_bottom}]
        set kind d
        if {$active_row && $column > 0 && $column < $columns - 1} {
            set kind [lindex $plan $plan_row $column-1]
        }
        if {$kind eq "d"} {
            # dummy: drain down to the bar, gate up to the ring, both vdd
            strip [expr {$x + $unit_strip}] $bar_high [expr {$y + $unit_bottom}]
            rect m1 [expr {$x - 0.145}] [expr {$y + 5.325}] [expr {$x + 0.145}] [expr {$y + 6.07}]
            mcon $x [expr {$y + 5.955}]
        } else {
            set net [expr {$kind eq "h" ? "sh" : "s$kind"}]
            via1 [expr {$x + $unit_strip}] $y_bit($row,$net)
            rect m1 [expr {$x - 0.15}] [expr {$y + 5.325}] [expr {$x + 0.15}] $y_vbp
            via1 $x $y_vbp
        }
    }
}
set array_top [expr {$array_y0 + ($rows - 1) * $unit_pitch_y}]
set top_active [expr {$rows - 2}]
rect nwell -2.2 [expr {$y_switch - 1.1}] [expr {$array_right + 2.2}] [expr {$array_top + 6.22}]

# vbp and vdd straps on the left
rect m3 [expr {$vbp_strap - 0.3}] [expr {$array_y0 + $unit_pitch_y + $unit_top + 1.15}] \
    [expr {$vbp_strap + 0.3}] [expr {$array_y0 + $top_active * $unit_pitch_y + $unit_top + 1.75}]
rect m1 [expr {$vdd_strap - 0.3}] [expr {$y_inv_vdd - 0.19}] [expr {$vdd_strap + 0.3}] [expr {$array_top + $unit_bottom - 0.30}]
via1 $vdd_strap $y_inv_vdd

# source straps on the right, from the switch tracks up through every active row
foreach net $bit_nets {
    set x [expr {$strap_x0 + [lsearch $bit_nets $net] * 1.2}]
    rect m3 [expr {$x - 0.3}] [expr {$y_track($net) - 0.3}] [expr {$x + 0.3}] [expr {$y_bit($top_active,$net) + 0.3}]
    via2 $x $y_track($net)
    for {set row 1} {$row <= $top_active} {incr row} {
        via2 $x $y_bit($row,$net)
    }
}

# DRIVERS AND SWITCHES
# slice: input, driver a's output, driver b's output, the P switch's source and drain, the N switch's
set slices {
    {d0 dn0 dp0 s0 ifp s0 ifn}
    {d1 dn1 dp1 s1 ifp s1 ifn}
    {d2 dn2 dp2 s2 ifp s2 ifn}
    {d3 dn3 dp3 s3 ifp s3 ifn}
    {d4 dn4 dp4 s4 ifp s4 ifn}
    {d5 dn5 dp5 s5 ifp s5 ifn}
    {cal caln calp sh ifn sh vss}
}
foreach slice $slices {
    set index [lsearch $slices $slice]
    lassign $slice input out_a out_b p_source p_drain n_source n_drain
    set x0 [expr {$index * $slice_pitch}]
    set xna $x0
    set xpa [expr {$x0 + 2.6}]
    set xpb [expr {$x0 + 5.0}]
    set xnb [expr {$x0 + 7.6}]
    set xsp [expr {$x0 + 3.0}]
    set xsn [expr {$x0 + 7.0}]
    place dac_inv_n $xna 0
    place dac_inv_p $xpa 0
    place dac_inv_p $xpb 0
    place dac_inv_n $xnb 0
    rect nwell [expr {$xpa - 1.055}] -1.34 [expr {$xpb + 1.055}] 1.34

    # gates joined above the pads; inputs a from the port, b from driver a
    foreach xn [list $xna $xnb] xp [list $xpa $xpb] {
        rect m1 [expr {min($xn, $xp) - 0.145}] 0.445 [expr {max($xn, $xp) + 0.145}] 0.675
    }
    label_on $input m1 [expr {$xna - 0.145}] 0.445 [expr {$xna + 0.145}] 0.675
    rect m1 [expr {$xpb - 0.15}] 0.675 [expr {$xpb + 0.15}] $y_link_a
    via1 $xpb $y_link_a

    # drains bridged between the rings, sources down to the tracks with the rings tied on the way
    foreach xn [list $xna $xnb] xp [list $xpa $xpb] y_link [list $y_link_a $y_link_b] {
        set side [expr {$xp > $xn ? 1 : -1}]
        set xd_n [expr {$xn + $side * $small_strip}]
        set xd_p [expr {$xp - $side * $small_strip}]
        rect m1 [expr {min($xd_n, $xd_p) - 0.115}] -0.305 [expr {max($xd_n, $xd_p) + 0.115}] -0.005
        set xm [expr {($xn + $xp) / 2.0}]
        via1 $xm -0.155
        rect m2 [expr {$xm - 0.15}] -0.155 [expr {$xm + 0.15}] $y_link
        via1 $xm $y_link
        set xs_n [expr {$xn - $side * $small_strip}]
        set xs_p [expr {$xp + $side * $small_strip}]
        strip $xs_p [expr {$y_inv_vdd - 0.19}] -0.6
        mcon $xs_p -1.075
        via1 $xs_p $y_inv_vdd
        strip $xs_n [expr {$y_inv_vss - 0.19}] -0.365
        mcon $xs_n -0.84
        via1 $xs_n $y_inv_vss
    }
    track $y_link_a [expr {$xna + 1.3 - 0.19}] [expr {$xpb + 0.19}]
    track $y_link_b [expr {$xnb - 1.3 - 0.19}] [expr {$xsn + 0.19}]

    # switches: gate risers down to the links, source strips up to their source tracks
    set bit [expr {min($index, 5)}]
    set cell [expr {$index < 6 ? "dac_switch$bit" : "dac_switch0"}]
    set w [expr {0.5 * (1 << ($index < 6 ? $bit : 0))}]
    foreach xs [list $xsp $xsn] y_link [list $y_link_a $y_link_b] source [list $p_source $n_source] \
            drain [list $p_drain $n_drain] side {-1 1} {
        place $cell $xs [expr {$y_switch + $w / 2.0 - 0.18}]
        rect m1 [expr {$xs - 0.145}] [expr {$y_link - 0.19}] [expr {$xs + 0.145}] [expr {$y_switch - 0.205}]
        via1 $xs $y_link
        set xsrc [expr {$xs + $side * $small_strip}]
        set xdrn [expr {$xs - $side * $small_strip}]
        strip $xsrc [expr {$y_switch + $w}] [expr {$y_track($source) + 0.19}]
        via1 $xsrc $y_track($source)
        strip $xdrn [expr {$y_switch + $w}] [expr {$y_track($drain) + 0.19}]
        via1 $xdrn $y_track($drain)
        if {![info exists track_left($y_track($source))]} {
            set track_left($y_track($source)) [expr {$xsrc - 0.19}]
        }
    }
}
set slices_right [expr {[llength $slices] * $slice_pitch - 1.0}]

# tracks: supplies from the left straps, sources to the right straps, outputs side by side
track $y_inv_vdd [expr {$vdd_strap - 0.3}] $slices_right
track $y_inv_vss [expr {$vss_strap - 0.3}] $slices_right
track $y_track(vss) [expr {$vss_strap - 0.3}] $slices_right
rect m3 [expr {$vss_strap - 0.3}] [expr {$y_inv_vss - 0.3}] [expr {$vss_strap + 0.3}] [expr {$y_track(vss) + 0.3}]
via2 $vss_strap $y_inv_vss
via2 $vss_strap $y_track(vss)
foreach net $bit_nets {
    track $y_track($net) $track_left($y_track($net)) [expr {$strap_x0 + [lsearch $bit_nets $net] * 1.2 + 0.3}]
}
track $y_track(ifp) -1.0 $slices_right
track $y_track(ifn) -1.0 $slices_right

# PORTS
label_on vdd m1 [expr {$vdd_strap - 0.3}] 10.0 [expr {$vdd_strap + 0.3}] 10.8
label_on vss m2 [expr {$vss_strap - 0.3}] [expr {$y_inv_vss - 0.15}] [expr {$vss_strap + 0.5}] [expr {$y_inv_vss + 0.15}]
set y_vbp [expr {$array_y0 + $unit_pitch_y + $unit_top + 1.45}]
label_on vbp m2 [expr {$vbp_strap + 0.4}] [expr {$y_vbp - 0.15}] [expr {$vbp_strap + 1.0}] [expr {$y_vbp + 0.15}]
foreach net {ifp ifn} {
    label_on $net m2 [expr {$slices_right - 0.6}] [expr {$y_track($net) - 0.15}] $slices_right [expr {$y_track($net) + 0.15}]
}

# OUTPUT
select top cell
save alrmix_dac
gds write alrmix_dac.gds
quit -noprompt
