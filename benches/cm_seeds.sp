* pisvga gain cells' output common mode at maximum gain on one mismatch sample
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0

* OPERATING POINTS
* Source stepping alone, which takes about half the time of gmin stepping. The deck solves one
* operating point, as the first analysis after parsing (see the gain bench).
.options gminsteps=0

* SAVED NODES
.save v(vcm) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)

.control
op
echo "cell cm_v" > cm_levels.txt
let cm_1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(vcm)
let cm_2 = (v(xdut.o2p) + v(xdut.o2n)) / 2 - v(vcm)
let cm_3 = (v(xdut.o3p) + v(xdut.o3n)) / 2 - v(vcm)
echo "1 $&cm_1" >> cm_levels.txt
echo "2 $&cm_2" >> cm_levels.txt
echo "3 $&cm_3" >> cm_levels.txt
.endc
.end
