# run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/divider.tcl

# device table: kind name model w l nf m nets...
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

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# top cell
file delete -force divider.mag
load divider -silent
box values 0 0 0 0

if {[file exists divider_devices.mag]} {
    box [um 0] [um 0] [um 0] [um 0]
    getcell divider_devices
}

# ports
set index 1
set x -10.0
foreach name {vrail vdd vss vref code0 code1 code2 code3 code4 flag trim_run tap ref} {
    rect m2 [expr {$x - 0.3}] -10.3 [expr {$x + 0.3}] -9.7
    box [um [expr {$x - 0.05}]] [um -10.05] [um [expr {$x + 0.05}]] [um -9.95]
    label $name c m2
    port make $index
    incr index
    set x [expr {$x + 2.0}]
}

save divider
gds write divider
quit -noprompt
