* pisvga common-mode loop gain of x1, x2 and x3 in place, over the VCTL range
.include benches/supply.inc
.include benches/normal_mode.inc
.param vctl=0

* CHAIN
* The macro as netlist/pisvga.spice wires it, except that each gain cell takes VCM through a pin
* of its own and the cell outputs are pins, so that one cell at a time can be driven at its CMFB
* reference and at its outputs. A test holds the two netlists equal otherwise.
.subckt cmfb_chain VDD VSS IREF VINP VINN VCTL VOUTP VOUTN VCM VCM1 VCM2 VCM3 O1P O1N O2P O2N O3P O3N SHORT FAST CLKC CMPO D4 D3 D2 D1 D0
xbias IREF VCM NBG NBI NCI VDD VSS bias
xctl  VCTL VQS VQC VCM NBG NBI VDD VSS gain_ctrl
xin   VINP VINN I1P I1N VCM SHORT VDD VSS input_short
xg1   I1P I1N O1P O1N VQS VQC VCM1 NBG VDD VSS gain_cell
xg2   O1P O1N O2P O2N VQS VQC VCM2 NBG VDD VSS gain_cell
xg3   O2P O2N O3P O3N VQS VQC VCM3 NBG VDD VSS gain_cell
xbuf  O3P O3N VOUTP VOUTN NBI NCI VDD VSS buffer
xlpf  O3P O3N XP XN FP FN FAST VDD VSS ofc_lpf
xfb   FP FN O1P O1N NBG VDD VSS ofc_pair
xdac  D4 D3 D2 D1 D0 XP XN HALF NBI NCI VDD VSS trim_dac
xcmp  VOUTP VOUTN HALF CLKC CMPO VDD VSS comparator
cw_i1p I1P VSS 4f
cw_i1n I1N VSS 4f
cw_o1p O1P VSS 6f
cw_o1n O1N VSS 6f
cw_o2p O2P VSS 4f
cw_o2n O2N VSS 4f
cw_o3p O3P VSS 10f
cw_o3n O3N VSS 10f
cw_fp  FP  VSS 8f
cw_fn  FN  VSS 8f
cw_vqs VQS VSS 15f
cw_vqc VQC VSS 15f
cw_vcm VCM VSS 20f
cw_nbg NBG VSS 15f
cw_nbi NBI VSS 15f
cw_nci NCI VSS 15f
cw_half HALF VSS 10f
.ends cmfb_chain

* FIXTURE
* As benches/fixture.inc, with the chain in place of the macro.
riref_out vdd iref 10meg
vin vin_d 0 dc 0
vin_common vin_c 0 dc 0
bsource_p vsp 0 v = v(vcm) + v(vin_c) + 0.5 * v(vin_d)
bsource_n vsn 0 v = v(vcm) + v(vin_c) - 0.5 * v(vin_d)
rsrc_p vsp vinp 100 noisy=0
rsrc_n vsn vinn 100 noisy=0
vctl_source vctl_s 0 dc {vctl}
rctl vctl_s vctl 1k
cadc_p voutp 0 1p
cadc_n voutn 0 1p
xdut vdd 0 iref vinp vinn vctl voutp voutn vcm vcm1 vcm2 vcm3 o1p o1n o2p o2n o3p o3n short fast clkc cmpo d4 d3 d2 d1 d0 cmfb_chain


* INJECTION
vref1 vcm1 vcm dc 0 ac 0
vref2 vcm2 vcm dc 0 ac 0
vref3 vcm3 vcm dc 0 ac 0
iout1p 0 o1p dc 0 ac 0
iout1n 0 o1n dc 0 ac 0
iout2p 0 o2p dc 0 ac 0
iout2n 0 o2n dc 0 ac 0
iout3p 0 o3p dc 0 ac 0
iout3n 0 o3n dc 0 ac 0

* OPERATING POINTS
* A reset before each operating point, and gmin stepping first, for the reasons given in the
* gain bench.

* SAVED NODES
* Only the nodes read below are kept, which saves writing every node of 141 frequencies in each of
* the 30 AC runs.
.save v(vdd) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(xdut.xg1.pb) v(xdut.xg2.pb) v(xdut.xg3.pb)

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
set wr_singlescale
set wr_vecnames

* EACH CELL AND VCTL SETTING
* The loop is broken at pb, the gate net of the controlled loads, which the drawn cell must keep
* as a labelled net. A drive at the cell's VCM pin reaches the outputs only through pb, which
* gives pb to output, and a common-mode current into the outputs gives output to pb. Their
* product is T with no assumption about the CMFB pair's symmetry. It is exact at low frequency,
* and at tt it reads 2 to 4 degrees above a break at the sense device's gate.
foreach index 0 1 2 3 4
  foreach cell 1 2 3
    setplot const
    let control = supply * $index / 4
    reset
    alter vctl_source dc = $&const.control
    alter vref{$cell} ac = 1
    ac dec 20 1k 10g
    let forward = (v(o{$cell}p) + v(o{$cell}n)) / 2 / v(xdut.xg{$cell}.pb)
    set forward_plot = $curplot
    reset
    alter vctl_source dc = $&const.control
    alter iout{$cell}p ac = 0.5
    alter iout{$cell}n ac = 0.5
    ac dec 20 1k 10g
    let loop = -{$forward_plot}.forward * v(xdut.xg{$cell}.pb) / ((v(o{$cell}p) + v(o{$cell}n)) / 2)
    let loop_re = real(loop)
    let loop_im = imag(loop)
    wrdata cmfb_x{$cell}_{$index}.txt loop_re loop_im
    destroy all
  end
end
.endc
.end
