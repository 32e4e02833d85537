Trim search records
==================

The trim logic (``rtl/pisvga_trim.sv``) searches the DAC code from the MSB down. It keeps a bit
when at least 9 of 16 comparator decisions say that the output lies below zero, so with an ideal
comparator the search ends on the highest code whose output is still below zero. That code is
the best code or one below it. These notes record the search on the real-number model
(``model/pisvga_model.sv``) with the RTL in Icarus, from many output offsets.

How it was run
--------------

Each search runs the model and ``pisvga_trim`` together in ``tb/pisvga_search_tb.sv``, one
instance pair for every offset, all in one simulation. Test mode starts straight after reset.

- The offset is the differential output at the mid code (16, blank fuses). It enters the model
  as a shift of ``dac_zero_v``. In test mode a static offset adds to the output exactly as the
  DAC's own shift does.
- The five bit weights are passed as ``dac_bit0_v`` to ``dac_bit4_v``. Every other model
  parameter keeps its tt default, among them the comparator's noise (``noise_density``
  1.446 uV/√Hz at the output, 1 MHz prefilter), seeded by point.
- VCTL is 0 V, where the loop passes 99.8 % of the DAC's shift to the output.
- The model's step is 25 ns instead of 0.5 ns. The model solves its gain law at every step,
  and at 0.5 ns a search bench of 257 points would take minutes a corner.

The figure of a search is the larger of the distance between the searched code and the best
code, and the best code's residual, both in nominal 2 mV steps.

We ran ``make trim-records`` twice, with 1000 offsets drawn uniformly within ±32 mV (seed 1),
on the model of commit 3c364c8:

- with the nominal weights 2, 4, 8, 16 and 32 mV,
- with ``TRIM_WEIGHTS="2.1788 4.355 8.7041 17.422 34.88"``, the weights that the search
  bench simulated on the transistors at tt.

Results
-------

.. list-table::
   :header-rows: 1

   * - weights
     - worst figure (steps)
     - ended on the best code
     - one code off
     - two codes off
     - worst offset (mV)
   * - nominal
     - 2
     - 449
     - 526
     - 25
     - 8.87 (code 10, best 12)
   * - tt
     - 2
     - 454
     - 518
     - 28
     - −16.53 (code 22, best 24)

No search ended three or more codes off. The output left at the searched code lies mostly below
zero, as the rule of the search predicts, and noise spreads it from −4.5 mV to +2.5 mV.

.. list-table:: Output left at the searched code, counts out of 1000
   :header-rows: 1

   * - from (mV)
     - to (mV)
     - nominal
     - tt
   * - −4.5
     - −4.0
     - 2
     - 4
   * - −4.0
     - −3.5
     - 6
     - 13
   * - −3.5
     - −3.0
     - 18
     - 33
   * - −3.0
     - −2.5
     - 63
     - 68
   * - −2.5
     - −2.0
     - 112
     - 114
   * - −2.0
     - −1.5
     - 161
     - 141
   * - −1.5
     - −1.0
     - 186
     - 191
   * - −1.0
     - −0.5
     - 186
     - 189
   * - −0.5
     - 0.0
     - 142
     - 129
   * - 0.0
     - 0.5
     - 69
     - 70
   * - 0.5
     - 1.0
     - 38
     - 35
   * - 1.0
     - 1.5
     - 11
     - 8
   * - 1.5
     - 2.0
     - 6
     - 4
   * - 2.0
     - 2.5
     - 0
     - 1

Every other bin from −5 mV to +5 mV, and both open bins beyond, is empty.

Search bench at the corners
---------------------------

The ``search`` bench takes the weights from the transistors at each corner (test mode, 35 dB
gain) and searches from every offset within ±32 mV in 0.25 mV steps. We ran it with
``signoff sim signoff/pisvga.toml search --corner CORNER`` at each of the five corners. It took
51 s at tt on one core.

.. list-table::
   :header-rows: 1

   * - corner
     - figure (steps)
     - worst offset (mV)
     - reach (mV)
     - largest best-code residual (steps)
     - output noise (uV/√Hz)
   * - tt
     - 2
     - −25.50
     - −32.66 to 34.88
     - 0.54
     - 1.45
   * - ss_cold
     - 2
     - −10.25
     - −33.57 to 35.90
     - 0.56
     - 1.77
   * - ss_hot
     - 2
     - −22.75
     - −35.24 to 37.65
     - 0.58
     - 1.89
   * - ff_cold
     - 2
     - −29.25
     - −29.78 to 31.80
     - 1.11
     - 1.02
   * - ff_hot
     - 2
     - −9.25
     - −30.64 to 32.75
     - 0.68
     - 1.07

The reach is the offset that code 31 and code 0 cancel. The noise column is the transistors'
output density at 300 kHz from the same deck. The model keeps its own tt figure at every
corner.

Misses
------

- The ``search_model`` row (at most one step) is missed at all five corners with 2 steps. In
  each worst case one bit was cleared although its trial output lay 1.09 to 1.60 mV below zero,
  which adds one code to the search's own ending one code below the best. At tt from −25.5 mV
  the search ended on code 26, where 27 lies below zero and 28 is best. A bit kept in error
  ends the search just above zero instead, within one code of the best. With the model's noise
  density set to zero (a scratch copy of the model, not committed) the bench gave 1 step at tt,
  so the logic and the weights alone meet the row there.
- At ff_cold the DAC falls short of −32 mV. Code 31 cancels only −29.78 mV, so the best code
  leaves 1.11 steps at −32 mV, and the row misses there without noise too.
- The transistors' output noise is 1.77 and 1.89 uV/√Hz at the slow corners, above the model's
  tt figure, so the model's noise is not pessimistic there.

Successive decisions are 100 ns apart and the prefilter's time constant is 159 ns, so the noise
in one decision and the next is correlated by about 0.5. The vote of 16 averages the noise about
as well as five independent decisions would.
