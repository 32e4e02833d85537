* gain_cell differential gain at 40 MHz and pole at maximum gain
.include benches/supply.inc

* BIAS AND MAXIMUM GAIN SETTING
* The bias and gain control blocks are not drawn yet, so their schematics feed the drawn cells.
.include netlist/bias.spice
.include netlist/gain_ctrl.spice
xbias iref vcm nbg nbi nci vdd 0 bias
xctl 0 vqs vqc vcm nbg nbi vdd 0 gain_ctrl

* INPUT AT VCM
vdrive vd 0 dc 0 ac 1
binp inp 0 v = v(vcm) + 0.5 * v(vd)
binn inn 0 v = v(vcm) - 0.5 * v(vd)

xdut inp inn outp outn vqs vqc vcm nbg vdd 0 gain_cell
xnext outp outn nextp nextn vqs vqc vcm nbg vdd 0 gain_cell

* Shunt every node with 1 Tohm. Without it Newton fails at ss_cold, and ngspice's transient
* operating point leaves VQC, a weakly driven node at maximum gain, far from settled.
.options rshunt=1e12

.control
op
ac lin 1 40meg 40meg
let gain = real(db(v(outp) - v(outn)))
echo "gain_db = $&gain"

* POLE
* 100 points a decade, as in the macro's high-pass bench, for the reading between points.
ac dec 100 1meg 1g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let response_re = real(response)
let response_im = imag(response)
set wr_singlescale
set wr_vecnames
wrdata gain_cell_response.txt response_re response_im
.endc
.end
