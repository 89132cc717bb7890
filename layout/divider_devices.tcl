# sourced by layout/divider.tcl from build/layout, with the device table in ::table

proc devices_um {value} {return [format %.3fum $value]}

proc devices_rect {layer x1 y1 x2 y2} {
    box values [devices_um [expr {min($x1, $x2)}]] [devices_um [expr {min($y1, $y2)}]] \
        [devices_um [expr {max($x1, $x2)}]] [devices_um [expr {max($y1, $y2)}]]
    paint $layer
}

# table lookups
proc devices_field {name field} {
    set index [lsearch -exact {kind name model w l nf m} $field]
    if {$index < 0} {
        set index [expr {7 + [lsearch -exact {drain gate source body} $field]}]
    }
    return [lindex [dict get $::devices_table $name] $index]
}

proc devices_terminals {name} {
    return [lsort [list [devices_field $name drain] [devices_field $name source]]]
}

proc devices_expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "divider_devices: $message"
    }
}

# row geometry (odd rows mirrored, ry from the row's own vss rail)
proc devices_row {k} {
    set ::devices_base [expr {$::devices_origin + ($k - $::devices_first) * 3.4}]
    set ::devices_flip [expr {$k % 2}]
}

proc devices_y {ry} {
    if {$::devices_flip} {return [expr {$::devices_base + 3.4 - $ry}]}
    return [expr {$::devices_base + $ry}]
}

proc devices_box {layer x1 ry1 x2 ry2} {
    devices_rect $layer $x1 [devices_y $ry1] $x2 [devices_y $ry2]
}

proc devices_mcon {x ry} {
    set y [devices_y $ry]
    devices_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    devices_rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    devices_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc devices_via1 {x y} {
    foreach layer {m1 m2} {
        devices_rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    devices_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc devices_via2 {x y} {
    devices_rect m2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    devices_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    devices_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strips
proc devices_tap {kind x1 y1 x2 y2} {
    set contact [dict get {p psc n nsc} $kind]
    set diffusion [dict get {p psd n nsd} $kind]
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {0.08 0 0.12 0} ax ay gx gy
    } else {
        lassign {0 0.08 0 0.12} ax ay gx gy
    }
    devices_rect $diffusion [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    devices_rect li [expr {$x1 - $ax}] [expr {$y1 - $ay}] [expr {$x2 + $ax}] [expr {$y2 + $ay}]
    devices_rect $contact $x1 $y1 $x2 $y2
    devices_rect m1 [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    devices_rect mcon $x1 $y1 $x2 $y2
}

# one-finger device, placed by the diffusion edge that faces the middle of its row.
# The generator puts the cell's bounding box on the box corner. That box reaches
# 0.13 um (nfet poly) or 0.31 um (pfet n-well) past the diffusion on the far side and
# is centred on the gate.
proc devices_mos {name x edge {instance ""} {contact 1}} {
    if {$instance eq ""} {set instance $name}
    set model [devices_field $name model]
    set w [devices_field $name w]
    set l [devices_field $name l]
    devices_expect {[devices_field $name nf] == 1} "$name has more than one finger"
    set pfet [string match pfet* $model]
    set up [expr {$pfet == $::devices_flip}]
    set ends [expr {!$contact ? "topc 0 botc 0" : $up ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set far [expr {$pfet ? 0.31 : 0.13}]

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf 1 guard 0 \
        {*}$ends viasrc 0 viadrn 0 viagate 0
    select cell $instance
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
    set y [devices_y $edge]
    if {$up} {
        set bottom [expr {$y - $w - $far}]
    } else {
        set bottom [expr {$y + $w + $far - ($y1 - $y0)}]
    }
    move to [devices_um [expr {$x - ($x1 - $x0) / 2}]] [devices_um $bottom]
    select clear
}

# pfet on its side, gate contact beyond the far end
proc devices_mos_turned {name near ry dir {instance ""}} {
    if {$instance eq ""} {set instance $name}
    set model [devices_field $name model]
    set w [devices_field $name w]
    set l [devices_field $name l]
    devices_expect {[devices_field $name nf] == 1} "$name has more than one finger"

    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $instance w $w l $l nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $instance
    clockwise [expr {$dir > 0 ? 90 : 270}]
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
    set left [expr {$dir > 0 ? $near - 0.31 : $near - ($x1 - $x0) + 0.31}]
    move to [devices_um $left] [devices_um [expr {[devices_y $ry] - ($y1 - $y0) / 2}]]
    select clear
}

# metal 2 lane to a metal 3 track, a local end or the left edge

proc devices_lane {x ry net {side 0}} {
    if {[dict exists $::devices_local $net]} {
        set source [dict get $::devices_local $net]
        set kind local
    } elseif {[dict exists $::devices_tracks $net]} {
        set source [dict get $::devices_tracks $net]
        set kind track
    } elseif {[dict exists $::devices_edge $net]} {
        set source 0
        set kind edge
    } else {
        error "divider_devices: no track for net $net"
    }
    devices_expect {$side == 0 || ($source - $x) * $side > 0} "net $net lies on the wrong side of x = $x"
    set y [devices_y $ry]
    set end [expr {$kind eq "track" ? ($source > $x ? $source + 0.2 : $source - 0.2) : $source}]
    set start [expr {$end > $x ? $x - 0.16 : $x + 0.16}]
    devices_rect m2 $start [expr {$y - 0.14}] $end [expr {$y + 0.14}]
    if {$kind eq "track"} {
        devices_via2 $source $y
        dict lappend ::devices_landings $net $y
    } elseif {$kind eq "edge"} {
        dict set ::devices_pins_drawn $net [list m2 0 $y]
    }
}

# gate contact and its lane
set ::devices_gate 1.295
proc devices_contact {x} {
    devices_mcon $x $::devices_gate
}

proc devices_gate {x ry net {side 0}} {
    devices_contact $x
    devices_via1 $x [devices_y $ry]
    if {$ry != $::devices_gate} {
        devices_box m1 [expr {$x - 0.13}] $ry [expr {$x + 0.13}] $::devices_gate
    }
    devices_lane $x $ry $net $side
}

# source and drain strips
proc devices_strip {x l side} {
    return [expr {$x + $side * ($l / 2 + 0.145)}]
}
proc devices_to_rail {x net} {
    if {$net eq "vdd"} {
        devices_box li [expr {$x - 0.085}] 2.4 [expr {$x + 0.085}] 3.4
    } else {
        devices_box li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.7
    }
}

# row heights
set ::devices_nmid 0.81
set ::devices_pmid 2.11

# nmos and pmos on one gate. The pmos has no contact of its own and reaches the nmos
# contact in poly, because two contacts would sit closer than licon.2 allows and the
# generator's n-well around a pfet contact reaches too far down.
proc devices_place_pair {p n x} {
    devices_expect {[devices_field $p gate] eq [devices_field $n gate]} "$p and $n do not share a gate"
    set l [devices_field $n l]
    devices_expect {[devices_field $p l] == $l} "$p and $n differ in length"
    devices_mos $n $x 1.02
    devices_mos $p $x 1.69 $p 0
    devices_box poly [expr {$x - $l / 2}] 1.38 [expr {$x + $l / 2}] 1.6
}

# inverter, output riser on the given side
proc devices_inverter {p n x side} {
    devices_place_pair $p $n $x
    set out [devices_field $n drain]
    devices_expect {[devices_terminals $p] eq [lsort [list $out vdd]]} "$p is not an inverter's pull-up"
    devices_expect {[devices_terminals $n] eq [lsort [list $out vss]]} "$n is not an inverter's pull-down"
    set l [devices_field $n l]
    set inner [devices_strip $x $l $side]
    set outer [expr {$x + 0.7 * $side}]
    devices_to_rail [devices_strip $x $l [expr {-$side}]] vdd
    devices_to_rail [devices_strip $x $l [expr {-$side}]] vss
    foreach ry [list $::devices_nmid $::devices_pmid] {
        devices_box li $inner [expr {$ry - 0.085}] [expr {$outer + 0.085 * $side}] [expr {$ry + 0.085}]
        devices_mcon $outer $ry
    }
    devices_box m1 [expr {$outer - 0.13}] [expr {$::devices_nmid - 0.145}] [expr {$outer + 0.13}] [expr {$::devices_pmid + 0.145}]
    return $out
}

# two-input nor
proc devices_nor {pa pb na nb xa xb} {
    devices_place_pair $pa $na $xa
    devices_place_pair $pb $nb $xb
    set out [devices_field $na drain]
    set stack [devices_field $pa drain]
    devices_expect {[devices_terminals $pa] eq [lsort [list $stack vdd]]} "$pa is not a nor's upper pmos"
    devices_expect {[devices_terminals $pb] eq [lsort [list $out $stack]]} "$pb is not a nor's lower pmos"
    devices_expect {[devices_terminals $na] eq [lsort [list $out vss]]} "$na is not a nor's nmos"
    devices_expect {[devices_terminals $nb] eq [lsort [list $out vss]]} "$nb is not a nor's nmos"
    set l [devices_field $na l]
    set middle [expr {($xa + $xb) / 2}]
    devices_to_rail [devices_strip $xa $l -1] vdd
    devices_to_rail [devices_strip $xa $l -1] vss
    devices_to_rail [devices_strip $xb $l 1] vss
    foreach ry [list $::devices_nmid $::devices_pmid] {
        devices_box li [devices_strip $xa $l 1] [expr {$ry - 0.085}] [devices_strip $xb $l -1] [expr {$ry + 0.085}]
    }
    devices_mcon $middle $::devices_nmid
    devices_mcon [devices_strip $xb $l 1] $::devices_pmid
    devices_box m1 [expr {$middle - 0.16}] [expr {$::devices_nmid - 0.145}] [expr {$middle + 0.16}] [expr {$::devices_pmid + 0.145}]
    devices_box m1 $middle [expr {$::devices_pmid - 0.145}] [expr {[devices_strip $xb $l 1] + 0.115}] [expr {$::devices_pmid + 0.145}]
    return [list $out $middle]
}

# nand, output on lane 2.19
proc devices_nand {devices x0} {
    set count [llength $devices]
    set out [devices_field [lindex $devices 0 1] drain]
    set l [devices_field [lindex $devices 0 1] l]
    set columns {}
    set upper $out
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] p n
        set x [expr {$x0 + 1.6 * $i}]
        lappend columns $x
        devices_place_pair $p $n $x
        devices_expect {[devices_terminals $p] eq [lsort [list $out vdd]]} "$p is not a nand's pmos"
        devices_expect {[devices_field $n drain] eq $upper} "$n does not hang from $upper"
        set upper [devices_field $n source]

        # parallel pmos
        set left [devices_strip $x $l -1]
        set right [devices_strip $x $l 1]
        if {$i % 2} {
            devices_to_rail $right vdd
        } else {
            if {$i == 0} {devices_to_rail $left vdd}
            if {$i == $count - 1} {devices_mcon $right $::devices_pmid}
        }
        if {$i > 0} {
            devices_box li [devices_strip [expr {$x - 1.6}] $l 1] [expr {$::devices_pmid - 0.085}] $left [expr {$::devices_pmid + 0.085}]
            devices_box li [devices_strip [expr {$x - 1.6}] $l 1] [expr {$::devices_nmid - 0.085}] $left [expr {$::devices_nmid + 0.085}]
            if {$i % 2} {devices_mcon [expr {$x - 0.8}] $::devices_pmid}
        }
        if {$i % 2 == 0 && $i > 0} {devices_to_rail $left vdd}
    }
    devices_expect {$upper eq "vss"} "the nand stack of $out does not end on vss"
    devices_to_rail [devices_strip [lindex $columns end] $l 1] vss

    set riser [expr {$x0 - 0.75}]
    devices_box li [devices_strip $x0 $l -1] [expr {$::devices_nmid - 0.085}] [expr {$riser - 0.085}] [expr {$::devices_nmid + 0.085}]
    devices_mcon $riser $::devices_nmid
    devices_box m1 [expr {$riser - 0.13}] [expr {$::devices_nmid - 0.145}] [expr {$riser + 0.13}] 2.35
    devices_box m1 $riser [expr {$::devices_pmid - 0.145}] [expr {[lindex $columns end] + ($count % 2 ? 0.435 : -0.8)}] [expr {$::devices_pmid + 0.145}]
    devices_via1 $riser [devices_y 2.19]
    devices_lane $riser 2.19 $out -1
    return $columns
}

# mux or twin pair, its well on the dir side
proc devices_pass {n p x dir instance_n instance_p} {
    set drain [devices_field $n drain]
    set source [devices_field $n source]
    set well [devices_field $p body]
    devices_expect {[devices_terminals $p] eq [devices_terminals $n]} "$n and $p are not in parallel"
    devices_expect {$source eq $well} "$n does not return to the well net $well"
    devices_expect {[devices_field $n body] eq "vss"} "$n sits on the substrate, not on [devices_field $n body]"

    devices_mos $n $x 1.02 $instance_n
    set l [devices_field $n l]
    set outer [devices_strip $x $l [expr {-$dir}]]
    set inner [devices_strip $x $l $dir]
    set strap [expr {$x + $dir * 1.085}]
    devices_mcon $outer 0.75
    devices_via1 $outer [devices_y 0.75]
    devices_lane $outer 0.75 $drain
    devices_mcon $inner $::devices_nmid
    devices_box m1 $inner [expr {$::devices_nmid - 0.145}] $strap [expr {$::devices_nmid + 0.145}]
    devices_contact $x
    devices_via1 $x [devices_y $::devices_gate]
    devices_lane $x $::devices_gate [devices_field $n gate]

    set w [devices_field $p w]
    set near [expr {$x + $dir * 1.55}]
    set far [expr {$near + $dir * $w}]
    set gate [expr {$far + $dir * 0.32}]
    set sd [expr {[devices_field $p l] / 2 + 0.145}]
    devices_mos_turned $p $near 1.75 $dir $instance_p
    devices_box li [expr {$strap - 0.05 * $dir}] [expr {1.75 + $sd - 0.085}] [expr {$near + 0.1 * $dir}] [expr {1.75 + $sd + 0.085}]
    set riser [expr {$far - 0.4 * $dir}]
    devices_mcon $riser [expr {1.75 - $sd}]
    devices_box m1 [expr {$riser - 0.13}] 0.75 [expr {$riser + 0.13}] [expr {1.75 - $sd}]
    devices_via1 $riser [devices_y 0.75]
    devices_mcon $gate 1.75
    devices_via1 $gate [devices_y 1.75]
    devices_lane $gate 1.75 [devices_field $p gate]
    return $gate
}

# well strap
proc devices_strap {x bottom top} {
    devices_tap n [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    devices_rect m1 [expr {$x - 0.17}] [expr {$bottom - 0.6}] [expr {$x + 0.17}] $::devices_top
}

proc devices_draw {} {
    # start clean
    file delete -force divider_devices.mag
    load divider_devices -silent
    box values 0 0 0 0

    set ::devices_table [dict create]
    foreach device $::table {
        if {[lindex $device 0] eq "mos" && [lindex $device 1] ne "Mhyst"} {
            dict set ::devices_table [lindex $device 1] $device
        }
    }

    # floor plan
    set ::devices_first -12
    set ::devices_origin 0.3
    set ::devices_top [expr {$::devices_origin + 44 * 3.4 + 0.3}]
    set twin_w [devices_field Mtwin_p w]
    set mux_w [devices_field Mmux_p0 w]
    set twin_gate 1.0
    set twin_x [expr {$twin_gate + 0.32 + $twin_w + 1.55}]
    set track_x [expr {$twin_x + 1.2}]
    set tracks {vss vdd low0_b low1_b low2_b low3_b high0_b high1_b high2_b high3_b high4_b high5_b high6_b high7_b}
    set ::devices_tracks [dict create]
    set i 0
    foreach net $tracks {
        dict set ::devices_tracks $net [expr {$track_x + 0.8 * $i}]
        incr i
    }
    set last_track [expr {$track_x + 0.8 * ($i - 1)}]
    set xa [expr {$last_track + 1.2}]
    set xb [expr {$xa + 1.6}]
    set xc [expr {$xb + 1.6}]
    set xm [expr {$xc + 1.6}]
    set mux_gate [expr {$xm + 1.55 + $mux_w + 0.32}]

    set i 1
    foreach net {bit0 bit0_b bit1 bit1_b bit3 bit3_b bit4 bit4_b} {
        dict set ::devices_tracks $net [expr {$last_track + 0.8 * $i}]
        incr i
    }
    set nand_x [expr {$last_track + 0.8 * ($i - 1) + 1.4}]
    dict set ::devices_tracks bit2 [expr {$nand_x + 4.4}]
    dict set ::devices_tracks bit2_b [expr {$nand_x + 5.2}]
    set right_edge [expr {max($mux_gate + 0.6, $nand_x + 5.4)}]
    set ::devices_edge [dict create code0 1 code1 1 code2 1 code3 1 code4 1 flag 1 trim_run 1 hyst 1]
    set ::devices_landings [dict create]
    set ::devices_pins_drawn [dict create]

    # predecode nands
    set nands {}
    for {set j 0} {$j < 8} {incr j} {
        lappend nands [list high$j 3]
    }
    for {set j 0} {$j < 4} {incr j} {
        lappend nands [list low$j 2]
    }
    set k -1
    foreach entry $nands {
        lassign $entry name count
        devices_row $k
        set ::devices_local [dict create]
        set pairs {}
        for {set i 0} {$i < $count} {incr i} {
            lappend pairs [list Mpre_p_${name}_$i Mpre_n_${name}_$i]
        }
        set columns [devices_nand $pairs $nand_x]
        devices_gate [lindex $columns 0] $::devices_gate [devices_field Mpre_n_${name}_0 gate] -1
        devices_gate [lindex $columns 1] 0.75 [devices_field Mpre_n_${name}_1 gate] -1
        if {$count == 3} {
            devices_gate [lindex $columns 2] $::devices_gate [devices_field Mpre_n_${name}_2 gate] 1
        }
        incr k -1
    }

    # code buffers
    set buffer_x 1.3
    for {set i 0} {$i < 5} {incr i} {
        devices_row [expr {-12 + $i}]
        set ::devices_local [dict create]
        set inverted [devices_inverter Mbuffer_p${i}a Mbuffer_n${i}a $buffer_x 1]
        set second [expr {$buffer_x + 1.6}]
        devices_expect {[devices_field Mbuffer_n${i}b gate] eq $inverted} "Mbuffer_n${i}b is not driven by $inverted"
        set buffered [devices_inverter Mbuffer_p${i}b Mbuffer_n${i}b $second 1]
        devices_gate $buffer_x $::devices_gate [devices_field Mbuffer_n${i}a gate]
        devices_contact $second
        devices_box m1 [expr {$buffer_x + 0.7}] [expr {$::devices_gate - 0.145}] $second [expr {$::devices_gate + 0.145}]
        devices_via1 [expr {$buffer_x + 0.7}] [devices_y 1.75]
        devices_lane [expr {$buffer_x + 0.7}] 1.75 $inverted 1
        devices_box m1 [expr {$second + 0.57}] $::devices_pmid [expr {$second + 0.83}] 2.79
        devices_via1 [expr {$second + 0.7}] [devices_y 2.63]
        devices_lane [expr {$second + 0.7}] 2.63 $buffered 1
    }

    # hyst gate
    # flag comes down from lane 2.63 so that the row's three pins sit about 0.9 um apart
    # for the vias that land on them
    devices_row -7
    set ::devices_local [dict create]
    set hyst_a 1.3
    set hyst_b 2.9
    set hyst_inverter 4.7
    lassign [devices_nor Mhyst_nor_pa Mhyst_nor_pb Mhyst_nor_na Mhyst_nor_nb $hyst_a $hyst_b] hyst middle
    set flag_b [devices_inverter Mhyst_inverter_p Mhyst_inverter_n $hyst_inverter -1]
    devices_expect {[devices_field Mhyst_nor_nb gate] eq $flag_b} "Mhyst_nor_nb is not driven by $flag_b"
    devices_gate $hyst_a 0.75 [devices_field Mhyst_nor_na gate]
    devices_contact $hyst_b
    devices_box m1 $hyst_b [expr {$::devices_gate - 0.145}] [expr {$hyst_inverter - 0.7}] [expr {$::devices_gate + 0.145}]
    devices_gate $hyst_inverter 2.63 [devices_field Mhyst_inverter_n gate]
    devices_via1 $middle [devices_y 1.75]
    devices_lane $middle 1.75 $hyst

    # select rows
    for {set k 0} {$k < 32} {incr k} {
        devices_row $k
        set ::devices_local [dict create]
        lassign [devices_nor Mselect_p${k}a Mselect_p${k}b Mselect_n${k}a Mselect_n${k}b $xa $xb] select middle
        set spine [expr {$xb + 0.75}]
        devices_box m1 [devices_strip $xb [devices_field Mselect_n${k}b l] 1] [expr {$::devices_pmid - 0.145}] [expr {$spine + 0.13}] [expr {$::devices_pmid + 0.145}]
        devices_box m1 [expr {$spine - 0.13}] $::devices_gate [expr {$spine + 0.13}] $::devices_pmid
        devices_box m1 $spine [expr {$::devices_gate - 0.145}] $xc [expr {$::devices_gate + 0.145}]
        devices_expect {[devices_field Mselect_n${k}c gate] eq $select} "Mselect_n${k}c is not driven by $select"
        set select_b [devices_inverter Mselect_p${k}c Mselect_n${k}c $xc 1]
        devices_contact $xc
        devices_via1 $xc [devices_y $::devices_gate]
        devices_via1 [expr {$xc + 0.7}] [devices_y 1.75]
        dict set ::devices_local $select $xc
        dict set ::devices_local $select_b [expr {$xc + 0.7}]
        devices_gate $xa 0.75 [devices_field Mselect_n${k}a gate] -1
        devices_gate $xb $::devices_gate [devices_field Mselect_n${k}b gate] -1

        box values [devices_um $spine] [devices_um [devices_y 1.8]] [devices_um $spine] [devices_um [devices_y 1.8]]
        label $select c m1
        box values [devices_um [expr {$xc + 0.7}]] [devices_um [devices_y 1.5]] [devices_um [expr {$xc + 0.7}]] [devices_um [devices_y 1.5]]
        label $select_b c m1

        # mux pair
        set node [devices_field Mmux_n$k drain]
        dict set ::devices_local $node $right_edge
        devices_pass Mmux_n$k Mmux_p$k $xm 1 Mmux_n$k Mmux_p$k
        dict set ::devices_pins_drawn $node [list m2 $right_edge [devices_y 0.75]]

        # twin pair in row 0, dummies above
        if {$k == 0} {
            set n Mtwin_n
            set p Mtwin_p
            set suffix ""
        } else {
            set n Mdummy_n
            set p Mdummy_p
            set suffix _$k
        }
        dict set ::devices_local [devices_field $n drain] 0.3
        devices_pass $n $p $twin_x -1 $n$suffix $p$suffix
    }
    foreach name {Mdummy_n Mdummy_p} {
        devices_expect {[devices_field $name m] == 31} "$name is not 31 devices"
    }

    # wells, rails and power tracks
    devices_row 0
    set select_bottom [devices_y 0.9]
    devices_row 32
    set select_top [expr {$::devices_base - 0.9}]
    set tap_well [expr {$xm + 0.75}]
    set ref_well [expr {$twin_x - 0.75}]
    devices_rect nwell $tap_well $select_bottom [expr {$mux_gate + 0.3}] $select_top
    devices_rect nwell [expr {$twin_gate - 0.3}] $select_bottom $ref_well $select_top
    devices_strap [expr {$tap_well + 0.335}] [expr {$select_bottom + 0.3}] [expr {$select_top - 0.3}]
    devices_strap [expr {$ref_well - 0.335}] [expr {$select_bottom + 0.3}] [expr {$select_top - 0.3}]
    devices_rect m2 0.1 [expr {$select_bottom - 0.2}] 0.5 $::devices_top
    set predecode_right [expr {$nand_x + 3.2}]

    for {set b -12} {$b <= 32} {incr b} {
        devices_row $b
        set y $::devices_base
        set predecode [expr {$b <= 0}]
        if {$b % 2 == 0} {
            if {$predecode} {
                devices_tap p 0.5 [expr {$y - 0.085}] [expr {$predecode_right + 0.5}] [expr {$y + 0.085}]
            } else {
                devices_tap p [expr {$twin_x - 0.3}] [expr {$y - 0.085}] [expr {$xm + 0.3}] [expr {$y + 0.085}]
            }
            set x [dict get $::devices_tracks vss]
        } else {
            if {$predecode} {
                devices_rect nwell 0.15 [expr {$y - 2.02}] [expr {$predecode_right + 0.95}] [expr {$y + 2.02}]
                devices_tap n 0.5 [expr {$y - 0.085}] [expr {$predecode_right + 0.5}] [expr {$y + 0.085}]
            } else {
                devices_rect nwell [expr {$xa - 0.75}] [expr {$y - 2.02}] [expr {$xc + 0.75}] [expr {$y + 2.02}]
                devices_tap n [expr {$xa - 0.4}] [expr {$y - 0.085}] [expr {$xc + 0.4}] [expr {$y + 0.085}]
                devices_rect m1 [expr {[dict get $::devices_tracks vdd] - 0.2}] [expr {$y - 0.145}] [expr {$xa - 0.4}] [expr {$y + 0.145}]
            }
            set x [dict get $::devices_tracks vdd]
        }
        devices_via1 $x $y
        devices_via2 $x $y
    }

    # tracks
    foreach net [dict keys $::devices_tracks] {
        set x [dict get $::devices_tracks $net]
        if {$net in {vss vdd}} {
            set y1 0
            set y2 $::devices_top
        } else {
            devices_expect {[dict exists $::devices_landings $net]} "nothing lands on the $net track"
            set ys [dict get $::devices_landings $net]
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        }
        devices_rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }

    # pins
    foreach net {code0 code1 code2 code3 code4 flag trim_run hyst} {
        devices_expect {[dict exists $::devices_pins_drawn $net] || $net eq "trim_run"} "no pin for $net"
    }
    if {![dict exists $::devices_pins_drawn trim_run]} {
        # no gate on trim_run, so its pin stays as a stub
        devices_row -7
        devices_rect m2 0 [expr {[devices_y 0.75] - 0.14}] 0.6 [expr {[devices_y 0.75] + 0.14}]
        dict set ::devices_pins_drawn trim_run [list m2 0 [devices_y 0.75]]
    }
    set pins $::devices_pins_drawn
    dict set pins vss [list m3 [dict get $::devices_tracks vss] 0]
    dict set pins vdd [list m3 [dict get $::devices_tracks vdd] 0]
    dict set pins tap [list m1 [expr {$tap_well + 0.335}] $::devices_top]
    dict set pins ref [list m1 [expr {$ref_well - 0.335}] $::devices_top]
    dict set pins twin [list m2 0.3 $::devices_top]
    set ::device_pins [dict create]
    dict for {net pin} $pins {
        lassign $pin layer x y
        dict set ::device_pins $net [list $layer [format %.3f $x] [format %.3f $y]]
    }

    select top cell
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
    set ::device_size [list [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]]]
    select clear
    save divider_devices
}

devices_draw
