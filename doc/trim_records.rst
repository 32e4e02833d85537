Trim search records
===================

The trim logic (``rtl/pisvga_trim.sv``) searches the DAC code from the MSB down. It keeps a bit
when at least 9 of 16 comparator decisions say that the output lies below the comparator's
threshold, so with a noiseless comparator the search ends on the highest code whose output
lies below it. The threshold sits half a step above zero (Trim path plan). With a comparator
free of offset the search ends on the code nearest zero. The comparator's own offset (1.97 mV rms
over the 30 seeds of the clean-clone CI run of commit 10eecda, against steps of 2.4 to 2.9 mV)
can leave it one code away, and two where its threshold lies more than a step below zero (2 of
those 30 seeds). These notes record the search on the real-number model
(``model/pisvga_model.sv``) with the RTL in Icarus, from many output offsets, for the revised
trim path (half-step threshold, 310 kHz prefilter, 0.78 uA DAC unit) with SETTLE at 128 clocks.

How it was run
--------------

Each search runs the model and ``pisvga_trim`` together in ``tb/pisvga_search_tb.sv``, one
instance pair for every offset, all in one simulation. Test mode starts straight after reset.

- The offset is the differential output at the mid code (16, blank fuses). It enters the model
  as a shift of ``dac_zero_v``. In test mode a static offset adds to the output exactly as the
  DAC's own shift does.
- The five bit weights, the comparator's threshold, the noise density and the settling of an
  8-code trial step are a corner's figures from the search bench (below). The noise density is
  the rms behind the prefilter from .noise over 1 kHz to 1 GHz, stated as a white density at
  the output for the prefilter's corner at that corner.
- VCTL is the corner's 35 dB setting. The model's fast lowpass corner and DAC direct share are
  set so that an 8-code step settles as the macro's there, with the same time constant and
  wrong-way start, and its prefilter has the macro's corner (Real-number model, "Trial step in
  test mode").
- The model's step is 25 ns instead of 0.5 ns. The model solves its gain law at every step,
  and at 0.5 ns a search bench of 257 points would take minutes a corner.

The figure of a search is the larger of the distance between the searched code and the best
code, and the best code's residual, both in nominal 2 mV steps.

Results
-------

We ran the records with SETTLE at 128 clocks (commit e580ae1, 25 December 2026), 4,000 offsets
drawn uniformly within ±32 mV at each corner, and the corner's figures from the search bench
below. Each corner ran as ``python3 tools/search_bench.py --records 4000`` with the options
that ``make trim-records`` passes, in its own output folder, so that the four ran side by side:

.. list-table::
   :header-rows: 1

   * - corner
     - weights (mV, LSB first)
     - threshold (mV)
     - noise (nV/√Hz)
     - trial step (us, start)
     - prefilter (kHz)
     - seed
     - ended on the best code
     - one code off
     - two codes off
   * - tt
     - 2.694 5.386 10.77 21.55 43.15
     - 1.348
     - 1177
     - 0.491, 2.57
     - 304
     - 21
     - 3,295
     - 705
     - 0
   * - ss_cold
     - 2.750 5.488 10.95 21.95 44.01
     - 1.348
     - 1276
     - 0.743, 2.59
     - 255
     - 41
     - 3,296
     - 704
     - 0
   * - ss_hot
     - 2.893 5.782 11.55 23.14 46.35
     - 1.465
     - 1391
     - 0.655, 2.51
     - 250
     - 11
     - 3,314
     - 686
     - 0
   * - ff_cold
     - 2.451 4.901 9.801 19.61 39.26
     - 1.348
     - 910
     - 0.364, 2.56
     - 378
     - 31
     - 3,410
     - 590
     - 0

No search of the 16,000 ended two codes off, and the worst figure of every run is 1 step. The
trial step is the time constant and the starting remainder of the macro's 8-code step. Each run
took about 25 minutes of one core. The bench's 257 offsets at five corners are fixed, so its
figure repeats from run to run.

.. list-table:: Output left at the searched code, counts out of 4,000 (seed 21 at tt, seed 41
   at ss_cold); every other bin from −5 mV to +5 mV, and both open bins beyond, is empty
   :header-rows: 1

   * - from (mV)
     - to (mV)
     - tt
     - ss_cold
   * - −4.0
     - −3.5
     - 0
     - 1
   * - −3.5
     - −3.0
     - 0
     - 1
   * - −3.0
     - −2.5
     - 9
     - 9
   * - −2.5
     - −2.0
     - 58
     - 69
   * - −2.0
     - −1.5
     - 217
     - 237
   * - −1.5
     - −1.0
     - 431
     - 475
   * - −1.0
     - −0.5
     - 629
     - 622
   * - −0.5
     - 0.0
     - 686
     - 696
   * - 0.0
     - 0.5
     - 711
     - 713
   * - 0.5
     - 1.0
     - 624
     - 564
   * - 1.0
     - 1.5
     - 428
     - 386
   * - 1.5
     - 2.0
     - 156
     - 174
   * - 2.0
     - 2.5
     - 41
     - 49
   * - 2.5
     - 3.0
     - 10
     - 4

The output left is centred on zero, and it reaches past one step only where the search ended
one code from the best.

Search bench at the corners
---------------------------

The ``search`` bench takes the weights, the comparator's threshold and prefilter, the noise and
the 8-code trial step from the transistors at each corner (test mode, 35 dB gain) and searches
from every offset within ±32 mV in 0.25 mV steps. We ran it with ``signoff sim
signoff/pisvga.toml search --corner CORNER`` on commit b6ad8cf (25 December 2026, gain_cell,
ofc_pair, buffer and comparator extracted from their layouts, every other block schematic).
The remainders are those of an 8-code trial at the comparator's input at the first decision,
6.4 us after the code change.

.. list-table::
   :header-rows: 1

   * - corner
     - figure (steps)
     - step (mV)
     - reach (mV)
     - threshold (mV)
     - noise behind the prefilter (mV rms)
     - remainder on the macro / model (steps)
   * - tt
     - 1
     - 2.69
     - −40.4 to 43.1
     - 1.35
     - 0.81
     - 0.0009 / 0.0009
   * - ss_cold
     - 1
     - 2.75
     - −41.1 to 44.0
     - 1.35
     - 0.81
     - 0.019 / 0.019
   * - ss_hot
     - 1
     - 2.89
     - −43.4 to 46.3
     - 1.46
     - 0.87
     - 0.011 / 0.010
   * - ff_cold
     - 1
     - 2.45
     - −36.8 to 39.3
     - 1.35
     - 0.70
     - below 0.0001
   * - ff_hot
     - 1
     - 2.56
     - −38.4 to 41.0
     - 1.35
     - 0.77
     - below 0.0001

The reach is the offset that code 31 and code 0 cancel. With SETTLE at 48 clocks the same
bench read 2 steps at ss_cold (commit b4587f0), where 2.53 steps of the trial remained at the
comparator's input (Design failures, "Trial code not settled at the first vote").

Before the revision
-------------------

With the threshold at zero, the 1 MHz prefilter and the 0.625 uA unit, the same records with
the tt weights gave 454 searches on the best code, 518 one code off and 28 two codes off out of
1,000 (commit 3c364c8), and the search bench read 2 steps at all five corners. At ff_cold the
reach was −29.8 mV, which left 1.1 steps at −32 mV on its own. The design failure log (Trim
search two codes from the best) gives the cause.
