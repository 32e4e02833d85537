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
| gain_cell | `netlist/gain_cell.spice` | NMOS pair under a cross-coupled quad, PMOS loads held by a two-stage resistive-sense CMFB (rppd and rsil arms) |
| gain_ctrl | `netlist/gain_ctrl.spice` | VCTL to the quad gates, with the minimum gain set by a replica quad and the pair's drain level by a replica stack |
| ofc_pair | `netlist/ofc_pair.spice` | offset-cancellation pair summing into x1's outputs |
| ofc_lpf | `netlist/ofc_lpf.spice` | rppd R_T and rhigh R_LP an arm, one floating cap_cmim, FAST bypass |
| trim_dac | `netlist/trim_dac.spice` | 5-bit binary-weighted NMOS current DAC from IREF, steering into XP or XN, and the comparator's half-step current |
| bias | `netlist/bias.spice` | constant-gm core with start-up, IREF cascode mirror, VCM replica |
| buffer | `netlist/buffer.spice` | NMOS source followers into the ADC |
| comparator | `netlist/comparator.spice` | 310 kHz rppd/cmim prefilter with its threshold half a step above zero, PMOS-input StrongARM, SR latch |
| input_short | `netlist/input_short.spice` | series switches from the pins, shunt switches to VCM in test mode |
| pisvga | `netlist/pisvga.spice` | the macro |
| pisvga_trim | `rtl/pisvga_trim.sv` | the trim search and fuse decode |

## Results

The figures below come from the clean-clone CI run of commit c173f0d (26 December 2026), with
gain_cell, ofc_pair, buffer and comparator extracted from their layouts and every other block
schematic, with the kit's junction areas and estimated wire loads. signoff prints "on the
schematic" for every row because five blocks are still schematic. Corners are
tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C), ss_hot (1.08 V, 85 °C), ff_cold (1.32 V, −40 °C) and
ff_hot (1.32 V, 85 °C).

| row | limit | tt | other corners | status |
|---|---|---|---|---|
| gain_max (dB) | ≥ 55 | 60.7 | 57.0 (ss_hot) to 62.1 (ff_hot) | met |
| gain_min (dB) | ≤ −5 | −21.2 | −25.2 (ff_hot) to −17.6 (ss_cold) | met |
| gain_range (dB) | ≥ 60 | 81.9 | 75.4 (ss_cold) to 87.3 (ff_hot) | met |
| offset_tolerance (dB) | ≤ 1 | 0.241 | 0.217 (ff_cold) to 0.573 (ff_hot) | met (1.83 dB at the crossing ff_hot_wcs, pending) |
| trim_residual, 30 seeds at tt (mV) | ≤ 15 | 0.092 to 5.78 | | met |
| trim_search, 30 seeds at tt (mV) | ≤ 15 | 0.0043 to 5.76 | | met |
| trim_before, 30 seeds at tt (mV, stretch) | ≤ 32 | 0.004 to 22.7 | | met |
| trim_residual_cold and _hot, 30 seeds (mV, own rows) | ≤ 15 | up to 5.09 and 6.10 | | met |
| hp_corner (MHz) | ≤ 2 | 0.41 | 0.187 (ss_cold) to 0.756 (ff_hot) | met |
| noise (nV/√Hz) | ≤ 15 | 6.19 | 5.16 (ff_cold) to 7.12 (ss_hot) | met |
| power (mW) | ≤ 3.6 | 2.23 | tt only | met |
| latch_at_rest, q − qb in normal mode (V, own row) | ≤ −1 | −1.20 | −1.32 (ff_cold) to −1.08 (ss_cold) | met |
| loop_phase_margin (deg) | ≥ 60 | 87.4 | 86.4 (ff_hot) to 88.8 (ss_hot) | met |
| loop_peaking (dB) | ≤ 1 | 0.37 | 0.211 (ss_hot) to 0.488 (ff_hot) | met |
| loop_gain_dc (own row) | ≥ 100 | 276 | 170 (ss_hot) to 309 (ff_cold) | met |
| cmfb_phase_margin (deg) | ≥ 60 | 82.0 | 79.7 (ff_hot) to 86.0 (ff_cold) | met |
| startup (us) | ≤ 300 | 16.6 | 11.8 (ss_hot) to 16.6 (ss_cold) | met |
| main_gain (dB) | ≥ 55 | 60.6 | 56.8 (ss_hot) to 61.9 (ff_hot) | met |
| stack_margin (mV, own row) | ≥ 50 | 72.1 | 47.1 (ff_hot) to 97.5 (ff_cold) | missed at ss_hot and ff_hot, pending |
| cell_cm_error (mV, own row) | ≤ 15 | 0.878 | 0.358 (ss_cold) to 2.89 (ss_hot) | met |
| cell_cm_error_seeds, 30 seeds at tt (mV, own row) | ≤ 15 | 1.56 to 10.9 | | met |
| passband_rise (dB, own row) | ≤ 2 | 1.87 | 1.63 (ss_cold) to 1.90 (ff_hot) | met (2.05 to 2.42 dB at three crossings, pending) |
| cell_pole (MHz, own row) | ≥ 100 | 115 | 114 (ss_hot) to 125 (ff_cold) | met |
| bias_startup, 100 ns ramp (us, own row) | ≤ 100 | 0.594 | 0.416 (ff_hot) to 0.856 (ss_cold) | met |
| bias_startup_slow, 1 ms ramp (us, own row) | ≤ 1100 | 979 | 977 (ff_cold) to 983 (ss_hot) | met |
| gain_max_seeds, 30 seeds at tt (dB, own row) | ≥ 55 | 60.2 to 61.2 | | met |
| gain_min_seeds (dB, own row) | ≤ −5 | −45.0 to −8.03 | | met |
| gain_range_seeds (dB, own row) | ≥ 60 | 69.2 to 105 | | met |
| hd3 (dBc, stretch) | ≤ −40 | −42.3 | −42.6 (ff_cold) to −30.3 (ff_hot) | missed at ss_cold, ss_hot and ff_hot, gates nothing |
| model_agreement (dB, model against transistors) | ≤ 1.5 | 1.05 | 0.255 (ss_hot) to 1.64 (ff_hot) | missed at ff_hot, pending |
| search_model (steps, model and RTL) | ≤ 1 | 1 | 1 at every corner | met |
| trial_settle, 8-code trial left at the first decision (steps, own row) | ≤ 0.1 | 0.0009 | below 0.0001 (ff_cold, ff_hot) to 0.019 (ss_cold) | met |
| settle_model, the macro's remainder less the model's (steps, own row) | ≤ 0.05 | below 0.0001 | below 0.0001 (ff_cold) to 0.0005 (ss_cold) | met |
| logic_bench, failures (tt) | 0 | 0 | | met |
| logic_reset, unknown outputs (tt) | 0 | 0 | | met |
| flow_violations (tt) | 0 | 0 | | met |
| flow_slack_slow, flow_slack_fast (ns) | ≥ 0 | 0.2918, 0.1235 | | met |

Against the clean-clone CI run of commit 10eecda, two rows moved with the buffer's second
substrate tap, which changes its extracted wiring by under 0.5 fF a net: bias_startup (0.595 us
at tt and 0.858 us at ss_cold in that run) and model_agreement, whose fit at tt ended in a
non-finite output there and at ff_hot gave 1.65 dB. Every other figure in the table is the same
at its rounding. In this run seed 6's trim search stopped at reltol 1e-3 and ran again at 1e-4
(Design failures, "Trim search stopped at the idle reset"); it ended on its ideal code, 19.

Against the clean-clone CI run of commit bdaa723, SETTLE at 128 clocks (Trim path plan, "Trial
settling") moved these:

- The trim search's largest offset is 5.76 mV (5.57 mV before), on seed 22. Its comparator
  threshold lies 3.37 mV below zero, more than a step, and the ideal search with that threshold
  ends on the same code, two codes from the one nearest zero. With the 27 °C codes the largest offsets at
  −40 and 85 °C are 5.09 and 6.10 mV (5.56 and 5.54 mV before).
- On seeds 1 and 2, run one after the other before and after the change (signoff sim of the trim
  bench at tt on commits b5e7dca and b6ad8cf), seed 2's code moved from 20 to its ideal code 21,
  and its offset from 2.52 to 0.29 mV.
- The search bench takes the model's settling from the macro at each corner and holds it with
  two own rows. Its search_model figure is 1 at every corner, as before.
- The trim logic's counter is one bit wider, and the routed block has 220 cells in place of 218.

Over the 30 seeds the comparator's threshold (with its half-step current) runs from −3.37 to
+4.30 mV, with a mean of 1.08 mV and a spread of 1.97 mV rms.

The four planted faults are caught: the swapped feedback gates (loop_gain_dc), the layout's
misplaced pair drain (LVS of gain_cell), the majority threshold off by one (logic_bench) and
the trim DAC's MSB at half width (search_model).

The crossing runs (outside CI) are recorded in `doc/crossings.rst`, the level plan in
`doc/level_plan.rst`, the trim path in `doc/trim_plan.rst`, and every miss with its cause and
attempts in `doc/failures.rst`. What is not met or not built yet is listed in
`signoff/pending`, which `make check` prints.

## Layout

gain_cell, ofc_pair, buffer and comparator are drawn by `layout/core.py`, a KLayout script that
places the kit's PCells (SG13_dev) in rows and wires them on Metal2 tracks that run to one Metal3
trunk a net.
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
- The fixed and controlled loads share one PMOS row, interleaved finger by finger as
  lfp lcp lcn lfn lfn lcn lcp lfp. The CMFB mirror (xpd, xpm) stands between two dummies at the
  row's end away from the trunks, with the fixed loads' diode (xpf) next to the loads.
- The CMFB pair (xcs, xcr) has an NMOS row of its own along the top of the cell, side by side
  between two dummies.
- The two sense arms stand side by side in a column beyond the trunk channel, each drawn as
  its rppd and then its four rsil segments. An rsil dummy on the left and an rppd dummy on the
  right give both arms the same neighbours. The resistors' ends alternate up and down, so each
  inner node is one short track, and the output ends sit at the bottom, near the output trunks.
- The Miller capacitor (xcpb, cap_cmim, 18 × 18 um) lies over the trunk channel at the top of
  the cell. Via stacks take its top plate to the pb trunk and its bottom plate to the sense
  trunk.
- The quad and the PMOS rows take their sources up, so the output straps below the row have no
  source strap beside them, and the output tracks lie nearest the devices. A diode's or a
  mirror output's drain goes up to its gate's track.
- A rail track runs between the input tracks and between the output tracks, and the rail trunks
  stand between the input trunks and between the output trunks. Without them the outputs
  coupled by 26 fF in the extracted cell, a load that counts twice for the differential signal.
  The output trunks come first in the channel, which keeps the output tracks short.
- A net that stays on one track (tail, srcp, srcn and the arms' inner nodes) has no trunk.
- Dummies have gate, source and drain on the rail, so LVS drops them.
- Each row has its own tap, ptap1 for NMOS and resistors and ntap1 (1 um wide) for PMOS, on
  the lowest track. The kit's latch-up rule allows no part of a diffusion farther than 20 um
  from a tie, so a row whose fingers reach farther than that from its tap gets a second tap on
  a rail track above its top tracks. Only the buffer's follower row, with 20 um fingers, has one.
- Ports are labelled on the Metal3 trunks. A port that a block leaves unused (the buffer's NCI)
  gets a short labelled trunk of its own.
- The buffer's two sinks fill four NMOS rows, each holding a quarter of each sink in units of
  four fingers, ordered p n n p p n n p between dummies. The two followers share one row in
  one-finger units in the same order. The sink-bias devices stand at the end of the first sink
  row and in a short PMOS row above it.
- The comparator's StrongARM is drawn as one half and its mirror image, so every A net (DA, LA,
  FIP, RB) is the mirror of its B net. The input pair is a cross-quad in two rows, xinn then xinp
  on the left and the reverse on the right, which is common-centroid and mirror-symmetric at
  once. The tail gives two fingers to each half. A and B nets meet their partners' straps in a
  gap on the centre line, and the two crossings (DA/DB and LA/LB) run on neighbouring tracks
  between rail tracks. In the extracted block DA and DB differed by 0.001 fF and LA and LB by less (signoff extract
  on commit db040ae).
- A rail track runs beside every track of RB and SB, the latch's inputs, because a clock or
  latch node beside one kicks LA or LB through its inverter as evaluation starts.
- The prefilter's two arms stand mirrored in the resistor column, each xrf drawn as three equal
  rppd segments in series, which LVS merges. The two 36 × 36 um capacitor halves stand above all
  tracks, the second turned by 180 degrees about a point between the FIP and FIN trunks, so each
  input sees one top plate and one bottom plate wired alike.
- Gates shorter than 0.3 um keep source and drain below the row, where the contacts of a raised
  strap would crowd the gate pads.

In the extracted gain cell of the second layout of this revision (64/0.5 um quads), OUTP
carried 47.7 fF and OUTN 48.7 fF, to ground and to other nets. About 25 fF of each was the
devices' own metal (the quad's and the loads' source and drain strips, extracted without the
routing), and the remaining 22 to 23 fF the cell's wiring. The quads are now 51.2/0.4 um.

Each drawn cell has its own configuration, simulated on the extracted netlist at all five
corners. The benches take bias, the quad gate voltages and the comparator's input level from the
schematics of bias, gain_ctrl and buffer. The table below comes from `signoff run` of each cell's
configuration (gain_cell and ofc_pair on commit d3ff52f and comparator on commit 84c17d0, 25
December 2026; buffer on commit 96e4891, 26 December 2026), with the rows simulated on the
extracted cells.

| cell | size (um) | DRC | LVS | row | tt | worst corner |
|---|---|---|---|---|---|---|
| gain_cell | 102.7 × 83.1 | clean | match | gain at 40 MHz ≥ 19.4 dB | 21.23 | 20.16 (ss_hot) |
| gain_cell | | | | pole into the next cell ≥ 100 MHz | 121.6 | 120.7 (ss_hot) |
| ofc_pair | 45.2 × 25.1 | clean | match | gm at 1 kHz ≥ 212 uS | 419 | 353 (ss_hot) |
| buffer | 71.8 × 93.9 | clean | match | gain at 40 MHz into 1 pF ≥ −1.7 dB | −1.36 | −1.50 (ss_hot) |
| comparator | 79.7 × 160.8 | clean | match | right decisions a tenth of a step either side of the threshold = 2 | 2 | 2 at every corner |

## Use

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` and its Yosys, the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, each with its reason.

    make check      # build, run the measurement tests, then signoff run on every configuration
    make run        # the short benches at CORNER (tt), their figures and the rows they miss

`make check` is the test command that CI runs. `make run` runs the short benches side by
side, one core each, and fails only where a bench cannot run (a crash, or a missing table or
figure), so a missed row is listed rather than ending the run. `make sim BENCH=gain
CORNER=ss_cold` runs one bench at one corner while designing. Runs too long for CI are make
targets whose results are recorded in `doc/`: `make crossings` (Crossing runs), `make model-law` and `make
model-step` (Real-number model), and `make trim-records` (Trim search records). `make plots`
installs matplotlib into a venv under `build/` and redraws the datasheet's curves from the last
`signoff run` of the macro. The datasheet is `doc/datasheet.rst`.

The last clean-clone CI run (`.ci/run` on commit 56b75fa, 26 December 2026, empty HOME, no
PDK_ROOT or FLOW_HOME set, nothing beside it on this project's 8-core machine) was green
(SIGNOFF OPEN for the macro, SIGNOFF PASS for gain_cell, ofc_pair, buffer and comparator, exit 0)
and took 4,038 s of wall time and 442 CPU-minutes of user time. Its trim seeds took 546 to 653 s
each, and seed 6, run twice (Design failures, "Trim search stopped at the idle reset"), 1,249 s,
against the bench's time-out of 45 minutes. The run of c173f0d just before it on the same
machine, with the same benches and every value the same, took 3,053 s and 341 CPU-minutes, its
seeds 375 to 424 s and seed 6 866 s, so the host's own speed moved these times by about a third
between two runs. The run of 1158daa before that, whose seed 6 stopped with both clocks and had
no run at the finer tolerance, took 3,088 s and 352 CPU-minutes and failed on that seed. The run
of 9bb86ea in an earlier session took 6,031 s and 678 CPU-minutes, with seeds of 800 to 976 s
(Design failures, "Trim seed at its time-out"). The one paired measurement of the longer SETTLE is the trim bench on seeds 1 and 2 at tt, run one
after the other on one machine: 1,283 s of user time on b5e7dca and 1,341 s on b6ad8cf, 4.5 %
more, because the comparator is idle while a trial settles. The search bench also runs the
8-code trial step on the macro at each corner. The pending row ci_time keeps the halving of the
review of the built macro open.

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
| CMPO | out | latched decision, high when VOUTP > VOUTN; low at power-up and once CLKC has stayed low for 0.35 us |
| D4..D0 | in | trim DAC code |

The trim logic `pisvga_trim` runs from a 20 MHz clock. Out of reset it holds FAST for START
(92) cycles. In normal mode the DAC takes `fuse XOR 10000`, so blank fuses give the mid
code 16. With `test` high it raises SHORT and FAST, waits START cycles and decides one bit
per step from the MSB, each after SETTLE (128) cycles, by 16 comparator decisions. A bit is
kept on 9 or more decisions that the output lies below the comparator's threshold, so a tie
clears it. With a comparator free of offset the search ends on the code nearest zero (Trim path
plan). The comparator's own offset (1.97 mV rms over the 30 seeds, against steps of 2.4 to
2.9 mV) can leave it one code away, and two where its threshold lies more than a step below zero
(2 of the 30 seeds in the CI run of commit 10eecda). When the search is done it raises `done`,
holds the code on the DAC, and drives `code` with the value to fuse (`dac XOR 10000`), so that
normal mode returns exactly the searched code.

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
| `model/` | the real-number model of the macro and its gain-step testbench |
| `tb/` | the trim logic's reset test and self-checking testbench, and the model's search and trial-step testbenches |
| `flow/` | the stock OpenROAD flow's configuration and constraints for the trim logic |
| `doc/` | the datasheet, the design review table, the log of design failures and the records |
