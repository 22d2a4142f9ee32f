* bench_broken.sp: a deck that names a subcircuit no netlist defines
.include header.sp
vd1 d1 0 1.2
xa  d1 d1 d1 d1 d1 0 no_such_pair
.control
op
echo "mos_v = 1.0"
.endc
.end
