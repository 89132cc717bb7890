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
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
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
set trim_middle [expr {$trim_left + $left_span + $gap / 2.0}]
set trim_right [expr {$trim_middle + $gap / 2.0 + $right_span}]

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
    set x [expr {$::trim_middle + $sign * ($::gap + [span $length]) / 2.0}]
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
        set x [expr {$trim_middle + $sign * ($gap + [span $length]) / 2.0}]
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
            set dy [expr {$centre + $end * ($count + 1) / 2.0 * $step}]
            dummy $cx $dy $width $length
            lappend ::vss_points $cx $dy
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

# string columns beside the trim block: the bottom of the string level with node 0, the top
# level with node 31 and the twin string in the band between them
set ::vss_points {}
set ::ends [dict create]
set bottom_names [named {^Rbottom[0-9]+$}]
set top_names [named {^Rtop[0-9]+$}]
set twin_names [named {^Rtwin[0-9]+$}]
set unit [lindex $bottom_names 0]
set unit_pitch [pitch [width $unit]]
set column_x [expr {$trim_right + 1.5 + [span [length $unit]] / 2.0}]
set ::column_pitch [expr {[span [length $unit]] + 1.0}]
set first_y [lindex [pin $first_net] 2]
set last_y [lindex [pin $last_net] 2]

set bottom_columns [parts [llength $bottom_names] 2]
chain $bottom_names $first_net $bottom_columns $column_x $first_y 1
set top_columns [parts [llength $top_names] 4]
set rail_net [chain $top_names $last_net $top_columns $column_x $last_y -1]

set twin_columns [parts [llength $twin_names] 4]
set band_low [expr {$first_y + ([lindex $bottom_columns 0] + 1) * $unit_pitch}]
set band_high [expr {$last_y - ([lindex $top_columns 0] + 1) * $unit_pitch}]
set twin_y [expr {($band_low + $band_high) / 2.0 - ([lindex $twin_columns 0] - 1) / 2.0 * $unit_pitch}]
if {$band_high - $band_low < ([lindex $twin_columns 0] + 3) * $unit_pitch} {error "no room for the twin string"}
set reference_net [chain $twin_names twin $twin_columns $column_x $twin_y 1]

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

# s_h with its drain strip in the middle and sources outside; side -1 takes the drain and
# source wires to the left on metal 2 and joins the two gate heads on the right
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
    set half [expr {($w + 1.86) / 2.0}]
    set plate [list [expr {$x - $side * ($half - 0.395)}] [expr {$y - $l / 2.0 + 0.195}] \
        [expr {$x + $side * ($half - 1.855)}] [expr {$y + $l / 2.0 - 0.195}]]
    set strip [list [expr {$x + $side * ($half - 0.5)}] [expr {$y - $l / 2.0 - 0.14}] \
        [expr {$x + $side * ($half - 0.02)}] [expr {$y + $l / 2.0 + 0.14}]]
    list $plate $strip
}

# hysteresis resistor and switch below the twin string, beside the bottom of the string
set hyst_names [named {^Rhyst[0-9]+$}]
set foot_net [shared Rfill [lindex $hyst_names 0]]
set column3 [expr {$column_x + 2 * $::column_pitch}]
set column4 [expr {$column_x + 3 * $::column_pitch}]
chain $hyst_names $foot_net [list [llength $hyst_names]] $column3 $first_y 1
set hyst_top [expr {$first_y + [llength $hyst_names] * $unit_pitch}]
bridge [dict get $::ends vss] [head $column3 $hyst_top [width [lindex $hyst_names end]] [length [lindex $hyst_names end]] -1]
set switch_y [expr {$hyst_top + 4.5}]
set switch [switch_at Mhyst $column4 $switch_y -1]

# channel below the devices cell and the passives: one metal 2 track a net, reached by metal 3 drops
set step_width [width [lindex $steps 0]]
set channel_top [expr {min(-1.5, $dummy_below - $step_width / 2.0 - 1.0, $first_y - 1.5 * $unit_pitch - 1.0)}]
set track_nets [list [lindex [nets Rfill] 0] $foot_net hyst twin vss]
set ::tracks [dict create]
foreach net $track_nets index [lsearch -all $track_nets *] {
    dict set ::tracks $net [expr {$channel_top - $index * 1.0}]
}
set channel_bottom [expr {$channel_top - ([llength $track_nets] - 1) * 1.0}]
set ::track_span [dict create]

proc drop {net x y from} {
    if {$from ne "m3"} {climb $from m3 $x $y}
    set track [dict get $::tracks $net]
    vwire m3 $x $y $track
    via via2 $x $track
    dict lappend ::track_span $net $x
}

# fill and foot from the ends of rfill, the bottom of the string and r_h
lassign [nets Rfill] outer inner
foreach net [list $outer $inner] {
    set head [lindex [dict get $::heads $net] 0]
    lassign $head x1 x2 y1 y2
    drop $net [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.6}] m1
}
lassign [dict get $::ends $outer] x1 x2 y1 y2
drop $outer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] m1
lassign [dict get $::ends $foot_net] x1 x2 y1 y2
set foot_x [expr {($x1 + $x2) / 2.0}]
climb m1 m3 $foot_x [expr {($y1 + $y2) / 2.0}]
lassign [dict get $switch $foot_net] x foot_y
hwire m2 $foot_y $x $foot_x
drop $foot_net $foot_x $foot_y m2

# s_h gate and the twin string
lassign [dict get $switch hyst] x y
drop hyst $x $y m2
lassign [dict get $::ends twin] x1 x2 y1 y2
drop twin [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] m1

# vss: dummies, s_h's source and the bottom plates, one drop a column
foreach sign {-1 1} {
    set x [expr {$trim_middle + $sign * ($gap / 2.0 + 3.3)}]
    lappend ::vss_points $x $dummy_below $x $dummy_above
}
set columns [dict create]
foreach {x y} $::vss_points {
    climb m1 m3 $x $y
    dict lappend columns [format %.3f $x] $y
}
dict for {x ys} $columns {
    vwire m3 $x [tcl::mathfunc::max {*}$ys] [dict get $::tracks vss]
    via via2 $x [dict get $::tracks vss]
    dict lappend ::track_span vss $x
}
lassign [dict get $switch vss] x y
via via2 $column4 $y

# devices pins into the channel
foreach net {hyst twin vss} {
    lassign [leave $net m3] x y
    drop $net $x $y m3
}
dict for {net xs} $::track_span {
    hwire m2 [dict get $::tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# caps side by side below the channel, in the order of their pins, so that tap and ref
# reach them as a pair on metal 4 without crossing
set cap_w [width Ctap]
set cap_l [length Ctap]
set cap_half [expr {($cap_w + 1.86) / 2.0}]
set cap_y [expr {$channel_bottom - 4.0 - $cap_l / 2.0}]
set cap_left [expr {$trim_left + $cap_half}]
set cap_right [expr {$cap_left + 2 * $cap_half + 1.6}]
set middle [expr {($cap_left + $cap_right) / 2.0}]
set pair [lsort -real -index 1 [list [list Ctap [lindex [pin [lindex [nets Ctap] 0]] 1]] [list Cref [lindex [pin [lindex [nets Cref] 0]] 1]]]]
set plates [dict create]
foreach entry $pair centre [list $cap_left $cap_right] side {-1 1} {
    set name [lindex $entry 0]
    lassign [cap_at $name $centre $cap_y $side] plate strip
    dict set plates $name $plate
    set x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
    vwire m3 $x [dict get $::tracks vss] [expr {[lindex $strip 3] - 1.0}]
    via via2 $x [dict get $::tracks vss]
    dict lappend ::track_span vss $x
}
hwire m2 [dict get $::tracks vss] [tcl::mathfunc::min {*}[dict get $::track_span vss]] [tcl::mathfunc::max {*}[dict get $::track_span vss]]

set pair_y [expr {$channel_bottom - 1.3}]
set cap_top [expr {$cap_y + $cap_l / 2.0 - 0.6}]
set ports [dict create]
foreach entry $pair side {-1 1} level {1 0} {
    set name [lindex $entry 0]
    set net [lindex [nets $name] 0]
    lassign [leave $net m4] x y
    set x_plate [expr {$middle + $side * 3.0}]
    set y_pair [expr {$pair_y - $level * 1.0}]
    vwire m4 $x $y $y_pair 0.6
    hwire m4 $y_pair $x $x_plate 0.6
    vwire m4 $x_plate $y_pair $cap_top 0.6
    dict set ports $net [list m4 $x_plate [expr {$y_pair - 1.0}]]
}

# outline
set west 0
set south [expr {$cap_y - $cap_l / 2.0 - 1.0}]
set east [expr {$column4 + $::column_pitch / 2.0 + 1.0}]
set north [expr {max($device_height, $dummy_above + $step_width / 2.0, $last_y + 3 * $unit_pitch) + 1.5}]

proc mark {name layer x y} {
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# vrail: wide metal 4 from the top unit to the north edge, clear of every core net
lassign [dict get $::ends $rail_net] x1 x2 y1 y2
set x [expr {($x1 + $x2) / 2.0}]
set y [expr {($y1 + $y2) / 2.0}]
climb m1 m4 $x $y
vwire m4 $x $y $north 1.2
dict set ports $rail_net [list m4 $x [expr {$north - 0.3}]]

# vref from the far end of the twin string to the east edge
lassign [dict get $::ends $reference_net] x1 x2 y1 y2
set y [expr {($y1 + $y2) / 2.0}]
via via1 [expr {($x1 + $x2) / 2.0}] $y
hwire m2 $y [expr {($x1 + $x2) / 2.0}] $east
dict set ports $reference_net [list m2 [expr {$east - 0.1}] $y]

# inputs, vdd and vss: pins on the bottom edge run down to the south edge, others are
# labelled where they leave the cell
foreach net {vdd vss code0 code1 code2 code3 code4 flag trim_run} {
    lassign [pin $net] layer x y
    if {$y < 0.01} {
        lassign [leave $net m3] x y
        vwire m3 $x $y $south
        if {$net eq "vss"} {via via2 $x [dict get $::tracks vss]}
        dict set ports $net [list m3 $x [expr {$south + 0.3}]]
    } else {
        lassign [leave $net $layer] x y dx dy
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2 + 0.5 * $dx}] [expr {$y + 0.2 + 0.5 * $dy}]
        dict set ports $net [list $layer $x $y]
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
mark $foot_net m2 [expr {$foot_x + 0.5}] $foot_y
foreach net {hyst twin} {
    lassign [leave $net m3] x y
    mark $net m3 $x [expr {$y - 0.3}]
}

save divider
gds write divider
quit -noprompt
