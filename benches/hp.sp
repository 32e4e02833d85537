* pisvga offset-cancellation high-pass corner, passband and cell poles at maximum gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* OPERATING POINTS
* Source stepping alone, which takes about half the time of gmin stepping. The deck solves one
* operating point, as the first analysis after parsing (see the gain bench).
.options gminsteps=0

* SAVED NODES
.save v(vinp) v(vinn) v(voutp) v(voutn)
.save v(xdut.i1p) v(xdut.i1n) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)

.control
* FREQUENCY GRID
* The rise and the poles are read between points, linear in log frequency. At 20 points a
* decade a peaked response can put its maximum between two points and read a few tenths of
* a dB low against a 2 dB limit, so the sweep takes 100. AC points cost little next to the
* operating point, so the whole sweep takes the fine grid.
ac dec 100 10 1g

* MACRO
let response = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
let response_re = real(response)
let response_im = imag(response)

* EACH CELL WITH ITS LOADS IN THE MACRO
let x1 = (v(xdut.o1p) - v(xdut.o1n)) / (v(xdut.i1p) - v(xdut.i1n))
let x2 = (v(xdut.o2p) - v(xdut.o2n)) / (v(xdut.o1p) - v(xdut.o1n))
let x3 = (v(xdut.o3p) - v(xdut.o3n)) / (v(xdut.o2p) - v(xdut.o2n))
let x1_re = real(x1)
let x1_im = imag(x1)
let x2_re = real(x2)
let x2_im = imag(x2)
let x3_re = real(x3)
let x3_im = imag(x3)

set wr_singlescale
set wr_vecnames
wrdata hp_response.txt response_re response_im
wrdata hp_cells.txt x1_re x1_im x2_re x2_im x3_re x3_im
.endc
.end
