# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/out_latch.tcl

# device table: kind name model w l nf m, then the nets. Sizes are kept as reals, since
# Tcl would halve an integer length to an integer.
set devices [dict create]
set order {}
foreach line [split [exec python3 xschem/make_out_latch.py --table] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {$fields eq ""} continue
    lassign $fields kind name model w l nf m
    dict set devices $name [dict create kind $kind model $model w [expr {double($w)}] l [expr {double($l)}] \
        nf $nf m $m nets [lrange $fields 7 end]]
    lappend order $name
}
proc field {name key} {return [dict get $::devices $name $key]}
proc all {kind} {
    set names {}
    foreach name $::order {
        if {[field $name kind] eq $kind} {lappend names $name}
    }
    return $names
}

file mkdir build/layout
cd build/layout
# a stale out_latch.mag would be loaded under the new drawing, so start clean
file delete -force out_latch.mag
load out_latch -silent

proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts with 0.03 um more metal around them both ways; metal 3 takes the spine's width
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    square m3 $x $y 0.165
    square via2 $x $y 0.14
}

# gencell puts the device's bounding box on the box corner
proc place {x y} {
    box [um $x] [um $y] [um $x] [um $y]
}

# substrate tap under an nmos row, well tap under a pmos row
proc tap {type x1 x2 y} {
    set contact [dict get {n psc p nsc} $type]
    set implant [dict get {n psd p nsd} $type]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect $implant [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# lane and spine pitches, and the supply on each row type's tap
set pitch 0.48
set spine_pitch 0.9
set rail {n vss p vdd}

# routing: each net gets a lane in every group of terminals it touches (a band's gates, a
# band's drains and sources, a head of the array, a cap plate), on metal 2 or on metal 4
# from a cap's top plate; lanes of one net meet on a metal 3 spine over the array, or on
# a supply strap
set lanes [dict create]
set lane_y [dict create]
proc reach {group net x {y ""}} {
    global lanes lane_y
    dict lappend lanes [list $group $net] $x
    if {$y ne ""} {dict set lane_y [list $group $net] $y}
}

# check divider: one array of strips with a dummy at either end, the upper units
# spread evenly among the lower ones
set units [all res]
set unit [lindex $units 0]
foreach name $units {
    foreach key {model w l} {
        if {[field $name $key] != [field $unit $key]} {error "check units differ in $key: $name"}
    }
}
set count [llength $units]
set upper [lsearch -all -inline -not -glob $units *lower*]
set lower [lsearch -all -inline -glob $units *lower*]
set slot [dict create]
set taken {}
set k 0
foreach name $upper {
    set position [expr {round(($k + 0.5) * $count / [llength $upper] - 0.5)}]
    dict set slot $name $position
    lappend taken $position
    incr k
}
set position [expr {$count - 1}]
foreach name $lower {
    while {$position in $taken} {incr position -1}
    dict set slot $name $position
    incr position -1
}

set strip_pitch 0.83
place 0 0
magic::gencell sky130::sky130_fd_pr__[field $unit model] Rcheck w [field $unit w] l [field $unit l] \
    nx [expr {$count + 2}] guard 0
set array_top [expr {[field $unit l] + 4.16}]
set array_right [expr {0.35 + ($count + 1) * $strip_pitch}]
proc strip {index} {return [expr {0.175 + $index * $::strip_pitch}]}

# each unit starts at the head where its first net already is, so the chains run to and fro
set head_of [dict create]
set ends {}
foreach name $units {
    lassign [field $name nets] first second
    if {[dict exists $head_of $first]} {
        set head [dict get $head_of $first]
    } elseif {[dict exists $head_of $second]} {
        set head [expr {[dict get $head_of $second] eq "top" ? "bottom" : "top"}]
    } else {
        set head bottom
    }
    foreach net [list $first $second] side [list $head [expr {$head eq "top" ? "bottom" : "top"}]] {
        if {![dict exists $head_of $net]} {dict set head_of $net $side}
        lappend ends $side $net [strip [expr {[dict get $slot $name] + 1}]]
    }
}
set dummy_net [lindex [field $unit nets] 2]
foreach index [list 0 [expr {$count + 1}]] {
    foreach side {top bottom} {lappend ends $side $dummy_net [strip $index]}
}
foreach {side net x} $ends {reach head_$side $net $x}

# logic bands from the bottom: name, turned over, nmos row, pmos row. detect_p is detect_n
# turned over about the line between them. Long devices have bands of their own, centred
# on the logic's axis, and the comparator sits at the top beside the tap.
set bands {
    detect_n 0 {Mdetect_n_n Mrestore_n_n} {Mdetect_n_p Mrestore_n_p}
    detect_p 1 {Mdetect_p_n Mrestore_p_n} {Mdetect_p_p Mrestore_p_p}
    set 0 {Mset_n1 Mset_n2} {Mset_p1 Mset_p2}
    clear 0 {Mclear_n1 Mclear_n2 Mclear_n3} {Mclear_p1 Mclear_p2 Mclear_p3}
    quiet 0 {Mquiet_n1 Mquiet_n2} {Mquiet_p1 Mquiet_p2}
    state 0 {Mstate_n1 Mstate_n2 Mstate_n3} {Mstate_p1 Mstate_p2 Mstate_p3}
    state_b 0 {Mstate_b_n1 Mstate_b_n2} {Mstate_b_p1 Mstate_b_p2}
    flag 0 {Mflag_n1 Mflag_n2} {Mflag_p1 Mflag_p2}
    hold 0 {Mhold_n1 Mhold_n2 Mhold_n3} {Mhold_p1 Mhold_p2 Mhold_p3}
    hold_b 0 {Mhold_b_n Mdefault_ready} {Mhold_b_p}
    sink 0 {Msink_diode Msink} {}
    copy 0 {} {Mcopy_ref Mready Mdefault_tap Mhysteresis}
    load 0 {} {Mload_ref Mload_tap}
    pair 0 {Mpair_ref Mpair_tap} {}
}
set caps_after hold_b

# drain on the right, so that each pair is the mirror image of itself about the axis
set drain_right {Mpair_tap Mload_tap}

# row widths, with 0.5 um between diffusions
set gap 0.5
proc row_width {row} {
    set width [expr {-$::gap}]
    foreach name $row {set width [expr {$width + [field $name l] + 0.58 + $::gap}]}
    return $width
}
set mixed {n 0 p 0}
set single 0
foreach {band flip nmos_row pmos_row} $bands {
    if {$nmos_row ne "" && $pmos_row ne ""} {
        foreach type {n p} row [list $nmos_row $pmos_row] {
            dict set mixed $type [expr {max([dict get $mixed $type], [row_width $row])}]
        }
    } else {
        set single [expr {max($single, [row_width [concat $nmos_row $pmos_row]])}]
    }
}
set vss_x [expr {$array_right + 0.55}]
set left [expr {$vss_x + 0.95}]
set pmos_left [expr {$left + [dict get $mixed n] + 1.0}]
set right [expr {max($pmos_left + [dict get $mixed p], $left + $single)}]
set axis [expr {($left + $right) / 2}]
set vdd_x [expr {$right + 0.8}]

# each band in its own frame: rail at 0.3, drain and source lanes above it, the diffusion,
# then the gate lanes from just above the highest gate contact, where a via's metal 1
# keeps its spacing to the drain and source contacts
set placed {}
set stacked {}

# the bottom head's rows run under the logic to the vdd strap
set y 2.4
foreach {band flip nmos_row pmos_row} $bands {
    set terminals {}
    set gate_nets {}
    set strip_nets {}
    set widths {}
    set rows {}
    foreach type {n p} row [list $nmos_row $pmos_row] {
        if {$row eq ""} continue
        if {$nmos_row ne "" && $pmos_row ne ""} {
            set x [expr {$type eq "n" ? $left : $pmos_left}]
        } else {
            set x [expr {$axis - [row_width $row] / 2}]
        }
        lappend rows $type $x [expr {$x + [row_width $row]}]
        foreach name $row {
            if {$name in $placed} {error "$name is placed twice"}
            lappend placed $name
            lassign [field $name nets] drain gate source body
            if {![string match ${type}fet* [field $name model]]} {error "$name is no ${type}fet"}
            if {$body ne [dict get $rail $type]} {error "$name has its body on $body"}
            if {[field $name nf] != 1 || [field $name m] != 1} {error "$name: only single devices are drawn"}
            set l [field $name l]
            set centre [expr {$x + ($l + 0.58) / 2}]
            set offset [expr {$l / 2 + 0.145}]
            set sides [expr {$name in $drain_right ? [list $source $drain] : [list $drain $source]}]
            lappend terminals [list $name $type $x gate $gate $centre]
            foreach net $sides side {-1 1} {
                set kind [expr {$net eq [dict get $rail $type] ? "rail" : "strip"}]
                lappend terminals [list $name $type $x $kind $net [expr {$centre + $side * $offset}]]
                if {$kind eq "strip" && $net ni $strip_nets} {lappend strip_nets $net}
            }
            if {$gate ni $gate_nets} {lappend gate_nets $gate}
            lappend widths [field $name w]
            set x [expr {$x + $l + 0.58 + $gap}]
        }
    }
    set diffusion [expr {max(0.75, 0.79 + ([llength $strip_nets] - 1) * $pitch + 0.16 - [tcl::mathfunc::min {*}$widths])}]
    set contact 0
    foreach terminal $terminals {
        lassign $terminal name type
        set offset [expr {$type eq "n" ? 0.275 : 0.32}]
        set contact [expr {max($contact, $diffusion + [field $name w] + $offset)}]
    }
    set height [expr {$contact + 0.05 + ([llength $gate_nets] - 1) * $pitch + 0.25}]
    lappend stacked [dict create name $band flip $flip y0 $y height $height rows $rows terminals $terminals \
        gates $gate_nets strips $strip_nets diffusion $diffusion contact $contact]
    set y [expr {$y + $height}]

    # mim caps stacked at the logic's left edge; the bottom plate drops to a metal 2 lane
    # beside the cap and the top plate leaves on a metal 4 lane, so no metal 3 comes near
    # a cap. A cap whose top plate goes right is mirrored to keep its bottom plate contacts
    # out of the way.
    if {$band ne $caps_after} continue
    set caps {}
    foreach name [all cap] {
        set w [field $name w]
        set l [field $name l]
        lassign [field $name nets] top bottom
        set plate [expr {$w + 1.86}]
        set mirrored [expr {$top eq [dict get $rail p]}]
        set cap_y [expr {$y + $l / 2 + 0.5}]
        set capm [expr {$mirrored ? $left + $plate - 0.2 - $w / 2 : $left + 0.2 + $w / 2}]
        set column [expr {$mirrored ? $left + 0.26 : $left + $plate - 0.26}]
        set bottom_x [expr {($capm + $column + ($mirrored ? -1 : 1) * ($w / 2 - 0.16)) / 2}]
        lappend caps [dict create name $name w $w l $l y $cap_y mirrored $mirrored bottom_x $bottom_x]
        reach [list $name bottom] $bottom $bottom_x $cap_y
        reach [list $name top] $top $capm $cap_y
        set capm_top [expr {$cap_y + $l / 2}]
        set y [expr {$capm_top + 1.04}]
    }
    set y [expr {$capm_top + 0.5}]
}
if {$y > $array_top - 2.4} {error "the logic is taller than the check array"}
foreach name [all mos] {
    if {$name ni $placed} {error "$name has no place in a band"}
}

proc frame {band local} {
    if {[dict get $band flip]} {return [expr {[dict get $band y0] + [dict get $band height] - $local}]}
    return [expr {[dict get $band y0] + $local}]
}
proc gate_lane {band net} {
    return [expr {[dict get $band contact] + 0.05 + [lsearch [dict get $band gates] $net] * $::pitch}]
}
proc strip_lane {band net} {
    return [expr {0.79 + [lsearch [dict get $band strips] $net] * $::pitch}]
}

foreach band $stacked {
    foreach terminal [dict get $band terminals] {
        lassign $terminal device type x kind net terminal_x
        if {$kind eq "gate"} {
            reach [list [dict get $band name] gate] $net $terminal_x [frame $band [gate_lane $band $net]]
        } elseif {$kind eq "strip"} {
            reach [list [dict get $band name] strip] $net $terminal_x [frame $band [strip_lane $band $net]]
        }
    }
}

# spines: a metal 3 column over the array for each net that has more than one lane, the
# tap nearest the logic and then the nets with most lanes; the supplies have metal 1
# straps on either side of the logic
set lane_count [dict create]
dict for {key xs} $lanes {dict incr lane_count [lindex $key 1]}
set spine_x [dict create vss $vss_x vdd $vdd_x]
set next [expr {$array_right - 0.35}]
foreach {net lanes_of_net} [concat tap 2 [lsort -stride 2 -index 1 -integer -decreasing $lane_count]] {
    if {[dict exists $spine_x $net] || $lanes_of_net < 2} continue
    dict set spine_x $net $next
    set next [expr {$next - $spine_pitch}]
}
if {$next < 0.3} {error "more spines than the array is wide"}

# head rows: nets packed first fit onto four metal 2 rows across each head's contacts
foreach side {bottom top} {
    set spans {}
    dict for {key xs} $lanes {
        lassign $key group net
        if {$group ne "head_$side"} continue
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    set row_ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span from to net
        set row 0
        while {$row < [llength $row_ends] && [lindex $row_ends $row] > $from - 0.6} {incr row}
        if {$row > 3} {error "more than four rows at the $side head"}
        lset row_ends $row $to
        set offset [expr {0.35 + $row * $pitch}]
        dict set lane_y [list head_$side $net] [expr {$side eq "bottom" ? $offset : $array_top - $offset}]
    }
}
foreach {side net x} $ends {via1 $x [dict get $lane_y [list head_$side $net]]}

# bands
set spine_ys [dict create]
foreach band $stacked {
    set flip [dict get $band flip]
    set diffusion [dict get $band diffusion]
    foreach terminal [dict get $band terminals] {
        lassign $terminal device type x kind net terminal_x
        set w [field $device w]
        set l [field $device l]
        if {$kind eq "gate"} {
            set bottom [frame $band [expr {$flip ? $diffusion + $w : $diffusion}]]
            set lift [lindex [dict get {n {0.13 0.44} p {0.31 0.5}} $type] $flip]
            place [expr {$x - ($type eq "p" ? 0.18 : 0)}] [expr {$bottom - $lift}]
            magic::gencell sky130::sky130_fd_pr__[field $device model] $device w $w l $l nf 1 guard 0 \
                topc [expr {!$flip}] botc $flip
            set contact [frame $band [expr {$diffusion + $w + ($type eq "n" ? 0.275 : 0.32)}]]
            set to [frame $band [gate_lane $band $net]]
            rect m1 [expr {$terminal_x - 0.115}] $contact [expr {$terminal_x + 0.115}] $to
            via1 $terminal_x $to
        } else {
            set inside [expr {$diffusion + 0.1}]
            set local [expr {$kind eq "rail" ? 0.3 : [strip_lane $band $net]}]
            if {$local < $inside} {
                rect m1 [expr {$terminal_x - 0.115}] [frame $band $local] [expr {$terminal_x + 0.115}] [frame $band $inside]
            }
            if {$kind eq "strip"} {via1 $terminal_x [frame $band $local]}
        }
    }

    # rails to the straps, and the pmos row's well
    foreach {type from to} [dict get $band rows] {
        tap $type [expr {$from - 0.1}] [expr {$to + 0.1}] [frame $band 0.3]
        set net [dict get $rail $type]
        set strap [dict get $spine_x $net]
        rect m1 [expr {min($strap, $from - 0.2)}] [frame $band 0.13] [expr {max($strap, $to + 0.2)}] [frame $band 0.47]
        dict lappend spine_ys $net [frame $band 0.3]
        if {$type eq "p"} {
            rect nwell [expr {$from - 0.45}] [frame $band 0] [expr {$vdd_x + 0.45}] [frame $band [dict get $band height]]
        }
    }
}

# mim caps
foreach cap $caps {
    dict with cap {
        place $left [expr {$y - $l / 2 - 0.2}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        if {$mirrored} {
            select cell $name
            sideways
        }
        via2 $bottom_x $y
        square m3 $bottom_x $y 0.25
    }
}

# lanes, each joined to its spine or strap
set label_at [dict create]
dict for {key xs} $lanes {
    lassign $key group net
    set y [dict get $lane_y $key]
    set metal [expr {[lindex $group end] eq "top" && [lindex $group 0] in [all cap] ? "m4" : "m2"}]
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        lappend xs $x
        dict lappend spine_ys $net $y
        if {$metal eq "m4"} {
            if {$net in {vdd vss}} {
                square m3 $x $y 0.25
                via2 $x $y
                via1 $x $y
            }
            square via3 $x $y 0.16
        } elseif {$net in {vdd vss}} {
            via1 $x $y
        } else {
            via2 $x $y
        }
    }
    if {[llength $xs] > 1} {
        set half [expr {$metal eq "m4" ? 0.2 : 0.07}]
        set end [expr {$metal eq "m4" ? 0.2 : 0.16}]
        rect $metal [expr {[tcl::mathfunc::min {*}$xs] - $end}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $end}] [expr {$y + $half}]
    }
    if {![dict exists $label_at $net]} {dict set label_at $net [list $metal [lindex $xs 0] $y]}
}
dict for {net ys} $spine_ys {
    set x [dict get $spine_x $net]
    set low [expr {[tcl::mathfunc::min {*}$ys]}]
    set high [expr {[tcl::mathfunc::max {*}$ys]}]
    if {$net in {vdd vss}} {
        rect m1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
        dict set label_at $net [list m1 $x [expr {($low + $high) / 2}]]
    } else {
        rect m3 [expr {$x - 0.165}] [expr {$low - 0.2}] [expr {$x + 0.165}] [expr {$high + 0.2}]
        dict set label_at $net [list m3 $x [expr {($low + $high) / 2}]]
    }
}

# ports in the symbol's order, then the nets that benches probe
proc mark {net} {
    lassign [dict get $::label_at $net] layer x y
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}
set index 1
foreach net {vdd vss outp outn vref bias flag} {
    mark $net
    port make $index
    incr index
}
foreach net {hold hold_b ready tap low_p low_n set_b clear_b} {mark $net}

save out_latch
gds write out_latch
quit -noprompt
