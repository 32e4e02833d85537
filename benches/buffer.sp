* pisvga follower output level, sink margin and output pole at maximum gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* SINK DEVICE COPY
* PSP's vdss of the positive sink is read from a copy held at that sink's node voltages,
* because the devices inside an extracted buffer are renumbered. The copy must keep the
* sink's size, which a unit test holds.
esink_d sink_d 0 voutp 0 1
esink_g sink_g 0 xdut.xbuf.ns 0 1
xm_sink_p_copy sink_d sink_g 0 0 sg13_lv_nmos w=320u l=1u ng=64

* OPERATING POINTS
* Source stepping alone, which takes about half the time of gmin stepping. The deck solves one
* operating point, as the first analysis after parsing (see the gain bench).
.options gminsteps=0

.control
* RESPONSE
* The AC run keeps its operating point for the levels, so no op of its own is solved.
option keepopinfo
ac dec 40 10meg 10g

* LEVELS
setplot op1
let x3_cm = (v(xdut.o3p) + v(xdut.o3n)) / 2
let level = (v(voutp) + v(voutn)) / 2
let low_side = level - abs(v(voutp) - v(voutn)) / 2
let sink_vdsat = @n.xm_sink_p_copy.nsg13_lv_nmos[vdss]
let margin = low_side - 0.1 - sink_vdsat
echo "vcm_v = $&v(vcm)"
echo "x3_cm_v = $&x3_cm"
echo "follower_cm_v = $&level"
echo "sink_vdsat_v = $&sink_vdsat"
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
