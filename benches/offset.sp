* pisvga gain loss under a 30 mV input offset at 35 dB gain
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
* Only the nodes read here and in the search are kept, as in the gain bench.
.save v(vdd) v(vinp) v(vinn) v(voutp) v(voutn)

.include benches/find_35db.ctl

.control
* GAIN WITH AND WITHOUT OFFSET
* The AC runs under offset keep their operating points for the output offset, so no op of their
* own is solved. Each starts from a reset, which drops the alters, so VCTL is set again.
reset
alter vctl_source dc = $&const.middle
ac lin 1 40meg 40meg
let gain = real(db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
set gain_clean = "$&gain"
echo "gain_35_db = $gain_clean"
destroy all

reset
alter vctl_source dc = $&const.middle
option keepopinfo
alter vin dc = 0.03
ac lin 1 40meg 40meg
let gain = real(db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
set gain_plus = "$&gain"
setplot previous
let offset_out = v(voutp) - v(voutn)
set out_plus = "$&offset_out"
destroy all

reset
alter vctl_source dc = $&const.middle
option keepopinfo
alter vin dc = -0.03
ac lin 1 40meg 40meg
let gain = real(db((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
set gain_minus = "$&gain"
setplot previous
let offset_out = v(voutp) - v(voutn)
set out_minus = "$&offset_out"

setplot const
let loss_plus = $gain_clean - $gain_plus
let loss_minus = $gain_clean - $gain_minus
let gain_loss = loss_plus
if loss_minus > loss_plus
  let gain_loss = loss_minus
end
echo "out_offset_plus_v = $out_plus"
echo "out_offset_minus_v = $out_minus"
echo "gain_loss_db = $&gain_loss"
.endc
.end
