* pisvga start-up from a supply ramp, then a 40 MHz tone at maximum gain
.include netlist/pisvga.spice
.include benches/fixture.inc
.include benches/logic.inc
.param vctl=0

* SUPPLY RAMP AND RESET
* The chip's bias comes up with the supply.
vdd vdd 0 pwl(0 0 10u {vdd})
iref_source vdd iref pwl(0 0 10u 10u)
vrst rst_a 0 pwl(0 0 12u 0 12.001u {vdd})
vtest test_a 0 0
vfuse fuse_a 0 0

* TONE
vin vin_d 0 dc 0 sin(0 0.1m 40meg 45u)

* CLOCK
.include benches/clock.inc

* CLOCK ONLY WHILE THE LOGIC NEEDS IT
* The logic sits in reset until 12 us and, with TEST low, does nothing once FAST has fallen,
* but each clock edge is a breakpoint, and those kept the steps near 2 ns over the whole run.
* The clock runs from 11.5 us for 120 cycles (to 17.5 us, about 18 cycles after FAST falls),
* on the same edges as a free-running clock.
.csparam clock_high = {vdd}

.save v(voutp) v(voutn) v(vinp) v(vinn) v(fast)
.control
alter @vclk[pulse] = [ 0 $&clock_high 11.5u 5n 5n 20n 50n 120 ]
* Steps of at most 50 ns once the clock stops. The tone's steps stay set by the truncation
* error (about 1 ns).
tran 5n 46u 0 50n

* LOGIC ALIVE
* FAST falls START cycles after reset only if the RTL loaded and runs. A failed measure here
* leaves fast_release undefined, and the echo below then stops the run with an error.
meas tran fast_release when v(fast)=0.5 fall=1
let fast_release_us = fast_release * 1e6
echo "fast_release_us = $&fast_release_us"
let common = (v(voutp) + v(voutn)) / 2
let differential = v(voutp) - v(voutn)
let source = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata main_wave.txt common differential source
echo "frequency final_start tone_start tone_stop common_tolerance differential_tolerance" > main_window.txt
* The gain is read over the tone's second half, 45.5 to 46 us (20 cycles).
echo "40e6 35e-6 45e-6 46e-6 5e-3 2e-3" >> main_window.txt
.endc
.end
