# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_bias.tcl (run in the output folder)

set top alrmix_bias

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc place {cell x y} {
    set x [grid $x]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell 0 child 0 0
}

# CHANNELS
# Every net has one m3 strap in the spine on the left. Each row of devices has a channel of m2
# tracks below it (sources, drains, bodies, resistor feet, capacitor plates) and one above it (gates,
# resistor heads). A terminal reaches its net's track in the channel on m1 (m3 from a capacitor),
# and every track runs left to its net's strap.
set nets {vdd vss vbp vbg vlo ng ns sx sy vbt vty vtx nrd nsw}
set strap_pitch 1.4
set track_pitch 0.7
foreach net $nets {
    set strap_x($net) [expr {[lsearch $nets $net] * $strap_pitch}]
}
set x0 [expr {[llength $nets] * $strap_pitch + 2.0}]
set cursor 0.0

# tracks of a new channel from the cursor up, the first net lowest
proc channel {name net_list} {
    global cursor track_pitch track_y
    set cursor [expr {$cursor + 0.5}]
    foreach net $net_list {
        set track_y($name,$net) $cursor
        set cursor [expr {$cursor + $track_pitch}]
    }
    set cursor [expr {$cursor - $track_pitch + 0.5}]
}

proc reach {name net x} {
    global track_y track_xmax
    if {![info exists track_xmax($name,$net)] || $x > $track_xmax($name,$net)} {
        set track_xmax($name,$net) $x
    }
    return $track_y($name,$net)
}

# m1 from y to the net's track, via1 there
proc drop {name net x y {width 0.23}} {
    set y_track [reach $name $net $x]
    rect m1 [expr {$x - $width / 2.0}] $y_track [expr {$x + $width / 2.0}] $y
    via1 $x $y_track
}

# m3 from y to the net's track, via2 there
proc drop3 {name net x y} {
    set y_track [reach $name $net $x]
    rect m3 [expr {$x - 0.3}] $y_track [expr {$x + 0.3}] $y
    via2 $x $y_track
}

# UNIT CELLS
# One generator call a cell, centred on its origin; every MOS unit has its own guard ring.
proc unit_cell {name device parameters} {
    load $name -force
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    save $name
}

array set unit {
    bias_p8    {p sky130_fd_pr__pfet_01v8 8 2}
    bias_p16   {p sky130_fd_pr__pfet_01v8_lvt 16 1}
    bias_pweak {p sky130_fd_pr__pfet_01v8 0.42 20}
    bias_n05   {n sky130_fd_pr__nfet_01v8 0.5 0.3}
    bias_nsense {n sky130_fd_pr__nfet_01v8 0.42 1}
    bias_npull {n sky130_fd_pr__nfet_01v8 2 0.15}
    bias_npull_loop {n sky130_fd_pr__nfet_01v8 1 0.15}
    bias_nta   {n sky130_fd_pr__nfet_01v8_lvt 8 2}
    bias_ntb   {n sky130_fd_pr__nfet_01v8_lvt 16 0.5}
    bias_nmc   {n sky130_fd_pr__nfet_01v8 16 0.15}
    bias_nmr   {n sky130_fd_pr__nfet_01v8 3.5 0.35}
    bias_nmw   {n sky130_fd_pr__nfet_01v8 1.37 0.15}
}
array set resistor {
    bias_rs {sky130_fd_pr__res_high_po_1p41 1.41 35}
    bias_rd {sky130_fd_pr__res_high_po_1p41 1.41 45.6}
    bias_rt {sky130_fd_pr__res_high_po_0p35 0.35 60}
    bias_rv {sky130_fd_pr__res_high_po_0p35 0.35 22}
}
array set capacitor {
    bias_cbp {32 32}
    bias_clo {22.4 22.4}
    bias_cbg {20 20}
    bias_cty {10 10}
}

# Cells left by an earlier run would be drawn over, not replaced.
foreach cell [concat [array names unit] [array names resistor] [array names capacitor] $top] {
    file delete -force $cell.mag
}

drc off
foreach cell [array names unit] {
    lassign $unit($cell) kind device w l
    unit_cell $cell $device [list w $w l $l nf 1 guard 1 topc 1 botc 0]
}
foreach cell [array names resistor] {
    lassign $resistor($cell) device w l
    unit_cell $cell $device [list w $w l $l guard 0]
}
foreach cell [array names capacitor] {
    lassign $capacitor($cell) w l
    unit_cell $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l bconnect 0]
}

load $top -force
box values 0 0 0 0

# UNIT GEOMETRY
# Generator facts, nf = 1 with the gate contact on top, y from the diffusion's bottom edge: strips at
# x = +-(l/2 + 0.145), source left; gate pad 0.16 (nfet) or 0.205 (pfet) above the diffusion; guard
# ring 0.56 below it, its sides centred at x = +-(l/2 + 0.715); unit edge (psdm, or nwell for a
# pfet) at x = +-(l/2 + 0.925) or +-(l/2 + 0.98), 0.685 or 0.74 below and 0.995 or 1.1 above.
proc unit_half {cell} {
    global unit
    lassign $unit($cell) kind device w l
    return [expr {$l / 2.0 + ($kind eq "n" ? 0.925 : 0.98)}]
}

proc unit_top {cell} {
    global unit
    lassign $unit($cell) kind device w l
    return [expr {$w + ($kind eq "n" ? 0.995 : 1.1)}]
}

# a MOS unit centred at x with its diffusion from y upward; nets {drain gate source body}
proc mos {cell x y nets below above} {
    global unit
    lassign $unit($cell) kind device w l
    lassign $nets drain gate source body
    set offset [expr {$kind eq "n" ? 0.155 : 0.18}]
    place $cell $x [expr {$y + $w / 2.0 + $offset}]
    set strip [expr {$l / 2.0 + 0.145}]
    drop $below $source [expr {$x - $strip}] [expr {$y + 0.1}]
    drop $below $drain [expr {$x + $strip}] [expr {$y + 0.1}]
    set pad [expr {$y + $w + ($kind eq "n" ? 0.16 : 0.205)}]
    set y_gate [reach $above $gate $x]
    rect m1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] $y_gate
    via1 $x $y_gate

    # body: two contacts on the ring's left side, near its lower corner
    set side [expr {$x - $l / 2.0 - 0.715}]
    set ring [expr {$y - 0.56}]
    drop $below $body $side [expr {$ring + 0.59}]
    foreach y1 [list $ring [expr {$ring + 0.36}]] {
        rect mcon [expr {$side - 0.085}] $y1 [expr {$side + 0.085}] [expr {$y1 + 0.17}]
    }
}

# the height of a row of units above its diffusion edge
proc row_height {units} {
    set height 0
    foreach entry $units {
        lassign $entry cell nets
        if {$cell ne "gap"} {
            set height [expr {max($height, [unit_top $cell])}]
        }
    }
    return $height
}

# A shared row abuts its equal units ring side on ring side, so their nwells merge; the others
# stand 0.6 apart, edge to edge. Returns the x where the row ends.
proc mos_row {x y units below above shared} {
    global unit
    foreach entry $units {
        lassign $entry cell nets
        if {$cell eq "gap"} {
            set x [expr {$x + $nets}]
            continue
        }
        set half [unit_half $cell]
        if {$shared} {
            set half [expr {[lindex $unit($cell) 3] / 2.0 + 0.715}]
        }
        set x [expr {$x + $half}]
        mos $cell $x $y $nets $below $above
        set x [expr {$x + $half + ($shared ? 0 : 0.6)}]
    }
    return $x
}

# RESISTORS AND CAPACITORS
# Rs between its two dummies, then Rd, Rt and Rv, each one straight segment: head net, then foot
# net. Every foot but Rv's (vdd) and every bottom plate is on vss.
set resistor_row {
    bias_rs vss vss
    bias_rs ns vss
    bias_rs vss vss
    bias_rd nsw vss
    bias_rt vtx vss
    bias_rv vlo vdd
}
set band_top 0
foreach {cell net foot} $resistor_row {
    set band_top [expr {max($band_top, [lindex $resistor($cell) 2] + 4.16)}]
}

# capacitors in a row from x with their bottom plates at y; returns the x where the row ends
proc capacitors {x y name} {
    global capacitor
    foreach {cell net} {bias_cbp vbp bias_clo vlo bias_cbg vbg bias_cty vty} {
        lassign $capacitor($cell) w l
        set x [expr {$x + $w / 2.0 + 0.93}]
        set centre [expr {$y + $l / 2.0 + 0.2}]
        place $cell $x $centre
        # The top plate leaves on m4 and drops on m3 1.4 um below the bottom plate (capm.11).
        set plate [expr {$x - 0.73}]
        set y_via [expr {$y - 1.75}]
        rect m4 [expr {$plate - 0.35}] $y_via [expr {$plate + 0.35}] $centre
        via3 $plate $y_via
        drop3 $name $net $plate $y_via
        drop3 $name vss [expr {$x - $w / 2.0 - 0.43}] [expr {$y + 0.5}]
        set x [expr {$x + $w / 2.0 + 0.93 + 2.0}]
    }
    return [expr {$x - 2.0}]
}

# NMOS ROWS
# The constant-gm pair with MN1 in the middle of its four MN2 units, dummies at the ends, then the
# start-up devices. The threshold loop and the replica devices make the second row.
set dummy_n {bias_n05 {vss vss vss vss}}
set mn2 {bias_n05 {vbp ng ns vss}}
set core_row [list $dummy_n $mn2 $mn2 {bias_n05 {ng ng vss vss}} $mn2 $mn2 $dummy_n {gap 2.0} \
    {bias_nsense {sx ng vss vss}} {bias_npull {vbp sx vss vss}} \
    {bias_nsense {sy vty vss vss}} {bias_npull_loop {vbt sy vss vss}}]
set replica_row [list {bias_nta {vty vtx vss vss}} {bias_ntb {vbt vty vtx vss}} {gap 2.0} \
    {bias_nmc {vbg vlo nrd vss}}]
foreach index {1 2 3 4 5 6} {
    lappend replica_row {bias_nmr {nrd vbg vss vss}}
}
lappend replica_row {bias_nmw {vlo vlo nsw vss}} {bias_nmw {vlo vlo nsw vss}}

# PMOS ROWS
# Interdigitated mirror units, a dummy at each end: A the core diode (vbp), B the core mirror (ng),
# C the gm replica feed (vbg); in the lvt row E the gm replica feed
# (vbg), F the switch replica feed (vlo), T1 the loop's diode (vbt) and T2 its mirror (vty).
set mirror_nets {A {vbp vbp vdd vdd} B {ng vbp vdd vdd} C {vbg vbp vdd vdd}}
set mirror_row [list {bias_p8 {vdd vdd vdd vdd}}]
foreach letter {C A B C A B C A B C A B C B A C B A C B A C} {
    lappend mirror_row [list bias_p8 [dict get $mirror_nets $letter]]
}
lappend mirror_row {bias_p8 {vdd vdd vdd vdd}}

set loop_nets {E {vbg vbt vdd vdd} F {vlo vbt vdd vdd} T1 {vbt vbt vdd vdd} T2 {vty vbt vdd vdd}}
set loop_row [list {bias_p16 {vdd vdd vdd vdd}}]
foreach letter {E E E E E F E T2 T1 E E F E E E E E} {
    lappend loop_row [list bias_p16 [dict get $loop_nets $letter]]
}
lappend loop_row {bias_p16 {vdd vdd vdd vdd}}
set weak_row {{bias_pweak {sx vss vdd vdd}} {bias_pweak {sy vss vdd vdd}}}

# ROWS
# The capacitors lie on m3 and m4 over the rows above the core row, which use m1 and m2 only, and drop
# to that row's upper channel. The resistors stand right of everything, feet on the core row's vss
# track and heads up to the mirror row's lower channel.
set res_base 0
set res_top 0
set right_edge 0
foreach {name units below above} [list \
    core $core_row {vss vdd ng vbp ns sx sy vbt} {ng sx vty sy vss vbp vbg vlo} \
    replica $replica_row {vss vty vbt vtx vbg nrd vlo nsw} {vtx vty vlo vbg} \
    loop [concat $loop_row $weak_row] {vdd vbt vty vbg vlo sx sy} {vbt vdd vss} \
    mirror $mirror_row {vdd vbp ng vbg vlo vss ns nsw vtx} {vbp vdd}] {
    if {$name eq "mirror"} {
        set cursor [expr {max($cursor, $res_top + 0.5)}]
    }
    channel ${name}_below $below
    set y [expr {$cursor + 0.8}]
    set cursor [expr {$y + [row_height $units] + 0.4}]
    channel ${name}_above $above
    set x [expr {$x0 + 0.5}]
    if {$name eq "loop"} {
        set x [mos_row $x $y $loop_row ${name}_below ${name}_above 1]
        set x [mos_row [expr {$x + 2.0}] $y $weak_row ${name}_below ${name}_above 1]
    } else {
        set x [mos_row $x $y $units ${name}_below ${name}_above [expr {$name eq "mirror"}]]
    }
    set right_edge [expr {max($right_edge, $x)}]
    if {$name eq "core"} {
        set res_base [expr {$track_y(core_below,vss) + 1.0}]
        set res_top [expr {$res_base + $band_top}]
        set right_edge [expr {max($right_edge, [capacitors [expr {$x0 + 0.5}] [expr {$cursor + 2.5}] core_above])}]
    }
    set cursor [expr {$cursor + 1.0}]
}

set x [expr {$right_edge + 2.0}]
foreach {cell net foot} $resistor_row {
    lassign $resistor($cell) device w l
    set half [expr {$w / 2.0 + 0.2}]
    set x [expr {$x + $half}]
    place $cell $x [expr {$res_base + $l / 2.0 + 2.08}]
    drop core_below $foot $x [expr {$res_base + 1.0}]
    drop mirror_below $net $x [expr {$res_base + $l + 3.16}]
    set x [expr {$x + $half + 2.0}]
}

# TRACKS AND STRAPS
foreach key [array names track_xmax] {
    lassign [split $key ,] name net
    set y $track_y($key)
    rect m2 [expr {$strap_x($net) - 0.3}] [expr {$y - 0.15}] [expr {$track_xmax($key) + 0.19}] [expr {$y + 0.15}]
    via2 $strap_x($net) $y
    if {![info exists strap_low($net)] || $y < $strap_low($net)} { set strap_low($net) $y }
    if {![info exists strap_high($net)] || $y > $strap_high($net)} { set strap_high($net) $y }
}
foreach net [array names strap_low] {
    rect m3 [expr {$strap_x($net) - 0.3}] $strap_low($net) [expr {$strap_x($net) + 0.3}] $strap_high($net)
}

# PORTS
foreach net {vdd vss vbg vlo vbp} {
    set x $strap_x($net)
    label_on $net m3 [expr {$x - 0.3}] [expr {$strap_high($net) - 1.0}] [expr {$x + 0.3}] $strap_high($net)
}

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
