Crossing runs
=============

The crossings are the corners that the specification's ranges allow beyond the five signed-off
ones. ``make crossings`` runs them from ``crossings/crossings.toml``, a configuration outside
``signoff/`` that adds the corners below to the macro's own.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (°C)
     - passives
   * - ss_cold_hv
     - ss
     - 1.32
     - −40
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - −40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ff_cold_wcs
     - ff
     - 1.32
     - −40
     - wcs
   * - ff_hot_lv_wcs
     - ff
     - 1.08
     - 85
     - wcs

Results
-------

``make crossings`` ran on commit 7f456a9 (the gain cell's third revision, gain_cell and ofc_pair
extracted, every other block schematic) on 25 December 2026. Every figure below comes from that
run.

.. list-table::
   :header-rows: 1

   * - row (unit, limit)
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
     - ff_hot_lv_wcs

   * - gain_max (dB, ≥ 55)
     - 62.8
     - 57.8
     - 55.2
     - 55.8
     - 63.2
     - 63.7
     - 59.5

   * - gain_min (dB, ≤ −5)
     - −15.7
     - −25.9
     - −23.4
     - −19.1
     - −27.4
     - −18.4
     - −25.6

   * - gain_range (dB, ≥ 60)
     - 78.5
     - 83.7
     - 78.6
     - 74.8
     - 90.6
     - 82.1
     - 85.1

   * - offset_tolerance (dB, ≤ 1)
     - 0.235
     - 0.463
     - 0.492
     - 0.403
     - 1.83
     - 0.273
     - 0.882

   * - hp_corner (MHz, ≤ 2)
     - 0.331
     - 0.467
     - 0.34
     - 0.297
     - 0.442
     - 0.378
     - 0.288

   * - noise (nV/rtHz, ≤ 15)
     - 5.47
     - 6.72
     - 6.95
     - 5.65
     - 6.56
     - 5.34
     - 6.91

   * - loop_phase_margin (deg, ≥ 60)
     - 87.0
     - 88.0
     - 88.8
     - 88.6
     - 86.8
     - 86.6
     - 88.1

   * - loop_peaking (dB, ≤ 1)
     - 0.404
     - 0.303
     - 0.224
     - 0.239
     - 0.436
     - 0.456
     - 0.286

   * - loop_gain_dc (ratio, ≥ 100)
     - 355.7
     - 186.6
     - 136.8
     - 158.7
     - 356.3
     - 404.6
     - 234.0

   * - cmfb_phase_margin (deg, ≥ 60)
     - 83.8
     - 82.5
     - 87.3
     - 87.9
     - 77.0
     - 83.6
     - 79.7

   * - stack_margin (mV, ≥ 50)
     - 108.5
     - 18.6
     - 14.5
     - 53.4
     - 1.37
     - 95.3
     - 38.8

   * - cell_cm_error (mV, ≤ 15)
     - 0.978
     - 2.63
     - 3.35
     - 0.659
     - 1.16
     - 1.49
     - 2.16

   * - passband_rise (dB, ≤ 2)
     - 2.05
     - 1.44
     - 1.29
     - 1.25
     - 2.42
     - 2.13
     - 1.9

   * - cell_pole (MHz, ≥ 100)
     - 111.0
     - 133.5
     - 138.2
     - 144.4
     - 100.0
     - 108.8
     - 112.4

   * - bias_startup (us, ≤ 100)
     - 0.808
     - 0.428
     - 0.471
     - 0.593
     - 0.611
     - 0.723
     - 0.625

   * - bias_startup_slow (us, ≤ 1100)
     - 978.0
     - 982.4
     - 983.9
     - 977.0
     - 979.8
     - 979.6
     - 981.9


The gain rows, the loops, the noise, the common-mode error and the start-up hold at every
crossing. ss_hot_bcs is the lowest gain, 55.2 dB, because the bcs sense arms are 10 % short
while the core's current does not rise to match.

The misses come from the two levels that are IREF times an rppd resistor: the pair's drain level
in gain_ctrl and the tail level in the VCM generator. With wcs passives the pair's level rises,
so at ff_hot_wcs the pair keeps 93 mV and the quad of x3 1.4 mV. A 30 mV input offset then costs
1.83 dB, and the cells' poles fall to 100 MHz, which lifts the passband's rise to 2.42 dB. With bcs
passives both levels fall, so the pair keeps 14.5 mV and the tail 24 mV at ss_hot_bcs, and the
pair 18.6 mV at ff_hot_lv. The passband also rises 2.05 dB at ss_cold_hv and 2.13 dB at
ff_cold_wcs. These stand in signoff/pending (crossings, stack_margin).

Trim at ss and ff, 27 °C
------------------------

The trim command ran on seeds 1 and 2 at ss and ff, 1.2 V, 27 °C (typical passives) on commit
7f456a9, with ``signoff sim crossings/crossings.toml trim --corner ss_27,ff_27 --samples 2``
(extracted core). Every trim row holds:

.. list-table::
   :header-rows: 1

   * - figure (mV)
     - ss_27
     - ff_27
   * - offset before trim
     - 7.8 to 8.5
     - 7.8 to 8.9
   * - step
     - 2.65 to 2.72
     - 2.77 to 2.83
   * - residual after trim
     - 2.36 to 2.79
     - 2.37 to 3.36
   * - offset left by the search
     - 0.07 to 2.33
     - 0.47 to 2.34
