* stress_broken.sp: a deck that names a subcircuit no netlist defines
vd1 d1 0 1.2
xb  d1 d1 no_such_pair
xa  d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 d1 0 held_pair
.control
op
*@ mos mos_v xa
.endc
.end
