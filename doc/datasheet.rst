pisvga datasheet
================

pisvga is the 40 MHz IF variable-gain amplifier of the sub-GHz receiver, on IHP SG13G2 with
sg13_lv MOS at 1.2 V. Three DC-coupled gain cells give more than 60 dB of continuous gain
range from one control voltage, a continuous-time loop removes the cascade's offset, and NMOS
followers drive the ADC. The loop's residual offset is trimmed once on the tester by a 5-bit
current DAC, whose code the trim logic finds with a StrongARM comparator at the output and
leaves on pins for fusing.

Design
------

Each gain cell is an NMOS pair under a cross-coupled quad. VCTL steers the quad's current
between the straight and the crossed devices, so the cell's gain runs from gm·Ro down through
zero, and a replica quad in gain_ctrl sets the smallest split and so the minimum gain. The
loads are PMOS at the outputs' own density, half of them held by a two-stage resistive-sense
CMFB at the bias block's VCM, and the sense arms set Ro with a share of rsil whose resistance
rises with temperature as gm falls. Each cell's pole lies near 120 MHz with its real loads, so the
gain at 40 MHz is gm·Ro, and from the high-pass corner to the IF the response is flat within
2 dB at the five corners, and within 2.42 dB at the crossings (Crossing runs).

The offset loop senses x3's outputs through an rppd and rhigh lowpass with one floating
cap_cmim (32 pF) and feeds a degenerated pair back into x1's outputs. Its high-pass corner
sits below 0.8 MHz at maximum gain. FAST bypasses nine tenths of the rhigh arms so that the
loop settles within a trim step. The trim DAC's units sink from XP or XN, in series with one
arm, and move the output zero in steps of 2.4 to 2.9 mV over the corners, with a reach of
±36 mV or more. The comparator reads VOUT through a 310 kHz prefilter, and a quarter-unit
current from the DAC sets its threshold half a step above zero.

::

              VCM   SHORT
               |      |
    VINP/N -> input_short -> x1 -> x2 -> x3 -+-> buffer -> VOUTP/N (1 pF each)
                             ^               |      |
                          ofc_pair <- ofc_lpf <+   comparator <- CLKC, -> CMPO
                                        ^ XP/XN
                                     trim_dac <- D4..D0
    VCTL -> gain_ctrl -> VQS, VQC (all three quads)
    IREF -> bias -> NBG, NBI, NCI, VCM

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V), −40 to 85 °C
   * - IREF
     - in
     - 10 uA into the pin from the chip's bias
   * - VINP, VINN
     - in
     - IF input, DC coupled at VCM, from a 2 × 100 ohm source
   * - VCTL
     - in
     - gain control, 0 V for maximum gain, VDD for minimum gain
   * - VOUTP, VOUTN
     - out
     - to the ADC, 1 pF each
   * - VCM
     - out
     - common-mode reference for the mixer
   * - SHORT
     - in
     - test mode, shorts the cell inputs to VCM
   * - FAST
     - in
     - fast settling of the offset loop
   * - CLKC
     - in
     - comparator clock, decides on the rising edge
   * - CMPO
     - out
     - latched decision, high when VOUTP > VOUTN; low at power-up and once CLKC has stayed low
       for 0.35 us
   * - D4..D0
     - in
     - trim DAC code

The trim logic ``pisvga_trim`` drives SHORT, FAST, CLKC and D4..D0 on the chip.

Electrical characteristics
--------------------------

The figures come from the clean-clone CI run of commit c173f0d (26 December 2026). gain_cell,
ofc_pair, buffer and comparator are simulated from their extracted layouts, every other block from
its schematic with the kit's junction areas and estimated wire loads. Min and max are over the
five corners (tt, ss and ff at 1.08 or 1.32 V and −40 or 85 °C) or over the 30 mismatch
seeds at tt, where the row says so.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ (tt)
     - max
     - limit
     - note
   * - gain at 40 MHz, VCTL = 0 (dB)
     - 57.0
     - 60.7
     - 62.1
     - ≥ 55
     - seeds 60.2 to 61.2
   * - gain at 40 MHz, VCTL = VDD (dB)
     - −25.2
     - −21.2
     - −17.6
     - ≤ −5
     - seeds up to −8.03
   * - continuous gain range (dB)
     - 75.4
     - 81.9
     - 87.3
     - ≥ 60
     - seeds from 69.2
   * - smallest cell pole with its real loads (MHz)
     - 114.0
     - 115.3
     - 125.1
     - ≥ 100 (own row)
     - at maximum gain
   * - response above its 40 MHz value (dB)
     - 1.63
     - 1.87
     - 1.90
     - ≤ 2 (own row)
     - at maximum gain
   * - gain lost with a 30 mV input offset, 35 dB (dB)
     - 0.217
     - 0.241
     - 0.573
     - ≤ 1
     - 1.83 at the crossing ff_hot_wcs
   * - offset before trim, 35 dB (mV)
     - 0.004
     - 2.69 (seed 1)
     - 22.7
     - ≤ 32 (reported)
     - 30 seeds
   * - offset after the search, 35 dB (mV)
     - 0.0043
     - 0.143 (seed 1)
     - 5.76
     - ≤ 15
     - 30 seeds
   * - offset with the 27 °C code at −40 / 85 °C (mV)
     - 
     - 
     - 5.09 / 6.10
     - ≤ 15
     - 30 seeds
   * - high-pass corner at VCTL = 0 (MHz)
     - 0.187
     - 0.41
     - 0.756
     - ≤ 2
     - 
   * - input noise at 40 MHz, VCTL = 0 (nV/√Hz)
     - 5.16
     - 6.19
     - 7.12
     - ≤ 15
     - .noise
   * - core supply power (mW)
     - 
     - 2.23
     - 
     - ≤ 3.6
     - tt only
   * - offset loop phase margin (deg)
     - 86.4
     - 87.4
     - 88.8
     - ≥ 60
     - 
   * - offset loop peaking (dB)
     - 0.211
     - 0.37
     - 0.488
     - ≤ 1
     - 
   * - CMFB phase margin, worst cell (deg)
     - 79.7
     - 82.0
     - 86.0
     - ≥ 60
     - 
   * - cell output common mode against VCM, worst cell (mV)
     - 0.358
     - 0.878
     - 2.89
     - ≤ 15 (own row)
     - seeds up to 10.9
   * - settling after a 10 us supply ramp (us)
     - 11.8
     - 16.6
     - 16.6
     - ≤ 300
     - 
   * - HD3 at 400 mVpp, 35 dB (dBc)
     - −42.6
     - −42.3
     - −30.3
     - ≤ −40 (stretch)
     - missed at ss_cold, ss_hot, ff_hot
   * - model against transistors, gain at 40 MHz (dB)
     - 0.255
     - 1.05
     - 1.64
     - ≤ 1.5
     - model, missed at ff_hot
   * - VCM (V)
     - 0.74
     - 0.777
     - 0.801
     - 
     - 
   * - output common mode (V)
     - 0.362
     - 0.427
     - 0.498
     - 
     - followers

The rows that are missed stand in the project's pending list with their attempts in the
design failure log: the stack margin at ss_hot and ff_hot (47 mV against 50 mV), the model's
agreement at ff_hot, and the stretch row HD3.

The curves below come from the same run, drawn by ``make plots``.

.. image:: gain_vs_vctl.png

.. image:: highpass.png

.. image:: input_noise.png

Trim procedure
--------------

The trim runs once on the tester with VCTL at the 35 dB setting. The gain there may lie above
35 dB, but no more than 3.5 dB below it, because the loop settles more slowly at lower gain. In
test mode SHORT opens the series switches from the input pins and shorts the cells' inputs to
VCM, so the source need not be removed.

1. Hold ``rst_n`` low, then release it with ``test`` high and the fuses blank.
2. The logic raises SHORT and FAST and waits START (92) clocks at 20 MHz for the loop.
3. For each bit from D4 down, it sets the bit, waits SETTLE (128) clocks, clocks the comparator
   16 times, one decision every two clocks, and keeps the bit when 9 or more decisions say
   that the output lies below the comparator's threshold. A tie of 8 clears it. The threshold
   sits half a step above zero. With a comparator free of offset the search ends on the code
   nearest zero. The comparator's own offset (1.97 mV rms over the 30 seeds, against steps of
   2.4 to 2.9 mV) can leave it one code away, and two where its threshold lies more than a step
   below zero (2 of the 30 seeds in the CI run above).
4. After the fifth bit it raises ``done`` 894 clocks (44.7 us) after reset and holds the code.
5. The tester reads ``code`` and blows the fuses to it.

Fuse map: the DAC takes ``fuse XOR 10000`` in normal mode, so blank fuses give the mid code
16, and ``code`` is the searched DAC code XOR 10000, so normal mode returns it exactly.
Dropping ``test`` at any point restarts the cold start.

.. image:: trim_offsets.png

Trim logic
----------

``pisvga_trim`` passes its reset test (no output X or Z from reset until the first input
change) and its self-checking testbench around the model (every case of the procedure above,
the 8:8 tie, ``test`` dropped in each state, and the fuse copy-back) with no failure. The kit's
stock OpenROAD flow takes it to a routed block of 220 cells at 20 MHz with no routing, DRC or
design-rule violation, and with 0.29 ns of worst (hold) slack at the slow library corner and
0.12 ns at the fast one, with a 5 % derate. The kit's density rules are not applied to the
block, because the chip's fill meets them. These figures come from the same CI run.

On the model, with each corner's DAC weights, comparator threshold and prefilter, noise and the
settling of an 8-code trial step from the transistors, the search ends within one code of the
best from every offset within ±32 mV at all five corners. An 8-code trial leaves at most
0.02 step at the comparator's input at its first decision on the macro (ss_cold).
In 16,000 drawn offsets at tt, ss_cold, ss_hot and ff_cold, about five in six ended on the best
code and none two codes off (Trim search records). The transistor-level search on the 30 seeds
is given under Electrical characteristics.

Model
-----

``model/pisvga_model.sv`` is a real-number model for the chip's simulations, with the macro's
pins as ports and real values for the analog ones. Its gain law is fitted at each corner to
block simulations of the cells and gain_ctrl. In the CI run above it agrees with the extracted
macro within 0.26 dB at ss_hot, 0.43 dB at ss_cold and 1.05 dB at tt, but only within 1.45 dB
at ff_cold and 1.64 dB at ff_hot near the minimum gain (13 VCTL points; the model's notes hold
the 121-point records). The fitted parameters reproduce the gain,
not the internal VQS − VQC. In test mode the model's trial step follows the macro's only with
the settling that the search bench gives it at each corner.

Integration notes
-----------------

- VCM is the input common mode. Bias the mixer's output at VCM, and load VCM only with gates.
- IREF must be 10 uA into the pin. Half of the cells' current follows it and half comes from
  the constant-gm core, so the gain depends on IREF by about half its error.
- The outputs drive 1 pF a side. A larger ADC load lowers the buffer's pole (490 MHz or more at
  the crossings) and the 40 MHz gain a little.
- The AGC drives VCTL. The gain falls fastest near 0.8 V. Over one step of the gain bench's
  sweep (VDD/60) its steepest slope is 228 dB/V at tt and 290 dB/V at ss_cold, the largest of the
  five corners (189 to 258 dB/V at the other three, CI run above). The AGC loop's gain must be
  set for 290 dB/V.
- Keep FAST low in normal operation; it raises the loop's high-pass corner.

Layout
------

gain_cell, ofc_pair, buffer and comparator are drawn by a KLayout script from the kit's PCells,
with a common-centroid input pair, an interdigitated quad and a common-centroid feedback pair in
the cells, interleaved followers and sinks in the buffer, and a mirrored StrongARM with a
cross-quad input pair in the comparator. Left to right: gain_cell, ofc_pair, buffer and
comparator.

.. image:: core_layout.png
