* pisvga input-referred noise at 40 MHz, maximum gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1

.control
noise v(voutp, voutn) vin lin 1 40meg 40meg
let in_nv = inoise_spectrum * 1e9
let out_uv = onoise_spectrum * 1e6
echo "in_nv = $&in_nv"
echo "out_uv = $&out_uv"
destroy all

* DENSITY AGAINST FREQUENCY
reset
noise v(voutp, voutn) vin dec 10 1meg 200meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
