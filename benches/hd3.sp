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
* The small-signal gain sets the first amplitude. The chain compresses near 400 mVpp, so the
* amplitude is searched on short passes of 100 ns at 0.1 ns steps, which cost far less than the
* full pass and read the swing over their last 25 ns. Each rerun scales the amplitude by the
* swing it reached, with the swing's slope against the amplitude from the last two passes. The
* search stops after six passes or on a swing within 1 mV of 400 mVpp.
op
ac lin 1 40meg 40meg
let gain = real(mag((v(voutp) - v(voutn)) / (v(vin_d))))
let amplitude = 0.2 / gain
set tone = "$&amplitude"
destroy all
let pass = 0
let slope = 1
let last_amplitude = 0
let last_swing = 0
while pass < 6
  alter @vin[sin] = [ 0 $tone 40e6 ]
  tran 0.1n 100n 0 0.1n
  let vout_diff = v(voutp) - v(voutn)
  * The swing over 75 to 100 ns, without a printed measure: points before 75 ns are moved
  * 10 V out of the way.
  let early = time lt 75e-9
  let short_vpp = vecmax(vout_diff - 10 * early) - vecmin(vout_diff + 10 * early)
  set swing_now = "$&short_vpp"
  echo "short pass at $tone V: $swing_now Vpp"
  destroy all
  let swing = $swing_now
  let amplitude = $tone
  if abs(swing - 0.4) lt 1e-3
    break
  end
  * The slope of ln(swing) against ln(amplitude), 1 until two passes are known, held
  * between 0.3 and 1.2.
  if pass > 0
    let slope = ln(swing / last_swing) / ln(amplitude / last_amplitude)
    if slope gt 1.2
      let slope = 1.2
    end
    if slope lt 0.3
      let slope = 0.3
    end
  end
  let last_amplitude = amplitude
  let last_swing = swing
  let amplitude = amplitude * exp(ln(0.4 / swing) / slope)
  set tone = "$&amplitude"
  let pass = pass + 1
end

* FULL PASS
* One pass of 150 ns at the amplitude found, read over its last 100 ns. The first 50 ns are
* left out to let the output settle after the tone starts. A swing within 2 mV of 400 mVpp
* ends it. Otherwise the amplitude is scaled by the swing reached and the pass is run once more.
let pass = 0
while pass < 2
  alter @vin[sin] = [ 0 $tone 40e6 ]
  * Steps of at most 50 ps, 166 a period of the third harmonic. Finer steps cost much more
  * time and moved HD3 little.
  tran 0.05n 150n 0 0.05n
  let vout_diff = v(voutp) - v(voutn)
  meas tran swing_vpp pp vout_diff from=50n to=150n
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

* WAVEFORM AND WINDOW
* The points are written as the simulator chose them. tools/measure.py interpolates the
* window's ends, so the window need not fall on a step.
setplot $tran_plot
let source = v(vin_d)
set wr_singlescale
set wr_vecnames
wrdata hd3_wave.txt vout_diff source
echo "frequency start stop" > hd3_window.txt
echo "40e6 50e-9 150e-9" >> hd3_window.txt
.endc
.end
