# dco.tcl: the drawn DCO (subcircuit dco of circuits/dco.spice) in Magic, for IHP SG13G2.
#
# Run from the project's root; everything is written into build/layout/ (or $OUT):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dco.tcl
# or layout/build.sh. The top cell is dco; dco.gds holds it with all its subcells.
#
# Devices (each a cell of its own, placed by its origin):
#   npn13G2, npn13G2V   the kit's cells (npn13G2V Nx=2 from the kit's KLayout PCell), written by
#                       layout/kit_gds.py and read after `gds readonly true`, so that Magic writes
#                       them back unchanged (Magic's own npn generators give GDS that the kit's deck
#                       refuses). Their substrate rings have no contacts: the parent adds a row.
#   MOS                 Magic's generator inside a wrapper cell: gates joined on Metal1 over the
#                       top, sources on a Metal1 bar below, drains on a Metal2 bar (one finger: a
#                       Metal1 pad), a body tap below the sources, tied to them.
#   rppd, rhigh         Magic's generator (bar 0, no guard ring); layout/kit_gds.py adds the
#                       EXTBlock, nSD and pSD that Magic leaves out of the written GDS.
#   cap_cmim            Magic's generator: bottom plate Metal5, top plate TopMetal1.
# Units are um; every coordinate is on the 5 nm grid. Ports are labelled rectangles on metal in
# the top cell, in the schematic's order: the supplies and biases on the left rails above the
# mirror diodes (Metal4), clk0..clk7 on Metal4 at the slices' far ends, divp and divn on Metal4
# over stage 4's divider followers' pull-downs.
# The checks are the sign-off tool's: drc and lvs against the schematic less its wire estimates
# (Cw*), and `signoff extract` for the ring's capacitance.

# ---------------------------------------------------------------- sizes (circuits/dco.spice)
set P(load_l)  4.5    ;# stage loads rppd w=1u
set P(deg_l)   4.0    ;# tail degeneration rppd w=1u (mirror diodes: w=2u)
set P(fol_l)   28.0   ;# follower pull-down rppd w=0.5u
set P(buf_rl)  30.0   ;# buffer feedback rhigh w=0.5u
set P(buf_c)   6.0    ;# buffer coupling cap_cmim, square
set P(buf_wc)  0.2    ;# buffer: half width of the vss wall on the slice's axis (Metal5)
set P(buf_gc)  1.8    ;# buffer: g's plate clear of that wall

# ---------------------------------------------------------------- setup
set ROOT [pwd]
if {![info exists OUT]} { set OUT $ROOT/build/layout }
file mkdir $OUT
foreach f [glob -nocomplain $OUT/*.mag $OUT/*.ext] { file delete $f }
cd $OUT
drc off
snap internal
gds readonly true
set PY [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $PY $ROOT/layout/kit_gds.py cells $OUT/kit_cells.gds
gds read $OUT/kit_cells.gds
# ---------------------------------------------------------------- painting and pins
proc f {v} { return [format %.3f $v] }
proc R {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# A port: a labelled rectangle on metal, in the cell being edited.
proc PIN {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# Pin rectangles of each cell, in its own coordinates: PINS(cell,name) = {layer x1 y1 x2 y2}.
# Instances: INST(name) = {cell x y orient}; orient 0, h (x -> -x), v (y -> -y), 180, or
# 90 (turned clockwise: (x, y) -> (y, -x)) and 270 (anticlockwise).
proc place {cell inst x y {orient 0}} {
    global INST
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [f $x]um [f $y]um
    identify $inst
    set INST($inst) [list $cell $x $y $orient]
}
proc xf {orient x y} {
    switch -- $orient {
        0 {return [list $x $y]} h {return [list [expr {-$x}] $y]}
        v {return [list $x [expr {-$y}]]} 180 {return [list [expr {-$x}] [expr {-$y}]]}
        90 {return [list $y [expr {-$x}]]} 270 {return [list [expr {-$y}] $x]}
    }
}
# The pin's rectangle {layer x1 y1 x2 y2} in the parent's coordinates.
proc pin {inst name} {
    global INST PINS
    lassign $INST($inst) cell x0 y0 o
    lassign $PINS($cell,$name) layer x1 y1 x2 y2
    lassign [xf $o $x1 $y1] ax ay
    lassign [xf $o $x2 $y2] bx by
    return [list $layer [expr {$x0 + min($ax,$bx)}] [expr {$y0 + min($ay,$by)}] \
                        [expr {$x0 + max($ax,$bx)}] [expr {$y0 + max($ay,$by)}]]
}
proc cx {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }
proc cy {r} { return [expr {([lindex $r 2] + [lindex $r 4]) / 2.0}] }
# A via stack from metal a up to metal b at (x, y): each via 0.2 um square, each metal a
# 0.4 um square pad (over the minimum areas).
proc stack {a b x y} {
    for {set m $a} {$m <= $b} {incr m} {
        R metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$m < $b} { R via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
    }
}
# The same with a Metal1 pad only 0.26 um high (for a bar between close neighbours).
proc stackt {a b x y} {
    stack [expr {max($a, 2)}] $b $x $y
    if {$a == 1} { via1t $x $y }
}
# Wires 0.3 um wide (or w): H along x at height y, V along y at x; ends extended by w/2.
proc H {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc V {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# Label positions of a generated device: {name {x y}}.
proc labels_of {cell} {
    set here [cellname list self]
    load $cell
    set out {}
    set i [port first]
    while {$i >= 0} {
        set n [port $i name]
        findlabel $n
        lassign [box values] x1 y1
        lappend out $n [list $x1 $y1]
        set i [port $i next]
    }
    load $here
    return $out
}
# Bounding box of one layer of a cell, {x1 y1 x2 y2}.
proc bbox_of {cell type} {
    set here [cellname list self]
    load $cell
    box -500um -500um 500um 500um
    select clear
    select area $type
    set b [select bbox]
    select clear
    load $here
    return $b
}


# Mirrored drawing: side s = +1 draws the op half (x > 0 in a slice), s = -1 the on half, with x
# mirrored; an instance on the on half is the op half's cell flipped (orient h).
proc Rs {s layer x1 y1 x2 y2} { R $layer [expr {min($s*$x1, $s*$x2)}] $y1 [expr {max($s*$x1, $s*$x2)}] $y2 }
proc Hs {s layer y x1 x2 {w 0.3}} { H $layer $y [expr {$s*$x1}] [expr {$s*$x2}] $w }
proc Vs {s layer x y1 y2 {w 0.3}} { V $layer [expr {$s*$x}] $y1 $y2 $w }
proc stacks {s a b x y} { stack $a $b [expr {$s*$x}] $y }
proc places {cell inst s x y} { place $cell $inst [expr {$s*$x}] $y [expr {$s > 0 ? "0" : "h"}] }
# Metal1 from rectangle r to x, over r's height (a tab to a via).
proc tab {r x} {
    lassign $r l x1 y1 x2 y2
    R metal1 [expr {min($x1, $x - 0.2)}] $y1 [expr {max($x2, $x + 0.2)}] $y2
}
# A via1 on a Metal1 tab only 0.26 um high (Metal1 endcaps left and right).
proc via1t {x y} {
    R metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    R via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    R metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# From Metal5 up to TopMetal1 at (x, y): one TopVia1 with the kit's enclosures.
proc topvia {x y} {
    R metal5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    R via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    R metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

# ---------------------------------------------------------------- kit bipolar cells
# npn13G2 (origin at the emitter): C bar above, B bar below (Metal1), E on Metal2; S, the lower
# side of its substrate ring, gets a contact row from npn_tie. npn13G2V (origin at the lower
# left corner; Nx=2 is 2.34 um wider): the same pins, ring contacts from npnv_tie.
set PINS(npn13G2,C) {metal1 -0.925 1.01 0.925 1.25}
set PINS(npn13G2,B) {metal1 -0.975 -1.26 0.975 -1.02}
set PINS(npn13G2,E) {metal2 -0.925 -0.785 0.925 0.77}
set PINS(npn13G2,S) {metal1 -2.6 -3.13 2.6 -2.63}
foreach {c dx} {npn13G2V 0 npn13G2V_nx2 2.34} {
    set PINS($c,C) [list metal1 2.7 5.1 [expr {5.04 + $dx}] 5.75]
    set PINS($c,B) [list metal1 3.345 1.45 [expr {4.395 + $dx}] 2.1]
    set PINS($c,E) [list metal2 2.7 2.82 [expr {5.04 + $dx}] 4.38]
    set PINS($c,S) [list metal1 0.85 0.25 [expr {6.89 + $dx}] 0.65]
}
proc npn_tie {inst} {
    lassign [pin $inst S] l x1 y1 x2 y2
    R psubdiffcont [expr {$x1 + 0.05}] [expr {$y1 + 0.17}] [expr {$x2 - 0.05}] [expr {$y2 - 0.17}]
    R metal1 $x1 [expr {$y1 + 0.12}] $x2 [expr {$y2 - 0.12}]
}
proc npnv_tie {inst} {
    lassign [pin $inst S] l x1 y1 x2 y2
    R psubdiffcont [expr {$x1 + 0.05}] [expr {$y1 + 0.09}] [expr {$x2 - 0.05}] [expr {$y2 - 0.09}]
    R metal1 {*}[lrange [pin $inst S] 1 end]
}
# ---------------------------------------------------------------- MOS
# mos TYPE W L NF ?TIE?: a wrapper cell named from its sizes, with pins G (Metal1 over the top),
# S (Metal1 below), D (Metal1 strip for nf 1, else a Metal2 bar) and B (a body tap below S; with
# TIE the tap is joined to S). W is the total width.
proc mos {type w l nf {tie 1}} {
    global PINS
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}_t${tie}"]
    if {[info exists PINS($name,G)]} { return $name }
    set wf [expr {$w / double($nf)}]
    set dev [magic::gencell_makecell sg13g2::$type w $wf l $l nf $nf guard 0 topc 1 botc 0 \
                 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 1]
    set chan [string map {sg13_lv_nmos nmos sg13_lv_pmos pmos sg13_hv_nmos hvnmos sg13_hv_pmos hvpmos} $type]
    set diffc [string map {nmos ndiffc pmos pdiffc} $chan]
    set pch [string match *pmos $type]
    set hv [string match *hv* $type]
    lassign [bbox_of $dev $chan] cx1 cy1 cx2 cy2
    lassign [bbox_of $dev $diffc] kx1 ky1 kx2 ky2
    lassign [bbox_of $dev polycont] gx1 gy1 gx2 gy2
    # contact columns: k = 0..nf, even ones drains, odd ones sources
    set cols {}
    foreach {n xy} [labels_of $dev] { if {[regexp {^[DS]} $n]} { lappend cols [lindex $xy 0] } }
    set cols [lsort -real -unique $cols]
    if {[llength $cols] < $nf + 1} {
        set pitch [expr {([lindex $cols end] - [lindex $cols 0]) / ([llength $cols] - 1)}]
        while {[llength $cols] < $nf + 1} { lappend cols [expr {[lindex $cols end] + $pitch}] }
    }
    set xa [expr {[lindex $cols 0] - 0.13}]
    set xb [expr {[lindex $cols end] + 0.13}]
    load $name -silent
    place $dev dev 0 0
    # gate: one Metal1 bar over all the top contacts
    set PINS($name,G) [list metal1 [expr {min($xa, $gx1)}] $gy1 [expr {max($xb, $gx2)}] $gy2]
    R {*}$PINS($name,G)
    # sources (odd columns; for nf 1 the second column) down to a Metal1 bar
    set sy2 [expr {$ky1 - 0.21}]
    set sy1 [expr {$sy2 - 0.26}]
    if {$nf == 1} {
        set xs [lindex $cols 1]; set xd [lindex $cols 0]
        R metal1 [expr {$xs - 0.13}] $sy1 [expr {$xs + 0.13}] [expr {$ky1 + 0.1}]
        set PINS($name,S) [list metal1 [expr {$xs - 0.13}] $sy1 [expr {$xs + 0.13}] $sy2]
        # the drain: its contact strip, with a Metal1 pad below for a via
        R metal1 [expr {$xd - 0.13}] $sy1 [expr {$xd + 0.13}] [expr {$ky1 + 0.1}]
        set PINS($name,D) [list metal1 [expr {$xd - 0.13}] $sy1 [expr {$xd + 0.13}] $sy2]
    } else {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set x [lindex $cols $k]
            R metal1 [expr {$x - 0.13}] $sy1 [expr {$x + 0.13}] [expr {$ky1 + 0.1}]
        }
        set PINS($name,S) [list metal1 $xa $sy1 $xb $sy2]
        R {*}$PINS($name,S)
        # drains (even columns): via1 at the middle of each strip, joined on Metal2
        set ym [expr {($ky1 + $ky2) / 2.0}]
        for {set k 0} {$k <= $nf} {incr k 2} {
            set x [lindex $cols $k]
            R via1 [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
        }
        set PINS($name,D) [list metal2 $xa [expr {$ym - 0.15}] $xb [expr {$ym + 0.15}]]
        R {*}$PINS($name,D)
    }
    # body tap, 0.18 below the source bar
    set ty2 [expr {$sy1 - 0.18}]
    set ty1 [expr {$ty2 - 0.26}]
    set tap [expr {$pch ? "nsubdiff" : "psubdiff"}]
    if {$hv} { set tap hv$tap }
    R $tap [expr {$xa - 0.02}] [expr {$ty1 - 0.02}] [expr {$xb + 0.02}] [expr {$ty2 + 0.02}]
    R ${tap}cont [expr {$xa + 0.05}] [expr {$ty1 + 0.05}] [expr {$xb - 0.05}] [expr {$ty2 - 0.05}]
    set PINS($name,B) [list metal1 $xa $ty1 $xb $ty2]
    R {*}$PINS($name,B)
    if {$pch} {
        lassign [bbox_of $dev nwell] wx1 wy1 wx2 wy2
        R nwell [expr {min($wx1, $xa - 0.35)}] [expr {$ty1 - 0.35}] [expr {max($wx2, $xb + 0.35)}] $wy2
    }
    if {$tie} {
        set ties [list [expr {$xa + 0.13}] [expr {$xb - 0.13}]]
        if {$nf == 1} { set ties [list [lindex $cols 1]] }
        foreach x $ties {
            R metal1 [expr {$x - 0.13}] $ty1 [expr {$x + 0.13}] $sy2
        }
    }
    save $name
    return $name
}

# ---------------------------------------------------------------- resistors and MIM
# res TYPE W L: Magic's generator (bar 0, no guard ring, no vias); pins A (top head) and
# B (bottom head), the Metal1 over each contact row.
proc res {type w l} {
    global PINS
    set dev [magic::gencell_makecell sg13g2::$type w $w l $l guard 0 bar 0 vias 0 doports 1]
    if {![info exists PINS($dev,A)]} {
        lassign [bbox_of $dev polycont] x1 y1 x2 y2
        set PINS($dev,A) [list metal1 [expr {$x1 - 0.05}] [expr {$y2 - 0.16}] [expr {$x2 + 0.05}] [expr {$y2 + 0.1}]]
        set PINS($dev,B) [list metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.1}] [expr {$x2 + 0.05}] [expr {$y1 + 0.16}]]
    }
    return $dev
}
# mim W L: pins T (top plate, TopMetal1 over the via field) and Bt (bottom plate, Metal5).
proc mim {w l} {
    global PINS
    set dev [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 1]
    if {![info exists PINS($dev,T)]} {
        set PINS($dev,T) [concat metal6 [bbox_of $dev mimcc]]
        set PINS($dev,Bt) [concat metal5 [bbox_of $dev metal5]]
    }
    return $dev
}


# ================================================================ floorplan
# A slice is one stage with everything that hangs on its two outputs: the stage, its two tails,
# the four followers with their pull-downs, the start-up device and dummy, the two output
# buffers. It is one cell, dco_slice, placed four times, so the four stages are drawn alike:
#
#      S1 (orient 0)   |   S3 (h)          top row:    stages 1 and 3
#   ======= hub: 8 ring tracks =======     every ring link joins a top and a bottom stage
#      S2 (v)          |   S4 (180)        bottom row: stages 2 and 4
#
# The slices are mirror images of one another, never turned, so that every HBT of the block has
# its emitter along y (the pairs, the tails and the mirror diodes match). Turns alone give four
# congruent links (a pinwheel) but put the emitters of two stages along x; with mirrors the four
# links can't be images of one another (a ring of four needs a turn of order four), so the links
# are made equal by construction instead: the hub. Each ring node has one track in the hub, all
# eight the full width of the hub, in pairs (p k above n k) with a vss line between pairs and at
# both edges, so every track has its mate on one side and vss on the other. Each node enters the
# hub by exactly two straight stubs, its output (the riser from its own stage, from one row) and
# its input (to the next stage's base, from the other row), which end on its track: the two
# stubs add up to the hub's height for every node, each crosses the other tracks once, and every
# track is crossed once by each other node. The stage 4 to stage 1 inversion is only a choice of
# tracks. The bottom row sits one stub pitch (Q) further out than the top row, so that the top
# and bottom stubs interleave at an even pitch.
#
# A slice in its own frame (x = 0 on the stage's mirror axis, y = 0 at its hub edge); the on
# half (x < 0) is the mirror image of the op half, and the tails stand outside it, to the left:
#
#   y
#   ^  clk (on)          | clk (op)          buffer: inverters, then the coupling cap
#   |  cap_cmim          | cap_cmim
#   |  Rb  Rf  Rg        | Rg  Rf  Rb        pull-downs (rppd), buffer feedback (rhigh)
#   |  G  (dummy/div)    | G                 followers: npn13G2, bases on the node's riser
#   |  F  (buffer)       | F
#   |  start-up, load    | load, start-up    rppd load (across), hv nmos
#   |  Q3 (base op)      | Q4 (base on)      cross-coupled pair, bases by a balanced crossing
#   |  Q1 (inp)          | Q2 (inn)          main pair, bases at the hub edge
#   +--- riser(on) -Q- 0 -Q- riser(op) --> x     Qc, Qm (npn13G2V) beside the rows, rails left
#
# Each node's own wiring is one vertical riser on Metal2 at x = +-Q, reached by short Metal1 tabs
# from both collectors, both follower bases, the load and the start-up drain; it continues
# straight down into the hub as the node's output stub. The cross-coupled bases take the other
# half's node through the gap between the pair rows: each node crosses the axis once on Metal3,
# the two crossings one over the other (0.9 um apart), each over the other node's riser, and both
# base stubs span the same heights, so op and on differ only by that 0.9 um. Every other wire
# that crosses the core (tm, tc, supplies, the start-up gates) spans both risers.
set Q   1.5    ;# risers at x = +-Q; main-pair base stubs at +-3Q
set XC  3.6    ;# HBT columns (cells 6.7 um wide, 0.5 apart)
set XE  4.2    ;# follower output to the buffer (Metal3) and its pull-down Rf
set XG  2.9    ;# dummy / divider follower output (Metal4) and its pull-down Rg
set XB  5.6    ;# buffer feedback rhigh Rb and its far end x (Metal3)
set YA  3.45   ;# main pair
set YB  10.56  ;# cross-coupled pair (cells abut: pSD.b)
set YL  15.47  ;# loads
set YM  18.0   ;# start-up device and dummy
set YC  22.4   ;# buffer followers
set YD  29.51  ;# dummy / divider followers
set Y1  5.6    ;# crossings of op and on
set Y2  6.5
set XO  -15.44 ;# tails: npn13G2V cells at x = XO (left edge), rows of the two pairs
# rails of a slice (Metal4, vertical), left of the tails, from the inside out
set RAILS {ineg itune en vdd vcc vss}
proc railx {name} { global XO RAILS; return [expr {$XO - 0.9 - 1.3 * [lsearch $RAILS $name]}] }
set XEDGE [expr {[railx vss] - 0.6}]
# a strap from the core to rail NAME: Metal1 to the core's edge, up to Metal3 there, Metal3 out
proc strap {name y {x1 7.0} {xs -7.0} {w 0.26}} {
    H metal1 $y $xs $x1 $w
    stack 1 3 $xs $y
    H metal3 $y $xs [railx $name] 0.3
    stack 3 4 [railx $name] $y
}

# ---------------------------------------------------------------- output buffer
# dco_buf (drawn for the op half, x 0 to 11.7 with its outer walls; the on half flips it): from
# the bottom, the stacks
# of the input (TopMetal1, from Metal3 at XE) and of g (the cap's Metal5 plate, down to Metal3
# in its outer margin, which also takes the feedback rhigh's near end at XB), the cap, then inverter 2
# (x -> out) and inverter 1 (g -> x), nmos below with the pmos above turned over, gates joined.
# Supplies on Metal1 rails below (vss) and above (vdd), across the whole slice.
proc draw_buf {} {
    global P PINS XE XB
    set c [mim $P(buf_c) $P(buf_c)]
    set n1 [mos sg13_lv_nmos 2 0.13 1]; set p1 [mos sg13_lv_pmos 4 0.13 2]
    set n2 [mos sg13_lv_nmos 3 0.13 1]; set p2 [mos sg13_lv_pmos 6 0.13 2]
    load dco_buf -silent
    set yc 6.4
    # g's Metal5 plate (7.2 um wide) between two vss walls: one on the slice's axis (Metal5,
    # x -WC to WC, shared with the mirror half) and one outside (Metal3 to TopMetal1), so that
    # every g sees the same walls whatever lies beyond them. The plate stands GC clear of the
    # axis wall: the extraction's fringe from the mirror half's input (its TopMetal1 top plate)
    # to this plate falls with that distance only, walls or not (28 aF at GC 0.4, 10 aF at 1.4,
    # 7 aF at 1.8).
    set xcap [expr {$P(buf_wc) + $P(buf_gc) + 3.6}]
    place $c C $xcap $yc
    # input: Metal3 at XE, up to TopMetal1 below the plate, TopMetal1 up into the top plate
    stack 3 5 $XE 0.6
    R metal5 [expr {$XE - 0.2}] 0.4 [expr {$XE + 0.65}] 2.05
    topvia [expr {$XE + 0.2}] 1.6
    R metal6 [expr {$XE - 0.65}] 0.75 [expr {$XE + 1.05}] [expr {$yc}]
    set PINS(dco_buf,in) [list metal3 [expr {$XE - 0.15}] 0.0 [expr {$XE + 0.15}] 0.6]
    # g: a Via4 in the plate's outer margin, down to Metal3 at xg, to the rhigh's end at XB
    set xg [expr {$xcap + 3.28}]
    for {set m 3} {$m <= 4} {incr m} {
        R metal$m [expr {$xg - 0.2}] 0.0 [expr {$xg + 0.2}] [expr {$yc - 2.4}]
    }
    R via4 [expr {$xg - 0.1}] [expr {$yc - 2.9}] [expr {$xg + 0.1}] [expr {$yc - 2.7}]
    R via3 [expr {$xg - 0.1}] [expr {$yc - 3.4}] [expr {$xg + 0.1}] [expr {$yc - 3.2}]
    H metal3 0.3 $XB $xg 0.4
    set PINS(dco_buf,gb) [list metal3 [expr {$XB - 0.2}] 0.1 [expr {$XB + 0.2}] 0.5]
    # inverters above the cap: inverter 2 at x 2.0, inverter 1 at x 5.0
    set y0 [expr {$yc + 3.6 + 2.4}]
    set yg 0; set yp 0
    foreach {n p} [list $n1 $p1 $n2 $p2] {
        set yg [expr {max($yg, [lindex $PINS($n,G) 4])}]
        set yp [expr {max($yp, [lindex $PINS($p,G) 4])}]
    }
    set ypl [expr {$y0 + $yg + 1.6 + $yp}]
    set y_g [expr {$y0 + $yg + 0.35}]; set y_x [expr {$y0 + $yg + 0.95}]
    foreach {n p} [list $n1 $p1 $n2 $p2] i {1 2} xi {5.0 2.0} {
        place $n N$i $xi $y0
        place $p P$i $xi $ypl v
        set gn [pin N$i G]; set gp [pin P$i G]
        R metal1 [expr {$xi - 0.15}] [lindex $gn 4] [expr {$xi + 0.6}] [lindex $gp 2]
        set dn [pin N$i D]; set dp [pin P$i D]
        set ydn($i) [expr {[cy $dn] + 0.07}]; set ydp($i) [cy $dp]
        stack 1 2 [cx $dn] $ydn($i)
        set xd($i) [cx $dn]
        V metal2 $xd($i) $ydn($i) $ydp($i) 0.4
        set vss_y [lindex [pin N$i B] 2]; set vdd_y [lindex [pin P$i B] 4]
        set bn [pin N$i B]; set bp [pin P$i B]
        R metal1 [lindex $bn 1] [expr {$vss_y - 0.4}] [lindex $bn 3] [lindex $bn 4]
        R metal1 [lindex $bp 1] [lindex $bp 2] [lindex $bp 3] [expr {$vdd_y + 0.4}]
        lappend vss_ys $vss_y; lappend vdd_ys $vdd_y
    }
    set vss_y [tcl::mathfunc::min {*}$vss_ys]; set vdd_y [tcl::mathfunc::max {*}$vdd_ys]
    foreach {n p} [list $n1 $p1 $n2 $p2] i {1 2} {
        set bn [pin N$i B]; set bp [pin P$i B]
        R metal1 [lindex $bn 1] [expr {$vss_y - 0.4}] [lindex $bn 3] [lindex $bn 2]
        R metal1 [lindex $bp 1] [lindex $bp 4] [lindex $bp 3] [expr {$vdd_y + 0.4}]
    }
    set PINS(dco_buf,vss_y) [expr {$vss_y - 0.2}]
    set PINS(dco_buf,vdd_y) [expr {$vdd_y + 0.2}]
    H metal1 [expr {$vss_y - 0.2}] 0.2 7.0 0.4
    # the walls: from below the plate to above it on Metal5, on Metal3 and Metal4 outside to
    # above g's crossing to inverter 1, each down to the vss rail (extended under them); outside
    # the Metal5 wall widens under a TopMetal1 wall, which keeps the same distance from every
    # input's top plate (the extraction's TopMetal1 sidewall reaches 8 um)
    set XW [expr {$xcap + 3.6 + 0.6}]
    H metal1 [expr {$vss_y - 0.2}] 0.0 $XW 0.4
    R metal5 [expr {-$P(buf_wc)}] -0.8 $P(buf_wc) [expr {$yc + 4.4}]
    stack 1 5 0.0 [expr {$vss_y - 0.2}]
    foreach m {3 4} { R metal$m [expr {$XW - 0.2}] -0.8 [expr {$XW + 0.2}] [expr {$y_g + 0.95}] }
    R metal5 [expr {$XW - 0.2}] -0.8 [expr {$xcap + 5.71}] [expr {$yc + 4.4}]
    stack 1 5 $XW [expr {$vss_y - 0.2}]
    R metal6 [expr {$xcap + 4.44}] -0.8 [expr {$xcap + 6.08}] [expr {$yc + 4.4}]
    # TopVia1 cuts in the wall (its TopMetal1 is the pad), left of its middle so that the top
    # row's two inner buffers' cuts, back to back on the block's axis, keep their space
    set xv [expr {$xcap + 5.18}]
    foreach y {0.5 6.4 9.5} {
        R metal5 [expr {$xv - 0.45}] [expr {$y - 0.45}] [expr {$xv + 0.45}] [expr {$y + 0.45}]
        R via5 [expr {$xv - 0.35}] [expr {$y - 0.35}] [expr {$xv + 0.35}] [expr {$y + 0.35}]
    }
    H metal1 [expr {$vdd_y + 0.2}] 0.2 7.0 0.4
    # g on to inverter 1's gate: Metal3 up at xg, across to a stack right of the gate line
    V metal3 $xg 0.0 $y_g 0.4
    H metal3 $y_g 5.4 $xg 0.4
    stack 1 3 5.4 $y_g
    # x: inverter 1's drains, inverter 2's gate, and the rhigh's far end (Metal3 at XB, from below)
    stack 2 3 $xd(1) $y_x
    H metal3 $y_x 2.4 $xd(1) 0.3
    stack 1 3 2.4 $y_x
    set ylo [expr {$y_g - 0.7}]
    V metal2 6.3 0.0 $ylo 0.3
    stack 2 3 6.3 $ylo
    H metal3 $ylo $xd(1) 6.3 0.3
    V metal3 $xd(1) $ylo $y_x 0.3
    set PINS(dco_buf,xb) [list metal2 6.15 0.0 6.45 0.3]
    # out: inverter 2's drains, up on Metal4 to the top
    set ytop [expr {$vdd_y + 1.0}]
    stack 2 4 $xd(2) $ydp(2)
    V metal4 $xd(2) $ydp(2) $ytop 0.3
    set PINS(dco_buf,out) [list metal4 [expr {$xd(2) - 0.15}] [expr {$ytop - 0.4}] [expr {$xd(2) + 0.15}] $ytop]
    set PINS(dco_buf,top) $ytop
    foreach p {in gb xb out} { PIN $p {*}$PINS(dco_buf,$p) }
    PIN vss metal1 0.0 [expr {$vss_y - 0.4}] 0.4 $vss_y
    PIN vdd metal1 0.0 $vdd_y 0.4 [expr {$vdd_y + 0.4}]
    save dco_buf
}

# ---------------------------------------------------------------- slice
proc draw_slice {} {
    global P PINS Q XC XE XG XB YA YB YL YM YC YD Y1 Y2 XO RAILS XEDGE
    set load [res rppd 1 $P(load_l)]
    set rf [res rppd 0.5 $P(fol_l)]
    set rg $rf
    set rb [res rhigh 0.5 $P(buf_rl)]
    set deg [res rppd 1 $P(deg_l)]
    set ku [mos sg13_hv_nmos 0.3 2 1]
    set sw [mos sg13_lv_nmos 10 0.13 4]
    load dco_slice -silent
    # the field: pull-downs and rhigh, bottom ends level, 0.49 um over the row D cells (EXTB.c)
    set yf [expr {$YD + 3.78 + 0.49}]
    set yrf [expr {$yf - [lindex $PINS($rf,B) 2]}]
    set yrb [expr {$yf - [lindex $PINS($rb,B) 2]}]
    set ybuf [expr {$yrb + [lindex $PINS($rb,A) 4] + 0.5}]
    foreach s {1 -1} h {R L} {
        # ---- devices
        places npn13G2 Qa$h $s $XC $YA
        places npn13G2 Qb$h $s $XC $YB
        places npn13G2 F$h $s $XC $YC
        places npn13G2 G$h $s $XC $YD
        foreach q {Qa Qb F G} { npn_tie $q$h }
        place $load Rl$h [expr {$s * 4.35}] $YL [expr {$s > 0 ? 90 : 270}]
        places $ku K$h $s 3.2 $YM
        place $rg Rg$h [expr {$s * $XG}] $yrf
        place $rf Rf$h [expr {$s * $XE}] $yrf
        place $rb Rb$h [expr {$s * $XB}] $yrb
        places dco_buf B$h $s 0 $ybuf
        # ---- the node: riser at s Q from the hub edge to the dummy follower's base
        set ytop [expr {$YD - 1.14}]
        Vs $s metal2 $Q 0 $ytop
        foreach q {Qa Qb} {
            tab [pin $q$h C] [expr {$s * $Q}]
            stacks $s 1 2 $Q [cy [pin $q$h C]]
        }
        foreach q {F G} {
            tab [pin $q$h B] [expr {$s * $Q}]
            stacks $s 1 2 $Q [cy [pin $q$h B]]
        }
        tab [pin Rl$h B] [expr {$s * $Q}]
        stacks $s 1 2 $Q $YL
        set d [pin K$h D]
        tab $d [expr {$s * $Q}]
        via1t [expr {$s * $Q}] [cy $d]
        # the main pair's base: a tab down to a via, Metal2 down to the hub edge
        set yi [expr {$YA - 1.7}]
        Rs $s metal1 [expr {3 * $Q - 0.2}] [expr {$YA - 1.9}] [expr {3 * $Q + 0.2}] [expr {$YA - 1.02}]
        stacks $s 1 2 [expr {3 * $Q}] $yi
        Vs $s metal2 [expr {3 * $Q}] 0 $yi
        # the crossing: this node on Metal3 at its height over the axis to the other half's
        # cross-coupled base; both base stubs span Y1 to the base's via
        set yx [expr {$s > 0 ? $Y1 : $Y2}]
        set yv [expr {$YB - 1.7}]
        stacks $s 2 3 $Q $yx
        Hs $s metal3 $yx $Q [expr {-$XC}]
        stacks $s 2 3 [expr {-$XC}] $yx
        Vs $s metal2 [expr {-$XC}] $Y1 $yv
        Rs $s metal1 [expr {-$XC - 0.2}] [expr {$YB - 1.9}] [expr {-$XC + 0.2}] [expr {$YB - 1.02}]
        stacks $s 1 2 [expr {-$XC}] $yv
        # ---- emitters: tm, tc on Metal3 from the pair's emitters out to the tails
        stacks $s 2 3 $XC $YA
        stacks $s 2 3 $XC $YB
        # ---- followers: buffer follower F to Rf and the buffer on Metal3 at XE, dummy /
        # divider follower G to Rg on Metal4 at XG
        stacks $s 2 3 $XE $YC
        set ra [pin Rf$h B]
        Vs $s metal3 $XE $YC [expr {$ybuf + 0.3}]
        stacks $s 1 3 $XE [cy $ra]
        stacks $s 2 4 $XG $YD
        set rga [pin Rg$h B]
        Vs $s metal4 $XG $YD [cy $rga]
        stacks $s 1 4 $XG [cy $rga]
        set PINS(dco_slice,g$h) [list metal4 [expr {$s * $XG - 0.15}] [expr {[cy $rga] - 0.6}] [expr {$s * $XG + 0.15}] [cy $rga]]
        # rhigh: near end (top) to the buffer's g, far end to x on Metal3 at XB
        set rbb [pin Rb$h B]; set rbt [pin Rb$h A]
        stacks $s 1 2 $XB [cy $rbb]
        Hs $s metal2 [cy $rbb] $XB 6.3
        Vs $s metal2 6.3 [cy $rbb] [expr {$ybuf + 0.3}]
        stacks $s 1 3 $XB [cy $rbt]
        Vs $s metal3 $XB [cy $rbt] [expr {$ybuf + 0.3}]
        # ---- supplies of the half
        # load's far end to the vcc strap over it; start-up source and tap on the vss strap
        set la [pin Rl$h A]
        R metal1 [lindex $la 1] [cy $la] [lindex $la 3] [expr {$YL + 1.0}]
        set yfv [cy [pin Rf$h A]]
    }
    # ---- straps across the core, each to its rail
    foreach q {Qa Qb F G} { set yt($q) [cy [pin ${q}R S]] }
    H metal1 $yt(Qa) -7.0 7.0 0.26
    H metal1 $yt(Qb) -7.0 7.0 0.26
    strap vss $yt(F)
    strap vss $yt(G)
    strap vcc [expr {$YL + 0.88}]
    strap vss [cy [pin KR B]]
    strap vcc [cy [pin FR C]]
    strap vcc [cy [pin GR C]]
    strap vss $yfv
    strap vss [expr {$ybuf + $PINS(dco_buf,vss_y)}] 7.0 -10.6 0.4
    strap vdd [expr {$ybuf + $PINS(dco_buf,vdd_y)}] 7.0 -10.6 0.4
    # start-up gates: on half to the left on Metal1, op half on Metal3 over both risers
    set gl [pin KL G]; set gr [pin KR G]
    R metal1 -7.0 [lindex $gl 2] [lindex $gl 3] [lindex $gl 4]
    stack 1 3 -7.0 [cy $gl]
    H metal3 [cy $gl] -7.0 $XEDGE 0.3
    stack 1 3 [cx $gr] [cy $gr]
    H metal3 [expr {[cy $gr] + 0.6}] [cx $gr] $XEDGE 0.3
    V metal3 [cx $gr] [cy $gr] [expr {[cy $gr] + 0.6}] 0.4
    set PINS(dco_slice,kgL) [list metal3 $XEDGE [expr {[cy $gl] - 0.15}] [expr {$XEDGE + 0.4}] [expr {[cy $gl] + 0.15}]]
    set PINS(dco_slice,kgR) [list metal3 $XEDGE [expr {[cy $gr] + 0.45}] [expr {$XEDGE + 0.4}] [expr {[cy $gr] + 0.75}]]
    # ---- tails, outside the core: Qm in the main pair's row, Qc in the cross-coupled one's
    place npn13G2V Qm $XO 0
    place npn13G2V Qc $XO 7.2
    npnv_tie Qm; npnv_tie Qc
    # the core's tie straps join the tails' ring contacts, which run on to the vss rail
    foreach q {Qm Qc} qa {Qa Qb} {
        lassign [pin $q S] l x1 y1 x2 y2
        R metal1 [expr {$x2 - 0.1}] [expr {$yt($qa) - 0.13}] -7.0 [expr {$yt($qa) + 0.13}]
        R metal1 [railx vss] $y1 $x1 $y2
        stack 1 4 [railx vss] [expr {($y1 + $y2) / 2.0}]
    }
    # tm, tc: Metal3 from the op half's emitter (x XC + 0.2) to the tail's collector
    foreach q {Qm Qc} y [list $YA $YB] {
        set c [pin $q C]
        set xt [expr {[lindex $c 3] - 0.45}]
        H metal3 $y [expr {$XC + 0.2}] $xt 0.3
        V metal3 $xt $y [cy $c] 0.3
        stack 1 3 $xt [cy $c]
    }
    # bases to the bias rails (Metal1 out to the rail, up to Metal4)
    foreach q {Qm Qc} r {itune ineg} {
        set b [pin $q B]
        R metal1 [railx $r] [lindex $b 2] [lindex $b 3] [lindex $b 4]
        stack 1 4 [railx $r] [cy $b]
    }
    # emitters up to the degeneration (Rm, Rc over the tails), then the switches over those
    set yr [expr {14.4 + 0.49 - [lindex $PINS($deg,B) 2]}]
    set xr(Qm) [expr {$XO + 2.0}]; set xr(Qc) [expr {$XO + 4.6}]
    set layer(Qm) metal4; set layer(Qc) metal3
    foreach q {Qm Qc} r {Rm Rc} sw_ {Sm Sc} {
        place $deg $r $xr($q) $yr
        set e [pin $q E]
        set xe [expr {[lindex $e 1] + 0.4}]
        set m [string index $layer($q) end]
        stack 2 $m $xe [cy $e]
        set rb_ [pin $r B]
        set yj [expr {[cy $rb_] - 0.6 - ($q eq "Qc" ? 0.7 : 0)}]
        V $layer($q) $xe [cy $e] $yj
        H $layer($q) $yj $xe $xr($q)
        V $layer($q) $xr($q) $yj [cy $rb_]
        stack 1 $m $xr($q) [cy $rb_]
        # switch over the resistor: drain bar down to the resistor's top end
        set ra_ [pin $r A]
        set ysw [expr {[lindex $ra_ 4] + 1.4 - [lindex $PINS($sw,B) 2]}]
        place $sw $sw_ $xr($q) $ysw
        set d [pin $sw_ D]
        stack 1 2 $xr($q) [cy $ra_]
        V metal2 $xr($q) [cy $ra_] [cy $d] 0.3
    }
    # switches: sources and taps to vss, gates to en (Metal1 out to the rails)
    foreach p {B G} r {vss en} {
        set a [pin Sm $p]; set b [pin Sc $p]
        R metal1 [railx $r] [lindex $a 2] [lindex $b 3] [lindex $a 4]
        stack 1 4 [railx $r] [cy $a]
    }
    # ---- rails
    set ytop [expr {$ybuf + $PINS(dco_buf,top)}]
    foreach r $RAILS {
        V metal4 [railx $r] 0 $ytop 0.6
        set PINS(dco_slice,$r) [list metal4 [expr {[railx $r] - 0.3}] 0 [expr {[railx $r] + 0.3}] $ytop]
        PIN $r {*}$PINS(dco_slice,$r)
    }
    set PINS(dco_slice,top) $ytop
    # ---- ports of the slice
    foreach h {R L} s {1 -1} n {op on} i {inn inp} {
        set PINS(dco_slice,$n) [list metal2 [expr {$s * $Q - 0.15}] 0 [expr {$s * $Q + 0.15}] 0.3]
        set PINS(dco_slice,$i) [list metal2 [expr {$s * 3 * $Q - 0.15}] 0 [expr {$s * 3 * $Q + 0.15}] 0.3]
        set PINS(dco_slice,clk$h) [pin B$h out]
        foreach p [list $n $i clk$h g$h] { PIN $p {*}$PINS(dco_slice,$p) }
        PIN e$h metal3 [expr {$s * $XE - 0.15}] $YC [expr {$s * $XE + 0.15}] [expr {$YC + 0.3}]
    }
    foreach p {kgL kgR} { PIN $p {*}$PINS(dco_slice,$p) }
    save dco_slice
}

# ---------------------------------------------------------------- mirror diodes, enable
# dco_bias: the two mirror diodes (npn13G2V Nx=2, emitters along y like the tails), each with
# its rppd 2/4 and two always-on switches, and the enable inverter (en -> enb). Drawn above
# the top row's ends, where the block's supply and bias rails cross over: the two diodes side by
# side, so that a gradient between them and the tails moves both mirrors alike and the share
# itune / (itune + ineg) that sets the frequency stays the DAC's ratio.
proc draw_bias {} {
    global P PINS
    set deg [res rppd 2 $P(deg_l)]
    set sw [mos sg13_lv_nmos 10 0.13 4]
    set ni [mos sg13_lv_nmos 0.5 0.13 1]; set pi [mos sg13_lv_pmos 1 0.13 1]
    load dco_bias -silent
    foreach q {Qdm Qdc} x {0 11.0} {
        place npn13G2V_nx2 $q $x 0
        npnv_tie $q
        # diode: collector to base on Metal1 at the cell's left
        set c [pin $q C]; set b [pin $q B]
        R metal1 [expr {$x + 1.2}] [lindex $b 2] [lindex $b 1] [lindex $b 4]
        R metal1 [expr {$x + 1.2}] [lindex $b 2] [expr {$x + 1.7}] [lindex $c 4]
        R metal1 [expr {$x + 1.2}] [lindex $c 2] [lindex $c 1] [lindex $c 4]
        # emitter up to the degeneration over the cell, then the two switches over it
        set xr [expr {$x + 5.04}]
        set yr [expr {7.2 + 0.49 - [lindex $PINS($deg,B) 2]}]
        place $deg R$q $xr $yr
        set e [pin $q E]
        stack 2 3 $xr [cy $e]
        V metal3 $xr [cy $e] [cy [pin R$q B]] 0.3
        stack 1 3 $xr [cy [pin R$q B]]
        set ra [pin R$q A]
        set ysw [expr {[lindex $ra 4] + 0.6 - [lindex $PINS($sw,B) 2]}]
        foreach k {1 2} dx {-1.3 1.3} {
            place $sw S$q$k [expr {$xr + $dx}] $ysw
        }
        stack 1 2 $xr [cy $ra]
        set d1 [pin S${q}1 D]; set d2 [pin S${q}2 D]
        V metal2 $xr [cy $ra] [cy $d1] 0.3
        R metal2 [lindex $d1 1] [lindex $d1 2] [lindex $d2 3] [lindex $d1 4]
        foreach p {B G} { R metal1 [lindex [pin S${q}1 $p] 1] [lindex [pin S${q}1 $p] 2] [lindex [pin S${q}2 $p] 3] [lindex [pin S${q}1 $p] 4] }
        set PINS(dco_bias,$q) [list metal1 [expr {$x + 1.2}] [lindex $b 2] [expr {$x + 1.7}] [lindex $c 4]]
        set ysg($q) [cy [pin S${q}1 G]]; set ysb($q) [cy [pin S${q}1 B]]
    }
    # switches' gates (vdd) and taps (vss) of both mirrors joined across
    foreach p {G B} {
        set a [pin SQdm2 $p]; set b [pin SQdc1 $p]
        R metal1 [lindex $a 3] [lindex $a 2] [lindex $b 1] [lindex $a 4]
    }
    # enable inverter, right of the mirrors
    set xi 24.0
    place $ni Ni $xi 2.0
    place $pi Pi $xi 5.6 v
    set gn [pin Ni G]; set gp [pin Pi G]
    R metal1 [expr {$xi - 0.15}] [lindex $gn 4] [expr {$xi + 0.6}] [lindex $gp 2]
    set dn [pin Ni D]; set dp [pin Pi D]
    stack 1 2 [cx $dn] [expr {[cy $dn] + 0.07}]
    stack 1 2 [cx $dp] [expr {[cy $dp] - 0.07}]
    V metal2 [cx $dn] [expr {[cy $dn] + 0.07}] [expr {[cy $dp] - 0.07}] 0.4
    set PINS(dco_bias,enb) [list metal2 [expr {[cx $dn] - 0.2}] [expr {[cy $dn] + 0.07}] [expr {[cx $dn] + 0.2}] [expr {[cy $dp] - 0.07}]]
    set PINS(dco_bias,en) [list metal1 [expr {$xi + 0.2}] [lindex $gn 4] [expr {$xi + 0.6}] [lindex $gp 2]]
    # the mirrors' ring contacts and the inverter's tap on one Metal1 line (vss)
    set t [pin Qdm S]; set nb [pin Ni B]
    R metal1 [lindex $t 1] [lindex $t 2] [lindex $nb 3] [lindex $t 4]
    R metal1 [lindex $nb 1] [lindex $t 2] [lindex $nb 3] [lindex $nb 4]
    set PINS(dco_bias,ivss) [pin Ni B]
    set PINS(dco_bias,ivdd) [pin Pi B]
    set PINS(dco_bias,vdd) [pin SQdm1 G]
    set PINS(dco_bias,vss) [pin SQdm1 B]
    set PINS(dco_bias,tvss) [pin Qdm S]
    foreach p {Qdm Qdc enb en ivss ivdd vdd vss tvss} { PIN $p {*}$PINS(dco_bias,$p) }
    save dco_bias
}

# ---------------------------------------------------------------- the block
# Ring tracks in the hub, from the top, a vss line between pairs. The order of the pairs and of
# the two lines in each only moves where each node's two stubs end, and so which stubs run beside
# which over how much of the hub's height (Metal2 at 1.2 um, about 7 aF/um more than with no
# neighbour): the ring nodes' extracted capacitance spreads 2.3 % with p1 n1 | p2 n2 | p3 n3 |
# p4 n4 and 0.5 % with this order, the most even of the 24 pair orders and their 16 flips.
if {![info exists TRACKS]} { set TRACKS {vss n1 p1 vss n3 p3 vss p4 n4 vss p2 n2 vss} }
set TP 1.3     ;# track pitch (0.3 um wide, 1.0 apart)
# slice axes of the top row at x = -+A, the bottom row's at -+(A + Q). A is set by the buffers:
# the top row's two inner ones stand back to back on the block's axis (their outer vss walls
# merge there), each input's top plate as far from the other's g plate as from its mirror
# half's (4.8 um, for under 10 aF of extracted coupling).
set A  11.2
set Y0 8.3     ;# the slices' hub edges at y = +-Y0
# each slice's stub ports and the ring node on each
set NODES {s1 {op p1 on n1 inp n4 inn p4} s2 {op p2 on n2 inp p1 inn n1}
           s3 {op p3 on n3 inp p2 inn n2} s4 {op p4 on n4 inp p3 inn n3}}
proc draw_dco {} {
    global TRACKS TP A Y0 Q NODES PINS RAILS
    load dco -silent
    place dco_slice s1 [expr {-$A}] $Y0 0
    place dco_slice s3 $A $Y0 h
    place dco_slice s2 [expr {-$A - $Q}] [expr {-$Y0}] v
    place dco_slice s4 [expr {$A + $Q}] [expr {-$Y0}] 180
    # ---- hub: tracks the full width, each node's two stubs ending on its track
    set n [llength $TRACKS]
    set xl [expr {-$A - 4 * $Q - 0.6}]; set xr [expr {$A + 4 * $Q + 0.6}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {($n - 1) / 2.0 * $TP - $i * $TP}]
        H metal4 $y $xl $xr 0.3
        set YT([lindex $TRACKS $i]) $y
        if {[lindex $TRACKS $i] eq "vss"} { lappend shields $y }
    }
    foreach {inst ports} $NODES {
        set ye [expr {[lindex $::INST($inst) 2]}]
        foreach {port node} $ports {
            set x [cx [pin $inst $port]]
            V metal2 $x $ye $YT($node) 0.3
            stack 2 4 $x $YT($node)
        }
    }
    # ---- rails: top and bottom slices' rails joined beside the hub (the bottom row is Q further
    # out): each rail steps out at its own height, the outer ones higher
    foreach {t b sgn} {s1 s2 1 s3 s4 -1} {
        set k 0
        foreach r $RAILS {
            set xt [cx [pin $t $r]]; set xb [cx [pin $b $r]]
            set a [expr {-2.5 + 0.9 * $k}]
            R metal4 [expr {$xt - 0.3}] [expr {$a - 0.3}] [expr {$xt + 0.3}] $Y0
            R metal4 [expr {min($xt, $xb) - 0.3}] [expr {$a - 0.3}] [expr {max($xt, $xb) + 0.3}] [expr {$a + 0.3}]
            R metal4 [expr {$xb - 0.3}] [expr {-$Y0}] [expr {$xb + 0.3}] [expr {$a + 0.3}]
            set RX($t,$r) $xt; set RX($b,$r) $xb; set RA($r) $a
            incr k
        }
    }
    # shields to vss: Metal5 from the hub's left end to the vss rail beside it
    foreach y $shields {
        set xv [expr {$y > $RA(vss) ? $RX(s1,vss) : $RX(s2,vss)}]
        stack 4 5 [expr {$xl + 0.2}] $y
        H metal5 $y $xv [expr {$xl + 0.2}] 0.3
        stack 4 5 $xv $y
    }
    # start-up gates: every dummy's to vss, stage 1's op-side device's (kgR) to enb
    foreach inst {s1 s2 s3 s4} {
        foreach g {kgL kgR} {
            if {$inst eq "s1" && $g eq "kgR"} continue
            set y [cy [pin $inst $g]]
            R via3 [expr {$RX($inst,vss) - 0.1}] [expr {$y - 0.1}] [expr {$RX($inst,vss) + 0.1}] [expr {$y + 0.1}]
        }
    }
    # ---- the top row's rails over the slices' far ends: up to Metal5, across, each rail at its
    # own height; the left ones on to the mirror diodes and the enable inverter above
    set ytop [expr {$Y0 + $PINS(dco_slice,top)}]
    set k 0
    foreach r $RAILS {
        set yb [expr {$ytop + 1.0 + 0.9 * $k}]
        V metal4 $RX(s3,$r) $ytop $yb 0.6
        stack 4 5 $RX(s1,$r) $yb
        stack 4 5 $RX(s3,$r) $yb
        H metal5 $yb $RX(s1,$r) $RX(s3,$r) 0.3
        incr k
    }
    set ybias [expr {$ytop + 1.0 + 0.9 * [llength $RAILS] + 0.5}]
    place dco_bias bias -21.0 $ybias
    foreach r $RAILS { V metal4 $RX(s1,$r) $ytop [expr {$ybias + 17.5}] 0.6 }
    # bias pins to their rails on Metal5, each at its own height
    foreach {p r y dx} {tvss vss 0.45 0.2 Qdm itune 2.5 0.25 en en 3.1 0.2 Qdc ineg 4.0 0.25 ivdd vdd 6.9 1.45 vss vss 13.35 -0.6 vdd vdd 16.78 -0.6} {
        set b [pin bias $p]
        set m [string index [lindex $b 0] end]
        set x [expr {$dx > 1 ? [lindex $b 3] + $dx - 1 : [lindex $b 1] + $dx}]
        if {$dx < 0} { R metal1 $x [lindex $b 2] [lindex $b 1] [lindex $b 4] }
        if {$dx > 1} { R metal1 [lindex $b 3] [lindex $b 2] [expr {$x + 0.2}] [lindex $b 4] }
        stackt $m 5 $x [expr {$ybias + $y}]
        H metal5 [expr {$ybias + $y}] $RX(s1,$r) $x 0.3
        stack 4 5 $RX(s1,$r) [expr {$ybias + $y}]
    }
    # enb: from the inverter out past the rails on Metal5, down to stage 1's start-up gate
    set b [pin bias enb]
    set xe [expr {$RX(s1,vss) - 1.0}]
    set ye [expr {$ybias + 5.2}]
    stack 2 5 [cx $b] $ye
    H metal5 $ye $xe [cx $b] 0.3
    set kg [pin s1 kgR]
    V metal5 $xe [cy $kg] $ye 0.3
    stack 3 5 $xe [cy $kg]
    H metal3 [cy $kg] $xe [lindex $kg 1] 0.3
    # ---- ports, in the schematic's order, on the rails and the slices' outputs
    set yp [expr {$ybias + 17.0}]
    foreach r {vcc vdd vss itune ineg en} {
        PIN $r metal4 [expr {$RX(s1,$r) - 0.3}] [expr {$yp - 0.5}] [expr {$RX(s1,$r) + 0.3}] $yp
    }
    foreach c {clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7} {inst h} {s1 clkR s2 clkR s3 clkR s4 clkR s1 clkL s2 clkL s3 clkL s4 clkL} {
        PIN $c {*}[pin $inst $h]
    }
    PIN divp {*}[pin s4 gR]
    PIN divn {*}[pin s4 gL]
    save dco
}

draw_buf
draw_slice
draw_bias
if {![info exists ::dco_cells_only]} { draw_dco }
writeall force
if {[info exists ::dco_cells_only]} {
    foreach c {dco_buf dco_slice dco_bias} {
        load $c
        gds write $OUT/$c.gds
        exec $PY $ROOT/layout/kit_gds.py fix $OUT/$c.gds
    }
    puts "DCO LAYOUT DONE"
    quit -noprompt
}
load dco
gds write $OUT/dco.gds
exec $PY $ROOT/layout/kit_gds.py fix $OUT/dco.gds
puts "DCO LAYOUT DONE"
quit -noprompt
