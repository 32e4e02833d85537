* pisvga gain at 40 MHz against VCTL
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* OPERATING POINTS
* Source stepping reaches each operating point in about a fifth of the Newton iterations that
* gmin stepping takes, which loses a hundred at a time to a NaN near gmin = 1e-7. A point that
* source stepping misses falls to ngspice's transient stand-in, which the post script refuses.
* Note that under source stepping the first analysis after parsing lands on a slightly different
* operating point from the later ones (tens of uV on floating comparator and loop filter nodes,
* 0.0005 dB of gain), so the op below also puts every AC point of the sweep on the same footing.
.options gminsteps=0

* SAVED NODES
* Only the nodes read below are kept. Writing every node of 62 analyses takes a tenth of the run.
.save v(vdd) v(vcm) v(vinp) v(vinn) v(voutp) v(voutn)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
.save v(xdut.xg1.tail) v(xdut.xg1.dp) v(xdut.xg1.dn)
.save v(xdut.xg2.tail) v(xdut.xg2.dp) v(xdut.xg2.dn)
.save v(xdut.xg3.tail) v(xdut.xg3.dp) v(xdut.xg3.dn)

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

* STACK AND COMMON MODE OF EACH CELL
echo "cell tail_v pair_v quad_v cm_v" > levels.txt
let tail_1 = v(xdut.xg1.tail)
let pair_1 = (v(xdut.xg1.dp) + v(xdut.xg1.dn)) / 2 - tail_1
let quad_1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - (v(xdut.xg1.dp) + v(xdut.xg1.dn)) / 2
let cm_1 = (v(xdut.o1p) + v(xdut.o1n)) / 2 - v(vcm)
echo "1 $&tail_1 $&pair_1 $&quad_1 $&cm_1" >> levels.txt
let tail_2 = v(xdut.xg2.tail)
let pair_2 = (v(xdut.xg2.dp) + v(xdut.xg2.dn)) / 2 - tail_2
let quad_2 = (v(xdut.o2p) + v(xdut.o2n)) / 2 - (v(xdut.xg2.dp) + v(xdut.xg2.dn)) / 2
let cm_2 = (v(xdut.o2p) + v(xdut.o2n)) / 2 - v(vcm)
echo "2 $&tail_2 $&pair_2 $&quad_2 $&cm_2" >> levels.txt
let tail_3 = v(xdut.xg3.tail)
let pair_3 = (v(xdut.xg3.dp) + v(xdut.xg3.dn)) / 2 - tail_3
let quad_3 = (v(xdut.o3p) + v(xdut.o3n)) / 2 - (v(xdut.xg3.dp) + v(xdut.xg3.dn)) / 2
let cm_3 = (v(xdut.o3p) + v(xdut.o3n)) / 2 - v(vcm)
echo "3 $&tail_3 $&pair_3 $&quad_3 $&cm_3" >> levels.txt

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
