* TRIM LOGIC
* d_cosim runs the RTL in Icarus. ngspice lowercases sim_args, so the built file is
* reached from the run folder (build/signoff/NAME/spec/BENCH/CORNER) by a relative path;
* the trim command puts its own in.
* Each deck brings its own 20 MHz clock onto the digital node clk: main an analog source
* through a bridge, the trim search a digital source (see the trim command). A single bridge
* threshold keeps slow edges from reading as X.
.model to_logic adc_bridge(in_low=0.6 in_high=0.6)
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
abridge_in [rst_a test_a cmpo fuse_a fuse_a fuse_a fuse_a fuse_a] [rst_n test cmp fuse4 fuse3 fuse2 fuse1 fuse0] to_logic
.model trim d_cosim simulation="ivlng" sim_args=["../../../../../../build/rtl/pisvga_trim.vvp"]
atrim [clk rst_n test cmp fuse4 fuse3 fuse2 fuse1 fuse0] [short_d fast_d clkc_d d4_d d3_d d2_d d1_d d0_d code4 code3 code2 code1 code0 done_d] trim
abridge_out [short_d fast_d clkc_d d4_d d3_d d2_d d1_d d0_d done_d] [short fast clkc d4 d3 d2 d1 d0 done] to_pins
