# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

# device table, one list a device: kind name model w l nf m and the nets
set ::root [pwd]
set ::table {}
foreach line [split [exec python3 $::root/xschem/make_divider.py --table] \n] {
    if {[llength $line]} {lappend ::table $line}
}

file mkdir build/layout
cd build/layout

source $::root/layout/divider_devices.tcl

file delete -force divider.mag
load divider -silent
box values 0 0 0 0

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# one cut centred on x y with both metals around it. metal 3 and 4 pads are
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

# the net two resistors of a chain share, and the far end of one of them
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
    set inner [expr {$x + $side * ($length / 2.0 + 0.05)}]
    set outer [expr {$x + $side * ($length / 2.0 + 1.95)}]
    set half [expr {$width / 2.0 - 0.05}]
    list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}] [expr {$y - $half}] [expr {$y + $half}]
}

# metal 1 across two heads: over their common x if they are stacked, else over their common y
proc bridge {a b} {
    lassign $a ax1 ax2 ay1 ay2
    lassign $b bx1 bx2 by1 by2
    if {min($ax2, $bx2) > max($ax1, $bx1)} {
        rect m1 [expr {max($ax1, $bx1)}] [expr {($ay1 + $ay2) / 2.0}] [expr {min($ax2, $bx2)}] [expr {($by1 + $by2) / 2.0}]
    } else {
        rect m1 [expr {($ax1 + $ax2) / 2.0}] [expr {max($ay1, $by1)}] [expr {($bx1 + $bx2) / 2.0}] [expr {min($ay2, $by2)}]
    }
}

# heads by net, for the wiring
set ::heads [dict create]
proc keep {net head} {dict lappend ::heads $net $head}

# a via onto a head at height y, with metal 1 stretched to y when it falls outside it
proc land {head y} {
    lassign $head x1 x2 y1 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y < $y1 + 0.2 || $y > $y2 - 0.2} {
        rect m1 $x1 [expr {min($y, $y1 + 1) - 0.25}] $x2 [expr {max($y, $y2 - 1) + 0.25}]
    }
    via via1 $x $y
    return $x
}

# the head of a net nearest to height y, among those left of limit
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

# substrate tap strip with metal 1 on it
proc tap_strip {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc centre {head} {
    lassign $head x1 x2 y1 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# dummy strip: both heads joined on metal 1
proc dummy {x y width length} {
    set left [head $x $y $width $length -1]
    set right [head $x $y $width $length 1]
    rect m1 [lindex $left 0] [expr {$y - 0.2}] [lindex $right 1] [expr {$y + 0.2}]
}

# unit chains: columns of strips from one generator call each, with a dummy at both ends
# that is tied to vss on metal 3 through the column's middle. names run from the anchored
# end and each column turns back at its far end, so an odd count keeps the next column's
# first strip level with the last one. lean -1 builds the columns leftward.
set ::ends [dict create]
set ::columns [dict create]
proc chain {names anchor columns x y heading {lean 1}} {
    if {$anchor ni [nets [lindex $names 0]]} {set names [lreverse $names]}
    set net $anchor
    set width [width [lindex $names 0]]
    set length [length [lindex $names 0]]
    set step [pitch $width]
    set column_pitch [expr {[span $length] + 1.0}]
    set start 0
    set previous {}
    foreach count $columns column [lsearch -all $columns *] {
        set direction [expr {$column % 2 ? -$heading : $heading}]
        set cx [expr {$x + $lean * $column * $column_pitch}]
        set centre [expr {$y + $direction * ($count - 1) / 2.0 * $step}]
        set members [lrange $names $start [expr {$start + $count - 1}]]
        foreach name $members {
            if {[length $name] != $length || [width $name] != $width} {error "$name differs from its chain"}
        }
        strips [lindex $members 0]_column [model [lindex $members 0]] $length [expr {$count + 2}] $cx $centre
        foreach end {-1 1} {
            set dy [expr {$centre + $end * ($count + 1) / 2.0 * $step}]
            dummy $cx $dy $width $length
            climb m1 m3 $cx $dy
            dict lappend ::columns [format %.3f $cx] $dy
        }
        foreach name $members j [lsearch -all $members *] {
            set sy [expr {$y + $direction * $j * $step}]
            set side [expr {$j % 2 ? $lean : -$lean}]
            set in [head $cx $sy $width $length $side]
            set out [head $cx $sy $width $length [expr {-$side}]]
            if {$previous ne ""} {
                bridge $previous $in
            } else {
                keep $net $in
                dict set ::ends $net $in
            }
            set net [other $name $net]
            set previous $out
        }
        incr start $count
        set y [expr {$y + $direction * ($count - 1) * $step}]
    }
    keep $net $previous
    dict set ::ends $net $previous
    return $net
}

# odd column counts, the larger ones first
proc parts {count columns} {
    set base [expr {$count / $columns}]
    if {$base % 2 == 0} {incr base -1}
    set counts [lrepeat $columns $base]
    set left [expr {$count - $base * $columns}]
    if {$left % 2} {error "$count strips do not split into $columns odd columns"}
    for {set index 0} {$left > 0} {incr index} {
        lset counts [expr {$index % $columns}] [expr {[lindex $counts [expr {$index % $columns}]] + 2}]
        incr left -2
    }
    return $counts
}

# a pin of the devices cell brought out to the given metal, reach um beyond the cell's edge
proc leave {net metal {reach 0.7} {width 0.4}} {
    lassign [pin $net] layer x y
    set edges [list [expr {$::device_right - $x}] 1 0  [expr {$x - $::device_left}] -1 0 \
        [expr {$::device_top - $y}] 0 1  [expr {$y - $::device_bottom}] 0 -1]
    set best {}
    foreach {distance dx dy} $edges {
        if {$best eq "" || $distance < [lindex $best 0]} {set best [list $distance $dx $dy]}
    }
    lassign $best distance dx dy
    if {$layer eq $metal} {return [list $x $y $dx $dy]}
    set ox [expr {$x + $reach * $dx}]
    set oy [expr {$y + $reach * $dy}]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x, $ox) - $half}] [expr {min($y, $oy) - $half}] [expr {max($x, $ox) + $half}] [expr {max($y, $oy) + $half}]
    climb $layer $metal $ox $oy
    list $ox $oy $dx $dy
}

# s_h with its drain strip in the middle and sources outside. side -1 takes the drain and
# source wires to the left on metal 2 and joins the two gate heads on the right.
# returns the ends of those wires by net
proc switch_at {name x y side} {
    lassign [entry $name] kind name model w l fingers
    lassign [nets $name] drain gate source body
    set finger [expr {double($w) / $fingers}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $finger l $l nf $fingers guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2.0}]] [um [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2.0}]]
    set pitch [expr {$l + 0.33}]
    set half [expr {$finger / 2.0}]
    set outer [expr {$fingers / 2.0 * $pitch}]

    # gate heads alternate below and above
    set reach [expr {$half + 0.95}]
    set loop [expr {$x - $side * ($outer + 1.2)}]
    for {set index 0} {$index < $fingers} {incr index} {
        set gx [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]
        set gy [expr {$y + ($index % 2 ? 1 : -1) * $reach}]
        rect m1 [expr {$gx - 0.145}] [expr {$y + ($index % 2 ? 1 : -1) * ($half + 0.2)}] [expr {$gx + 0.145}] $gy
        via via1 $gx $gy
        hwire m2 $gy $gx $loop
    }
    vwire m2 $loop [expr {$y - $reach}] [expr {$y + $reach}]

    # drain and source strips, with a substrate tap between them and the wire ends
    set end [expr {$x + $side * ($outer + 1.6)}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set sx [expr {$x + ($index - $fingers / 2.0) * $pitch}]
        via via1 $sx [expr {$index % 2 ? $y + 1.0 : $y - 1.0}]
    }
    hwire m2 [expr {$y - 1.0}] [expr {$x - $side * $outer}] $end
    hwire m2 [expr {$y + 1.0}] [expr {$x - $side * ($outer - $pitch)}] $end
    set tap [expr {$x + $side * ($outer + 0.735)}]
    tap_strip [expr {$tap - 0.085}] [expr {$y - $half}] [expr {$tap + 0.085}] [expr {$y + $half}]
    via via1 $tap [expr {$y - 1.0}]
    dict create $gate [list $loop $y] $drain [list $end [expr {$y + 1.0}]] $source [list $end [expr {$y - 1.0}]]
}

# mim cap centred on x y, with its bottom-plate strip on the right for side 1 and on the
# left for side -1. returns the top plate's metal 4
proc cap_at {name x y side} {
    lassign [entry $name] kind name model w l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
    select cell $name
    if {$side < 0} {sideways}
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - [magic::i2u [expr {$x1 - $x0}]] / 2.0}]] [um [expr {$y - [magic::i2u [expr {$y1 - $y0}]] / 2.0}]]
    set half [expr {($w + 1.86) / 2.0}]
    list [expr {min($x - $side * ($half - 0.395), $x + $side * ($half - 1.855))}] [expr {$y - $l / 2.0 + 0.195}] \
        [expr {max($x - $side * ($half - 0.395), $x + $side * ($half - 1.855))}] [expr {$y + $l / 2.0 - 0.195}]
}

proc mark {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# devices cell at its own origin
box values 0 0 0 0
getcell divider_devices child 0 0 parent 0 0
select cell [lindex [cellname list children divider] 0]
lassign [lmap value [box values] {magic::i2u $value}] device_left device_bottom device_right device_top
select clear
proc pin {net} {
    if {![dict exists $::device_pins $net]} {error "divider_devices gives no pin for $net"}
    dict get $::device_pins $net
}

# trim block
# step 0 starts in the middle of the bottom row. after it the steps go two to a row,
# turning at alternate sides, so that every junction sits level with its node pin.
# rfill takes the free slot at the bottom left, with the net it shares with the bottom of
# the string at its inner end.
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
set bottom_names [named {^Rbottom[0-9]+$}]
set top_names [named {^Rtop[0-9]+$}]
set twin_names [named {^Rtwin[0-9]+$}]
set hyst_names [named {^Rhyst[0-9]+$}]
set fill_net [shared Rfill [lindex $bottom_names end]]
set foot_net [other Rfill $fill_net]

set gap 0.6
set left_span 0
set right_span 0
for {set row 0} {$row < $rows} {incr row} {
    set left_span [expr {max($left_span, [span [length [lindex [dict get $slots $row,left] 0]]])}]
    set right_span [expr {max($right_span, [span [length [lindex [dict get $slots $row,right] 0]]])}]
}
set trim_left [expr {$device_right + 3.0}]
set trim_middle [expr {$trim_left + $left_span + $gap / 2.0}]
set trim_right [expr {$trim_middle + $gap / 2.0 + $right_span}]

set row_y [lmap net $middle_nets {lindex [pin $net] 2}]
set step_width [width [lindex $steps 0]]
set step_pitch [pitch $step_width]
foreach below [lrange $row_y 0 end-1] above [lrange $row_y 1 end] {
    if {$above - $below < $step_pitch} {error "node pins $below and $above are closer than two trim rows allow"}
}
set dummy_below [expr {min([lindex $row_y 0] - $step_pitch - 0.3, [lindex [pin $first_net] 2] - 3.3)}]
set dummy_above [expr {max([lindex $row_y end] + $step_pitch + 0.3, [lindex [pin $last_net] 2] + 3.3)}]

# a step enters on the side its row flows from
proc trim_strip {name y sign flow entry_net} {
    set length [length $name]
    set x [expr {$::trim_middle + $sign * ($::gap + [span $length]) / 2.0}]
    strips $name [model $name] $length 1 $x $y
    set width [width $name]
    if {$flow == 0} {
        keep $::foot_net [head $x $y $width $length $sign]
        keep $::fill_net [head $x $y $width $length [expr {-$sign}]]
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

# dummies above and below, tied to vss through one drop a side
foreach y [list $dummy_below $dummy_above] row [list 0 [expr {$rows - 1}]] tag {below above} {
    foreach side {left right} sign {-1 1} {
        set name [lindex [dict get $slots $row,$side] 0]
        set length [length $name]
        set x [expr {$trim_middle + $sign * ($gap + [span $length]) / 2.0}]
        strips trim_dummy_${tag}_$side [model $name] $length 1 $x $y
        dummy $x $y [width $name] $length
    }
}
set trim_drops [list [expr {$trim_middle - $gap / 2.0 - 3.3}] [expr {$trim_middle + $gap / 2.0 + 3.3}]]
foreach x $trim_drops {
    climb m1 m3 $x $dummy_below
    climb m1 m3 $x $dummy_above
}

# junctions
dict for {net list} $::heads {
    for {set index 1} {$index < [llength $list]} {incr index} {
        bridge [lindex $list $index-1] [lindex $list $index]
    }
}

# bottom and top of the string in two columns beside the trim block. the top hangs from
# node 31. the bottom hangs from node 0 in the outer column and comes back up the inner
# one, so that its far end faces rfill's inner end.
set unit [lindex $bottom_names 0]
set column_pitch [expr {[span [length $unit]] + 1.0}]
set column_x [expr {$trim_right + 1.5 + [span [length $unit]] / 2.0}]
set first_y [lindex [pin $first_net] 2]
set last_y [lindex [pin $last_net] 2]
chain $bottom_names $first_net [parts [llength $bottom_names] 2] [expr {$column_x + $column_pitch}] $first_y -1 -1
set rail_net [chain $top_names $last_net [parts [llength $top_names] 2] $column_x $last_y -1]

# node wires on metal 2, level with their pins. node 0 and node 31 go on to the columns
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

# fill: from the far end of the bottom columns to rfill's inner end, under row 0
lassign [centre [dict get $::ends $fill_net]] x y
via via1 $x $y
hwire m2 $y $x [land [nearest $fill_net $y $trim_right] $y]

# r_h below the trim block on the left drop, s_h on the right one. the switch's drain wire
# runs level with the upper segment and meets the foot drop from rfill's outer end, which
# leaves below node 0's wire
lassign $trim_drops left_drop right_drop
set hyst_width [width [lindex $hyst_names 0]]
set hyst_top [expr {$dummy_below - $step_width / 2.0 - 2.2 - $hyst_width / 2.0 - [pitch $hyst_width]}]
chain $hyst_names $foot_net [list [llength $hyst_names]] $left_drop $hyst_top -1
set vss_end [dict get $::ends vss]
lassign [centre $vss_end] x y
bridge $vss_end [head $left_drop [expr {$y - [pitch $hyst_width]}] $hyst_width [length [lindex $hyst_names end]] -1]
set switch [switch_at Mhyst $right_drop [expr {$hyst_top - 1.0}] -1]
lassign [dict get $switch vss] x y
via via2 $right_drop $y
lassign [nearest $foot_net $first_y $trim_right] x1 x2 y1 y2
set foot_x [expr {($x1 + $x2) / 2.0}]
set y [expr {$y1 + 0.6}]
climb m1 m3 $foot_x $y
vwire m3 $foot_x $y $hyst_top
via via2 $foot_x $hyst_top
land [dict get $::ends $foot_net] $hyst_top
hwire m2 $hyst_top [lindex [dict get $switch $foot_net] 0] $foot_x

# caps side by side on top of the devices cell, each over its own pin, so that tap and
# ref rise straight into their plates. the bottom plates stay 1.4 um above the metal 3
# of the pins' vias, which capm.11 keeps 1.34 um from a cap
set cap_names [lsort -command {apply {{a b} {
    expr {[lindex [pin [lindex [nets $a] 0]] 1] < [lindex [pin [lindex [nets $b] 0]] 1] ? -1 : 1}
}}} {Ctap Cref}]
set cap_w [width Ctap]
set cap_l [length Ctap]
set cap_half [expr {($cap_w + 1.86) / 2.0}]
set cap_y [expr {$device_top + 0.95 + 1.4 + $cap_l / 2.0 + 0.2}]
set cap_right [expr {$trim_left - 0.6 - $cap_half}]
set cap_left [expr {$cap_right - 2 * $cap_half - 1.6}]
set ports [dict create]
foreach name $cap_names x [list $cap_left $cap_right] side {-1 1} {
    lassign [cap_at $name $x $cap_y $side] x1 y1 x2 y2
    set net [lindex [nets $name] 0]
    lassign [leave $net m4] px py
    if {$px < $x1 + 0.3 || $px > $x2 - 0.3} {error "the $net pin is not under the plate of $name"}
    vwire m4 $px $py [expr {$y1 + 1.0}] 0.6
    dict set ports $net [list m4 $px [expr {$py + 0.5}]]
}
set cap_bottom [expr {$cap_y - $cap_l / 2.0 - 0.2}]
rect m3 [expr {$cap_left + $cap_half - 0.5}] [expr {$cap_bottom + 2.0}] [expr {$cap_right - $cap_half + 0.5}] [expr {$cap_bottom + 3.0}]
vwire m3 $left_drop $dummy_above [expr {$cap_bottom + 1.5}] 0.5
hwire m3 [expr {$cap_bottom + 1.5}] [expr {$cap_right + $cap_half - 0.5}] $left_drop

# twin string beside the ref well, left of the devices cell, hanging from the twin pin's height
set twin_x [expr {$device_left - 1.5 - [span [length [lindex $twin_names 0]]] / 2.0}]
set twin_y [expr {$device_top - 1.5}]
set reference_net [chain $twin_names twin [parts [llength $twin_names] 2] $twin_x $twin_y -1 -1]
lassign [leave twin m2] x y
lassign [centre [dict get $::ends twin]] tx ty
set jog [expr {$device_top + 0.4}]
vwire m2 $x $y $jog
hwire m2 $jog $x $tx
vwire m2 $tx $jog $ty
via via1 $tx $ty

# tracks below the devices cell: hyst from its pin around the cell's corner to s_h's gate,
# and vss from the devices cell's vss pin under every column drop
set hyst_track [expr {$device_bottom - 1.5}]
set vss_track [expr {$device_bottom - 2.5}]
set south [expr {$device_bottom - 3.5}]
lassign [leave hyst m3 1.3 0.28] x y
vwire m3 $x $y $hyst_track
via via2 $x $hyst_track
lassign [dict get $switch hyst] gx gy
climb m2 m3 $gx $gy
vwire m3 $gx $gy $hyst_track
via via2 $gx $hyst_track
hwire m2 $hyst_track $x $gx
set hyst_mark [list m3 $x [expr {$y - 1.0}]]

foreach x $trim_drops {
    dict lappend ::columns [format %.3f $x] $dummy_above $dummy_below
}
set vss_reach [lindex [pin vss] 1]
dict for {x ys} $::columns {
    if {$x < $device_left} {
        vwire m3 $x [tcl::mathfunc::min {*}$ys] [expr {$cap_bottom + 1.0}]
    } else {
        vwire m3 $x [tcl::mathfunc::max {*}$ys] $vss_track
        via via2 $x $vss_track
        set vss_reach [expr {max($vss_reach, $x)}]
    }
}
hwire m2 $vss_track [lindex [pin vss] 1] $vss_reach

# vrail: wide metal 4 from the top unit to the north edge, clear of every core net
set north [expr {$cap_y + $cap_l / 2.0 + 1.5}]
lassign [centre [dict get $::ends $rail_net]] x y
climb m1 m4 $x $y
vwire m4 $x $y $north 1.2
dict set ports $rail_net [list m4 $x [expr {$north - 0.3}]]

# vref from the far end of the twin string to the west edge
lassign [centre [dict get $::ends $reference_net]] x y
set west [expr {$x - 2.0}]
via via1 $x $y
hwire m2 $y $x $west
dict set ports $reference_net [list m2 [expr {$west + 0.1}] $y]

# inputs and supplies: pins on the bottom edge run down to the south edge, the others
# are labelled on a stub where they leave the cell
foreach net {vdd vss code0 code1 code2 code3 code4 flag trim_run} {
    lassign [pin $net] layer x y
    if {$y - $device_bottom < 0.01} {
        lassign [leave $net m3] x y
        vwire m3 $x $y $south
        if {$net eq "vss"} {via via2 $x $vss_track}
        dict set ports $net [list m3 $x [expr {$south + 0.3}]]
    } else {
        lassign [leave $net $layer] x y dx dy
        rect $layer [expr {min($x, $x + 0.5 * $dx) - 0.14}] [expr {min($y, $y + 0.5 * $dy) - 0.14}] \
            [expr {max($x, $x + 0.5 * $dx) + 0.14}] [expr {max($y, $y + 0.5 * $dy) + 0.14}]
        dict set ports $net [list $layer [expr {$x + 0.3 * $dx}] [expr {$y + 0.3 * $dy}]]
    }
}

set index 1
foreach net {vrail vdd vss vref code0 code1 code2 code3 code4 flag trim_run tap ref} {
    mark $net {*}[dict get $ports $net]
    port make $index
    incr index
}

# probed nets
foreach net [dict keys $::device_pins node*] {
    lassign [pin $net] layer x y
    mark $net m2 [expr {$x + 0.3}] $y
}
mark hyst {*}$hyst_mark
mark $foot_net m3 $foot_x [expr {$hyst_top + 1.0}]
mark twin m2 [expr {([lindex [pin twin] 1] + $tx) / 2.0}] $jog

save divider
gds write divider
quit -noprompt
