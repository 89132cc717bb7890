# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

file mkdir build/layout
cd build/layout

# comparator
# a stale comparator.mag would be loaded under the new drawing, so start clean
file delete -force comparator.mag
load comparator -silent

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# wires with square ends, so that a corner or a wire ending on a via leaves no notch
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut centred on x y, with both metals 0.06 um around it; metal 3 and 4 pads
# are 0.5 um square to meet their minimum area
proc via {cut x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $cut]
    foreach layer [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] {
        set grown [expr {$layer in {m3 m4} ? 0.25 : $half + 0.06}]
        rect $layer [expr {$x - $grown}] [expr {$y - $grown}] [expr {$x + $grown}] [expr {$y + $grown}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y top} {
    foreach cut {via1 via2 via3} metal {m2 m3 m4} {
        via $cut $x $y
        if {$metal eq $top} break
    }
}

# single-finger mos placed by its diffusion (centre x, bottom edge y) with the gate
# contact on one side only. The generator puts its bounding box on the box corner,
# and that box takes in the poly ends and the pfet's own n-well (0.18 um around the
# diffusion, 0.31 um below it).
proc mos {name model x y w l gate} {
    set c [expr {$gate eq "top" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set left [expr {$x - ($l + 0.58) / 2}]
    if {[string match pfet* $model]} {
        box [um [expr {$left - 0.18}]] [um [expr {$y - 0.31}]] [um [expr {$left - 0.18}]] [um [expr {$y - 0.31}]]
    } else {
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
        box [um $left] [um [expr {$y - $below}]] [um $left] [um [expr {$y - $below}]]
    }
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 {*}$c
}

# substrate tap strip and ring, with metal 1 on them
proc tap_strip {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}
proc tap_ring {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_guard_draw
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$a == $c} {
            rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$a + 0.085}] [expr {$d - 0.3}]
        } else {
            rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$b + 0.085}]
        }
        rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$d + 0.17}]
    }
}

# input pair: row 1 above the centre line, row 2 below; d is a tied-off dummy
set pitch 2.6
set drain_track {A,1 1.6 B,1 0.8 A,-1 -0.8 B,-1 -1.6}
set gate_track {A,1 8.3 B,1 9.1 B,-1 -8.3 A,-1 -9.1}
foreach row {1 -1} fingers {{d A B B A d} {d B A A B d}} {
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {($k - 2.5) * $pitch}]
        set kind [lindex $fingers $k]
        if {$row == 1} {
            mos xm_${k}_top nfet_01v8_lvt $x 2.4 5 1.35 top
        } else {
            mos xm_${k}_bottom nfet_01v8_lvt $x -7.4 5 1.35 bottom
        }
        set edge [expr {2.4 * $row}]
        set pad [expr {7.56 * $row}]
        set side [expr {$x < 0 ? -1 : 1}]

        if {$kind eq "d"} {
            rect m1 [expr {8.6 * $side}] $pad [expr {$x - 0.655 * $side}] [expr {7.79 * $row}]
            rect m1 [expr {8.6 * $side}] [expr {2.0 * $row}] [expr {$x - 0.935 * $side}] [expr {2.45 * $row}]
            continue
        }

        # drain on the outer strip, source on the inner one
        set xd [expr {$x + 0.82 * $side}]
        set xs [expr {$x - 0.82 * $side}]
        set yd [dict get $drain_track $kind,$row]
        rect m1 [expr {$xd - 0.115}] $edge [expr {$xd + 0.115}] $yd
        via via1 $xd $yd
        rect m1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] 0
        via via1 $xs 0
        set yg [dict get $gate_track $kind,$row]
        rect m1 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] $yg
        via via1 $x $yg
    }
}

# pair tracks, then the P and Q risers and the input connectors outside the ring
hwire m2 1.6 -9.8 4.91
hwire m2 0.8 -2.31 9.8
hwire m2 0 -3.27 3.27
hwire m2 -0.8 -9.8 2.31
hwire m2 -1.6 -4.91 9.8
hwire m2 8.3 -9.0 4.09
hwire m2 9.1 -1.49 9.0
hwire m2 -8.3 -4.09 9.0
hwire m2 -9.1 -9.0 1.49
vwire m3 -9.0 -9.1 8.3
vwire m3 9.0 -8.3 9.1
foreach {x y} {-9.0 8.3 -9.0 -9.1 9.0 9.1 9.0 -8.3 -9.8 1.6 -9.8 -0.8 9.8 0.8 9.8 -1.6 -0.28 0} {
    via via2 $x $y
}
vwire m3 -9.8 -12.6 17.0
vwire m3 9.8 -12.6 17.0
tap_ring -8.6 -10.0 8.6 10.0

# load resistors: 18 strips of 27.5 um, ABBA in groups of four between two dummies
box [um -7.23] [um -42.86] [um -7.23] [um -42.86]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr l 27.5 nx 18 guard 0
tap_ring -8.6 -44.0 8.6 -10.0
proc strip {i} {return [expr {-7.055 + 0.83 * $i}]}
foreach {a b y} {4 5 -12.6 8 9 -12.6 12 13 -12.6 14 11 -11.7 10 7 -11.7 6 3 -11.7
                 1 4 -42.36 5 8 -42.36 9 12 -42.36 13 16 -42.36
                 15 14 -41.46 11 10 -41.46 7 6 -41.46 3 2 -41.46} {
    via via1 [strip $a] $y
    via via1 [strip $b] $y
    hwire m2 $y [strip $a] [strip $b]
}
foreach y {-12.3 -41.8} {
    rect m1 -8.6 [expr {$y - 0.2}] [expr {[strip 0] + 0.125}] [expr {$y + 0.2}]
    rect m1 8.6 [expr {$y - 0.2}] [expr {[strip 17] - 0.125}] [expr {$y + 0.2}]
}
stack [strip 1] -12.6 m3
hwire m3 -12.6 -9.8 [strip 1]
stack [strip 15] -12.6 m3
hwire m3 -12.6 [strip 15] 9.8
foreach {i x} {2 -11.0 16 11.0} {
    stack [strip $i] -11.7 m4
    hwire m4 -11.7 [strip $i] $x
    vwire m4 $x -11.9 19.91
}

# C1A on the left (bottom plate p), C1B mirrored on the right (bottom plate q)
box [um -4.63] [um 11.6] [um -4.63] [um 11.6]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1a w 1.4 l 1.4 wmin 1.4 lmin 1.4
box [um 1.37] [um 11.6] [um 1.37] [um 11.6]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1b w 1.4 l 1.4 wmin 1.4 lmin 1.4
select cell xc1b
sideways
hwire m3 12.5 -9.8 -4.5
hwire m3 12.5 4.5 9.8
vwire m4 -3.73 12.5 14.2
hwire m4 14.0 -3.93 9.8
vwire m4 3.73 10.8 12.5
hwire m4 11.0 -9.8 3.93
via via3 9.8 14.0
via via3 -9.8 11.0

# latch nmos and the tail switch
tap_strip -10.4 14.715 10.4 14.885
mos xm3 nfet_01v8 -3.0 16.0 2 0.5 bottom
mos xm4 nfet_01v8 3.0 16.0 2 0.5 bottom
mos xm7 nfet_01v8 0 16.0 1 0.15 top
foreach side {-1 1} {
    set drain [expr {2.605 * $side}]
    set source [expr {3.395 * $side}]
    set column [expr {4.0 * $side}]
    stack $source 17.0 m3
    hwire m3 17.0 $source [expr {9.8 * $side}]
    rect m1 [expr {$drain - 0.115}] 18.0 [expr {$drain + 0.115}] 19.5
    rect m1 $column 15.61 [expr {2.77 * $side}] 15.84
    rect m1 $column 21.705 [expr {2.77 * $side}] 21.935
    via via1 $column 15.725
    via via1 $column 21.82
    vwire m2 $column 15.725 21.82
}
rect m1 0.105 14.8 0.335 16.0
stack -0.28 16.5 m3
vwire m3 -0.28 0 16.5
rect m1 -0.2 17.16 0.2 17.7
stack 0 17.7 m3

# latch pmos, resets and the load switches
rect nwell -9.3 19.0 9.3 27.0
mos xm5 pfet_01v8 -3.0 19.5 2 0.5 top
mos xm6 pfet_01v8 3.0 19.5 2 0.5 top
mos xms1 pfet_01v8 8.0 19.5 0.42 0.5 top
mos xms2 pfet_01v8 -8.0 19.5 0.42 0.5 top
mos xms3 pfet_01v8 -5.5 19.5 0.42 0.15 top
mos xms4 pfet_01v8 5.5 19.5 0.42 0.15 top
mos xms5 pfet_01v8 0 19.5 0.42 0.15 top
foreach side {-1 1} {
    via via1 [expr {3.395 * $side}] 20.5
    vwire m2 [expr {3.395 * $side}] 20.5 23.8
    via via1 [expr {3.395 * $side}] 23.8

    # reset switches MS3 and MS4
    via via1 [expr {5.84 * $side}] 19.71
    vwire m2 [expr {5.84 * $side}] 19.71 23.8
    via via1 [expr {5.84 * $side}] 23.8
    rect m1 [expr {5.645 * $side}] 20.125 [expr {4.7 * $side}] 20.355
    rect m1 [expr {4.9 * $side - 0.2}] 20.125 [expr {4.9 * $side + 0.2}] 22.6
    stack [expr {4.9 * $side}] 22.6 m3

    # load switches MS1 and MS2
    via via1 [expr {8.395 * $side}] 19.71
    vwire m2 [expr {8.395 * $side}] 19.71 23.8
    via via1 [expr {8.395 * $side}] 23.8
    stack [expr {7.605 * $side}] 19.71 m4
    hwire m4 19.71 [expr {7.605 * $side}] [expr {11.0 * $side}]
    rect m1 [expr {8.23 * $side}] 20.125 [expr {7.0 * $side}] 20.355
    rect m1 [expr {7.0 * $side - 0.2}] 20.125 [expr {7.0 * $side + 0.2}] 22.6
    stack [expr {7.0 * $side}] 22.6 m3
}
rect m1 -5.395 18.3 -5.165 19.5
stack -5.28 18.3 m4
rect m1 5.165 19.2 5.395 19.5
stack 5.28 19.2 m4
rect m1 -0.2 20.125 0.2 22.6
stack 0 22.6 m3
hwire m3 22.6 -7.0 7.0
vwire m3 0 17.7 22.6

# cross coupling: outn on the left drains, outp on the right ones
stack -2.605 18.3 m4
stack 2.605 19.2 m4
hwire m4 18.3 -5.28 4.0
hwire m4 19.2 -4.0 5.28
foreach {x y} {4.0 18.3 -4.0 19.2} {
    via via2 $x $y
    via via3 $x $y
}
rect m1 -0.335 18.3 -0.105 19.5
via via1 -0.22 18.3
hwire m2 18.3 -2.605 -0.22
rect m1 0.105 19.2 0.335 19.5
via via1 0.28 19.2
hwire m2 19.2 0.28 2.605

# vdd tap row
box [um -9.0] [um 23.715] [um 9.0] [um 23.885]
paint nsc
box [um -9.08] [um 23.715] [um 9.08] [um 23.885]
paint li
box [um -9.12] [um 23.715] [um 9.12] [um 23.885]
paint nsd
rect mcon -9.0 23.715 9.0 23.885
rect m1 -9.06 23.63 9.06 23.97

# clock inverters: clk to clkb at x = -2, clkb to clkd at x = 2
mos xm8 pfet_01v8 -2.0 24.6 0.84 0.15 top
mos xm9 nfet_01v8 -2.0 27.6 0.42 0.15 bottom
mos xm10 pfet_01v8 2.0 24.6 1.68 0.15 top
mos xm11 nfet_01v8 2.0 27.6 0.84 0.15 bottom
rect m1 -2.145 25.645 -1.855 27.44
rect m1 1.855 26.485 2.145 27.44
foreach x {-2.22 1.78} top {28.02 28.44} {
    rect m1 [expr {$x - 0.115}] 23.8 [expr {$x + 0.115}] 24.6
    rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] 29.4
}
via via1 -1.72 25.02
via via1 -1.72 27.81
vwire m2 -1.72 25.02 27.81
via via1 2.0 26.96
hwire m2 26.96 -1.72 2.0
stack 2.28 25.0 m3
stack 2.28 28.02 m3
vwire m3 2.28 22.6 28.02
tap_strip -10.4 29.315 10.4 29.485

# vss along both edges ties the rings and tap rows together
foreach x {-10.6 10.6} {
    rect m1 [expr {$x < 0 ? -8.6 : 8.6}] -10.17 $x -9.83
    foreach y {-10.0 14.8 29.4} {via via1 $x $y}
    vwire m2 $x -10.0 29.4
}

# ports
set index 1
foreach {name layer x y} {vdd m2 -8.395 22.0 vss m2 -10.6 0 clk m1 -2.0 26.5 inp m3 -9.0 0
                          inn m3 9.0 0 tail m3 -0.28 10.5 outp m4 -1.0 19.2 outn m4 1.0 18.3} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    port make $index
    incr index
}

save comparator
gds write comparator

# tail_mirror
# a stale tail_mirror.mag from an earlier run would be loaded again, so start from an empty cell
file delete -force tail_mirror.mag
load tail_mirror -silent
box values 0 0 0 0

proc mirror_rect {layer x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.3fum $value}]
    paint $layer
}

proc mirror_via {type x y} {
    lassign [dict get {v1 {0.26 0.32 m1 m2} v2 {0.28 0.38 m2 m3} v3 {0.32 0.42 m3 m4}} $type] size pad lower upper
    foreach {layer half} [list $lower [expr {$pad / 2}] $upper [expr {$pad / 2}] $type [expr {$size / 2}]] {
        mirror_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# every generator here draws a cell that is symmetric about the device center
proc mirror_place {name x y} {
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2}]] \
        [format %.3fum [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2}]]
}

proc mirror_tie {x0 y0 x1 y1} {
    mirror_rect psd $x0 $y0 $x1 $y1
    mirror_rect li $x0 $y0 $x1 $y1
    mirror_rect m1 $x0 $y0 $x1 $y1
    mirror_rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    mirror_rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

# mirror rows
set pitch 3.4
set first 2.615
set bottom 3.66
set cascode 9.58
set gap [expr {($bottom + $cascode) / 2}]
set order {dummy 1 2 5 0 3 4 dummy}
set last [expr {$first + 7 * $pitch}]
set right [expr {$last + 2.615}]
set top [expr {$cascode + 3.66}]

for {set column 0} {$column < 8} {incr column} {
    set x [expr {$first + $column * $pitch}]
    set unit [lindex $order $column]
    if {$unit eq "dummy"} {set unit D$column}
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 MB$unit w 4 l 2 nf 1 guard 0
    mirror_place MB$unit $x $bottom
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 MC$unit w 4 l 1 nf 1 guard 0
    mirror_place MC$unit $x $cascode

    if {[string match D* $unit]} {
        # dummies: gate, source and drain on vss
        mirror_rect m1 [expr {$x - 1.26}] [expr {$bottom - 2.39}] [expr {$x + 1.26}] [expr {$bottom + 2.39}]
        mirror_rect m1 [expr {$x - 0.76}] [expr {$bottom + 2.39}] [expr {$x + 0.76}] [expr {$cascode + 2.39}]
        mirror_rect m1 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] [expr {$bottom - 2.39}]
        mirror_rect m1 [expr {$x - 0.5}] [expr {$cascode + 2.39}] [expr {$x + 0.5}] [expr {$top - 0.3}]
        continue
    }

    # middle node
    mirror_via v1 [expr {$x - 1.145}] [expr {$bottom + 1.5}]
    mirror_via v1 [expr {$x - 0.645}] [expr {$cascode - 1.5}]
    mirror_rect m2 [expr {$x - 1.275}] [expr {$bottom + 1.5}] [expr {$x - 1.015}] [expr {$gap + 0.13}]
    mirror_rect m2 [expr {$x - 1.275}] [expr {$gap - 0.13}] [expr {$x - 0.515}] [expr {$gap + 0.13}]
    mirror_rect m2 [expr {$x - 0.775}] [expr {$gap - 0.13}] [expr {$x - 0.515}] [expr {$cascode - 1.5}]

    # source to the tie below
    mirror_via v1 [expr {$x + 1.145}] [expr {$bottom - 1.5}]
    mirror_via v1 [expr {$x + 1.145}] 0.3
    mirror_rect m2 [expr {$x + 1.015}] 0.3 [expr {$x + 1.275}] [expr {$bottom - 1.5}]

    # cascode drain
    switch $unit {
        0 {
            mirror_via v1 [expr {$x + 0.645}] [expr {$cascode - 1.0}]
            mirror_via v1 [expr {$x + 0.645}] [expr {$bottom - 2.275}]
            mirror_rect m2 [expr {$x + 0.515}] [expr {$bottom - 2.275}] [expr {$x + 0.775}] [expr {$cascode - 1.0}]
        }
        5 {
            mirror_via v1 [expr {$x + 0.645}] [expr {$cascode - 1.0}]
            mirror_rect m2 [expr {$x + 0.515}] 0 [expr {$x + 0.775}] [expr {$cascode - 1.0}]
            set aux [expr {$x + 0.645}]
        }
        default {
            mirror_via v1 [expr {$x + 0.645}] [expr {$cascode + 1.0}]
        }
    }
}

# gate lines and tail
set exit [expr {$last - $pitch + 1.65}]
mirror_rect m1 [expr {$first + $pitch - 0.98}] [expr {$bottom - 2.39}] [expr {$exit + 0.16}] [expr {$bottom - 2.16}]
mirror_rect m1 [expr {$first + $pitch - 0.48}] [expr {$cascode + 2.16}] [expr {$exit + 0.16}] [expr {$cascode + 2.39}]
mirror_via v1 $exit [expr {$bottom - 2.275}]
mirror_via v1 $exit [expr {$cascode + 2.275}]
mirror_rect m2 0 [expr {$cascode + 0.87}] [expr {$last - $pitch + 0.775}] [expr {$cascode + 1.13}]

# substrate ring
mirror_tie 0 0 $right 0.6
mirror_tie 0 [expr {$top - 0.6}] $right $top
mirror_tie 0 0 0.6 $top
mirror_tie [expr {$right - 0.6}] 0 $right $top

# r0, ten segments of 14 um in series from bg to ibias
set rx [expr {$right + 0.6 + 4.685}]
set ry [expr {$bottom - 2.275 + 8.0}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R0 l 14 nx 10 guard 1
mirror_place R0 $rx $ry
for {set segment 0} {$segment < 9} {incr segment} {
    set x [expr {$rx + ($segment - 4.5) * 0.83}]
    set y [expr {$segment % 2 ? $ry - 8.0 : $ry + 8.0}]
    mirror_rect m1 [expr {$x - 0.125}] [expr {$y - 0.3}] [expr {$x + 0.955}] [expr {$y + 0.3}]
}

# r0 guard ring to the mirror ring
mirror_rect li [expr {$right - 0.3}] 6.0 [expr {$rx - 4.39}] 6.5

# r0 ends
set bg_end [expr {$rx - 4.5 * 0.83}]
set ibias_end [expr {$rx + 4.5 * 0.83}]
mirror_via v1 $bg_end [expr {$bottom - 2.275}]
mirror_via v1 $ibias_end [expr {$bottom - 2.275}]
mirror_rect m2 [expr {$exit - 0.16}] [expr {$bottom - 2.435}] $bg_end [expr {$bottom - 2.115}]
mirror_rect m2 [expr {$exit - 0.16}] [expr {$cascode + 2.115}] [expr {$ibias_end + 0.13}] [expr {$cascode + 2.435}]
mirror_rect m2 [expr {$ibias_end - 0.13}] [expr {$bottom - 2.275}] [expr {$ibias_end + 0.13}] [expr {$cascode + 2.405}]

# decoupling caps
# c2 is mirrored so that its bottom-plate contacts sit over the left tie
set c2_x 11.15
set c2_y 11.2
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C2 w 22 l 22
select cell C2
sideways
mirror_place C2 $c2_x $c2_y
mirror_via v2 [expr {$c2_x - 10.85}] 6.3
mirror_via v1 [expr {$c2_x - 10.85}] 6.9
mirror_rect m2 0.17 6.3 0.43 6.9

# the top plates reach bg and ibias through metal3 islands that keep 1.44 um from either cap (capm.11 asks 1.34 um)
set island [expr {$c2_x + 11.73 + 1.44}]
set c1_x [expr {$island + 1.0 + 1.44 + 8.73}]
set c1_y [expr {$c2_y + 11.2 - 8.2}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 w 16 l 16
mirror_place C1 $c1_x $c1_y
foreach {y tab_from tab_to} [list \
        5.0 [expr {$c2_x + 11.35}] [expr {$island + 0.46}] \
        [expr {$cascode + 2.275}] [expr {$island + 0.04}] [expr {$c1_x - 8.3}]] {
    mirror_rect m3 $island [expr {$y - 0.25}] [expr {$island + 1.0}] [expr {$y + 0.25}]
    mirror_rect m4 $tab_from [expr {$y - 0.25}] $tab_to [expr {$y + 0.25}]
    mirror_via v3 [expr {$island + 0.25}] $y
    mirror_via v2 [expr {$island + 0.75}] $y
}
mirror_rect m2 [expr {$island + 0.62}] [expr {$bottom - 2.275}] [expr {$island + 0.88}] 5.0
mirror_rect m2 [expr {$exit - 0.16}] [expr {$cascode + 2.085}] [expr {$island + 0.94}] [expr {$cascode + 2.465}]

# c1 bottom plate to the r0 guard ring
set tap [expr {$rx + 4.475}]
mirror_via v2 [expr {$c1_x + 8.0}] 16.4
mirror_via v1 $tap 16.4
mirror_rect m2 $tap 16.27 [expr {$c1_x + 8.0}] 16.53
mirror_rect m1 [expr {$tap - 0.16}] 15.84 [expr {$tap + 0.16}] 16.56
mirror_rect mcon [expr {$tap - 0.085}] 15.915 [expr {$tap + 0.085}] 16.085

# ports
# no device uses vdd, so its port is a lone metal1 square
foreach {name layer x0 y0 x1 y1} [list \
        vdd m1 [expr {$c1_x + 5.5}] 0 [expr {$c1_x + 6.1}] 0.6 \
        vss m1 0 0 0.6 0.6 \
        ibias m2 [expr {$ibias_end - 0.13}] [expr {$cascode + 2.145}] [expr {$ibias_end + 0.13}] [expr {$cascode + 2.405}] \
        tail m2 0 [expr {$cascode + 0.87}] 0.3 [expr {$cascode + 1.13}] \
        aux m2 [expr {$aux - 0.13}] 0 [expr {$aux + 0.13}] 0.3] {
    mirror_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# bottom gate line, probed by the mirror bench
mirror_rect m1 [expr {$first + $pitch - 0.5}] [expr {$bottom - 2.39}] [expr {$first + $pitch}] [expr {$bottom - 2.16}]
label bg c m1

save tail_mirror
gds write tail_mirror

quit -noprompt
