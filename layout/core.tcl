# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

file mkdir build/layout
cd build/layout

# comparator
load comparator -silent
# (drawn here)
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
