drc off
load array -silent
box values 0 0 0 0

# PLACEMENT
# Two rows of 33 source tiles. Unary cell t<j> takes columns j and 32-j in both rows, so each of
# its four quarters has a twin mirrored about the array's centre. The binary cells share the three
# middle columns, b3 on a diagonal pair about the centre. One dummy tile closes each row end, and
# one fills the spare middle slot.
set pitch 4.0
set columns 33
set bottom 1.0          ;# diffusion edge above each row's baseline
set baseline {9.3 -9.3} ;# row 0 grows upward, row 1 downward
set direction {1 -1}

set tiles {}
for {set j 0} {$j < 15} {incr j} {
    lappend tiles [list 0 $j t$j 32] [list 0 [expr {32 - $j}] t$j 32]
    lappend tiles [list 1 $j t$j 32] [list 1 [expr {32 - $j}] t$j 32]
}
lappend tiles {0 15 b3 32} {1 17 b3 32} {1 15 b2 32} {0 16 b1 16} {1 16 b0 8}
set dummies {{0 -1} {0 33} {1 -1} {1 33} {0 17}}

# a tracks between the rows, top to bottom. b3 sits above b2 and b1 above b0, because those
# pairs share a column and their stubs reach the channel from opposite sides.
set track_order {b3 b1 b2 b0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14}
set track_pitch 0.9

# Cells below the rows, left to right. The cells whose sources sit nearest the centre take the
# middle slots, so that every a track ends close to its own drop.
set slots {t0 t2 t4 t6 t8 t10 t12 t14 b2 b1 b0 b3 t13 t11 t9 t7 t5 t3 t1}
set slot_pitch 4.8
set unit_cascode 6      ;# cascode width of one unit, um
set cascode_finger 24   ;# and its widest finger

# The switch width and finger are SWITCH_W and SWITCH_FINGER_W of xschem/array_gen.py.
set switch_w 8
set switch_finger 8
set switch_nf [expr {$switch_w / $switch_finger}]
set switch_gap [expr {$slot_pitch / 2.0}] ;# Mp to Mn, and every switch to the next

# HELPERS
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# square cut of a via with its metals around it
proc cut {via lower upper x y {size 0.32} {margin 0.09}} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $margin}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ry {row offset} {
    global baseline direction
    return [expr {[lindex $baseline $row] + [lindex $direction $row] * $offset}]
}

proc device {kind w l top {nf 1}} {
    set p [sky130::${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $top
    dict set p botc [expr {1 - $top}]
    return [magic::gencell_makecell sky130::$kind {*}$p]
}

proc place {cell name x y row} {
    if {$row == 1} {
        getcell $cell v child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

# DEVICES
# A generated device of finger width W has its diffusion from -W/2 - 0.18 to W/2 - 0.18 about its
# origin with the gate contacts on top, and mirrored with the contacts below. Its source and drain
# stripes lie L + 0.29 apart.
foreach w {32 16 8 30} { set source($w) [device sky130_fd_pr__pfet_01v8 $w 2 1] }
foreach bit $slots {
    set units [expr {[string index $bit 0] eq "t" ? 16 : 1 << [string index $bit 1]}]
    set width [expr {$unit_cascode * $units}]
    set w [expr {min($width, $cascode_finger)}]
    set nf [expr {$width / $w}]
    if {![info exists made($w,$nf)]} { set made($w,$nf) [device sky130_fd_pr__pfet_01v8_lvt $w 0.5 1 $nf] }
    set cascode($bit) [list $made($w,$nf) $w $nf]
}
set switch [device sky130_fd_pr__pfet_01v8_lvt $switch_finger 0.35 0 $switch_nf]

proc xs {column} { global pitch; return [expr {$column * $pitch + 1.5}] }

# SOURCE TILES
foreach tile $tiles {
    lassign $tile row column bit ws
    set s [xs $column]
    place $source($ws) src_${bit}_${row}_$column $s [ry $row [expr {$bottom + $ws / 2.0 + 0.18}]] $row

    # gate contact of a short source up to the vbp line
    if {$ws < 32} {
        rect metal1 [expr {$s - 0.2}] [ry $row [expr {$bottom + $ws + 0.205}]] [expr {$s + 0.2}] [ry $row 33.3]
    }

    # avdd onto the source
    foreach offset [list [expr {$bottom + 0.4}] [expr {$bottom + $ws - 0.4}]] {
        cut via1 metal1 metal2 [expr {$s - 1.145}] [ry $row $offset] 0.26 0.06
    }

    # drain down to the a track
    set y_track [expr {8.1 - $track_pitch * [lsearch $track_order $bit]}]
    cut via1 metal1 metal2 [expr {$s + 1.145}] [ry $row [expr {$bottom + 0.4}]] 0.26 0.06
    rect metal2 [expr {$s + 0.935}] [ry $row [expr {$bottom + 0.4}]] [expr {$s + 1.355}] $y_track
    cut via2 metal2 metal3 [expr {$s + 1.145}] $y_track
}

foreach dummy $dummies {
    lassign $dummy row column
    set s [xs $column]
    place $source(30) dsrc_${row}_$column $s [ry $row [expr {$bottom + 15.18}]] $row
    # gate, source and drain all on avdd
    rect metal1 [expr {$s - 1.26}] [ry $row [expr {$bottom + 0.565}]] [expr {$s + 1.26}] [ry $row [expr {$bottom + 30.435}]]
    foreach offset [list [expr {$bottom + 0.4}] [expr {$bottom + 29.6}]] {
        cut via1 metal1 metal2 [expr {$s - 1.145}] [ry $row $offset] 0.26 0.06
    }
}

# ROWS
set left [expr {-$pitch - 0.8}]
set right [expr {($columns + 1) * $pitch}]
foreach row {0 1} {
    # vbp line
    rect metal1 [expr {[xs 0] - 0.98}] [ry $row 33.205] [expr {[xs 32] + 0.98}] [ry $row 33.705]

    # n-well taps on both sides, and avdd down every source column
    foreach band {{-1.2 -0.2 -0.95 -0.45 -1.05 -0.35} {34.0 35.0 34.25 34.75 34.15 34.85}} {
        lassign $band d1 d2 c1 c2 m1 m2
        rect nsubdiff $left [ry $row $d1] $right [ry $row $d2]
        rect nsc [expr {$left + 0.25}] [ry $row $c1] [expr {$right - 0.25}] [ry $row $c2]
        rect locali [expr {$left + 0.17}] [ry $row [expr {$c1 - 0.08}]] [expr {$right - 0.17}] [ry $row [expr {$c2 + 0.08}]]
        rect mcon [expr {$left + 0.25}] [ry $row $c1] [expr {$right - 0.25}] [ry $row $c2]
        rect metal1 [expr {$left + 0.1}] [ry $row $m1] [expr {$right - 0.1}] [ry $row $m2]
    }
    rect metal2 $left [ry $row 33.9] $right [ry $row 35.9]
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {[xs $column] - 1.145}]
        cut via1 metal1 metal2 $x [ry $row -0.7] 0.26 0.06
        cut via1 metal1 metal2 $x [ry $row 34.5] 0.26 0.06
    }

    # a tap column left of every source, since the middle of a 32 um source is more than 15 um
    # from the bands
    for {set column -1} {$column <= $columns + 1} {incr column} {
        set x [expr {[xs $column] - 1.86}]
        rect nsubdiff [expr {$x - 0.205}] [ry $row -0.2] [expr {$x + 0.205}] [ry $row 34.0]
        rect nsc [expr {$x - 0.085}] [ry $row 0.3] [expr {$x + 0.085}] [ry $row 33.6]
        rect locali [expr {$x - 0.165}] [ry $row 0.22] [expr {$x + 0.165}] [ry $row 33.68]
    }
}

# avdd columns through both rows and the channel, so that the rows meet in metal and not only in the well
for {set column -1} {$column <= $columns} {incr column} {
    set x [expr {[xs $column] - 1.145}]
    rect metal2 [expr {$x - 0.3}] [ry 1 33.9] [expr {$x + 0.3}] [ry 0 33.9]
}

# VBP PORT
# vbp joins the two rows on the left, in metal3 over the end dummies.
set x_vbp [expr {$left - 1.5}]
set x_edge [expr {$right + 1.5}]
foreach row {0 1} {
    set y [ry $row 33.455]
    cut via1 metal1 metal2 3.0 $y 0.26 0.09
    cut via2 metal2 metal3 3.0 $y
    rect metal3 $x_vbp [expr {$y - 0.3}] 3.3 [expr {$y + 0.3}]
}
rect metal3 [expr {$x_vbp - 0.3}] [ry 1 33.755] [expr {$x_vbp + 0.3}] [ry 0 33.755]
tag vbp metal3 [expr {$x_vbp - 0.3}] -1 [expr {$x_vbp + 0.3}] 1
tag avdd metal2 $left [ry 0 34.5] [expr {$left + 1}] [ry 0 35.5]

# CELL ROWS
# Each cell's cascode sits right above its own switch pair. Cascode drains and switch sources meet
# on a short metal1 strap, so the s node carries no long wire, and the long a track lands on the
# cascode sources.
proc xcell {bit} {
    global slots slot_pitch
    return [expr {[xs 16] + ([lsearch $slots $bit] - [llength $slots] / 2) * $slot_pitch}]
}

set y_cascode [expr {[ry 1 35.9] - 1.8 - $cascode_finger}] ;# diffusion bottom of every cascode
set y_tap [expr {$y_cascode - 1.45}]
set switch_top [expr {$y_cascode - 2.5}]
set y_switch [expr {$switch_top - $switch_finger / 2.0 - 0.18}]
set switch_bottom [expr {$y_switch - $switch_finger / 2.0 + 0.18}]
set y_vbc [expr {$y_cascode + $cascode_finger + 0.635}]
set y_bus [expr {$y_switch - 5.2}]
set y_stub [expr {$y_bus - 7.5}]
set y_pin [expr {$y_bus - 8.7}]
set first [expr {[xcell [lindex $slots 0]] - 1.5 * $switch_gap}]
set last [expr {[xcell [lindex $slots end]] + 1.5 * $switch_gap}]
set x1 [expr {$first - 3.0}]
set x2 [expr {$last + 3.0}]

# Stripe k of a device of nf fingers lies at (k - nf/2)(L + 0.29). Even stripes of a cascode are
# its source, odd ones its drain, and the other way round for a switch, so that a two-finger
# switch has one source stripe between its drains.
proc stripes {nf step parity} {
    set list {}
    for {set k $parity} {$k <= $nf} {incr k 2} { lappend list [expr {($k - $nf / 2.0) * $step}] }
    return $list
}

proc switch_device {name x} {
    global switch switch_nf switch_finger y_switch switch_bottom y_stub y_pin
    place $switch $name $x $y_switch 0
    set drains [stripes $switch_nf 0.64 0]
    set y [expr {$switch_bottom + 0.4}]
    foreach d $drains { cut via1 metal1 metal2 [expr {$x + $d}] $y 0.26 0.08 }
    set d [lindex $drains end]
    rect metal2 [expr {$x + [lindex $drains 0] - 0.21}] [expr {$y - 0.21}] [expr {$x + $d + 0.21}] [expr {$y + 0.21}]
    rect metal2 [expr {$x + $d - 0.21}] $y [expr {$x + $d + 0.21}] $y_stub

    # gate contacts joined, down to the pin
    set reach [expr {0.32 * ($switch_nf - 1) + 0.155}]
    rect metal1 [expr {$x - $reach}] [expr {$switch_bottom - 0.435}] [expr {$x + $reach}] [expr {$switch_bottom - 0.205}]
    rect metal1 [expr {$x - 0.155}] [expr {$switch_bottom - 0.435}] [expr {$x + 0.155}] $y_pin
}

foreach bit $slots {
    set x [xcell $bit]
    lassign $cascode($bit) cell w nf
    place $cell cas_$bit $x [expr {$y_cascode + $w / 2.0 + 0.18}] 0
    set top [expr {$y_cascode + $w}]

    # gates up to the vbc line
    if {$w < $cascode_finger} {
        rect metal1 [expr {$x - 0.23}] [expr {$top + 0.205}] [expr {$x + 0.23}] $y_vbc
    }

    # sources onto the a strap, and the drop from the a track
    set y_a [expr {$top - 0.35}]
    foreach k [stripes $nf 0.79 0] { cut via1 metal1 metal2 [expr {$x + $k}] $y_a 0.26 0.06 }
    rect metal2 [expr {$x - 1.8}] [expr {$y_a - 0.19}] [expr {$x + 1.8}] [expr {$y_a + 0.19}]
    set y_track [expr {8.1 - $track_pitch * [lsearch $track_order $bit]}]
    cut via2 metal2 metal3 $x $y_a
    cut via3 metal3 metal4 $x $y_a 0.32 0.1
    cut via3 metal3 metal4 $x $y_track 0.32 0.1
    rect metal4 [expr {$x - 0.3}] $y_a [expr {$x + 0.3}] $y_track

    # switch pair, Mp then Mn in the same orientation, so the outn branch is the outp branch moved
    # sideways. Both drain stubs cross both buses and differ only in the via to their own bus.
    set xp [expr {$x - $switch_gap / 2.0}]
    set xn [expr {$x + $switch_gap / 2.0}]
    switch_device mp_$bit $xp
    switch_device mn_$bit $xn
    cut via2 metal2 metal3 [expr {$xp + [lindex [stripes $switch_nf 0.64 0] end]}] [expr {$y_bus - 2.5}]
    cut via2 metal2 metal3 [expr {$xn + [lindex [stripes $switch_nf 0.64 0] end]}] [expr {$y_bus - 5.0}]
    tag gp_$bit metal1 [expr {$xp - 0.155}] $y_pin [expr {$xp + 0.155}] [expr {$y_pin + 0.5}]
    tag gn_$bit metal1 [expr {$xn - 0.155}] $y_pin [expr {$xn + 0.155}] [expr {$y_pin + 0.5}]

    # s strap: cascode drains to both switch sources
    set ends {}
    foreach k [stripes $nf 0.79 1] {
        lappend ends [expr {$x + $k}]
        rect metal1 [expr {$x + $k - 0.115}] [expr {$y_cascode - 0.6}] [expr {$x + $k + 0.115}] [expr {$y_cascode + 0.1}]
    }
    foreach xw [list $xp $xn] {
        foreach k [stripes $switch_nf 0.64 1] {
            lappend ends [expr {$xw + $k}]
            rect metal1 [expr {$xw + $k - 0.115}] [expr {$switch_top - 0.1}] [expr {$xw + $k + 0.115}] [expr {$y_cascode - 0.3}]
        }
    }
    set xa [expr {[tcl::mathfunc::min {*}$ends] - 0.115}]
    set xb [expr {[tcl::mathfunc::max {*}$ends] + 0.115}]
    rect metal1 $xa [expr {$y_cascode - 0.6}] $xb [expr {$y_cascode - 0.3}]
    tag s_$bit metal1 $xa [expr {$y_cascode - 0.6}] [expr {$xa + 0.23}] [expr {$y_cascode - 0.3}]
}

# vbc line over the cascode gates, out to its port on the right
set x_vbc [expr {$x2 - 1.6}]
rect metal1 [expr {$first + 1.0}] [expr {$y_vbc - 0.43}] $x_vbc [expr {$y_vbc}]
cut via1 metal1 metal2 $x_vbc [expr {$y_vbc - 0.215}] 0.26 0.09
cut via2 metal2 metal3 $x_vbc [expr {$y_vbc - 0.215}]
tag vbc metal3 [expr {$x_vbc - 0.25}] [expr {$y_vbc - 0.465}] [expr {$x_vbc + 0.25}] [expr {$y_vbc + 0.035}]

# n-well tap band between cascodes and switches, in local interconnect under the s straps,
# tied to avdd at both ends
rect nsubdiff $x1 [expr {$y_tap - 0.35}] $x2 [expr {$y_tap + 0.35}]
rect nsc [expr {$x1 + 0.25}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.25}] [expr {$y_tap + 0.085}]
rect locali [expr {$x1 + 0.17}] [expr {$y_tap - 0.165}] [expr {$x2 - 0.17}] [expr {$y_tap + 0.165}]
foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    rect mcon [expr {$x - 0.085}] [expr {$y_tap - 0.085}] [expr {$x + 0.085}] [expr {$y_tap + 0.085}]
    cut via1 metal1 metal2 $x $y_tap 0.26 0.06
}

# dummy switches at both ends, tied to the tap band above them
set reach [expr {0.32 * $switch_nf + 0.115}]
foreach {name x} [list dsw_left $first dsw_right $last] {
    place $switch $name $x $y_switch 0
    rect metal1 [expr {$x - $reach}] [expr {$switch_bottom - 0.435}] [expr {$x + $reach}] [expr {$y_tap + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y_tap - 0.085}] [expr {$x + 0.085}] [expr {$y_tap + 0.085}]
}

# OUTPUT BUSES
# avdd shields outside outp and outn, so each bus has the other and one avdd line beside it
rect metal3 $x1 [expr {$y_bus - 1.0}] $x2 $y_bus
rect metal3 $x1 [expr {$y_bus - 3.5}] $x2 [expr {$y_bus - 1.5}]
rect metal3 $x1 [expr {$y_bus - 6.0}] $x2 [expr {$y_bus - 4.0}]
rect metal3 $x1 [expr {$y_bus - 7.5}] $x2 [expr {$y_bus - 6.5}]
tag outp metal3 $x1 [expr {$y_bus - 3.5}] [expr {$x1 + 1}] [expr {$y_bus - 1.5}]
tag outn metal3 $x1 [expr {$y_bus - 6.0}] [expr {$x1 + 1}] [expr {$y_bus - 4.0}]
foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    rect metal2 [expr {$x - 0.3}] [ry 1 34.0] [expr {$x + 0.3}] $y_stub
    cut via2 metal2 metal3 $x [expr {$y_bus - 0.5}]
    cut via2 metal2 metal3 $x [expr {$y_bus - 7.0}]
}

# A TRACKS
# Each track runs only between its outermost stubs and its drop to the cascode.
foreach bit $track_order {
    set ends [list [xcell $bit]]
    foreach tile $tiles {
        if {[lindex $tile 2] eq $bit} { lappend ends [expr {[xs [lindex $tile 1]] + 1.145}] }
    }
    set xa [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
    set xb [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    set y [expr {8.1 - $track_pitch * [lsearch $track_order $bit]}]
    rect metal3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
    tag a_$bit metal3 $xa [expr {$y - 0.2}] [expr {$xa + 0.3}] [expr {$y + 0.2}]
}

# WELL
# The well reaches under the buses, pins and the vbp join too, and 3 um past that join and as far on
# the right, so that the bias lines couple as little as they can to the substrate ring.
rect nwell [expr {$x_vbp - 3.0}] [expr {$y_pin - 0.5}] [expr {$x_edge + 3.0}] [ry 0 37.4]

# SUBSTRATE RING
# A p-tap ring on vsub outside the well. Without it the substrate under the well is a node of
# its own, held only by the well capacitance, and the converter's runs took a quarter more time points.
set ring [list [expr {$x_vbp - 4.6}] [expr {$y_pin - 2.1}] [expr {$x_edge + 4.6}] [ry 0 39.0]]
lassign $ring x1 y1 x2 y2
foreach {layer inset} {psubdiff 0.0 locali 0.095 metal1 0.075} {
    set width [expr {0.6 - 2 * $inset}]
    set a [expr {$x1 + $inset}]
    set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]
    set d [expr {$y2 - $inset}]
    rect $layer $a $b $c [expr {$b + $width}]
    rect $layer $a [expr {$d - $width}] $c $d
    rect $layer $a $b [expr {$a + $width}] $d
    rect $layer [expr {$c - $width}] $b $c $d
}
foreach layer {psc mcon} {
    set a [expr {$x1 + 0.175}]
    set b [expr {$y1 + 0.175}]
    set c [expr {$x2 - 0.175}]
    set d [expr {$y2 - 0.175}]
    rect $layer $a $b $c [expr {$b + 0.25}]
    rect $layer $a [expr {$d - 0.25}] $c $d
    rect $layer $a [expr {$b + 0.6}] [expr {$a + 0.25}] [expr {$d - 0.6}]
    rect $layer [expr {$c - 0.25}] [expr {$b + 0.6}] $c [expr {$d - 0.6}]
}
tag vsub metal1 [expr {$x1 + 0.075}] [expr {$y1 + 0.075}] [expr {$x1 + 1.0}] [expr {$y1 + 0.525}]

# OUTPUT
select top cell
puts "array bounding box (um): [box values]"
file mkdir build/layout
gds write build/layout/array.gds
quit -noprompt
