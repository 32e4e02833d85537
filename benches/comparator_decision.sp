* comparator decisions a tenth of a trim step either side of its threshold, at the logic's clock
.include benches/supply.inc

* INPUT LEVEL
* The buffer's followers, fed at VCM as the gain cells' outputs are, give the level at which the
* comparator reads VOUTP and VOUTN in the macro.
.include netlist/bias.spice
.include netlist/buffer.spice
xbias iref vcm nbg nbi nci vdd 0 bias
xbuf vcm vcm level level_n nbi nci vdd 0 buffer

* DRIVE
* The half-step current is I_LSB/4 of the trim DAC, so the threshold that it sets is half a
* step, and a tenth of a step is a fifth of the threshold.
voffset offset 0 dc 0 pwl(0 0 1 0)
bvip vip 0 v = v(level) + v(offset)
bvin vin 0 v = v(level)
ihalf 0 half dc 0.195u

* LOGIC CLOCK
* 20 MHz, high for 50 ns. The logic reads CMPO at the edge that ends the high phase.
vclkc clkc 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

xdut vip vin half clkc cmpo vdd 0 comparator

.control
* THRESHOLD
op
let drop = v(half) - v(vin)
setplot const
let threshold = op1.drop
let tenth = threshold / 5
let above = threshold + tenth
let below = threshold - tenth
set above = "$&above"
set below = "$&below"
destroy op1

* DECISIONS
* The input sits a tenth of a step above the threshold, then moves below it at 0.6 us while the
* clock runs, so the decision below starts from a latch that holds a high decision. The
* prefilter has settled to well under a tenth of a step by the last high phase.
reset
alter @voffset[pwl] = [ 0 $above 600n $above 601n $below ]
tran 0.1n 3.5u
let split = v(xdut.lb) - v(xdut.la)
let half_vdd = v(vdd)[0] / 2
meas tran high_cmpo find v(cmpo) at=598n
meas tran high_split find split at=598n
meas tran low_cmpo find v(cmpo) at=3.498u
meas tran low_split find split at=3.498u
meas tran first_high when v(cmpo)=half_vdd rise=1
let correct = (high_cmpo gt half_vdd) * (high_split gt half_vdd) + (low_cmpo lt half_vdd) * (low_split lt -half_vdd)
let decide_ns = (first_high - 51n) * 1e9
let threshold_mv = const.threshold * 1e3
let tenth_mv = const.tenth * 1e3
echo "threshold_mv = $&threshold_mv"
echo "tenth_mv = $&tenth_mv"
echo "decide_ns = $&decide_ns"
echo "correct = $&correct"
.endc
.end
