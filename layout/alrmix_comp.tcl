# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix_comp.tcl (run in the output folder)

# DRAWING HELPERS
# Every device is a one-finger unit with its own guard ring, in rows that alternate with channels of
# m2 tracks. Gates rise to the channel on one side of a row, sources, drains and the ring drop to the
# channel on the other, and m3 drops join a net's tracks in different channels. The core is a left half
# and its mirror image about x = 0: while flip is -1, rect and place negate x and net swaps each
# net for its mirror (p for q, x for y).
set flip 1
set mirror_nets {x y inp inn p q xb yb set_n reset_n set_stack reset_stack state state_b outb twin}

source [file join [file dirname [info script]] draw.tcl]

proc net {name} {
    global flip mirror_nets
    if {$flip > 0} { return $name }
    set i [lsearch -exact $mirror_nets $name]
    if {$i < 0} { return $name }
    return [lindex $mirror_nets [expr {$i ^ 1}]]
}

# orient is 0 or v (upside down); the right half takes the left-right mirror of it
proc place {cell x y orient} {
    global flip
    if {$flip < 0} { set orient [dict get {0 h v 180} $orient] }
    set x [grid [expr {$flip * $x}]]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# UNIT CELLS
# Each unit is centred on its origin. Its strips, gate contact and ring are read back from the saved
# .mag (internal units of 5 nm), since the generator moves them with w and l.
proc unit_cell {name type w l} {
    global unit
    load $name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf 1 guard 1 topc 1 botc 0]]
    save $name

    set layer ""
    set strips {}
    set ring {1e9 1e9 -1e9 -1e9}
    set file [open $name.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        lassign [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]] x1 y1 x2 y2
        switch $layer {
            ndiffc - pdiffc { lappend strips [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]] }
            polycont { set gate_y [expr {($y1 + $y2) / 2}] }
            psubdiff - nsubdiff {
                set ring [list [expr {min([lindex $ring 0], $x1)}] [expr {min([lindex $ring 1], $y1)}] \
                    [expr {max([lindex $ring 2], $x2)}] [expr {max([lindex $ring 3], $y2)}]]
            }
        }
    }
    close $file
    set strips [lsort -real -index 0 $strips]
    set unit($name) [dict create strips $strips gate_y $gate_y ring $ring pfet [string match pfet* $type]]
}

# TRACKS
# A channel is a list of slots, bottom to top, each one m2 track height. Nets in one slot are kept
# apart in x; every connection widens its net's segment, drawn once all is placed.
set slot_pitch 0.75
set margin 0.7

proc slot_y {channel slot} {
    global channel_y channel_slots slot_pitch
    set i [lsearch -exact $channel_slots($channel) $slot]
    if {$i < 0} { error "no slot $slot in $channel" }
    return [expr {$channel_y($channel) + $i * $slot_pitch}]
}

proc reach {channel slot name x1 x2} {
    global flip segment
    set key [list $channel $slot $name]
    set a [expr {min($flip * $x1, $flip * $x2)}]
    set b [expr {max($flip * $x1, $flip * $x2)}]
    if {[info exists segment($key)]} {
        lassign $segment($key) lo hi
        set a [expr {min($a, $lo)}]; set b [expr {max($b, $hi)}]
    }
    set segment($key) [list $a $b]
}

# m1 riser from (x, y) to a slot, with its via
proc riser {x y width channel slot name} {
    set ys [slot_y $channel $slot]
    rect m1 [expr {$x - $width / 2}] $y [expr {$x + $width / 2}] $ys
    via1 $x $ys
    reach $channel $slot [net $name] [expr {$x - 0.3}] [expr {$x + 0.3}]
}

# m3 drop at x through the given {channel slot} pairs
proc drop {name x args} {
    set ys {}
    foreach pair $args {
        lassign $pair channel slot
        set y [slot_y $channel $slot]
        lappend ys $y
        via2 $x $y
        reach $channel $slot [net $name] [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
    rect m3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
}

# The two tracks y1 < y2 swap heights at x = 0 (drawn with flip 1). Left of the axis the lower track
# ends at -0.15 and the upper at -0.9, and their mirrors start at 0.15 and 0.9. The net on the left's
# lower track stays on m2; the other hops to m3 across it.
proc twist_ends {channel low high} {
    global twist_names
    set low_net [net [lindex $twist_names($channel) 0]]
    set high_net [net [lindex $twist_names($channel) 1]]
    reach $channel $low $low_net -0.15 -0.15
    reach $channel $high $high_net -0.9 -0.9
}

proc twist {y1 y2} {
    rect m2 -0.45 [expr {$y1 - 0.15}] -0.15 [expr {$y2 + 0.15}]
    rect m2 -0.45 [expr {$y2 - 0.15}] 0.9 [expr {$y2 + 0.15}]
    via2 -0.9 $y2
    via2 0.3 $y1
    rect m3 -0.9 [expr {$y2 - 0.15}] 0.6 [expr {$y2 + 0.15}]
    rect m3 0 $y1 0.6 $y2
}

# DEVICES
# A row's units share one centre height; dir is 1 with the gate up, -1 upside down.
# gate, s0 and s1 are {slot net}: s0 is the strip on the unit's own left.
proc device {row cell x gate s0 s1} {
    global unit row_y row_dir row_gate row_sd row_body nwell
    set y0 $row_y($row)
    set dir $row_dir($row)
    set g $unit($cell)
    place $cell $x $y0 [expr {$dir > 0 ? 0 : "v"}]

    riser $x [expr {$y0 + $dir * [dict get $g gate_y]}] 0.3 $row_gate($row) {*}$gate
    foreach strip [dict get $g strips] terminal [list $s0 $s1] {
        lassign $strip sx sy
        riser [expr {$x + $sx}] [expr {$y0 + $dir * $sy}] 0.23 $row_sd($row) {*}$terminal
    }

    # the ring joins the body track through a contact on its corner
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set corner [expr {$dir > 0 ? $ry1 : -$ry2}]
    set edge [expr {$y0 + $dir * $corner}]
    set left [expr {$x + $rx1}]
    rect mcon $left $edge [expr {$left + 0.17}] [expr {$edge + $dir * 0.17}]
    set top [expr {$edge + $dir * 0.23}]
    riser [expr {$left + 0.085}] $top 0.29 $row_sd($row) $row_body($row) $row_body($row)

    if {[dict get $g pfet]} {
        global flip
        lappend nwell($row) [expr {$flip * ($x + $rx1)}] [expr {$flip * ($x + $rx2)}] \
            [expr {$y0 + min($dir * $ry1, $dir * $ry2)}] [expr {$y0 + max($dir * $ry1, $dir * $ry2)}]
    }
}

# Cells left by an earlier run would be drawn over, not replaced.
set units {comp_pair comp_tail comp_latch_n comp_latch_p comp_pre comp_n42 comp_n84 comp_p84 comp_p168 comp_p3}
foreach cell [concat $units alrmix_comp] {
    file delete -force $cell.mag
}

# SIZES
# These must equal ip/alrmix_comp.spice: LVS compares every device's size.
drc off
unit_cell comp_pair nfet_01v8 6.5 0.5
unit_cell comp_tail nfet_01v8 1 0.5
unit_cell comp_latch_n nfet_01v8 2.5 0.6
unit_cell comp_latch_p pfet_01v8 1 0.3
unit_cell comp_pre pfet_01v8 0.84 0.15
unit_cell comp_n42 nfet_01v8 0.42 0.15
unit_cell comp_n84 nfet_01v8 0.84 0.15
unit_cell comp_p84 pfet_01v8 0.84 0.25
unit_cell comp_p168 pfet_01v8 1.68 0.25
unit_cell comp_p3 pfet_01v8 3 0.25

load alrmix_comp -force
box values 0 0 0 0

# FLOOR PLAN
# Bottom to top: input pair, latch nfets, latch and precharge pfets, then the isolation inverters,
# SR latch, clock gate and output buffer as columns of an nfet row and an upside-down pfet row
# that share their gate channel.
array set channel_slots {
    c01 {d1 d2 tail vss}
    c12 {ev g1 g2 sdx sdp vss}
    c23 {ga sdx sdp vdd}
    c34 {ev gy vss xb setn stack state outb oc}
    c45 {ga gb gc gd ge gf cal clk calb}
    c56 {xb setn state outb oc ns ev vdd}
}
array set twist_names {c01 {p q} c12 {inp inn} c23 {y x} c45 {state_b state}}
set rows {r1 r2 r3 r4 r5}
array set row_dir {r1 1 r2 1 r3 1 r4 1 r5 -1}
array set row_units {
    r1 {comp_pair comp_tail}
    r2 {comp_latch_n}
    r3 {comp_latch_p comp_pre}
    r4 {comp_n42 comp_n84}
    r5 {comp_p84 comp_p168 comp_p3}
}
array set row_sd {r1 c01 r2 c12 r3 c23 r4 c34 r5 c56}
array set row_gate {r1 c12 r2 c23 r3 c34 r4 c45 r5 c45}
array set row_body {r1 vss r2 vss r3 vdd r4 vss r5 vdd}

# Heights: each row clears the channel below by the margin, and each channel the row below.
set y 0
set channel_y(c01) 0
set order {c01 r1 c12 r2 c23 r3 c34 r4 c45 r5 c56}
for {set i 1} {$i < [llength $order]} {incr i} {
    set item [lindex $order $i]
    set below [lindex $order [expr {$i - 1}]]
    if {[info exists row_dir($item)]} {
        set low 1e9; set high -1e9
        foreach cell $row_units($item) {
            lassign [dict get $unit($cell) ring] rx1 ry1 rx2 ry2
            set low [expr {min($low, $row_dir($item) > 0 ? $ry1 : -$ry2)}]
            set high [expr {max($high, $row_dir($item) > 0 ? $ry2 : -$ry1)}]
        }
        set top_slot [expr {$channel_y($below) + ([llength $channel_slots($below)] - 1) * $slot_pitch}]
        set row_y($item) [expr {$top_slot + $margin - $low}]
        set y [expr {$row_y($item) + $high}]
    } else {
        set channel_y($item) [expr {$y + $margin}]
    }
}

# HALVES
set pair_kind {B A A B B A A B}
foreach flip {1 -1} {
    # input pair, from the axis outward, and a dummy at the end
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {-2.6 * ($k + 1)}]
        if {[lindex $pair_kind $k] eq "A"} {
            device r1 comp_pair $x {g1 inp} {tail tail} {d1 p}
        } else {
            device r1 comp_pair $x {g2 inn} {tail tail} {d2 q}
        }
    }
    device r1 comp_pair -23.4 {vss vss} {vss vss} {vss vss}

    # latch: x side on the left, y side its mirror
    foreach x {-1.9 -4.5} {
        device r2 comp_latch_n $x {ga y} {sdp p} {sdx x}
    }
    device r3 comp_latch_p -1.9 {gy y} {vdd vdd} {sdx x}
    device r3 comp_pre -4.2 {ev eval} {vdd vdd} {sdx x}
    device r3 comp_pre -6.4 {ev eval} {vdd vdd} {sdp p}

    # isolation inverters, set gate and the first buffer (the twin load on the right)
    set columns {
        -6.5 comp_n42 comp_p84 ga x {vss vss} {xb xb} {vdd vdd} {xb xb}
        -9.3 comp_n42 comp_p84 gb xb {vss vss} {setn set_n} {vdd vdd} {setn set_n}
        -12.1 comp_n84 comp_p84 gc set_n {vss vss} {stack set_stack} {vdd vdd} {state state}
        -14.9 comp_n84 comp_p84 gd state_b {state state} {stack set_stack} {vdd vdd} {state state}
        -17.7 comp_n42 comp_p84 ge state {vss vss} {outb outb} {vdd vdd} {outb outb}
    }
    foreach {x ncell pcell slot gate n0 n1 p0 p1} $columns {
        device r4 $ncell $x [list $slot $gate] $n0 $n1
        device r5 $pcell $x [list $slot $gate] $p0 $p1
    }

    # drops
    drop x -2.5 {c12 sdx} {c23 sdx} {c45 ga}
    drop y -3.5 {c23 ga} {c34 gy}
    drop p -4.5 {c01 d1} {c12 sdp} {c23 sdp}
    drop eval -6.0 {c12 ev} {c34 ev}
    drop xb -7.9 {c34 xb} {c45 gb} {c56 xb}
    drop set_n -10.7 {c34 setn} {c45 gc} {c56 setn}
    drop state -13.5 {c34 state} {c45 ge} {c56 state}
    drop vss -25.0 {c01 vss} {c12 vss} {c34 vss}
    drop vdd -26.0 {c23 vdd} {c56 vdd}

    foreach {channel low high} {c01 d1 d2 c12 g1 g2 c23 ga sdx c45 gd ge} {
        twist_ends $channel $low $high
    }
}
set flip 1

# UNPAIRED DEVICES
# tail on the axis; second buffer on the left; clock gate on the right
device r1 comp_tail 0 {ev eval} {vss vss} {tail tail}
device r4 comp_n84 -20.5 {gf outb} {vss vss} {oc out}
device r5 comp_p168 -20.5 {gf outb} {vdd vdd} {oc out}
drop outb -19.1 {c34 outb} {c45 gf} {c56 outb}
drop out -21.9 {c34 oc} {c56 oc}
drop twin 19.1 {c34 outb} {c56 outb}

device r4 comp_n42 20.5 {cal cal} {vss vss} {oc calb}
device r5 comp_p84 20.5 {cal cal} {vdd vdd} {oc calb}
device r4 comp_n84 23.3 {clk clk} {vss vss} {ev eval}
device r5 comp_p3 23.3 {clk clk} {vdd vdd} {ns norstack}
device r4 comp_n84 26.1 {calb calb} {vss vss} {ev eval}
device r5 comp_p3 26.1 {calb calb} {ns norstack} {ev eval}
drop calb 21.9 {c34 oc} {c45 calb} {c56 oc}
drop eval 27.5 {c34 ev} {c56 ev}

# SHARED SHAPES
foreach {channel low high} {c01 d1 d2 c12 g1 g2 c23 ga sdx c45 gd ge} {
    twist [slot_y $channel $low] [slot_y $channel $high]
}
foreach key [array names segment] {
    lassign $key channel slot name
    lassign $segment($key) x1 x2
    set y [slot_y $channel $slot]
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# one n-well over each pfet row
foreach row {r3 r5} {
    set x1 1e9; set x2 -1e9; set y1 1e9; set y2 -1e9
    foreach {a b c d} $nwell($row) {
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $b)}]
        set y1 [expr {min($y1, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# PORTS
# Each label covers the outer 0.6 um of its net's track.
proc port_at {name channel slot side} {
    global segment
    lassign $segment([list $channel $slot $name]) x1 x2
    set y [slot_y $channel $slot]
    if {$side eq "left"} {
        label_on $name m2 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
    } else {
        label_on $name m2 [expr {$x2 - 0.6}] [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}
port_at vdd c56 vdd left
port_at vss c01 vss left
port_at inp c12 g1 left
port_at inn c12 g1 right
port_at clk c45 clk right
port_at cal c45 cal right
port_at out c56 oc left

# OUTPUT
select top cell
save alrmix_comp
gds write alrmix_comp.gds
quit -noprompt
