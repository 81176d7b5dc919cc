# dco.tcl: the drawn DCO (subcircuit dco of circuits/dco.spice) in Magic, for IHP SG13G2.
#
# Run from the project's root; everything is written into build/layout/ (or $OUT):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dco.tcl
# or layout/build.sh. The top cell is dco; dco.gds holds it with all its subcells.
#
# What this script is: the placement of the kit's devices and the explicit wires of this one
# block. The devices come from the kit (its HBT cells) and from Magic's generator for the kit
# (MOSFETs, resistors, the MIM capacitor); this script only brings their terminals out (the MOS
# cells below). Nothing is routed: every wire is written out with its layer, width and corners
# (W: a wire through its corners; stack: the vias at a point), and its reason is given beside it.
#
# Devices (each a cell of its own, placed by its origin):
#   npn13G2, npn13G2V   the kit's cells (npn13G2V Nx=2 from the kit's KLayout PCell), written by
#                       layout/kit_gds.py and read after `gds readonly true`, so that Magic writes
#                       them back unchanged (Magic's own npn generators give GDS that the kit's deck
#                       refuses). Their substrate rings have no contacts: the parent adds a row.
#   MOS                 the kit's device from Magic's generator, placed in a small cell of its own
#                       with its terminals brought out: gates joined on Metal1 over the top, sources
#                       on a Metal1 bar below, drains on a Metal2 bar (one finger: a Metal1 pad),
#                       a body tap below the sources, tied to them.
#   rppd, rhigh         Magic's generator (bar 0, no guard ring); layout/kit_gds.py adds the
#                       EXTBlock, nSD and pSD that Magic leaves out of the written GDS.
#   cap_cmim            Magic's generator: bottom plate Metal5, top plate TopMetal1.
# Units are um; every coordinate is on the 5 nm grid. Ports are labelled rectangles on metal in
# the top cell, in the schematic's order: the supplies and biases on the left rails above the
# mirror diodes (Metal4), clk0..clk7 on Metal4 at the slices' far ends, divp and divn on Metal4
# over stage 4's divider followers' pull-downs.
# The checks are the sign-off tool's: drc and lvs against the schematic less its wire estimates
# (Cw*), and `signoff extract` for the ring's capacitance.
#
# The plan (each cell is drawn by one procedure below, in the order dco_buf, dco_slice, dco_bias,
# dco; the floorplan and the slice's frame are drawn out in comments at the floorplan):
#   dco        the block: four slices (three cells), mirror images of one another, around a hub of
#              ring tracks;
#              the top and bottom slices' rails joined beside the hub, the top row's rails joined
#              across over its far ends, the bias cell above the top row's left end.
#   dco_slice  one stage with all that hangs on its two outputs (and its variants dco_slice_k,
#              dco_slice_g, by the same procedure), drawn as a half (op, x > 0) and
#              its mirror image (on, x < 0) by one loop over the side s = +1, -1: each device and
#              wire of the on half is the op half's with x negated, so a stage's two outputs are
#              alike by construction. Drawn once: the two crossings between the halves (to the
#              cross-coupled bases), the straps that span both halves, and the tails, which stand
#              beside the core with the rails.
#   dco_buf    the output buffer of one half (the on half's is the same cell flipped).
#   dco_bias   the two mirror diodes with their degeneration and switches, the enable inverter.
# The ring's connections are one net-to-pins table (NODES, at the block): each ring node with its
# two slice ports, each drawn as one straight Metal2 stub from its slice's hub edge to the node's
# track, so every node has the same wiring. The supplies and biases are one list of rails (RAILS):
# each a Metal4 line (RW, 0.6 um) at its own x in every slice (railx), reached across the core by straps
# (Metal1 over the core, Metal3 out to the rail), joined between the rows by a step at its own
# height beside the hub and across the top row on Metal5 at its own height, so that the rails
# cross one another only on different metals.

# ---------------------------------------------------------------- sizes (circuits/dco.spice)
# load_w, load_l: the stage loads (rppd); deg_w, deg_l: the tail and mirror-diode degeneration
# (rppd); fol_w, fol_l: the buffer followers' pull-downs (rppd; the divider followers' are 0.5
# wide); buf_rl: the buffer feedback, rhigh w=0.5u; buf_c: the buffer coupling cap_cmim, square;
# buf_wc: the half width of the buffer's vss wall on the slice's axis (Metal5); buf_gc: g's plate
# clear of that wall. cw_*: each ring node's wiring load, a Metal3 plate cw_w wide and cw_h high
# between vss plates, cw_y over the field's bottom; cw_g higher where the node has no divider
# follower and cw_k where it has no start-up device (sized from the extraction: with the two
# devices' own 2.0 and 0.2 fF, every node carries 37.88 to 37.99 fF).
array set P {load_w 2.0  load_l 4.5  deg_w 2.0  deg_l 4.0  fol_w 1.45  fol_l 28.0  buf_rl 4.0}
array set P {buf_c 20.0  buf_wc 0.2  buf_gc 1.8}
array set P {cw_w 12.0  cw_h 9.7  cw_g 1.41  cw_k 0.36  cw_y 2.0}

# ---------------------------------------------------------------- setup
set ROOT [pwd]; if {![info exists OUT]} { set OUT $ROOT/build/layout }
file mkdir $OUT; cd $OUT
foreach f [glob -nocomplain $OUT/*.mag $OUT/*.ext] { file delete $f }
drc off; snap internal; gds readonly true
set PY [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $PY $ROOT/layout/kit_gds.py cells $OUT/kit_cells.gds; gds read $OUT/kit_cells.gds

# ---------------------------------------------------------------- painting, placing, pins
proc f {v} { format %.3f $v }
# Every number that the drawing procedures below take may be an expression, evaluated in their
# caller: `R metal1 {$x - 0.2} $y1 {$x + 0.2} $y2` reads as R metal1 [expr {$x - 0.2}] ...
proc E {args} { lmap v $args { uplevel 2 [list expr $v] } }
proc R {layer args} { lassign [E {*}$args] x1 y1 x2 y2; box [f $x1]um [f $y1]um [f $x2]um [f $y2]um; paint $layer }
# a rectangle {layer x1 y1 x2 y2} as a list (a pin's)
proc L {layer args} { list $layer {*}[E {*}$args] }
# a rectangle centred at (x, y), half width h and half height v; a square of half side h
proc rc {layer args} { lassign [E {*}$args] x y h v; R $layer {$x - $h} {$y - $v} {$x + $h} {$y + $v} }
proc sq {layer args} { lassign [E {*}$args] x y h; rc $layer $x $y $h $h }
# a port: a labelled rectangle on metal, in the cell being edited
proc PIN {name layer args} { R $layer {*}[E {*}$args]; label $name c $layer; port make }
# Pin rectangles of each cell, in its own coordinates: PINS(cell,name) = {layer x1 y1 x2 y2}.
# Instances: INST(name) = {cell x y orient}; orient 0, h (x -> -x), v (y -> -y), 180, or
# 90 (turned clockwise: (x, y) -> (y, -x)) and 270 (anticlockwise); M holds each as a matrix.
array set M {0 {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}}
proc place {cell inst x y {o 0}} {
    box 0 0 0 0; getcell $cell $o child 0 0 parent [f $x]um [f $y]um; identify $inst; set ::INST($inst) [list $cell $x $y $o]
}
# the pin's rectangle {layer x1 y1 x2 y2} in the parent's coordinates
proc pin {inst name} {
    lassign $::INST($inst) cell x0 y0 o; lassign $::PINS($cell,$name) layer x1 y1 x2 y2; lassign $::M($o) a b c d
    lassign [list [expr {$a * $x1 + $b * $y1}] [expr {$c * $x1 + $d * $y1}]] p q
    lassign [list [expr {$a * $x2 + $b * $y2}] [expr {$c * $x2 + $d * $y2}]] r s
    L $layer {$x0 + min($p, $r)} {$y0 + min($q, $s)} {$x0 + max($p, $r)} {$y0 + max($q, $s)}
}
proc cx {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2.0} }
proc cy {r} { expr {([lindex $r 2] + [lindex $r 4]) / 2.0} }
# A wire 0.3 um wide (or w) through the corners x1 y1 x2 y2 ...: each leg along x or along y,
# its ends extended by w/2.
proc W {layer args} {
    set p [lassign [E {*}$args] w]
    foreach {x1 y1} [lrange $p 0 end-2] {x2 y2} [lrange $p 2 end] { rc $layer {($x1 + $x2) / 2.0} {($y1 + $y2) / 2.0} \
                                                                      {(abs($x2 - $x1) + $w) / 2.0} {(abs($y2 - $y1) + $w) / 2.0} }
}
# A via stack from metal a up to metal b at each point (x, y): each via 0.2 um square, each
# metal a 0.4 um square pad (over the minimum areas).
proc stack {a b args} {
    foreach {x y} [E {*}$args] { for {set m $a} {$m <= $b} {incr m} { sq metal$m $x $y 0.2; if {$m < $b} { sq via$m $x $y 0.1 } } }
}
# A via1 on a Metal1 tab only 0.26 um high (Metal1 endcaps left and right), for a pad between
# close neighbours; stackt is a stack that starts with one.
proc via1t {x y} { rc metal1 $x $y 0.2 0.13; sq via1 $x $y 0.1; sq metal2 $x $y 0.2 }
proc stackt {a b x y} { stack [expr {max($a, 2)}] $b $x $y; if {$a == 1} { via1t $x $y } }
# From Metal5 up to TopMetal1 at (x, y): one TopVia1 with the kit's enclosures.
proc topvia {x y} { sq metal5 $x $y 0.45; sq via5 $x $y 0.35; sq metal6 $x $y 0.85 }
# Metal1 from rectangle r to x, over r's height (a tab to a via).
proc tab {r x} { R metal1 {min([lindex $r 1], $x - 0.2)} [lindex $r 2] {max([lindex $r 3], $x + 0.2)} [lindex $r 4] }
# Metal on rectangle a's layer and height from a's left end to b's right end (a bar joining two
# pins side by side).
proc bar {a b} { R [lindex $a 0] [lindex $a 1] [lindex $a 2] [lindex $b 3] [lindex $a 4] }
# Mirrored drawing: side s = +1 draws the op half (x > 0 in a slice), s = -1 the on half, with x
# mirrored; an instance on the on half is the op half's cell flipped (orient h).
proc mirror {s pts} { foreach {x y} $pts { lappend out [expr {$s * $x}] $y }; return $out }
proc Rs {s layer args} { lassign [E {*}$args] x1 y1 x2 y2; R $layer {min($s*$x1, $s*$x2)} $y1 {max($s*$x1, $s*$x2)} $y2 }
proc Ws {s layer w args} { W $layer [E $w] {*}[mirror $s [E {*}$args]] }
proc stacks {s a b args} { stack $a $b {*}[mirror $s [E {*}$args]] }
proc places {cell inst s x y} { place $cell $inst [expr {$s*$x}] $y [expr {$s > 0 ? "0" : "h"}] }
# Bounding box {x1 y1 x2 y2} of one layer of a generated device (to find its terminals).
proc bbox_of {cell type} {
    set here [cellname list self]; load $cell; box -500um -500um 500um 500um; select clear; select area $type
    set b [select bbox]; select clear; load $here; return $b
}

# ---------------------------------------------------------------- the kit's devices
# npn13G2 (origin at the emitter): C bar above, B bar below (Metal1), E on Metal2; S, the lower
# side of its substrate ring, gets a contact row from tie. npn13G2V (origin at the lower left
# corner; Nx=2 is 2.34 um wider): the same pins. tie: the contact row's and its Metal1's insets.
array set PINS {npn13G2,C {metal1 -0.925 1.01 0.925 1.25} npn13G2,B {metal1 -0.975 -1.26 0.975 -1.02}}
array set PINS {npn13G2,E {metal2 -0.925 -0.785 0.925 0.77} npn13G2,S {metal1 -2.6 -3.13 2.6 -2.63}}
array set PINS {npn13G2V,C {metal1 2.7 5.1 5.04 5.75} npn13G2V,B {metal1 3.345 1.45 4.395 2.1}}
array set PINS {npn13G2V,E {metal2 2.7 2.82 5.04 4.38} npn13G2V,S {metal1 0.85 0.25 6.89 0.65}}
array set PINS {npn13G2,tie {0.17 0.12} npn13G2V,tie {0.09 0} npn13G2V_nx2,tie {0.09 0}}
foreach p {C B E S} { lassign $PINS(npn13G2V,$p) l a b c d; set PINS(npn13G2V_nx2,$p) [L $l $a $b {$c + 2.34} $d] }
proc tie {inst} {
    lassign [pin $inst S] l x1 y1 x2 y2; lassign $::PINS([lindex $::INST($inst) 0],tie) c m
    R psubdiffcont {$x1 + 0.05} {$y1 + $c} {$x2 - 0.05} {$y2 - $c}; R metal1 $x1 {$y1 + $m} $x2 {$y2 - $m}
}
# mos TYPE W L NF: the device (W the total width) in a cell named from its sizes, with pins
# G (Metal1 over the top), S (Metal1 below), D (Metal1 strip for nf 1, else a Metal2 bar) and
# B (a body tap below S, joined to S at its ends). Its contact columns, 0 to nf, are found from
# the generated device's diffusion contacts: even ones drains (joined by via1 at the middle of
# each strip), odd ones sources (strips down to the source bar's height; nf 1: both strips).
proc mos {type w l nf} {
    global PINS
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}_t1"]
    if {[info exists PINS($name,G)]} { return $name }
    set dev [magic::gencell_makecell sg13g2::$type w [expr {$w / double($nf)}] l $l nf $nf guard 0 \
                 topc 1 botc 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 1]
    set chan [string map {sg13_lv_ "" sg13_hv_ hv} $type]
    set tap [string map {nmos psubdiff pmos nsubdiff} $chan]
    lassign [bbox_of $dev [string map {mos diffc} $chan]] kx1 ky1 kx2 ky2
    lassign [bbox_of $dev polycont] gx1 gy1 gx2 gy2
    set xa [expr {$kx1 - 0.05}]; set xb [expr {$kx2 + 0.05}]; set ym [expr {($ky1 + $ky2) / 2.0}]
    # the source bar 0.21 under the contacts, the tap 0.22 under it, each 0.26 high
    set sy2 [expr {$ky1 - 0.21}]; set sy1 [expr {$sy2 - 0.26}]
    set ty2 [expr {$sy1 - 0.22}]; set ty1 [expr {$ty2 - 0.26}]
    set PINS($name,G) [L metal1 {min($xa, $gx1)} $gy1 {max($xb, $gx2)} $gy2]
    set PINS($name,B) [L metal1 $xa $ty1 $xb $ty2]
    set PINS($name,S) [L metal1 {$nf == 1 ? $xb - 0.26 : $xa} $sy1 $xb $sy2]
    set PINS($name,D) [expr {$nf == 1 ? [L metal1 $xa $sy1 {$xa + 0.26} $sy2] :
                             [L metal2 $xa {$ym - 0.15} $xb {$ym + 0.15}]}]
    load $name -silent; place $dev dev 0 0
    foreach p {G S D B} { R {*}$PINS($name,$p) }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$kx1 + 0.08 + $k * ($kx2 - $kx1 - 0.16) / $nf}]
        if {$k % 2 || $nf == 1} { rc metal1 $x {($sy1 + $ky1 + 0.1) / 2.0} 0.13 {($ky1 + 0.1 - $sy1) / 2.0} }
        if {$k % 2 == 0 && $nf > 1} { sq via1 $x $ym 0.1 }
    }
    R $tap {$xa - 0.02} {$ty1 - 0.02} {$xb + 0.02} {$ty2 + 0.02}
    R ${tap}cont {$xa + 0.05} {$ty1 + 0.05} {$xb - 0.05} {$ty2 - 0.05}
    R metal1 {$xb - 0.26} $ty1 $xb $sy2
    if {$nf > 1} { R metal1 $xa $ty1 {$xa + 0.26} $sy2 }
    if {[string match *pmos $type]} { lassign [bbox_of $dev nwell] wx1 wy1 wx2 wy2
        R {*}[set PINS($name,W) [L nwell {min($wx1, $xa - 0.35)} {$ty1 - 0.35} {max($wx2, $xb + 0.35)} $wy2]] }
    save $name; return $name
}
# res TYPE W L: Magic's generator (bar 0, no guard ring, no vias); pins A (top head) and
# B (bottom head), the Metal1 over each contact row.
proc res {type w l} {
    set dev [magic::gencell_makecell sg13g2::$type w $w l $l guard 0 bar 0 vias 0 doports 1]
    lassign [bbox_of $dev polycont] x1 y1 x2 y2
    set ::PINS($dev,A) [L metal1 {$x1 - 0.05} {$y2 - 0.16} {$x2 + 0.05} {$y2 + 0.1}]
    set ::PINS($dev,B) [L metal1 {$x1 - 0.05} {$y1 - 0.1} {$x2 + 0.05} {$y1 + 0.16}]
    return $dev
}
# An inverter: nmos n at (x, y0), pmos p above it turned over at y1, gates joined at the left
# (x - 0.15 to x + 0.6), drains joined on Metal2 (0.4 wide) from a stack on the nmos's drain
# to dy below the pmos's drain (a Metal2 drain bar: from its left end, clear of the gates' join).
proc inv {n p i x y0 y1 dy} {
    place $n N$i $x $y0; place $p P$i $x $y1 v
    R metal1 {$x - 0.15} [lindex [pin N$i G] 4] {$x + 0.6} [lindex [pin P$i G] 2]
    set dn [pin N$i D]; set yn [expr {[cy $dn] + 0.07}]; set x [set ::XD($i) [cx $dn]]
    if {[lindex $dn 0] eq "metal1"} { stack 1 2 $x $yn } else { set x [set ::XD($i) [expr {[lindex $dn 1] + 0.25}]] }
    W metal2 0.4 $x $yn $x {[cy [pin P$i D]] - $dy}
}

# ================================================================ floorplan
# A slice is one stage with everything that hangs on its two outputs: the stage, its two tails,
# the two buffer followers with their pull-downs, the two output buffers, and each node's wiring
# load. One procedure draws it as three cells that differ only where the schematic does:
# dco_slice (stages 2 and 3), dco_slice_k (stage 1, with the start-up device on p1) and
# dco_slice_g (stage 4, with the divider followers); where a device is left out its node's
# wiring load grows by the device's charge, so the four stages are drawn alike:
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
#   |  load  Rb Rf Rg    | Rg Rf Rb  load    pull-downs (rppd), buffer feedback (rhigh), the
#   |                    |                   node's wiring load (Metal3 between vss plates)
#   |  G  (stage 4)      | G                 followers: npn13G2, bases on the node's riser
#   |  F  (buffer)       | F
#   |  load              | load, start-up    rppd load (across), hv nmos (stage 1, op half)
#   |  Q3 (base op)      | Q4 (base on)      cross-coupled pair, bases by a balanced crossing
#   |  Q1 (inp)          | Q2 (inn)          main pair, bases at the hub edge
#   +--- riser(on) -Q- 0 -Q- riser(op) --> x     Qc, Qm (npn13G2V) beside the rows, rails left
#
# Each node's own wiring is one vertical riser on Metal2 at x = +-Q, reached by short Metal1 tabs
# from both collectors, the follower bases, the load and the start-up drain, and up over the
# field on Metal4 to its wiring load; it continues straight down into the hub as the node's
# output stub. The cross-coupled bases take the other
# half's node through the gap between the pair rows: each node crosses the axis once on Metal3,
# the two crossings one over the other (0.9 um apart), each over the other node's riser, and both
# base stubs span the same heights, so op and on differ only by that 0.9 um. Every other wire
# that crosses the core (tm, tc, supplies, the start-up gates) spans both risers.
# The slice's columns (x) and rows (y), in the slice's frame:
#   Q   1.5    the risers at x = +-Q; the main pair's base stubs at +-3Q
#   XC  3.6    the HBT columns (cells 6.7 um wide, 0.5 apart)
#   XE  4.2    the buffer follower's output to the buffer (Metal3) and its pull-down Rf
#   XG  2.4    the divider follower's output (Metal4, from its emitter at 2.9) and its pull-down Rg
#   XB  6.0    the buffer feedback rhigh Rb (its near end to g on Metal3); XX 6.7 its far end's
#              wire to x (Metal2)
#   XO  -17.8  the tails: npn13G2V Nx=2 cells at x = XO (their left edge), in the pairs' rows
#   XR  -25.3  the innermost rail, clear of the on half's buffer (its walls reach 25.7)
#   YA  3.45   the main pair;        YB 10.56  the cross-coupled pair (cells abut: pSD.b)
#   YL  15.97  the loads;            YM 18.7   the start-up device (0.2 clear of the loads'
#              salicide block and of the followers' rings)
#   YC  23.2   the buffer followers; YD 30.31  the divider followers
#   Y1, Y2     5.6, 6.5: the crossings of op and on
foreach {v x} {Q 1.5 XC 3.6 XE 4.2 XG 2.4 XB 6.0 XX 6.7 XO -17.8 XR -25.3} { set $v $x }
foreach {v y} {YA 3.45 YB 10.56 YL 15.97 YM 18.7 YC 23.2 YD 30.31 Y1 5.6 Y2 6.5} { set $v $y }
# Rails of a slice (Metal4, vertical, RW wide at a 1.3 pitch), left of the tails, from the inside
# out: the two bias rails nearest the tails, whose bases they feed, then en (the tail switches'
# gates), vdd, vcc, and vss outermost, at the slice's left edge XEDGE, where the start-up gates'
# lines end over it. Each rail is reached across the core by straps (strap: Metal1 to the core's
# edge, up to Metal3 there, Metal3 out to the rail). Wider rails need a wider pitch here and wider
# steps where the block joins them (0.9 apart: the rail width and 0.3).
set RAILS {ineg itune en vdd vcc vss}; set RW 0.6
proc railx {name} { expr {$::XR - 1.3 * [lsearch $::RAILS $name]} }
set XEDGE [expr {[railx vss] - $RW / 2.0 - 0.3}]
proc strap {name y {x1 7.0} {xs -7.6} {w 0.26}} {
    W metal1 $w $xs $y $x1 $y; stack 1 3 $xs $y
    W metal3 0.3 $xs $y [railx $name] $y; stack 3 4 [railx $name] $y
}

# ---------------------------------------------------------------- output buffer
# dco_buf (drawn for the op half, x 0 to 25.7 with its outer walls; the on half flips it): from
# the bottom, the stacks of the input (TopMetal1, from Metal3 at XE) and of g (the cap's Metal5
# plate, down to Metal3 in its outer margin, which also takes the feedback rhigh's near end at
# XB), the cap, then inverter 2 (x -> out) and inverter 1 (g -> x), nmos below with the pmos
# above turned over, gates joined. Supplies on Metal1 rails below (vss) and above (vdd).
proc draw_buf {} {
    global P PINS XE XB XX
    set c [magic::gencell_makecell sg13g2::cap_cmim w $P(buf_c) l $P(buf_c) doports 1]
    set n1 [mos sg13_lv_nmos 12 0.26 4]; set p1 [mos sg13_lv_pmos 24 0.26 8]
    set n2 [mos sg13_lv_nmos 3 0.13 1]; set p2 [mos sg13_lv_pmos 12 0.13 4]
    load dco_buf -silent
    # g's Metal5 plate (the capacitor's side and 1.2 um) between two vss walls: one on the
    # slice's axis (Metal5, x -WC to WC, shared with the mirror half) and one outside (Metal3 to
    # TopMetal1), so that every g sees the same walls whatever lies beyond them. The plate stands
    # GC clear of the axis wall: the extraction's fringe from the mirror half's input (its
    # TopMetal1 top plate) to this plate falls with that distance only, walls or not (28 aF at
    # GC 0.4, 10 aF at 1.4, 7 aF at 1.8; 6 um capacitor). hb, ht: half the bottom and top plates.
    set hb [expr {($P(buf_c) + 1.2) / 2.0}]; set ht [expr {$P(buf_c) / 2.0}]
    set yc [expr {2.8 + $hb}]; set xcap [expr {$P(buf_wc) + $P(buf_gc) + $hb}]; place $c C $xcap $yc
    # input: Metal3 at XE, up to TopMetal1 below the plate, TopMetal1 up into the top plate
    stack 3 5 $XE 0.6; R metal5 {$XE - 0.2} 0.4 {$XE + 0.65} 2.05; topvia [expr {$XE + 0.2}] 1.6
    R metal6 {$XE - 0.65} 0.75 {$XE + 1.05} $yc
    set PINS(dco_buf,in) [L metal3 {$XE - 0.15} 0.0 {$XE + 0.15} 0.6]
    # g: a Via4 in the plate's outer margin (0.28 outside the top plate, inside the bottom
    # plate), down to Metal3 at xg, to the rhigh's end at XB
    set xg [expr {$xcap + $ht + 0.28}]
    foreach m {3 4} { R metal$m {$xg - 0.2} 0.0 {$xg + 0.2} 4.0 }
    sq via4 $xg 3.6 0.1; sq via3 $xg 3.1 0.1; W metal3 0.4 $XB 0.3 $xg 0.3
    set PINS(dco_buf,gb) [L metal3 {$XB - 0.2} 0.1 {$XB + 0.2} 0.5]
    # the inverters above the cap: inverter 2 at x 2.0, inverter 1 beside it; the pmos row 1.6
    # over the nmos gates, g (y_g) and x (y_x) cross between the two gate rows
    set y0 [expr {$yc + $hb + 2.4}]
    set yg [expr {max([lindex $PINS($n1,G) 4], [lindex $PINS($n2,G) 4])}]
    set yp [expr {max([lindex $PINS($p1,G) 4], [lindex $PINS($p2,G) 4])}]
    set y_g [expr {$y0 + $yg + 0.35}]; set y_x [expr {$y0 + $yg + 0.95}]
    set x1 [expr {2.0 + max([lindex $PINS($p2,G) 3], [lindex $PINS($n2,G) 3]) - min([lindex $PINS($p1,G) 1], [lindex $PINS($n1,G) 1]) + 0.8}]
    foreach n [list $n1 $n2] p [list $p1 $p2] i {1 2} x [list $x1 2.0] {
        inv $n $p $i $x $y0 [expr {$y0 + $yg + 1.6 + $yp}] 0; set xd($i) $::XD($i)
    }
    # one n-well over both pmos
    set w1 [pin P1 W]; set w2 [pin P2 W]; R nwell [lindex $w2 1] [lindex $w1 2] [lindex $w1 3] [lindex $w1 4]
    # supplies: each device's tap widened 0.4 out and on to a 0.4 um Metal1 rail
    set vss_y [expr {min([lindex [pin N1 B] 2], [lindex [pin N2 B] 2])}]
    set vdd_y [expr {max([lindex [pin P1 B] 4], [lindex [pin P2 B] 4])}]
    foreach i {1 2} {
        set bn [pin N$i B]; R metal1 [lindex $bn 1] {$vss_y - 0.4} [lindex $bn 3] [lindex $bn 4]
        set bp [pin P$i B]; R metal1 [lindex $bp 1] [lindex $bp 2] [lindex $bp 3] {$vdd_y + 0.4}
    }
    set PINS(dco_buf,vss_y) [expr {$vss_y - 0.2}]; set PINS(dco_buf,vdd_y) [expr {$vdd_y + 0.2}]
    # the walls: from below the plate to above it on Metal5, on Metal3 and Metal4 outside to
    # above g's crossing to inverter 1, each down to the vss rail (extended under them); outside
    # the Metal5 wall widens under a TopMetal1 wall, which keeps the same distance from every
    # input's top plate (the extraction's TopMetal1 sidewall reaches 8 um)
    set XW [set PINS(dco_buf,xw) [expr {$xcap + $hb + 0.8}]]
    W metal1 0.4 0.0 {$vss_y - 0.2} $XW {$vss_y - 0.2}; W metal1 0.4 0.2 {$vdd_y + 0.2} $XW {$vdd_y + 0.2}
    R metal5 {-$P(buf_wc)} -0.8 $P(buf_wc) {$yc + $hb + 0.8}
    stack 1 5 0.0 {$vss_y - 0.2} $XW {$vss_y - 0.2}
    foreach m {3 4} { R metal$m {$XW - 0.2} -0.8 {$XW + 0.2} {$y_g + 0.95} }
    R metal5 {$XW - 0.2} -0.8 {$xcap + $hb + 2.11} {$yc + $hb + 0.8}
    R metal6 {$xcap + $ht + 1.44} -0.8 {$xcap + $ht + 3.08} {$yc + $hb + 0.8}
    # TopVia1 cuts in the wall (its TopMetal1 is the pad), left of its middle so that the top
    # row's two inner buffers' cuts, back to back on the block's axis, keep their space
    foreach y [list 0.5 $yc [expr {$yc + $hb - 0.1}]] { sq metal5 {$xcap + $ht + 2.18} $y 0.45; sq via5 {$xcap + $ht + 2.18} $y 0.35 }
    # g on to inverter 1's gate: Metal3 up at xg, across to a stack right of the gate line
    W metal3 0.4 $xg 0.0 $xg $y_g {$x1 + 0.4} $y_g; stack 1 3 {$x1 + 0.4} $y_g
    # x: inverter 1's drains, inverter 2's gate, and the rhigh's far end (Metal2 at XX, from below)
    stack 2 3 $xd(1) $y_x; stack 1 3 2.4 $y_x; W metal3 0.3 $xd(1) $y_x 2.4 $y_x
    set ylo [expr {$y_g - 0.7}]
    W metal2 0.3 $XX 0.0 $XX $ylo; stack 2 3 $XX $ylo; W metal3 0.3 $XX $ylo $xd(1) $ylo $xd(1) $y_x
    set PINS(dco_buf,xb) [L metal2 {$XX - 0.15} 0.0 {$XX + 0.15} 0.3]
    # out: inverter 2's drains, up on Metal4 to the top
    set PINS(dco_buf,top) [set ytop [expr {$vdd_y + 1.0}]]; set ydp [cy [pin P2 D]]
    stack 2 4 $xd(2) $ydp; W metal4 0.3 $xd(2) $ydp $xd(2) $ytop
    set PINS(dco_buf,out) [L metal4 {$xd(2) - 0.15} {$ytop - 0.4} {$xd(2) + 0.15} $ytop]
    foreach p {in gb xb out} { PIN $p {*}$PINS(dco_buf,$p) }
    PIN vss metal1 0.0 {$vss_y - 0.4} 0.4 $vss_y; PIN vdd metal1 0.0 $vdd_y 0.4 {$vdd_y + 0.4}
    save dco_buf
}

# ---------------------------------------------------------------- slice
proc draw_slice {cell G K} {
    global P PINS Q XC XE XG XB XX YA YB YL YM YC YD Y1 Y2 XO RAILS RW XEDGE
    set load [res rppd $P(load_w) $P(load_l)]; set rf [res rppd $P(fol_w) $P(fol_l)]
    set rg [res rppd 0.5 $P(fol_l)]; set rb [res rhigh 0.5 $P(buf_rl)]
    set deg [res rppd $P(deg_w) $P(deg_l)]; set ku [mos sg13_hv_nmos 0.3 2 1]; set sw [mos sg13_lv_nmos 20 0.13 4]
    load $cell -silent
    # the field: pull-downs and rhigh, bottom ends level, 0.49 um over the row D cells (EXTB.c);
    # the buffer 0.5 over the longest
    set yf [expr {$YD + 3.78 + 0.49}]
    set yrf [expr {$yf - [lindex $PINS($rf,B) 2]}]; set yrb [expr {$yf - [lindex $PINS($rb,B) 2]}]
    set ybuf [expr {$yrf + [lindex $PINS($rf,A) 4] + 0.5}]
    set xw [lindex $PINS(dco_buf,xw)]; set yp [expr {$yf + $P(cw_y)}]
    foreach s {1 -1} h {R L} {
        # ---- devices of the half: the divider follower G only where G is 1, the start-up
        # device only on the op half where K is 1
        foreach q {Qa Qb F G} y [list $YA $YB $YC $YD] { if {$q ne "G" || $G} { places npn13G2 $q$h $s $XC $y; tie $q$h } }
        place $load Rl$h [expr {$s * 4.35}] $YL [expr {$s > 0 ? 90 : 270}]
        set k [expr {$K && $s > 0}]; if {$k} { places $ku K$h $s 3.2 $YM }
        foreach {r c x y} [list Rg $rg $XG $yrf Rf $rf $XE $yrf Rb $rb $XB $yrb] { if {$r ne "Rg" || $G} { place $c $r$h [expr {$s * $x}] $y } }
        places dco_buf B$h $s 0 $ybuf
        # ---- the node: riser at s Q from the hub edge up to its wiring load, with a Metal1 tab
        # from each collector, each follower base, the load and the start-up drain
        Ws $s metal2 0.3 $Q 0 $Q {$yp + 0.5}
        foreach {q p} {Qa C Qb C F B G B Rl B K D} {
            if {($q eq "G" && !$G) || ($q eq "K" && !$k)} { continue }
            set r [pin $q$h $p]; tab $r [expr {$s * $Q}]
            if {$q eq "K"} { via1t [expr {$s * $Q}] [cy $r] } else { stacks $s 1 2 $Q [cy $r] }
        }
        # the node's wiring load (the ring's added charge): a Metal3 plate between vss plates on
        # Metal2 and Metal4, reached on Metal4 over the field; taller by cw_g where the half has
        # no divider follower and by cw_k where it has no start-up device, so that every node
        # carries the same load; the vss plates join the buffer's outer wall
        set ph [expr {$P(cw_h) + ($G ? 0 : $P(cw_g)) + ($k ? 0 : $P(cw_k))}]; set x2 [expr {8.0 + $P(cw_w)}]
        stacks $s 2 4 $Q {$yp + 0.5}; Ws $s metal4 0.3 $Q {$yp + 0.5} 7.6 {$yp + 0.5}
        stacks $s 3 4 7.6 {$yp + 0.5}; Rs $s metal3 7.4 $yp $x2 {$yp + $ph}
        Rs $s metal2 7.9 {$yp - 0.4} {$x2 + 1.0} {$yp + $ph + 0.4}
        Rs $s metal4 8.1 {$yp - 0.4} {$xw + 0.2} {$yp + $ph + 0.4}
        stacks $s 2 4 {$x2 + 0.6} {$yp + 0.2} {$x2 + 0.6} {$yp + $ph - 0.2}
        Ws $s metal4 0.4 $xw $yp $xw {$ybuf + 0.2}
        # the bases: a Metal1 pad down to a via, Metal2 down (main pair, at 3Q: to the hub
        # edge; cross-coupled pair, at -XC: to the crossing)
        foreach {x y} [list [expr {3 * $Q}] $YA [expr {-$XC}] $YB] {
            Rs $s metal1 {$x - 0.2} {$y - 1.9} {$x + 0.2} {$y - 1.02}; stacks $s 1 2 $x {$y - 1.7}
        }
        Ws $s metal2 0.3 {3 * $Q} 0 {3 * $Q} {$YA - 1.7}
        # the crossing: this node on Metal3 at its height over the axis to the other half's
        # cross-coupled base; both base stubs span Y1 to the base's via
        set yx [expr {$s > 0 ? $Y1 : $Y2}]
        stacks $s 2 3 $Q $yx {-$XC} $yx; Ws $s metal3 0.3 $Q $yx {-$XC} $yx
        Ws $s metal2 0.3 {-$XC} $Y1 {-$XC} {$YB - 1.7}
        # ---- emitters: tm, tc on Metal3 from the pair's emitters out to the tails
        stacks $s 2 3 $XC $YA $XC $YB
        # ---- followers: buffer follower F to Rf and the buffer on Metal3 at XE, divider
        # follower G to Rg on Metal4 at XG
        set yra [cy [pin Rf$h B]]
        stacks $s 2 3 $XE $YC; Ws $s metal3 0.3 $XE $YC $XE {$ybuf + 0.3}; stacks $s 1 3 $XE $yra
        if {$G} { set yga [cy [pin Rg$h B]]
            stacks $s 2 4 2.9 $YD; Ws $s metal4 0.3 2.9 $YD 2.9 {$YD + 1.5} $XG {$YD + 1.5} $XG $yga; stacks $s 1 4 $XG $yga
            PIN g$h {*}[set PINS($cell,g$h) [L metal4 {$s * $XG - 0.15} {$yga - 0.6} {$s * $XG + 0.15} $yga]] }
        # rhigh: near end (top) to the buffer's g on Metal3 at XB, far end (bottom) to x on
        # Metal2 at XX
        set y1 [cy [pin Rb$h B]]; set y2 [cy [pin Rb$h A]]
        stacks $s 1 2 $XB $y1; Ws $s metal2 0.3 $XB $y1 $XX $y1 $XX {$ybuf + 0.3}
        stacks $s 1 3 $XB $y2; Ws $s metal3 0.3 $XB $y2 $XB {$ybuf + 0.3}
        # ---- the load's far end on Metal2 up to the buffer follower's collector strap (vcc)
        set la [pin Rl$h A]; set yv [cy [pin F$h C]]
        stacks $s 1 2 {$s * [cx $la]} $YL; Ws $s metal2 0.3 {$s * [cx $la]} $YL {$s * [cx $la]} $yv; stacks $s 1 2 {$s * [cx $la]} $yv
    }
    # ---- straps across the core, each to its rail: the pairs' substrate ties (to the tails'
    # ring contacts, below), the followers' ties and collectors, the loads, the start-up tap,
    # the pull-downs' far ends, the buffers' supplies (the divider follower's and start-up
    # device's rows strapped alike in every slice, whether the devices are there or not)
    foreach q {Qa Qb F} { set yt($q) [cy [pin ${q}R S]] }
    set yt(G) [expr {$yt(F) + $YD - $YC}]; set yk [expr {$YM + [cy $PINS($ku,B)]}]
    W metal1 0.26 -7.0 $yt(Qa) 7.0 $yt(Qa); W metal1 0.26 -7.0 $yt(Qb) 7.0 $yt(Qb)
    set yc [cy [pin FR C]]
    foreach {r y} [list vss $yt(F) vss $yt(G) vss $yk \
                       vcc $yc vcc [expr {$yc + $YD - $YC}] vss [cy [pin RfR A]]] { strap $r $y }
    foreach r {vss vdd} { strap $r [expr {$ybuf + $PINS(dco_buf,${r}_y)}] $xw [expr {-$xw - 0.7}] 0.4 }
    # start-up gate (stage 1's op half): on Metal3 over both risers to the slice's left edge,
    # where the block joins it to enb
    if {$K} { set xr [cx [pin KR G]]; set yr [cy [pin KR G]]; stack 1 3 $xr $yr
        W metal3 0.4 $xr $yr $xr {$yr + 0.6}; W metal3 0.3 $xr {$yr + 0.6} $XEDGE {$yr + 0.6}
        PIN kgR {*}[set PINS($cell,kgR) [L metal3 $XEDGE {$yr + 0.45} {$XEDGE + 0.4} {$yr + 0.75}]] }
    # ---- tails, outside the core: Qm in the main pair's row, Qc in the cross-coupled one's
    foreach q {Qm Qc} qa {Qa Qb} y {0 7.2} yp [list $YA $YB] r {itune ineg} {
        place npn13G2V_nx2 $q $XO $y; tie $q
        # the core's tie strap joins the tail's ring contacts, which run on to the vss rail
        lassign [pin $q S] l x1 y1 x2 y2
        R metal1 {$x2 - 0.1} {$yt($qa) - 0.13} -7.0 {$yt($qa) + 0.13}
        R metal1 [railx vss] $y1 $x1 $y2; stack 1 4 [railx vss] {($y1 + $y2) / 2.0}
        # tm, tc: Metal3 from the op half's emitter (x XC + 0.2) to the tail's collector
        set c [pin $q C]; set xt [expr {[lindex $c 3] - 0.45}]
        W metal3 0.3 {$XC + 0.2} $yp $xt $yp $xt [cy $c]; stack 1 3 $xt [cy $c]
        # the base to its bias rail: Metal1 out to the rail, up to Metal4
        set b [pin $q B]
        R metal1 [railx $r] [lindex $b 2] [lindex $b 3] [lindex $b 4]; stack 1 4 [railx $r] [cy $b]
    }
    # emitters up to the degeneration (Rm, Rc over the tails), then the switches over those: both
    # emitters' wires rise in one column (x XO + 3.1), Qm's on Metal4 over Qc's stack, Qc's on
    # Metal3; each jogs to its resistor, Qc's 0.7 lower
    set yd [expr {14.4 + 0.49 - [lindex $PINS($deg,B) 2]}]
    foreach q {Qm Qc} r {Rm Rc} t {Sm Sc} xr [list [expr {$XO + 2.0}] [expr {$XO + 5.0}]] m {4 3} dj {0.6 1.3} {
        place $deg $r $xr $yd
        set e [pin $q E]; set xe [expr {[lindex $e 1] + 0.4}]; set yb [cy [pin $r B]]; set yj [expr {$yb - $dj}]
        stack 2 $m $xe [cy $e]; W metal$m 0.3 $xe [cy $e] $xe $yj $xr $yj $xr $yb; stack 1 $m $xr $yb
        # the switch over the resistor: its drain bar down to the resistor's top end
        set ra [pin $r A]
        place $sw $t $xr [expr {[lindex $ra 4] + 2.2 - [lindex $PINS($sw,B) 2]}]
        stack 1 2 $xr [cy $ra]; W metal2 0.3 $xr [cy $ra] $xr [cy [pin $t D]]
    }
    # switches: sources and taps to vss, gates to en (Metal1 out to the rails)
    foreach p {B G} r {vss en} {
        set a [pin Sm $p]
        R metal1 [railx $r] [lindex $a 2] [lindex [pin Sc $p] 3] [lindex $a 4]; stack 1 4 [railx $r] [cy $a]
    }
    # ---- rails, the slice's full height
    set PINS($cell,top) [set ytop [expr {$ybuf + $PINS(dco_buf,top)}]]
    foreach r $RAILS {
        set x [railx $r]; W metal4 $RW $x 0 $x $ytop
        PIN $r {*}[set PINS($cell,$r) [L metal4 {$x - $RW / 2.0} 0 {$x + $RW / 2.0} $ytop]]
    }
    # ---- ports of the slice: the stubs' ends at the hub edge, the buffers' outputs, the
    # buffer followers' outputs
    foreach h {R L} s {1 -1} n {op on} i {inn inp} {
        set PINS($cell,$n) [L metal2 {$s * $Q - 0.15} 0 {$s * $Q + 0.15} 0.3]
        set PINS($cell,$i) [L metal2 {$s * 3 * $Q - 0.15} 0 {$s * 3 * $Q + 0.15} 0.3]
        set PINS($cell,clk$h) [pin B$h out]
        foreach p [list $n $i clk$h] { PIN $p {*}$PINS($cell,$p) }
        PIN e$h metal3 {$s * $XE - 0.15} $YC {$s * $XE + 0.15} {$YC + 0.3}
    }
    save $cell
}

# ---------------------------------------------------------------- mirror diodes, enable
# dco_bias: the two mirror diodes (npn13G2V Nx=2, emitters along y like the tails), each with
# its rppd 2/4 and two always-on switches, and the enable inverter (en -> enb). Drawn above
# the top row's ends, where the block's supply and bias rails cross over: the two diodes side by
# side, so that a gradient between them and the tails moves both mirrors alike and the share
# itune / (itune + ineg) that sets the frequency stays the DAC's ratio.
proc draw_bias {} {
    global P PINS
    set deg [res rppd 2 $P(deg_l)]; set sw [mos sg13_lv_nmos 10 0.13 4]
    set ni [mos sg13_lv_nmos 0.5 0.13 1]; set pi [mos sg13_lv_pmos 1 0.13 1]
    load dco_bias -silent
    foreach q {Qdm Qdc} x {0 11.0} {
        place npn13G2V_nx2 $q $x 0; tie $q
        # diode: collector to base on Metal1 at the cell's left (the port's rectangle)
        set c [pin $q C]; set b [pin $q B]; set xl [expr {$x + 1.2}]
        R metal1 $xl [lindex $b 2] [lindex $b 1] [lindex $b 4]; R metal1 $xl [lindex $c 2] [lindex $c 1] [lindex $c 4]
        set PINS(dco_bias,$q) [L metal1 $xl [lindex $b 2] {$x + 1.7} [lindex $c 4]]
        # emitter up to the degeneration over the cell, then the two switches over it
        set xr [expr {$x + 5.04}]; place $deg R$q $xr [expr {7.2 + 0.49 - [lindex $PINS($deg,B) 2]}]
        set ye [cy [pin $q E]]; set yb [cy [pin R$q B]]; set ra [pin R$q A]
        stack 2 3 $xr $ye; W metal3 0.3 $xr $ye $xr $yb; stack 1 3 $xr $yb
        set ysw [expr {[lindex $ra 4] + 0.6 - [lindex $PINS($sw,B) 2]}]
        place $sw S${q}1 [expr {$xr - 1.3}] $ysw; place $sw S${q}2 [expr {$xr + 1.3}] $ysw
        stack 1 2 $xr [cy $ra]; W metal2 0.3 $xr [cy $ra] $xr [cy [pin S${q}1 D]]
        foreach p {D B G} { bar [pin S${q}1 $p] [pin S${q}2 $p] }
    }
    # switches' gates (vdd) and taps (vss) of both mirrors joined across
    foreach p {G B} { bar [pin SQdm2 $p] [pin SQdc1 $p] }
    # enable inverter, right of the mirrors
    inv $ni $pi i 24.0 2.0 5.6 0.07
    set dn [pin Ni D]; set dp [pin Pi D]; stack 1 2 [cx $dp] {[cy $dp] - 0.07}
    set PINS(dco_bias,enb) [L metal2 {[cx $dn] - 0.2} {[cy $dn] + 0.07} {[cx $dn] + 0.2} {[cy $dp] - 0.07}]
    set PINS(dco_bias,en) [L metal1 24.2 [lindex [pin Ni G] 4] 24.6 [lindex [pin Pi G] 2]]
    # the mirrors' ring contacts and the inverter's tap on one Metal1 line (vss)
    set t [pin Qdm S]; set nb [pin Ni B]
    bar $t $nb; R metal1 [lindex $nb 1] [lindex $t 2] [lindex $nb 3] [lindex $nb 4]
    foreach {p i q} {ivss Ni B ivdd Pi B vdd SQdm1 G vss SQdm1 B tvss Qdm S} { set PINS(dco_bias,$p) [pin $i $q] }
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
# TP: the track pitch (0.3 um wide, 1.0 apart).
# slice axes of the top row at x = -+A, the bottom row's at -+(A + Q). A is set by the buffers:
# the top row's two inner ones stand back to back on the block's axis (their outer vss walls
# merge there), each input's top plate as far from the other's g plate as from its mirror
# half's (4.6 um with the 20 um capacitors).
# Y0: the slices' hub edges at y = +-Y0.
set TP 1.3; set A 25.2; set Y0 8.3
# The net-to-pins table of the ring: each node with its two slice ports, the stage's output (op,
# on) and the next stage's main-pair base (inp, inn); stage 4's outputs cross over to stage 1's
# bases (the ring's inversion). Each pin is one straight Metal2 stub from the slice's hub edge to
# the node's track.
set NODES {p1 {s1 op s2 inp} n1 {s1 on s2 inn} p2 {s2 op s3 inp} n2 {s2 on s3 inn}
           p3 {s3 op s4 inp} n3 {s3 on s4 inn} p4 {s4 op s1 inn} n4 {s4 on s1 inp}}
proc draw_dco {} {
    global TRACKS TP A Y0 Q NODES PINS RAILS RW
    load dco -silent
    foreach {i c x y o} [list s1 dco_slice_k [expr {-$A}] $Y0 0 s3 dco_slice $A $Y0 h \
                             s2 dco_slice [expr {-$A - $Q}] [expr {-$Y0}] v s4 dco_slice_g [expr {$A + $Q}] [expr {-$Y0}] 180] { place $c $i $x $y $o }
    # ---- hub: tracks the full width (Metal4), each node's two stubs ending on its track
    set n [llength $TRACKS]; set xl [expr {-$A - 4 * $Q - 0.6}]; set xr [expr {$A + 4 * $Q + 0.6}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {($n - 1) / 2.0 * $TP - $i * $TP}]; W metal4 0.3 $xl $y $xr $y
        set YT([lindex $TRACKS $i]) $y; if {[lindex $TRACKS $i] eq "vss"} { lappend shields $y }
    }
    foreach {node pins} $NODES {
        foreach {inst port} $pins { set x [cx [pin $inst $port]]; W metal2 0.3 $x [lindex $::INST($inst) 2] $x $YT($node); stack 2 4 $x $YT($node) }
    }
    # ---- rails: top and bottom slices' rails joined beside the hub (the bottom row is Q further
    # out): each rail steps out at its own height a, the outer ones higher
    foreach {t b} {s1 s2 s3 s4} {
        foreach r $RAILS {
            set xt [cx [pin $t $r]]; set xb [cx [pin $b $r]]; set a [expr {-2.5 + 0.9 * [lsearch $RAILS $r]}]
            W metal4 $RW $xt {$Y0 - $RW / 2.0} $xt $a $xb $a $xb {$RW / 2.0 - $Y0}
            set RX($t,$r) $xt; set RX($b,$r) $xb; set RA($r) $a
        }
    }
    # shields to vss: Metal5 from the hub's left end to the vss rail beside it
    foreach y $shields {
        set xv [expr {$y > $RA(vss) ? $RX(s1,vss) : $RX(s2,vss)}]
        stack 4 5 {$xl + 0.2} $y $xv $y; W metal5 0.3 $xv $y {$xl + 0.2} $y
    }
    # ---- the top row's rails over the slices' far ends: up to Metal5, across, each rail at its
    # own height; the left ones on to the mirror diodes and the enable inverter above
    set ytop [expr {$Y0 + $PINS(dco_slice,top)}]
    foreach r $RAILS {
        set yb [expr {$ytop + 1.0 + 0.9 * [lsearch $RAILS $r]}]
        W metal4 $RW $RX(s3,$r) $ytop $RX(s3,$r) $yb; stack 4 5 $RX(s1,$r) $yb $RX(s3,$r) $yb; W metal5 0.3 $RX(s1,$r) $yb $RX(s3,$r) $yb
    }
    set ybias [expr {$ytop + 1.0 + 0.9 * [llength $RAILS] + 0.5}]; place dco_bias bias [expr {$RX(s1,ineg) + 6.54}] $ybias
    foreach r $RAILS { W metal4 $RW $RX(s1,$r) $ytop $RX(s1,$r) {$ybias + 17.5} }
    # bias pins to their rails on Metal5, each at its own height y; the stack dx into the pin
    # (dx < 0: a Metal1 tab out to the left; dx > 1: dx - 1 out to the right)
    foreach {p r y dx} {tvss vss 0.45 0.2 Qdm itune 2.5 0.25 en en 3.1 0.2 Qdc ineg 4.0 0.25
                        ivdd vdd 6.9 1.45 vss vss 13.35 -0.6 vdd vdd 16.78 -0.6} {
        set b [pin bias $p]; set yy [expr {$ybias + $y}]
        set x [expr {$dx > 1 ? [lindex $b 3] + $dx - 1 : [lindex $b 1] + $dx}]
        if {$dx < 0} { R metal1 $x [lindex $b 2] [lindex $b 1] [lindex $b 4] }
        if {$dx > 1} { R metal1 [lindex $b 3] [lindex $b 2] {$x + 0.2} [lindex $b 4] }
        stackt [string index [lindex $b 0] end] 5 $x $yy; W metal5 0.3 $RX(s1,$r) $yy $x $yy; stack 4 5 $RX(s1,$r) $yy
    }
    # enb: from the inverter out past the rails on Metal5, down to stage 1's start-up gate
    set b [pin bias enb]; set kg [pin s1 kgR]; set xe [expr {$RX(s1,vss) - 1.0}]; set ye [expr {$ybias + 5.2}]
    stack 2 5 [cx $b] $ye; W metal5 0.3 [cx $b] $ye $xe $ye $xe [cy $kg]
    stack 3 5 $xe [cy $kg]; W metal3 0.3 $xe [cy $kg] [lindex $kg 1] [cy $kg]
    # ---- ports, in the schematic's order, on the rails and the slices' outputs
    set yp [expr {$ybias + 17.0}]
    foreach r {vcc vdd vss itune ineg en} { PIN $r metal4 {$RX(s1,$r) - $RW / 2.0} {$yp - 0.5} {$RX(s1,$r) + $RW / 2.0} $yp }
    foreach {c inst h} {clk0 s1 clkR clk1 s2 clkR clk2 s3 clkR clk3 s4 clkR
                        clk4 s1 clkL clk5 s2 clkL clk6 s3 clkL clk7 s4 clkL} { PIN $c {*}[pin $inst $h] }
    PIN divp {*}[pin s4 gR]; PIN divn {*}[pin s4 gL]
    save dco
}

draw_buf; draw_slice dco_slice 0 0; draw_slice dco_slice_k 0 1; draw_slice dco_slice_g 1 0; draw_bias; draw_dco
writeall force; gds write $OUT/dco.gds; exec $PY $ROOT/layout/kit_gds.py fix $OUT/dco.gds
puts "DCO LAYOUT DONE"; quit -noprompt
