* pisvga gain at 40 MHz against VCTL
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

.control
* HEADROOM AT MAXIMUM GAIN
op
let supply = v(vdd)
let vcm_v = v(vcm)
let load_vsd_1 = v(vdd) - (v(xdut.o1p) + v(xdut.o1n)) / 2 - abs(v(xdut.o1p) - v(xdut.o1n)) / 2
let load_vsd_2 = v(vdd) - (v(xdut.o2p) + v(xdut.o2n)) / 2 - abs(v(xdut.o2p) - v(xdut.o2n)) / 2
let load_vsd_3 = v(vdd) - (v(xdut.o3p) + v(xdut.o3n)) / 2 - abs(v(xdut.o3p) - v(xdut.o3n)) / 2
let load_vsd_12 = (load_vsd_1 + load_vsd_2) / 2 - abs(load_vsd_1 - load_vsd_2) / 2
let load_vsd_v = (load_vsd_12 + load_vsd_3) / 2 - abs(load_vsd_12 - load_vsd_3) / 2
let follower_cm_v = (v(voutp) + v(voutn)) / 2
echo "vcm_v = $&vcm_v"
echo "load_vsd_v = $&load_vsd_v"
echo "follower_cm_v = $&follower_cm_v"

* SWEEP VCTL
setplot const
let supply = op1.supply
let points = 61
let k = 0
echo "vctl gain_db" > gain_sweep.txt
while k < points
  setplot const
  let control = supply * k / (points - 1)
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
