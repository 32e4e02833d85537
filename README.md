# pisvga

pisvga is a 40 MHz IF variable-gain amplifier macro for the sub-GHz receiver of a wireless
microcontroller, on IHP SG13G2 with sg13_lv MOS at 1.2 V (1.08 to 1.32 V, −40 to 85 °C).
Three identical gain cells give a continuous gain range from VCTL, a continuous-time loop
cancels the cascade's offset, and NMOS followers drive the ADC. The loop's residual offset
is trimmed once on the tester: a successive-approximation search in SystemVerilog reads a
StrongARM comparator at the output and sets a 5-bit current DAC, and the code leaves on
pins for fusing.

Every analog block is a hand-written ngspice subcircuit on the kit's devices (sg13_lv_nmos,
sg13_lv_pmos, rppd, rhigh and cap_cmim), one block a file in `netlist/`.

## Block diagram

```
          VCM   SHORT
           |      |
VINP/N -> input_short -> gain_cell x1 -> gain_cell x2 -> gain_cell x3 -+-> buffer -> VOUTP/N (1 pF each)
                            ^ (sums at x1 outputs)                      |      |
                         ofc_pair <- FP/FN - ofc_lpf (rppd, rhigh, cmim) <+   comparator <- CLKC, -> CMPO
                                                 ^ XP/XN     ^ FAST            (RC prefilter, StrongARM, latch)
                                              trim_dac <- D4..D0
VCTL -> gain_ctrl -> VQS, VQC (all three quads)
IREF -> bias (constant-gm core, IREF cascode mirror, VCM replica) -> NBG, NBI, NCI, VCM
```

| block | file | what it does |
|---|---|---|
| gain_cell | `netlist/gain_cell.spice` | NMOS pair under a cross-coupled quad, PMOS loads held by resistive-sense CMFB (rppd) |
| gain_ctrl | `netlist/gain_ctrl.spice` | VCTL to the quad gates, with the minimum gain set by a replica quad |
| ofc_pair | `netlist/ofc_pair.spice` | offset-cancellation pair summing into x1's outputs |
| ofc_lpf | `netlist/ofc_lpf.spice` | rppd R_T and rhigh R_LP an arm, one floating cap_cmim, FAST bypass |
| trim_dac | `netlist/trim_dac.spice` | 5-bit binary-weighted NMOS current DAC from IREF, steering into XP or XN |
| bias | `netlist/bias.spice` | constant-gm core with start-up, IREF cascode mirror, VCM replica |
| buffer | `netlist/buffer.spice` | NMOS source followers into the ADC |
| comparator | `netlist/comparator.spice` | rppd/cmim prefilter, PMOS-input StrongARM, SR latch |
| input_short | `netlist/input_short.spice` | series switches from the pins, shunt switches to VCM in test mode |
| pisvga | `netlist/pisvga.spice` | the macro |
| pisvga_trim | `rtl/pisvga_trim.sv` | the trim search and fuse decode |

## Results

All figures below come from schematic netlists, with the kit's
junction areas and estimated wire loads, in the whole `signoff run signoff/pisvga.toml` that
`make check` made on commit 3c2d1a6. The hd3 figures come from the CI run of commit 7887c73,
after the deck learned to iterate its amplitude. Corners are tt (1.2 V, 27 °C), ss_cold
(1.08 V, −40 °C), ss_hot (1.08 V, 85 °C), ff_cold (1.32 V, −40 °C) and ff_hot (1.32 V, 85 °C).

| row | limit | tt | other corners | status |
|---|---|---|---|---|
| gain_max (dB) | ≥ 55 | 55.7 | 43.8 (ss_hot) to 60.8 (ff_cold) | met at tt, pending at ss_cold, ss_hot, ff_hot |
| gain_min (dB) | ≤ −5 | −31.4 | −64.0 to −24.1 | met |
| gain_range (dB) | ≥ 60 | 87.2 | 67.9 to 113.1 | met |
| offset_tolerance (dB) | ≤ 1 | 0.20 | −0.01 to 0.45 | met |
| hp_corner (MHz) | ≤ 2 | 0.87 | 0.30 to 1.83 (ff_cold) | met |
| noise (nV/√Hz) | ≤ 15 | 8.6 | 6.2 to 15.9 (ss_hot) | met at tt, pending at ss_hot |
| power (mW) | ≤ 3.6 | 1.94 | tt only | met |
| loop_phase_margin (deg) | ≥ 60 | 84.5 | 65.3 (ss_cold) to 88.1 | met |
| loop_peaking (dB) | ≤ 1 | 0.71 | 0.28 to 5.2 (ss_cold) | met at tt, pending at ss_cold, ff_cold |
| loop_gain_dc (own row) | ≥ 100 | 438 | 189 (ss_hot) to 712 (ff_cold) | met, computed from the same run's loop data |
| cmfb_phase_margin (deg) | ≥ 60 | 91.6 | no margin at ss_cold | met at tt, pending at ss_cold |
| startup (us) | ≤ 300 | 9.9 | 9.9 at every corner | met |
| main_gain (dB) | ≥ 55 | 55.6 | 43.7 (ss_hot) to 60.7 (ff_cold) | met at tt, pending at ss_cold, ss_hot, ff_hot |
| hd3 (dBc, stretch) | ≤ −40 | −24.1 at 396 mVpp | −29.6 to −22.7 (ff_hot) | missed, gates nothing |

The trim rows run at tt on the 30 fixed mismatch seeds.

| figure | limit | worst seed | over the seeds |
|---|---|---|---|
| trim_before, offset before trim (mV, stretch) | ≤ 32 | 7.7 (seed 24) | mean 2.4, sigma 2.1 |
| trim_residual, computed after trim (mV) | ≤ 15 | 6.1 (seed 10) | met |
| trim_search, left by the RTL search on the macro (mV) | ≤ 15 | 6.4 (seed 10) | met |
| trim_residual_cold, the 27 °C code at −40 °C (mV, own row) | ≤ 15 | 5.1 | met |
| trim_residual_hot, the 27 °C code at 85 °C (mV, own row) | ≤ 15 | 7.2 | met |
| trimmed offset at maximum gain (mV, no row) | | 6.4 | mean 2.2 |
| comparator offset (mV) | | −4.4 | mean 0.46, sigma 1.71 |
| DAC step at VOUT (mV) | | 2.09 to 2.39 | mean 2.26 |
| DAC reach at VOUT (mV) | | 32.4 | mean 35.0 |
| injected output noise in test mode (mV rms) | | 1.75 to 2.75 | an estimate, sized from .noise |

The logic's search ends 27.7 us after the supply ramp starts. The search transient's noise
is an estimate: ngspice's devices are silent in transient, so seeded current noise at the
outputs is sized to the output density that .noise gives in test mode at 300 kHz, inside
the comparator's 1 MHz prefilter.

What is not met or not built yet is listed in `signoff/pending`, which `make check` prints.
The third harmonic at 400 mVpp misses the stretch row by 16 dB because the chain compresses
there (the first tone, sized from the small-signal gain, reached only 336 mVpp).

## Layout

gain_cell and ofc_pair are drawn by `layout/core.py`, a KLayout script that places the kit's
PCells (SG13_dev) in rows and wires them on Metal2 tracks that run to one Metal3 trunk a net.
The device sizes stand in a table at the top of the script, so a resized cell is a table edit.
`make layout` writes `build/gds/`, and `make layout-png` redraws `doc/core_layout.png`.

- The gain cell's input pair is four separate units a side (m1p_a to m1p_d and m1n_a to
  m1n_d), drawn as A B B A A B B A between two dummies, so both sides share one centroid.
  LVS merges each side's parallel units, in the layout and in the schematic alike.
- The offset pair and its two tails are each interleaved finger by finger in the same ABBA
  order. With three fingers a side, the centroids lie a third of a pitch apart.
- The offset pair's source resistor (xrdeg) lies flat in the NMOS row between the pair and the
  tails. Its ends drop to the first two tracks below the row, so srcp and srcn are wired alike.
- The quad is drawn as qs1 qc1 qs2 qc2 qc2 qs2 qc1 qs1, so all four devices share one centroid.
- The controlled loads fill one PMOS row, finger by finger, and the fixed loads share the other
  with the diodes.
- The CMFB pair and the two sense resistors stand side by side with a dummy at each end.
  The sense resistors stand between the rows and the trunks.
- The CMFB capacitor (cap_cmim, 11 × 11 um) lies over the trunk channel, and via stacks take its
  top plate to the pb trunk and its bottom plate to the VDD trunk.
- A rail track runs between the input tracks and between the output tracks, and the rail trunks
  stand between the input trunks and between the output trunks. Without them the outputs
  coupled by 26 fF in the extracted cell, a load that counts twice for the differential signal.
- Dummies have gate, source and drain on the rail, so LVS drops them.
- Each row has its own tap, ptap1 for NMOS and resistors and ntap1 (1 um wide) for PMOS.
- Ports are labelled on the Metal3 trunks.

Each drawn cell has its own configuration with one row, simulated on the extracted netlist at
all five corners. The benches take bias and the quad gate voltages from the schematics of
bias and gain_ctrl, which are not drawn yet. The table below comes from `signoff run` on the
two configurations, with the rows simulated on the extracted cells.

| cell | size (um) | DRC | LVS | wiring (fF) | row | tt | worst corner |
|---|---|---|---|---|---|---|---|
| gain_cell | 91.5 × 83.9 | clean | 27 devices match | 569 | gain at 40 MHz ≥ 19.4 dB | 21.36 | 19.46 (ss_cold) |
| ofc_pair | 60.6 × 24.6 | clean | 9 devices match | 112 | gm at 1 kHz ≥ 212 uS | 282 | 242 (ss_hot) |

## Use

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3, the IHP SG13G2
kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, each with its reason.

    make check      # build, run the measurement tests, then signoff run on every configuration
    make run        # the short benches at tt, with their figures

`make check` is the test command that CI runs. `make sim BENCH=gain CORNER=ss_cold` runs
one bench at one corner while designing.

`.ci/run` took 26 minutes (1561 s) on a clean clone of commit 7887c73 with an empty HOME,
on 8 cores that other simulations were sharing. The 30 trim seeds take most of it, at about
4 minutes a seed.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| IREF | in | 10 uA into the pin from the chip's bias |
| VINP, VINN | in | IF input, DC coupled at VCM, from a 2 × 100 ohm source |
| VCTL | in | gain control, 0 V (maximum gain) to VDD (minimum gain) |
| VOUTP, VOUTN | out | to the ADC, 1 pF each |
| VCM | out | common-mode reference for the mixer |
| SHORT | in | test mode, shorts the cell inputs to VCM |
| FAST | in | bypasses nine tenths of each rhigh arm of the loop |
| CLKC | in | comparator clock |
| CMPO | out | latched decision, high when VOUTP > VOUTN |
| D4..D0 | in | trim DAC code |

The trim logic `pisvga_trim` runs from a 20 MHz clock. Out of reset it holds FAST for START
(92) cycles. In normal mode the DAC takes `fuse XOR 10000`, so blank fuses give the mid
code 16. With `test` high it raises SHORT and FAST, waits START cycles and decides one bit
per step from the MSB, each after SETTLE (48) cycles, by 16 comparator decisions. A bit is
kept on 9 or more decisions that the output lies below zero, so a tie clears it. When the
search is done it raises `done`, holds the code on the DAC, and drives `code` with the
value to fuse (`dac XOR 10000`), so that normal mode returns exactly the searched code.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a block, and the macro |
| `layout/` | the script that draws the gain cell and the offset pair, and the picture generator |
| `rtl/` | the trim logic and its build for d_cosim |
| `benches/` | ngspice decks, one a bench, and their shared fixture |
| `tools/` | measurement scripts that turn a bench's data into figures, and the trim command |
| `tests/` | tests of the measurement scripts, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
