# Magic batch script: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#   layout/alrmix.tcl [bare] (run in the output folder, after the leaves; "bare" draws alrmix_bare, the
#   macro around the core without Cn, for the LO leakage reference)

set bare [expr {[lsearch -exact $argv bare] >= 0}]
set top [expr {$bare ? "alrmix_bare" : "alrmix"}]
set core [expr {$bare ? "alrmix_core_bare" : "alrmix_core"}]

# DRAWING HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc via4 {x y} {
    rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# vias from layer "from" up to layer "to" at one point (m1 .. m5)
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5}
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        via[expr {$i + 1}] $x $y
    }
}

# a wire of the given width through a list of points, each leg horizontal or vertical, cut at the outline
proc wire {layer width points} {
    global west east south north
    set half [expr {$width / 2.0}]
    set n [expr {[llength $points] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [lindex $points [expr {2 * $i}]]; set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $i + 2}]]; set y2 [lindex $points [expr {2 * $i + 3}]]
        rect $layer [expr {max(min($x1, $x2) - $half, $west)}] [expr {max(min($y1, $y2) - $half, $south)}] \
            [expr {min(max($x1, $x2) + $half, $east)}] [expr {min(max($y1, $y2) + $half, $north)}]
    }
}

# orient as Magic's getcell: 0, or 270 for a quarter turn anticlockwise
proc place {cell id x y {orient 0}} {
    set x [grid $x]; set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $id
}

proc pin {name layer x1 y1 x2 y2 class {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
    port class $class
    port use $use
}

# a label on a net inside the macro, so that the extracted netlist keeps the schematic's name
proc name_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
}

# OUTLINE
# The mirror axis is x = 0. RF enters on the south edge, the LO on the north edge, and IF, code and
# control leave on the west edge. The outline stands 5.7 um clear of the RF leaf's sides and 3 um below
# it, so that the supply rings pass outside the gate sheets (see SUPPLY RING).
set west -131.0
set east 131.0
set south -2.0
set north 294.5

# LEAVES
# origins in the macro; a leaf's pins are given in its own frame and moved here with at
proc at {leaf x y} {
    global origin
    lassign $origin($leaf) ox oy turn
    if {$turn == 270} {
        return [list [expr {$ox - $y}] [expr {$oy + $x}]]
    }
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

array set origin [list \
    rfc  {0.0 1.0 0} \
    core {0.0 123.34 0} \
    bias {127.2 152.3 270} \
    dac  {-120.7 159.9 0} \
    comp {0.0 157.3 0} \
    loc  {0.0 253.5 0}]

# The leaves come in as their GDS, read-only, so the macro writes them back unchanged.
gds readonly true
foreach leaf [list alrmix_rfcouple alrmix_locouple $core alrmix_bias alrmix_dac alrmix_comp] {
    gds read $leaf.gds
}
file delete -force $top.mag
load $top

place alrmix_rfcouple xrfc {*}[lrange $origin(rfc) 0 1]
place $core xcore {*}[lrange $origin(core) 0 1]
place alrmix_bias xbias {*}[lrange $origin(bias) 0 1] 270
place alrmix_dac xdac {*}[lrange $origin(dac) 0 1]
place alrmix_comp xcomp {*}[lrange $origin(comp) 0 1]
place alrmix_locouple xloc {*}[lrange $origin(loc) 0 1]

# SUPPLY RING
# vss outside, vdd inside, both on m5, 2 um wide and 1.6 um apart. A vss spoke passes under the vdd ring
# on m4. The rings run over the edges of the other leaves but stay 1.2 um clear of the RF leaf's m4 gate
# sheets, because every femtofarad on the gates lowers the RF at them.
set ring_w 2.0
set vdd_out 3.8
set vdd_in 5.8
proc ring {inset width} {
    global west east south north
    set a [expr {$inset}]; set b [expr {$inset + $width}]
    rect m5 [expr {$west + $a}] [expr {$south + $a}] [expr {$east - $a}] [expr {$south + $b}]
    rect m5 [expr {$west + $a}] [expr {$north - $b}] [expr {$east - $a}] [expr {$north - $a}]
    rect m5 [expr {$west + $a}] [expr {$south + $a}] [expr {$west + $b}] [expr {$north - $a}]
    rect m5 [expr {$east - $b}] [expr {$south + $a}] [expr {$east - $a}] [expr {$north - $a}]
}
ring 0.2 $ring_w
ring $vdd_out $ring_w

# an m5 spoke from the vdd ring on one side (west or east) to (x, y)
proc vdd_spoke {side x y} {
    global west east vdd_in
    set edge [expr {$side eq "west" ? $west + $vdd_in - 0.5 : $east - $vdd_in + 0.5}]
    wire m5 2.0 [list $edge $y $x $y]
}

# an m5 spoke from (x, y) to just inside the vdd ring, then m4 under it to the vss ring
proc vss_spoke {side x y} {
    global west east
    if {$side eq "west"} {
        set inner [expr {$west + 8.6}]; set outer [expr {$west + 1.2}]
    } else {
        set inner [expr {$east - 8.6}]; set outer [expr {$east - 1.2}]
    }
    wire m5 2.0 [list $x $y $inner $y]
    via4 $inner $y
    wire m4 1.6 [list $inner $y $outer $y]
    via4 $outer $y
}

# LEAF PINS
# Points inside each leaf's pin or on its strap, in the leaf's own frame.
array set rfc_pin {rfp {-63.0 0.5} rfn {63.0 0.5} gp {-36.88 95.5} gn {36.88 95.5} pre {-110.0 95.0}
    vbg {110.0 95.0} vss_w {-120.0 95.0} vss_e {120.0 95.0}}
array set loc_pin {lop {-4.0 39.5} lon {4.0 39.5} glp {-3.0 0.5} gln {3.0 0.5} vlo {20.0 1.0} vss {-20.0 1.0}}

# RF PAIR
# Straight in from the south edge on the bottom plates' m3.
foreach net {rfp rfn} {
    lassign [at rfc {*}$rfc_pin($net)] x y
    rect m3 [expr {$x - 2.0}] $south [expr {$x + 2.0}] $y
    pin $net m3 [expr {$x - 2.0}] $south [expr {$x + 2.0}] [expr {$south + 1.0}] input
}

# GATES
# gp and gn rise on m4 over the bank to the gate tracks, each the mirror of the other.
foreach net {gp gn} side {-1 1} {
    lassign [at rfc {*}$rfc_pin($net)] x y
    lassign [at core [expr {$side * 36.88}] 3.04] xc yc
    wire m4 0.8 [list $x $y $x $yc]
    stack $xc $yc m2 m4
    name_net $net m4 [expr {$x - 0.4}] [expr {$y + 2.0}] [expr {$x + 0.4}] [expr {$y + 3.0}]
}

# DRAINS
# Named over the core's own labels: the isolation benches drive and probe them.
foreach net {dp dn} side {-1 1} {
    lassign [at core [expr {$side * 36.88 - 0.3}] -1.16] x1 y1
    lassign [at core [expr {$side * 36.88 + 0.3}] -0.86] x2 y2
    name_net $net m2 $x1 $y1 $x2 $y2
}

# LO PAIR
# In from the north edge on m4 to the top plates.
foreach net {lop lon} {
    lassign [at loc {*}$loc_pin($net)] x y
    rect m4 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $north
    pin $net m4 [expr {$x - 1.0}] [expr {$north - 1.0}] [expr {$x + 1.0}] $north input
}

# SWITCH GATES
# glp and gln run down the axis on m5 and change sides once, half way, so that each passes the p and
# the n half of the circuit for the same length (R14). gln passes under glp on m4. Each lands on its
# own quad gate track where both cross the axis.
lassign [at loc {*}$loc_pin(glp)] xp yp
lassign [at loc {*}$loc_pin(gln)] xn yn
set y_lo_stack [expr {$yp - 2.0}]
set y_swap 194.0
lassign [at core 2.0 12.78] x_glp y_glp
lassign [at core -2.0 13.48] x_gln y_gln
foreach x [list $xp $xn] {
    wire m3 1.0 [list $x $yp $x $y_lo_stack]
    stack $x $y_lo_stack m3 m5
}
wire m5 1.6 [list $xp $y_lo_stack -5.2 $y_lo_stack -5.2 $y_swap $x_glp $y_swap $x_glp $y_glp]
wire m5 1.6 [list $xn $y_lo_stack 5.2 $y_lo_stack 5.2 [expr {$y_swap - 4.0}]]
via4 5.2 [expr {$y_swap - 4.0}]
wire m4 1.0 [list 5.2 [expr {$y_swap - 4.0}] $x_gln [expr {$y_swap - 4.0}]]
via4 $x_gln [expr {$y_swap - 4.0}]
wire m5 1.6 [list $x_gln [expr {$y_swap - 4.0}] $x_gln $y_gln]
stack $x_glp $y_glp m2 m5
stack $x_gln $y_gln m2 m5
name_net glp m5 -6.0 230.0 -4.4 231.0
name_net gln m5 4.4 230.0 6.0 231.0

# IF PAIR
# Both leave the core's left end: ifp on m4 and ifn on m3 under ifp's riser, then m4, to the west
# edge. Both rise on m4 to the DAC's outputs, and branch on m3 under the gap to the comparator.
lassign [at core -42.0 9.23] x_ifp y_ifp
lassign [at core -40.5 10.23] x_ifn y_ifn
stack $x_ifp $y_ifp m2 m4
stack $x_ifn $y_ifn m2 m4
wire m4 0.4 [list $x_ifp $y_ifp $west $y_ifp]
pin ifp m4 $west [expr {$y_ifp - 0.2}] [expr {$west + 1.0}] [expr {$y_ifp + 0.2}] output
wire m3 0.4 [list $x_ifn $y_ifn -49.0 $y_ifn]
via3 -49.0 $y_ifn
wire m4 0.4 [list -49.0 $y_ifn $west $y_ifn]
pin ifn m4 $west [expr {$y_ifn - 0.2}] [expr {$west + 1.0}] [expr {$y_ifn + 0.2}] output

lassign [at dac 67.2 27.8] x_dac_ifp y_dac_ifp
lassign [at dac 68.7 28.6] x_dac_ifn y_dac_ifn
wire m4 0.4 [list $x_ifp $y_ifp $x_ifp 186.0 $x_dac_ifp 186.0 $x_dac_ifp $y_dac_ifp]
stack $x_dac_ifp $y_dac_ifp m2 m4
wire m4 0.4 [list $x_ifn $y_ifn $x_ifn 190.0 $x_dac_ifn 190.0 $x_dac_ifn $y_dac_ifn]
stack $x_dac_ifn $y_dac_ifn m2 m4

lassign [at comp -18.2 12.33] x_inp y_inp
lassign [at comp 18.2 12.33] x_inn y_inn
foreach x [list $x_ifp $x_inp] { via3 $x 151.0 }
wire m3 0.4 [list $x_ifp 151.0 $x_inp 151.0]
wire m4 0.4 [list $x_inp 151.0 $x_inp $y_inp]
stack $x_inp $y_inp m2 m4
foreach x [list $x_ifn $x_inn] { via3 $x 152.5 }
wire m3 0.4 [list $x_ifn 152.5 $x_inn 152.5]
wire m4 0.4 [list $x_inn 152.5 $x_inn $y_inn]
stack $x_inn $y_inn m2 m4

# TRIM CODE AND CAL
# Each line runs under the DAC's lower edge and rises to its input; the leftmost input takes the top
# line so that no riser crosses a line. cal goes on under the IF risers on m3 and up the gap west of
# the comparator.
set code_nets {d0 d1 d2 d3 d4 d5 cal}
foreach net $code_nets {
    set i [lsearch $code_nets $net]
    lassign [at dac [expr {10.0 * $i}] 0.56] x y
    set y_line [expr {156.5 - $i}]
    wire m4 0.4 [list $west $y_line $x $y_line $x $y]
    stack $x $y m1 m4
    pin $net m4 $west [expr {$y_line - 0.2}] [expr {$west + 1.0}] [expr {$y_line + 0.2}] input
}
lassign [at dac 60.0 0.56] x_cal
lassign [at comp 20.5 40.96] x_comp_cal y_comp_cal
via3 $x_cal 150.0
wire m3 0.4 [list $x_cal 150.5 $x_cal 150.0 -36.0 150.0]
via3 -36.0 150.0
wire m4 0.4 [list -36.0 150.0 -36.0 196.5 $x_comp_cal 196.5 $x_comp_cal $y_comp_cal]
stack $x_comp_cal $y_comp_cal m2 m4

# COMPARATOR CLOCK AND DECISION
lassign [at comp 23.3 41.71] x y
stack $x $y m2 m4
wire m4 0.4 [list $x $y $x 201.5 $west 201.5]
pin clk m4 $west 201.3 [expr {$west + 1.0}] 201.7 input
lassign [at comp -21.9 51.34] x y
via3 $x $y
wire m4 0.4 [list $x $y $west $y]
pin cmp m4 $west [expr {$y - 0.2}] [expr {$west + 1.0}] [expr {$y + 0.2}] output

# PRE
lassign [at rfc {*}$rfc_pin(pre)] x y
via3 $x $y
wire m4 0.4 [list $x $y $x 98.5 $west 98.5]
pin pre m4 $west 98.3 [expr {$west + 1.0}] 98.7 input

# BANK CODE
# The core's code tracks run on, on m2, out of its left end to the west edge.
if {!$bare} {
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [at core -56.1 [expr {-6.1 + 0.7 * $bit}]] x y
        wire m2 0.3 [list [expr {$x + 0.3}] $y $west $y]
        pin cn$bit m2 $west [expr {$y - 0.15}] [expr {$west + 1.0}] [expr {$y + 0.15}] input
    }
}

# BIAS LINES
# Each leaves its m3 spine strap at the bias's lower left corner on m4.
lassign [at bias 4.2 74.6] x_vbg y_vbg
lassign [at rfc {*}$rfc_pin(vbg)] x y
via3 $x_vbg $y_vbg
via3 $x $y
wire m4 0.6 [list $x_vbg $y_vbg $x_vbg 150.0 $x 150.0 $x $y]
name_net vbg m4 [expr {$x - 0.3}] 120.0 [expr {$x + 0.3}] 121.0

lassign [at bias 5.6 75.3] x_vlo y_vlo
lassign [at loc {*}$loc_pin(vlo)] x y
via3 $x_vlo $y_vlo
wire m3 1.0 [list $x $y $x [expr {$y - 2.0}]]
via3 $x [expr {$y - 2.0}]
wire m4 0.6 [list $x_vlo $y_vlo 34.5 $y_vlo 34.5 [expr {$y - 2.0}] $x [expr {$y - 2.0}]]
name_net vlo m4 34.2 230.0 34.8 231.0

lassign [at bias 2.8 89.4] x_vbp y_vbp
lassign [at dac -3.0 57.0] x y
via3 $x_vbp $y_vbp
via3 $x $y
wire m4 0.6 [list $x_vbp $y_vbp 31.5 $y_vbp 31.5 $y $x $y]
name_net vbp m4 31.2 180.0 31.8 181.0

# SUPPLY SPOKES
foreach side {west east} sign {-1 1} {
    lassign [at core [expr {$sign * 15.0}] 25.33] x y
    stack $x $y m2 m5
    vdd_spoke $side $x $y
    lassign [at core [expr {$sign * 52.98}] 12.0] x y
    stack $x $y m3 m5
    vss_spoke $side $x $y
    lassign [at rfc {*}$rfc_pin(vss_[string index $side 0])] x y
    via3 $x $y
    wire m4 1.0 [list $x $y [expr {$sign * ($east - 1.2)}] $y]
    via4 [expr {$sign * ($east - 1.2)}] $y
}
lassign [at bias 0.0 90.1] x y
stack $x $y m3 m5
wire m5 2.0 [list $x $y $x 148.52]
lassign [at bias 1.4 70.0] x y
stack $x $y m3 m5
vss_spoke east $x $y

lassign [at dac -6.0 2.1] x y
stack $x $y m3 m4
wire m4 1.0 [list $x $y [expr {$west + 1.2}] $y]
via4 [expr {$west + 1.2}] $y
lassign [at dac -4.5 10.5] x y
stack $x $y m1 m4
wire m4 1.0 [list $x $y [expr {$west + 4.8}] $y]
via4 [expr {$west + 4.8}] $y

lassign [at comp -26.0 53.2] x y
stack $x $y m3 m5
vdd_spoke west $x $y
lassign [at comp -25.0 2.7] x y
stack $x $y m3 m5
wire m5 2.0 [list $x $y $x 164.5]
vss_spoke west $x 164.5

lassign [at loc {*}$loc_pin(vss)] x y
wire m3 1.0 [list $x $y $x [expr {$y - 2.5}]]
stack $x [expr {$y - 2.5}] m3 m5
vss_spoke west $x [expr {$y - 2.5}]

# SUPPLY PINS
pin vss m5 [expr {$west + 0.2}] 20.0 [expr {$west + 2.2}] 80.0 inout ground
pin vdd m5 [expr {$west + 3.8}] 20.0 [expr {$west + 5.8}] 80.0 inout power

# OUTPUT
select top cell
property FIXED_BBOX "[expr {round($west / 0.01)}] [expr {round($south / 0.01)}] [expr {round($east / 0.01)}] [expr {round($north / 0.01)}]"
save $top
gds write $top.gds
lef write $top.lef -hide
quit -noprompt
