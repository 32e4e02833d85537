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
  parameter keeps its default, with the comparator noise (``noise_density`` 1 uV/√Hz at the
  output, 1 MHz prefilter) seeded by point.
- VCTL is 0 V, where the loop passes 99.8 % of the DAC's shift to the output.
- The model's step is 5 ns instead of 0.5 ns, to keep the search bench near 20 s of Icarus
  time at 257 points.

The figure of a search is the larger of the distance between the searched code and the best
code, and the best code's residual, both in nominal 2 mV steps.

We ran ``make trim-records`` twice, with 1000 offsets drawn uniformly within ±32 mV (seed 1),
on the model of commit c694a56:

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
     - 475
     - 514
     - 11
     - −17.16 (code 23, best 25)
   * - tt
     - 2
     - 470
     - 527
     - 3
     - −20.86 (code 24, best 26)

No search ended three or more codes off. The output left at the searched code lies mostly below
zero, as the rule of the search predicts, and noise widens it by about one step either way.

.. list-table:: Output left at the searched code, counts out of 1000
   :header-rows: 1

   * - from (mV)
     - to (mV)
     - nominal
     - tt
   * - −4.0
     - −3.5
     - 1
     - 0
   * - −3.5
     - −3.0
     - 10
     - 12
   * - −3.0
     - −2.5
     - 30
     - 46
   * - −2.5
     - −2.0
     - 103
     - 120
   * - −2.0
     - −1.5
     - 176
     - 163
   * - −1.5
     - −1.0
     - 218
     - 224
   * - −1.0
     - −0.5
     - 228
     - 209
   * - −0.5
     - 0.0
     - 159
     - 146
   * - 0.0
     - 0.5
     - 59
     - 55
   * - 0.5
     - 1.0
     - 14
     - 21
   * - 1.0
     - 1.5
     - 2
     - 4

Every other bin from −5 mV to +5 mV, and both open bins beyond, is empty.

Search bench at the corners
---------------------------

The ``search`` bench takes the weights from the transistors at each corner (test mode, 35 dB
gain) and searches from every offset within ±32 mV in 0.25 mV steps. We ran it with
``signoff sim signoff/pisvga.toml search --corner CORNER`` at each of the five corners.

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
     - 18.25
     - −32.66 to 34.88
     - 0.54
     - 1.45
   * - ss_cold
     - 2
     - 19.00
     - −33.57 to 35.90
     - 0.56
     - 1.77
   * - ss_hot
     - 1
     - −32.00
     - −35.24 to 37.65
     - 0.58
     - 1.89
   * - ff_cold
     - 2
     - 16.75
     - −29.78 to 31.80
     - 1.11
     - 1.02
   * - ff_hot
     - 2
     - −25.75
     - −30.64 to 32.75
     - 0.68
     - 1.07

The reach is the offset that code 31 and code 0 cancel. The noise column is the transistors'
output density at 300 kHz from the same deck, which the model does not take. It is printed
for comparison with the model's 1 uV/√Hz.

Misses
------

- The ``search_model`` row (at most one step) is missed at tt, ss_cold, ff_cold and ff_hot with
  2 steps. In each of these worst cases one bit was cleared although its trial output lay 1.15
  to 1.39 mV below zero, which adds one code to the search's own ending one code below the best.
  At tt from 18.25 mV the search ended on code 6, where 7 lies below zero and 8 is best. A bit
  kept in error ends the search above zero instead, within one code of the best. With the
  model's noise density set to zero (a scratch copy of the model, not committed) the bench gave
  1 step at tt, so the logic and the weights alone meet the row there.
- At ff_cold the DAC falls short of −32 mV. Code 31 cancels only −29.78 mV, so the best code
  leaves 1.11 steps at −32 mV, and the row would miss there without noise too.
- The transistors' output noise (1.02 to 1.89 uV/√Hz) lies above the model's 1 uV/√Hz at every
  corner, so the model's figure is not pessimistic.

Successive decisions are 100 ns apart and the prefilter's time constant is 159 ns, so the noise
in one decision and the next is correlated by about 0.5. The vote of 16 averages the noise about
as well as five independent decisions would.
