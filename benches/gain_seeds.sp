* pisvga gain law at 40 MHz on one mismatch sample, coarse VCTL steps
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* OPERATING POINTS
* A reset before each operating point, and gmin stepping first, for the reasons given in the
* gain bench.

* SAVED NODES
* Only the nodes read below are kept, as in the gain bench.
.save v(vdd) v(vinp) v(vinn) v(voutp) v(voutn)

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
* Steps of VDD/12 keep 30 seeds inside CI's time; the corners' gain bench takes 61 points.
let points = 13
let k = 0
echo "vctl gain_db" > gain_sweep.txt
while k < points
  setplot const
  let control = supply * k / (points - 1)
  reset
  alter vctl_source dc = $&control
  ac lin 1 40meg 40meg
  let gain = db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn)))
  echo "$&const.control $&gain" >> gain_sweep.txt
  destroy
  setplot const
  let k = k + 1
end
.endc
.end
