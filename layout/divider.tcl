# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

# device table: kind name model w l nf m, then the nets
set ::root [pwd]
set ::table {}
foreach line [split [exec python3 $::root/xschem/make_divider.py --table] \n] {
    if {[llength $line]} {lappend ::table $line}
}

file mkdir build/layout
cd build/layout

set ::device_pins [dict create]
set ::device_size {0 0}
if {[file exists $::root/layout/divider_devices.tcl]} {
    source $::root/layout/divider_devices.tcl
}

file delete -force divider.mag
load divider -silent
box values 0 0 0 0

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut centred on x y with both metals around it; metal 3 and 4 pads are
# 0.5 um square to meet their minimum area
proc via {cut x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $cut]
    foreach layer [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] {
        set grown [expr {$layer in {m3 m4} ? 0.25 : $half + 0.06}]
        rect $layer [expr {$x - $grown}] [expr {$y - $grown}] [expr {$x + $grown}] [expr {$y + $grown}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from one metal to another at x y
proc climb {from to x y} {
    set order {m1 m2 m3 m4}
    set low [lsearch $order $from]
    set high [lsearch $order $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        via [lindex {via1 via2 via3} $level] $x $y
    }
}

# table lookups
proc entry {name} {
    foreach device $::table {
        if {[lindex $device 1] eq $name} {return $device}
    }
    error "$name is not in the device table"
}
proc model {name} {lindex [entry $name] 2}
proc width {name} {lindex [entry $name] 3}
proc length {name} {lindex [entry $name] 4}
proc nets {name} {lrange [entry $name] 7 end}
proc named {pattern} {
    set found {}
    foreach device $::table {
        if {[regexp $pattern [lindex $device 1]]} {lappend found [lindex $device 1]}
    }
    return $found
}

# the end of a chain that leaves toward the next device, and the one it enters by
proc shared {first second} {
    foreach net [lrange [nets $first] 0 1] {
        if {$net in [lrange [nets $second] 0 1]} {return $net}
    }
    error "$first and $second share no net"
}
proc other {name net} {
    lassign [nets $name] a b
    if {$a eq $net} {return $b}
    if {$b eq $net} {return $a}
    error "$name has no end on $net"
}

# horizontal res_high_po strips from one generator call, centred on x y
proc strips {cell model length count x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $cell l $length nx $count guard 0
    select cell $cell
    clockwise 90
    select cell $cell
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2.0}]] [um [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2.0}]]
}

proc pitch {width} {expr {$width + 0.48}}
proc span {length} {expr {$length + 4.16}}

# contact head of a strip centred on x y at side -1 (left) or 1 (right): x1 x2 y1 y2
proc head {x y width length side} {
    set inner [expr {$x + $side * ($length / 2 + 0.05)}]
    set outer [expr {$x + $side * ($length / 2 + 1.95)}]
    set half [expr {$width / 2 - 0.05}]
    list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] [expr {$y - $half}] [expr {$y + $half}]
}

# metal 1 across two heads: over their common x if they are stacked, else over their common y
proc bridge {a b} {
    lassign $a ax1 ax2 ay1 ay2
    lassign $b bx1 bx2 by1 by2
    if {min($ax2, $bx2) > max($ax1, $bx1)} {
        rect m1 [expr {max($ax1, $bx1)}] [expr {($ay1 + $ay2) / 2}] [expr {min($ax2, $bx2)}] [expr {($by1 + $by2) / 2}]
    } else {
        rect m1 [expr {($ax1 + $ax2) / 2}] [expr {max($ay1, $by1)}] [expr {($bx1 + $bx2) / 2}] [expr {min($ay2, $by2)}]
    }
}

# heads by net, for the wiring
set ::heads [dict create]
proc keep {net head} {dict lappend ::heads $net $head}

# a via onto a head at height y, with metal 1 stretched to y when it falls outside it
proc land {head y} {
    lassign $head x1 x2 y1 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$y < $y1 + 0.2 || $y > $y2 - 0.2} {
        rect m1 $x1 [expr {min($y, $y1 + 1) - 0.25}] $x2 [expr {max($y, $y2 - 1) + 0.25}]
    }
    via via1 $x $y
    return $x
}

# the head of a net nearest to height y, among those left of x
proc nearest {net y {limit 1e9}} {
    set best {}
    foreach head [dict get $::heads $net] {
        lassign $head x1 x2 y1 y2
        if {$x2 > $limit} continue
        set distance [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
        if {$best eq "" || $distance < [lindex $best 0]} {set best [list $distance $head]}
    }
    lindex $best 1
}

# devices cell
box values 0 0 0 0
if {[file exists divider_devices.mag]} {
    getcell divider_devices child 0 0 parent 0 0
}
lassign $::device_size device_width device_height
proc pin {net} {
    if {![dict exists $::device_pins $net]} {error "divider_devices gives no pin for $net"}
    dict get $::device_pins $net
}

# trim block
# step 0 starts in the middle of the bottom row; after it the steps go two to a row,
# turning at alternate sides, so that every junction sits level with its node pin.
# rfill takes the free slot at the bottom left.
set steps [named {^Rstep[0-9]+$}]
set rows [expr {([llength $steps] + 2) / 2}]
set entry [list [other [lindex $steps 0] [shared [lindex $steps 0] [lindex $steps 1]]]]
foreach name $steps {
    lappend entry [other $name [lindex $entry end]]
}

set slots [dict create 0,left {Rfill 0}]
set middle_nets {}
foreach name $steps index [lsearch -all $steps *] {
    set row [expr {($index + 1) / 2}]
    set flow [expr {$row % 2 ? -1 : 1}]
    if {$row == 0} {
        set side right
    } else {
        set side [expr {($index % 2) == ($flow < 0) ? "right" : "left"}]
    }
    dict set slots $row,$side [list $name $flow]
    if {$row == 0 || $index % 2 == 0} {lappend middle_nets [lindex $entry $index]}
}
set first_net [lindex $entry 0]
set last_net [lindex $entry end]

set gap 0.6
set left_span 0
set right_span 0
for {set row 0} {$row < $rows} {incr row} {
    set left_span [expr {max($left_span, [span [length [lindex [dict get $slots $row,left] 0]]])}]
    set right_span [expr {max($right_span, [span [length [lindex [dict get $slots $row,right] 0]]])}]
}
set trim_left [expr {$device_width + 3.0}]
set trim_middle [expr {$trim_left + $left_span + $gap / 2}]
set trim_right [expr {$trim_middle + $gap / 2 + $right_span}]

set row_y [lmap net $middle_nets {lindex [pin $net] 2}]
set step_pitch [pitch [width [lindex $steps 0]]]
foreach below [lrange $row_y 0 end-1] above [lrange $row_y 1 end] {
    if {$above - $below < $step_pitch} {error "node pins $below and $above are closer than two trim rows allow"}
}
set dummy_below [expr {min([lindex $row_y 0] - $step_pitch - 0.3, [lindex [pin $first_net] 2] - 3.3)}]
set dummy_above [expr {max([lindex $row_y end] + $step_pitch + 0.3, [lindex [pin $last_net] 2] + 3.3)}]

# rfill has its first net at the outer end; a step enters on the side its row flows from
proc trim_strip {name y sign flow entry_net} {
    set length [length $name]
    set x [expr {$::trim_middle + $sign * ($::gap + [span $length]) / 2}]
    strips $name [model $name] $length 1 $x $y
    set width [width $name]
    if {$flow == 0} {
        lassign [nets $name] outer inner
        keep $outer [head $x $y $width $length $sign]
        keep $inner [head $x $y $width $length [expr {-$sign}]]
    } else {
        keep $entry_net [head $x $y $width $length [expr {-$flow}]]
        keep [other $name $entry_net] [head $x $y $width $length $flow]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach side {left right} sign {-1 1} {
        lassign [dict get $slots $row,$side] name flow
        set index [lsearch $steps $name]
        trim_strip $name [lindex $row_y $row] $sign $flow [lindex $entry [expr {max($index, 0)}]]
    }
}

# dummies: both heads joined on metal 1, kept for the vss ties
set ::dummies {}
proc dummy {x y width length} {
    set left [head $x $y $width $length -1]
    set right [head $x $y $width $length 1]
    rect m1 [lindex $left 0] [expr {$y - 0.2}] [lindex $right 1] [expr {$y + 0.2}]
    lappend ::dummies $left $right
}
foreach y [list $dummy_below $dummy_above] row [list 0 [expr {$rows - 1}]] tag {below above} {
    foreach side {left right} sign {-1 1} {
        set name [lindex [dict get $slots $row,$side] 0]
        set length [length $name]
        set x [expr {$trim_middle + $sign * ($gap + [span $length]) / 2}]
        strips trim_dummy_${tag}_$side [model $name] $length 1 $x $y
        dummy $x $y [width $name] $length
    }
}

# junctions
dict for {net list} $::heads {
    for {set index 1} {$index < [llength $list]} {incr index} {
        bridge [lindex $list $index-1] [lindex $list $index]
    }
}

# unit chains: columns of strips from one generator call each, dummies at both ends.
# names run from the anchored end; each column turns back at its far end, so an odd
# count keeps the next column's first strip level with the last one.
set ::column_pitch [expr {[span 2.8] + 1.0}]
proc chain {names anchor columns x y heading} {
    if {$anchor ni [nets [lindex $names 0]]} {set names [lreverse $names]}
    set net $anchor
    set width [width [lindex $names 0]]
    set length [length [lindex $names 0]]
    set step [pitch $width]
    set ::column_pitch [expr {[span $length] + 1.0}]
    set start 0
    set previous {}
    foreach count $columns column [lsearch -all $columns *] {
        set direction [expr {$column % 2 ? -$heading : $heading}]
        set cx [expr {$x + $column * $::column_pitch}]
        set centre [expr {$y + $direction * ($count - 1) / 2.0 * $step}]
        set first_y $y
        set members [lrange $names $start [expr {$start + $count - 1}]]
        foreach name $members {
            if {[length $name] != $length || [width $name] != $width} {error "$name differs from its chain"}
        }
        strips [lindex $members 0]_column [model [lindex $members 0]] $length [expr {$count + 2}] $cx $centre
        foreach end {-1 1} {
            dummy $cx [expr {$centre + $end * ($count + 1) / 2.0 * $step}] $width $length
        }
        foreach name $members j [lsearch -all $members *] {
            set sy [expr {$first_y + $direction * $j * $step}]
            set side [expr {$j % 2 ? 1 : -1}]
            set in [head $cx $sy $width $length $side]
            set out [head $cx $sy $width $length [expr {-$side}]]
            if {$previous ne ""} {
                bridge $previous $in
            } else {
                keep $net $in
            }
            set net [other $name $net]
            set previous $out
        }
        incr start $count
        set y [expr {$y + $direction * ($count - 1) * $step}]
    }
    keep $net $previous
}

proc halves {count} {
    set half [expr {$count / 2}]
    if {$half % 2} {return [list $half [expr {$count - $half}]]}
    list [expr {$half + 1}] [expr {$half - 1}]
}

# bottom and top of the string, each in two columns beside the trim block
set bottom_names [named {^Rbottom[0-9]+$}]
set top_names [named {^Rtop[0-9]+$}]
set bottom_x [expr {$trim_right + 1.5 + [span [length [lindex $bottom_names 0]]] / 2}]
chain $bottom_names $first_net [halves [llength $bottom_names]] $bottom_x [lindex [pin $first_net] 2] 1
set top_x [expr {$bottom_x + 2 * $::column_pitch}]
chain $top_names $last_net [halves [llength $top_names]] $top_x [lindex [pin $last_net] 2] -1

# a pin of the devices cell brought out to the given metal, one via pitch beyond the cell's edge
proc leave {net metal} {
    lassign [pin $net] layer x y
    lassign $::device_size width height
    set edges [list [expr {$width - $x}] 1 0  [expr {$x}] -1 0  [expr {$height - $y}] 0 1  [expr {$y}] 0 -1]
    set best {}
    foreach {distance dx dy} $edges {
        if {$best eq "" || $distance < [lindex $best 0]} {set best [list $distance $dx $dy]}
    }
    lassign $best distance dx dy
    if {$layer eq $metal} {return [list $x $y $dx $dy]}
    set ox [expr {$x + 0.7 * $dx}]
    set oy [expr {$y + 0.7 * $dy}]
    rect $layer [expr {min($x, $ox) - 0.2}] [expr {min($y, $oy) - 0.2}] [expr {max($x, $ox) + 0.2}] [expr {max($y, $oy) + 0.2}]
    climb $layer $metal $ox $oy
    list $ox $oy $dx $dy
}

# node wires on metal 2, level with their pins
foreach net [dict keys $::device_pins node*] {
    lassign [leave $net m2] x y
    set reach [land [nearest $net $y $trim_right] $y]
    foreach head [dict get $::heads $net] {
        if {[lindex $head 0] > $trim_right} {
            set reach [expr {max($reach, [land $head $y])}]
        }
    }
    hwire m2 $y $x $reach
}

# substrate tap strip with metal 1 on it
proc tap_strip {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# s_h: the drain strip in the middle, sources outside, the two gate heads joined on metal 2.
# returns the ends of its drain, source and gate wires on metal 2
proc switch_at {name x y} {
    lassign [entry $name] kind name model w l fingers
    lassign [nets $name] drain gate source body
    set finger [expr {$w / $fingers}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $l nf $fingers guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2.0}]] [um [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2.0}]]
    set pitch [expr {$l + 0.33}]
    set half [expr {$finger / 2}]

    # gates alternate between a head below and one above
    set reach [expr {$half + 0.95}]
    foreach index [lsearch -all [lrepeat $fingers 0] 0] {
        set gx [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]
        set side [expr {$index % 2 ? 1 : -1}]
        rect m1 [expr {$gx - 0.145}] [expr {$y + $side * ($half + 0.2)}] [expr {$gx + 0.145}] [expr {$y + $side * $reach}]
        via via1 $gx [expr {$y + $side * $reach}]
    }
    set left [expr {$x - $fingers / 2.0 * $pitch - 1.2}]
    hwire m2 [expr {$y - $reach}] $left [expr {$x - ($fingers / 2.0 - 0.5) * $pitch}]
    hwire m2 [expr {$y + $reach}] $left [expr {$x + ($fingers / 2.0 - 0.5) * $pitch}]
    vwire m2 $left [expr {$y - $reach}] [expr {$y + $reach}]

    # source and drain strips
    set right [expr {$x + $fingers / 2.0 * $pitch + 1.6}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set sx [expr {$x + ($index - $fingers / 2.0) * $pitch}]
        set sy [expr {$index % 2 ? $y + 1.0 : $y - 1.0}]
        via via1 $sx $sy
    }
    hwire m2 [expr {$y - 1.0}] [expr {$x - $fingers / 2.0 * $pitch}] $right
    hwire m2 [expr {$y + 1.0}] [expr {$x - ($fingers / 2.0 - 1) * $pitch}] $right
    set tap [expr {$x + $fingers / 2.0 * $pitch + 0.65}]
    tap_strip $tap [expr {$y - $half}] [expr {$tap + 0.17}] [expr {$y + $half}]
    via via1 [expr {$tap + 0.085}] [expr {$y - 1.0}]
    dict create $gate [list $left $y] $drain [list $right [expr {$y + 1.0}]] $source [list $right [expr {$y - 1.0}]]
}

# mim cap centred on x y; side 1 puts its bottom-plate strip on the right, -1 on the left.
# returns the top plate's metal 4 and that strip
proc cap_at {name x y side} {
    lassign [entry $name] kind name model w l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
    select cell $name
    if {$side < 0} {sideways}
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2.0}]] [um [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2.0}]]
    set half [expr {($w + 1.86) / 2}]
    set plate [list [expr {$x - $side * ($half - 0.395)}] [expr {$y - $l / 2 + 0.195}] \
        [expr {$x + $side * ($half - 1.855)}] [expr {$y + $l / 2 - 0.195}]]
    set strip [list [expr {$x + $side * ($half - 0.5)}] [expr {$y - $l / 2 - 0.14}] \
        [expr {$x + $side * ($half - 0.02)}] [expr {$y + $l / 2 + 0.14}]]
    list $plate $strip
}

set switch_ends [switch_at Mhyst [expr {$trim_left + 5}] -12]

save divider
gds write divider
quit -noprompt
