* pisvga core supply power in normal mode
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0

.control
tran 5n 6u
meas tran supply_current avg i(vdd) from=4u to=6u
meas tran supply_volts avg v(vdd) from=4u to=6u
let core_mw = -supply_current * supply_volts * 1e3
echo "core_mw = $&core_mw"

* LATCH AT REST
* The comparator idles in normal mode, so its output latch must rest cleared (q - qb = -VDD)
* and draw no crowbar current in the figure above.
let latch = v(xdut.xcmp.q) - v(xdut.xcmp.qb)
meas tran latch_v avg latch from=4u to=6u
echo "latch_v = $&latch_v"
.endc
.end
