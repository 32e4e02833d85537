* pisvga common-mode loop gain of x1 loaded by x2, over the VCTL range
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0

.control
alter vin_common ac = 1
op
let supply = v(vdd)
setplot const
let supply = op1.supply
set wr_singlescale
set wr_vecnames

* EACH VCTL SETTING
* The common-mode loop of x1 opens when the gate node of its controlled loads is grounded
* for AC through its wire load, so T = open/closed - 1 with no feed-forward path.
foreach index 0 1 2 3 4
  setplot const
  let control = supply * $index / 4
  alter vctl_source dc = $&control
  alter c.xdut.xg1.cw_pb capacitance = 3f
  ac dec 20 1k 10g
  let closed = (v(xdut.o1p) + v(xdut.o1n)) / 2
  set closed_plot = $curplot
  alter c.xdut.xg1.cw_pb capacitance = 1
  ac dec 20 1k 10g
  let open = (v(xdut.o1p) + v(xdut.o1n)) / 2
  let loop = open / {$closed_plot}.closed - 1
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata cmfb_gain_{$index}.txt loop_re loop_im
  destroy all
end
.endc
.end
