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
.endc
.end
