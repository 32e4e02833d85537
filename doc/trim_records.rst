Trim search records
===================

The trim logic (``rtl/pisvga_trim.sv``) searches the DAC code from the MSB down. It keeps a bit
when at least 9 of 16 comparator decisions say that the output lies below the comparator's
threshold, so with a noiseless comparator the search ends on the highest code whose output
lies below it. The threshold sits half a step above zero (Trim path plan), so that code is the
one nearest zero. These notes record the search on the real-number model
(``model/pisvga_model.sv``) with the RTL in Icarus, from many output offsets, for the revised
trim path (half-step threshold, 310 kHz prefilter, 0.78 uA DAC unit).

How it was run
--------------

Each search runs the model and ``pisvga_trim`` together in ``tb/pisvga_search_tb.sv``, one
instance pair for every offset, all in one simulation. Test mode starts straight after reset.

- The offset is the differential output at the mid code (16, blank fuses). It enters the model
  as a shift of ``dac_zero_v``. In test mode a static offset adds to the output exactly as the
  DAC's own shift does.
- The five bit weights, the comparator's threshold and the noise density are a corner's
  figures from the search bench (below). The noise density is the rms behind the prefilter from
  .noise over 1 kHz to 1 GHz, stated as a white density at the output for the model's 310 kHz
  prefilter.
- VCTL is 0 V, where the loop passes 99.8 % of the DAC's shift to the output.
- The model's step is 25 ns instead of 0.5 ns. The model solves its gain law at every step,
  and at 0.5 ns a search bench of 257 points would take minutes a corner.

The figure of a search is the larger of the distance between the searched code and the best
code, and the best code's residual, both in nominal 2 mV steps.

Results
-------

We ran ``make trim-records`` on 24 December 2026 with ``TRIM_RECORDS=4000``, offsets drawn
uniformly within ±32 mV, and the corner's figures in ``TRIM_WEIGHTS``, ``TRIM_THRESHOLD`` and
``TRIM_NOISE``, on the revised model:

.. list-table::
   :header-rows: 1

   * - corner
     - weights (mV, LSB first)
     - threshold (mV)
     - noise (nV/√Hz)
     - seeds
     - ended on the best code
     - one code off
     - two codes off
   * - tt
     - 2.670 5.337 10.67 21.36 42.78
     - 1.443
     - 1280
     - 21, 22, 23
     - 9,697
     - 2,303
     - 0
   * - ss_hot
     - 2.890 5.774 11.54 23.11 46.30
     - 1.463
     - 1436
     - 11, 12, 13
     - 9,658
     - 2,342
     - 0
   * - ff_cold
     - 2.424 4.847 9.693 19.40 38.85
     - 1.366
     - 1105
     - 31
     - 3,279
     - 721
     - 0

No search of the 28,000 ended two codes off, and the worst figure of every run is 1 step. Noise
against step is worst at ss_hot, and none in 12,000 there is consistent with a rate below
about 2.5e-4 a search (95 %). The bench's 257 offsets at five corners are fixed, so its figure
repeats from run to run.

.. list-table:: Output left at the searched code, counts out of 4,000 (seed 21 at tt, seed 11
   at ss_hot)
   :header-rows: 1

   * - from (mV)
     - to (mV)
     - tt
     - ss_hot
   * - −4.0
     - −3.5
     - 0
     - 1
   * - −3.5
     - −3.0
     - 1
     - 7
   * - −3.0
     - −2.5
     - 8
     - 24
   * - −2.5
     - −2.0
     - 57
     - 98
   * - −2.0
     - −1.5
     - 180
     - 256
   * - −1.5
     - −1.0
     - 378
     - 438
   * - −1.0
     - −0.5
     - 565
     - 566
   * - −0.5
     - 0.0
     - 672
     - 658
   * - 0.0
     - 0.5
     - 730
     - 659
   * - 0.5
     - 1.0
     - 639
     - 551
   * - 1.0
     - 1.5
     - 478
     - 401
   * - 1.5
     - 2.0
     - 227
     - 236
   * - 2.0
     - 2.5
     - 56
     - 75
   * - 2.5
     - 3.0
     - 8
     - 28
   * - 3.0
     - 3.5
     - 1
     - 2

Every other bin from −5 mV to +5 mV, and both open bins beyond, is empty. The output left is
now centred on zero, where before the revision it lay mostly below zero.

Search bench at the corners
---------------------------

The ``search`` bench takes the weights, the comparator's threshold and the noise from the
transistors at each corner (test mode, 35 dB gain) and searches from every offset within
±32 mV in 0.25 mV steps. We ran it with ``signoff sim signoff/pisvga.toml search --corner
CORNER`` on the revised netlists (24 December 2026, gain_cell and ofc_pair extracted from
their layouts, every other block schematic). The clean-clone CI run of commit d24bc04 gave the
same figures, with thresholds of 1.35 mV at every corner but ss_hot (1.46 mV), within about
one bisection step (0.12 mV) of the values below, because its bisection starts from a
different bracket.

.. list-table::
   :header-rows: 1

   * - corner
     - figure (steps)
     - step (mV)
     - reach (mV)
     - threshold (mV)
     - noise behind the prefilter (mV rms)
   * - tt
     - 1
     - 2.67
     - −40.0 to 42.8
     - 1.44
     - 0.89
   * - ss_cold
     - 1
     - 2.75
     - −41.2 to 44.1
     - 1.31
     - 0.95
   * - ss_hot
     - 1
     - 2.89
     - −43.3 to 46.3
     - 1.46
     - 1.00
   * - ff_cold
     - 1
     - 2.43
     - −36.4 to 38.8
     - 1.37
     - 0.77
   * - ff_hot
     - 1
     - 2.50
     - −37.5 to 40.1
     - 1.36
     - 0.79

The reach is the offset that code 31 and code 0 cancel.

Before the revision
-------------------

With the threshold at zero, the 1 MHz prefilter and the 0.625 uA unit, the same records with
the tt weights gave 454 searches on the best code, 518 one code off and 28 two codes off out of
1,000 (commit 3c364c8), and the search bench read 2 steps at all five corners. At ff_cold the
reach was −29.8 mV, which left 1.1 steps at −32 mV on its own. The design failure log (Trim
search two codes from the best) gives the cause.
