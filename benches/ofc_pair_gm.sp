* ofc_pair differential transconductance at 1 kHz
.include benches/supply.inc

* BIAS
* The bias block is not drawn yet, so its schematic feeds the drawn pair.
.include netlist/bias.spice
xbias iref vcm nbg nbi nci vdd 0 bias

* GATE DRIVE
* The gates sit at VCM, where the loop filter holds them in the macro.
vdrive vd 0 dc 0 ac 1
bgate_p fp 0 v = v(vcm) + 0.5 * v(vd)
bgate_n fn 0 v = v(vcm) - 0.5 * v(vd)

* OUTPUTS HELD AT VCM
bhold hold 0 v = v(vcm)
vsense_p hold sp dc 0
vsense_n hold sn dc 0

xdut fp fn sp sn nbg vdd 0 ofc_pair

.control
op
ac lin 1 1k 1k
let gm = real(i(vsense_p) - i(vsense_n)) * 1e6
echo "gm_us = $&gm"
.endc
.end
