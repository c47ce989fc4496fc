drc off
load array -silent
box values 0 0 0 0

# PLACEMENT
# Two rows of 33 tiles, each tile a source and its cascode. Unary cell t<j> takes columns j and
# 32-j in both rows, so each of its four quarters has a twin mirrored about the array's centre.
# The binary cells share the three middle columns, b3 on a diagonal pair about the centre. One
# dummy tile closes each row end, and one fills the spare middle slot.
set pitch 5.2
set columns 33
set bottom 1.0          ;# diffusion edge above each row's baseline
set baseline {9.3 -9.3} ;# row 0 grows upward, row 1 downward
set direction {1 -1}

set tiles {}
for {set j 0} {$j < 15} {incr j} {
    lappend tiles [list 0 $j t$j 0 32 24] [list 0 [expr {32 - $j}] t$j 1 32 24]
    lappend tiles [list 1 $j t$j 2 32 24] [list 1 [expr {32 - $j}] t$j 3 32 24]
}
lappend tiles {0 15 b3 0 32 24} {1 17 b3 1 32 24} {1 15 b2 0 32 24} {0 16 b1 0 16 12} {1 16 b0 0 8 6}
set dummies {{0 -1} {0 33} {1 -1} {1 33} {0 17}}

# s tracks between the rows, top to bottom. b3 sits above b2 and b1 above b0, because those
# pairs share a column and their stubs reach the channel from opposite sides.
set cells {b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14}
set track_order {b3 b1 b2 b0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14}
set track_pitch 0.9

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

proc device {kind w l top} {
    set p [sky130::${kind}_defaults]
    dict set p w $w
    dict set p l $l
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
# A generated device of width W has its diffusion from -W/2 - 0.18 to W/2 - 0.18 about its origin
# with the gate contact on top, and mirrored with the contact below.
foreach w {32 16 8 30} { set source($w) [device sky130_fd_pr__pfet_01v8 $w 2 1] }
foreach w {24 12 6 22} { set cascode($w) [device sky130_fd_pr__pfet_01v8_lvt $w 0.5 0] }
set switch [device sky130_fd_pr__pfet_01v8_lvt 8 0.35 0]

proc xs {column} { global pitch; return [expr {$column * $pitch + 1.5}] }
proc xc {column} { return [expr {[xs $column] + 2.23}] }

# TILES
foreach tile $tiles {
    lassign $tile row column bit quarter ws wc
    set s [xs $column]
    set c [xc $column]
    place $source($ws) src_${bit}_$quarter $s [ry $row [expr {$bottom + $ws / 2.0 + 0.18}]] $row
    place $cascode($wc) cas_${bit}_$quarter $c [ry $row [expr {$bottom + $wc / 2.0 - 0.18}]] $row

    # source drain to cascode source
    rect metal1 [expr {$s + 1.03}] [ry $row $bottom] [expr {$s + 1.95}] [ry $row [expr {$bottom + $wc}]]
    tag a_${bit}_$quarter metal1 [expr {$s + 1.03}] [ry $row [expr {$bottom + 1}]] [expr {$s + 1.95}] [ry $row [expr {$bottom + 2}]]

    # gate contact of a short source up to the vbp line
    if {$ws < 32} {
        rect metal1 [expr {$s - 0.2}] [ry $row [expr {$bottom + $ws + 0.205}]] [expr {$s + 0.2}] [ry $row 33.3]
    }

    # avdd onto the source
    foreach offset [list [expr {$bottom + 0.4}] [expr {$bottom + $ws - 0.4}]] {
        cut via1 metal1 metal2 [expr {$s - 1.145}] [ry $row $offset] 0.26 0.06
    }

    # cascode drain down to the s track
    set track [lsearch $track_order $bit]
    set y_track [expr {8.1 - $track_pitch * $track}]
    cut via1 metal1 metal2 [expr {$c + 0.395}] [ry $row [expr {$bottom + 0.4}]] 0.26 0.06
    rect metal2 [expr {$c + 0.185}] [ry $row [expr {$bottom + 0.4}]] [expr {$c + 0.605}] $y_track
    cut via2 metal2 metal3 [expr {$c + 0.395}] $y_track
}

foreach dummy $dummies {
    lassign $dummy row column
    set s [xs $column]
    set c [xc $column]
    place $source(30) dsrc_${row}_$column $s [ry $row [expr {$bottom + 15.18}]] $row
    place $cascode(22) dcas_${row}_$column $c [ry $row [expr {$bottom + 11.82}]] $row
    # gates, sources and drains all on avdd
    rect metal1 [expr {$s - 1.26}] [ry $row [expr {$bottom + 0.565}]] [expr {$c + 0.51}] [ry $row [expr {$bottom + 30.435}]]
    foreach offset [list [expr {$bottom + 0.4}] [expr {$bottom + 29.6}]] {
        cut via1 metal1 metal2 [expr {$s - 1.145}] [ry $row $offset] 0.26 0.06
    }
}

# ROWS
set left [expr {-$pitch - 0.8}]
set right [expr {($columns + 1) * $pitch}]
foreach row {0 1} {
    # bias lines
    rect metal1 [expr {[xs 0] - 0.98}] [ry $row 33.205] [expr {[xs 32] + 0.98}] [ry $row 33.705]
    rect metal1 [expr {[xc 0] - 0.23}] [ry $row 0.3] [expr {[xc 32] + 0.23}] [ry $row 0.8]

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

# BIAS PORTS
# vbp joins the two rows on the left, vbc on the right, in metal3 over the end dummies.
set x_vbp [expr {$left - 1.5}]
set x_vbc [expr {$right + 1.5}]
foreach row {0 1} {
    set y [ry $row 33.455]
    cut via1 metal1 metal2 3.0 $y 0.26 0.09
    cut via2 metal2 metal3 3.0 $y
    rect metal3 $x_vbp [expr {$y - 0.3}] 3.3 [expr {$y + 0.3}]
    set y [ry $row 0.55]
    set x [expr {[xs 32] + 0.5}]
    cut via1 metal1 metal2 $x $y 0.26 0.09
    cut via2 metal2 metal3 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] $x_vbc [expr {$y + 0.3}]
}
rect metal3 [expr {$x_vbp - 0.3}] [ry 1 33.755] [expr {$x_vbp + 0.3}] [ry 0 33.755]
tag vbp metal3 [expr {$x_vbp - 0.3}] -1 [expr {$x_vbp + 0.3}] 1
rect metal3 [expr {$x_vbc - 0.3}] [ry 1 0.85] [expr {$x_vbc + 0.3}] [ry 0 0.85]
tag vbc metal3 [expr {$x_vbc - 0.3}] -1 [expr {$x_vbc + 0.3}] 1
tag avdd metal2 $left [ry 0 34.5] [expr {$left + 1}] [ry 0 35.5]

# S TRACKS
# Each track runs only between its outermost stubs and its drop to the switches.
set x_first [expr {[xs 16] + 1.0 - 9 * 3.2 - 0.8}]
foreach bit $track_order {
    set ends [list [expr {$x_first + 3.2 * [lsearch $cells $bit] + 0.48}]]
    foreach tile $tiles {
        if {[lindex $tile 2] eq $bit} { lappend ends [expr {[xc [lindex $tile 1]] + 0.395}] }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.4}]
    set y [expr {8.1 - $track_pitch * [lsearch $track_order $bit]}]
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    tag s_$bit metal3 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.3}] [expr {$y + 0.2}]
}

# SWITCHES
# Every switch sits 1.6 um from the next, each pair as Mp then Mn in the same orientation, so the
# outn branch is the outp branch moved 1.6 um to the right. Both drain stubs cross both buses
# and differ only in the via that lands on their own bus.
set y_switch -50.6
set y_bus -55.8
set y_stub [expr {$y_bus - 7.5}]
set y_pin -64.5

proc switch_device {name x} {
    global switch y_switch y_stub y_bus y_pin
    place $switch $name $x $y_switch 0
    set d [expr {$x + 0.32}]
    cut via1 metal1 metal2 $d [expr {$y_switch - 3.42}] 0.26 0.08
    rect metal2 [expr {$d - 0.21}] [expr {$y_switch - 3.42}] [expr {$d + 0.21}] $y_stub
    rect metal1 [expr {$x - 0.155}] [expr {$y_switch - 4.255}] [expr {$x + 0.155}] $y_pin
}

for {set index 0} {$index < 19} {incr index} {
    set bit [lindex $cells $index]
    set xp [expr {$x_first + 3.2 * $index}]
    set xn [expr {$xp + 1.6}]
    switch_device mp_$bit $xp
    switch_device mn_$bit $xn
    cut via2 metal2 metal3 [expr {$xp + 0.32}] [expr {$y_bus - 2.5}]
    cut via2 metal2 metal3 [expr {$xn + 0.32}] [expr {$y_bus - 5.0}]
    tag gp_$bit metal1 [expr {$xp - 0.155}] $y_pin [expr {$xp + 0.155}] [expr {$y_pin + 0.5}]
    tag gn_$bit metal1 [expr {$xn - 0.155}] $y_pin [expr {$xn + 0.155}] [expr {$y_pin + 0.5}]

    # common source, and its drop from the s track
    foreach x [list $xp $xn] {
        rect metal1 [expr {$x - 0.435}] [expr {$y_switch + 4.18}] [expr {$x - 0.205}] [expr {$y_switch + 4.4}]
    }
    rect metal1 [expr {$xp - 0.435}] [expr {$y_switch + 4.4}] [expr {$xn - 0.205}] [expr {$y_switch + 5.0}]
    set x [expr {$xp + 0.48}]
    set y [expr {$y_switch + 4.7}]
    cut via1 metal1 metal2 $x $y 0.26 0.09
    cut via2 metal2 metal3 $x $y
    cut via3 metal3 metal4 $x $y 0.32 0.1
    set y_track [expr {8.1 - $track_pitch * [lsearch $track_order $bit]}]
    cut via3 metal3 metal4 $x $y_track 0.32 0.1
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y_track
}

# dummy switches at both ends, tied to the tap above them
foreach x [list [expr {$x_first - 1.6}] [expr {$x_first + 3.2 * 19}]] {
    place $switch dsw_$x $x $y_switch 0
    rect metal1 [expr {$x - 0.435}] [expr {$y_switch - 4.255}] [expr {$x + 0.435}] [ry 1 34.5]
}

# OUTPUT BUSES
# avdd shields outside outp and outn, so each bus has the other and one avdd line beside it
set x1 [expr {$x_first - 4.6}]
set x2 [expr {$x_first + 3.2 * 19 + 3.0}]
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

# WELL
# The well reaches under the buses, pins and bias joins too, and 3 um past the bias joins, so that
# the bias lines couple as little as they can to the substrate ring.
rect nwell [expr {$x_vbp - 3.0}] [expr {$y_pin - 0.5}] [expr {$x_vbc + 3.0}] [ry 0 37.4]

# SUBSTRATE RING
# A p-tap ring on vsub outside the well. Without it the substrate under the well is a node of
# its own, held only by the well capacitance, and the converter's runs took a quarter more time points.
set ring [list [expr {$x_vbp - 4.6}] [expr {$y_pin - 2.1}] [expr {$x_vbc + 4.6}] [ry 0 39.0]]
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
