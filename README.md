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

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3, the IHP SG13G2
kit in `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, each with its reason.

    make check      # build, run the measurement tests, then signoff run on every configuration
    make run        # the short benches at tt, with their figures

`make check` is the test command that CI runs. `make sim BENCH=gain CORNER=ss_cold` runs
one bench at one corner while designing.

CI_TIME

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one subcircuit a block, and the macro |
| `rtl/` | the trim logic and its build for d_cosim |
| `benches/` | ngspice decks, one a bench, and their shared fixture |
| `tools/` | measurement scripts that turn a bench's data into figures, and the trim command |
| `tests/` | tests of the measurement scripts, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
