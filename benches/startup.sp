* pisvga bias start-up from a fast and a slow supply ramp, loaded by the macro
.include netlist/pisvga.spice
.include benches/fixture.inc
.param vctl=0

* SUPPLY RAMP
* The chip's bias comes up with the supply, and the logic pins follow the supply as in normal mode.
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iref_source vdd iref dc 10u pwl(0 0 100n 10u)
vin vin_d 0 dc 0
vshort short 0 0
vfast fast 0 0
vclkc clkc 0 0
vd4 d4 vdd 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

.save v(xdut.nbg) v(vcm) v(vdd)
.control
* FINAL LEVELS
op
let nbg_final = v(xdut.nbg)
let vcm_final = v(vcm)
let supply = v(vdd)
echo "nbg_final_v = $&nbg_final"
echo "vcm_final_v = $&vcm_final"
set supply_level = "$&supply"
echo "nbg vcm" > startup_final.txt
echo "$&nbg_final $&vcm_final" >> startup_final.txt
echo "fast slow" > startup_ramps.txt
echo "100e-9 1e-3" >> startup_ramps.txt
set wr_singlescale
set wr_vecnames

* FAST RAMP
tran 10n 20.1u
let nbg = v(xdut.nbg)
let vcm_level = v(vcm)
wrdata startup_fast.txt nbg vcm_level
let points = length(time)
echo "fast_points = $&points"
destroy all

* SLOW RAMP
alter @vdd[pwl] = [ 0 0 1m $supply_level ]
alter @iref_source[pwl] = [ 0 0 1m 10u ]
tran 1u 1.05m
let nbg = v(xdut.nbg)
let vcm_level = v(vcm)
wrdata startup_slow.txt nbg vcm_level
let points = length(time)
echo "slow_points = $&points"
.endc
.end
