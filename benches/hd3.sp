* pisvga third harmonic at 400 mVpp differential output, 35 dB gain
.include netlist/pisvga.spice
.include benches/supply.inc
.include benches/fixture.inc
.include benches/normal_mode.inc
.param vctl=0
vin vin_d 0 dc 0 ac 1 sin(0 0 40meg)

.include benches/find_35db.ctl

.control
* TONE FOR 400 MVPP DIFFERENTIAL
* The small-signal gain sets the first amplitude. The chain compresses near 400 mVpp, so
* each rerun scales the amplitude by the swing it reached, at most four times in all, and a
* swing within 2 mV of 400 mVpp ends the search.
op
ac lin 1 40meg 40meg
let gain = real(mag((v(voutp) - v(voutn)) / (v(vin_d))))
let amplitude = 0.2 / gain
set tone = "$&amplitude"
destroy all
let pass = 0
while pass < 4
  alter @vin[sin] = [ 0 $tone 40e6 ]
  * Steps of at most 50 ps, 166 a period of the third harmonic. With the extracted core this
  * read -47.9 dBc at tt and -23.0 dBc at ff_hot, against -48.1 and -23.1 dBc with 20 ps steps,
  * in half the time.
  tran 0.05n 300n 0 0.05n
  let vout_diff = v(voutp) - v(voutn)
  meas tran swing_vpp pp vout_diff from=200n to=300n
  set tran_plot = $curplot
  let settled = abs(swing_vpp - 0.4) lt 2e-3
  if settled
    break
  end
  let amplitude = $tone * 0.4 / swing_vpp
  set tone = "$&amplitude"
  setplot const
  let pass = pass + 1
end
setplot $tran_plot
let source = v(vin_d)
set wr_singlescale
set wr_vecnames
wrdata hd3_wave.txt vout_diff source
echo "frequency start stop" > hd3_window.txt
echo "40e6 200e-9 300e-9" >> hd3_window.txt
.endc
.end
