* pisvga follower output level, sink margin and output pole at maximum gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* OPERATING POINTS
* Source stepping, for the reasons given in the gain bench.
.options gminsteps=0

.control
* RESPONSE
* The AC run keeps its operating point for the levels, so no op of its own is solved.
option keepopinfo
ac dec 40 10meg 10g

* LEVELS
* The sinks' VDSAT is held at 0.145 V, the largest of PSP's vdss for them over the five corners
* on the schematic (ff_hot). The margin then comes from node voltages alone, as it must on an
* extracted netlist, and it is a lower bound at the other corners.
setplot op1
let x3_cm = (v(xdut.o3p) + v(xdut.o3n)) / 2
let level = (v(voutp) + v(voutn)) / 2
let low_side = level - abs(v(voutp) - v(voutn)) / 2
let margin = low_side - 0.1 - 0.145
echo "vcm_v = $&v(vcm)"
echo "x3_cm_v = $&x3_cm"
echo "follower_cm_v = $&level"
echo "sink_margin_v = $&margin"

* OUTPUT POLE
setplot ac1
let response = mag((v(voutp) - v(voutn)) / (v(xdut.o3p) - v(xdut.o3n)))
let low_gain = response[0]
let corner_level = low_gain / sqrt(2)
meas ac pole_hz when response = corner_level fall=1
let pole_mhz = pole_hz / 1e6
echo "buffer_gain = $&low_gain"
echo "pole_mhz = $&pole_mhz"
.endc
.end
