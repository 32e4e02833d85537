* pisvga offset-cancellation high-pass corner at maximum gain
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
ac dec 20 10 1g
let response = (v(voutp) - v(voutn)) / (v(vinp) - v(vinn))
let response_re = real(response)
let response_im = imag(response)
set wr_singlescale
set wr_vecnames
wrdata hp_response.txt response_re response_im
.endc
.end
