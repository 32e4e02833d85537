* pisvga offset-cancellation loop gain at maximum gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* OPERATING POINTS
* A reset before each operating point, and gmin stepping first, for the reasons given in the
* gain bench.

.control
* CLOSED LOOP
ac dec 20 10 10g
let closed = (v(voutp) - v(voutn)) / v(vin_d)

* OPEN LOOP
* The feedback pair's gates are grounded for AC through their wire loads, which nulls the
* pair's differential current and leaves the bias point alone. With no feed-forward path
* around the pair, T = open/closed - 1 exactly (Blackman).
* Both runs start from the deck as parsed, so they land on the same operating point.
reset
alter c.xdut.cw_fp capacitance = 1
alter c.xdut.cw_fn capacitance = 1
ac dec 20 10 10g
let open = (v(voutp) - v(voutn)) / v(vin_d)
let loop = open / ac1.closed - 1
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_re loop_im
.endc
.end
