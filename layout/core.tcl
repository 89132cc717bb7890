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
load tail_mirror -silent
# (drawn here)
save tail_mirror
gds write tail_mirror

quit -noprompt
