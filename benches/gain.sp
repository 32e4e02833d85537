* pisvga gain at 40 MHz against VCTL
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

* STACK DEVICE COPIES
* PSP's vdss of the tail, one pair unit and the straight quad device of each cell is read from
* copies held at that cell's own node voltages, because the devices inside an extracted cell are
* renumbered. The copies must keep the cell's sizes, which a unit test holds.

* x1
etail_d_x1 tail_d_x1 0 xdut.xg1.tail 0 1
etail_g_x1 tail_g_x1 0 xdut.nbg 0 1
xtail_x1 tail_d_x1 tail_g_x1 0 0 sg13_lv_nmos w=64u l=1u ng=16
epair_d_x1 pair_d_x1 0 xdut.xg1.dp 0 1
epair_g_x1 pair_g_x1 0 xdut.i1p 0 1
epair_s_x1 pair_s_x1 0 xdut.xg1.tail 0 1
xm1p_a_x1 pair_d_x1 pair_g_x1 pair_s_x1 0 sg13_lv_nmos w=8.25u l=0.13u
equad_d_x1 quad_d_x1 0 xdut.o1n 0 1
equad_g_x1 quad_g_x1 0 xdut.vqs 0 1
equad_s_x1 quad_s_x1 0 xdut.xg1.dp 0 1
xqs1_x1 quad_d_x1 quad_g_x1 quad_s_x1 0 sg13_lv_nmos w=51.2u l=0.4u ng=8

* x2
etail_d_x2 tail_d_x2 0 xdut.xg2.tail 0 1
etail_g_x2 tail_g_x2 0 xdut.nbg 0 1
xtail_x2 tail_d_x2 tail_g_x2 0 0 sg13_lv_nmos w=64u l=1u ng=16
epair_d_x2 pair_d_x2 0 xdut.xg2.dp 0 1
epair_g_x2 pair_g_x2 0 xdut.o1p 0 1
epair_s_x2 pair_s_x2 0 xdut.xg2.tail 0 1
xm1p_a_x2 pair_d_x2 pair_g_x2 pair_s_x2 0 sg13_lv_nmos w=8.25u l=0.13u
equad_d_x2 quad_d_x2 0 xdut.o2n 0 1
equad_g_x2 quad_g_x2 0 xdut.vqs 0 1
equad_s_x2 quad_s_x2 0 xdut.xg2.dp 0 1
xqs1_x2 quad_d_x2 quad_g_x2 quad_s_x2 0 sg13_lv_nmos w=51.2u l=0.4u ng=8

* x3
etail_d_x3 tail_d_x3 0 xdut.xg3.tail 0 1
etail_g_x3 tail_g_x3 0 xdut.nbg 0 1
xtail_x3 tail_d_x3 tail_g_x3 0 0 sg13_lv_nmos w=64u l=1u ng=16
epair_d_x3 pair_d_x3 0 xdut.xg3.dp 0 1
epair_g_x3 pair_g_x3 0 xdut.o2p 0 1
epair_s_x3 pair_s_x3 0 xdut.xg3.tail 0 1
xm1p_a_x3 pair_d_x3 pair_g_x3 pair_s_x3 0 sg13_lv_nmos w=8.25u l=0.13u
equad_d_x3 quad_d_x3 0 xdut.o3n 0 1
equad_g_x3 quad_g_x3 0 xdut.vqs 0 1
equad_s_x3 quad_s_x3 0 xdut.xg3.dp 0 1
xqs1_x3 quad_d_x3 quad_g_x3 quad_s_x3 0 sg13_lv_nmos w=51.2u l=0.4u ng=8

* OPERATING POINTS
* Every point of the sweep is solved after a reset, because an operating point that starts from
* the last analysis' solution can miss. Gmin stepping runs first and source stepping second.
* Source stepping alone takes about half the time, but it missed single points at ss_cold once
* the comparator was extracted. A point that both miss falls to ngspice's transient stand-in,
* which the post script refuses.

* SAVED NODES
* Only the nodes read below are kept. Writing every node of 62 analyses takes a tenth of the run.
.save v(vdd) v(vcm) v(vinp) v(vinn) v(voutp) v(voutn)
.save v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.o3p) v(xdut.o3n)
.save v(tail_d_x1) v(pair_d_x1) v(pair_s_x1) v(quad_d_x1) v(quad_s_x1)
.save v(tail_d_x2) v(pair_d_x2) v(pair_s_x2) v(quad_d_x2) v(quad_s_x2)
.save v(tail_d_x3) v(pair_d_x3) v(pair_s_x3) v(quad_d_x3) v(quad_s_x3)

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
echo "cell tail_vds tail_vdsat pair_vds pair_vdsat quad_vds quad_vdsat cm_v" > levels.txt
foreach cell 1 2 3
  let tail_vds = v(tail_d_x{$cell})
  let tail_vdsat = @n.xtail_x{$cell}.nsg13_lv_nmos[vdss]
  let pair_vds = v(pair_d_x{$cell}) - v(pair_s_x{$cell})
  let pair_vdsat = @n.xm1p_a_x{$cell}.nsg13_lv_nmos[vdss]
  let quad_vds = v(quad_d_x{$cell}) - v(quad_s_x{$cell})
  let quad_vdsat = @n.xqs1_x{$cell}.nsg13_lv_nmos[vdss]
  let cm = (v(xdut.o{$cell}p) + v(xdut.o{$cell}n)) / 2 - v(vcm)
  echo "$cell $&tail_vds $&tail_vdsat $&pair_vds $&pair_vdsat $&quad_vds $&quad_vdsat $&cm" >> levels.txt
end

* SWEEP VCTL
setplot const
let supply = op1.supply
let points = 61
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
