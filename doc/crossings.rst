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

We ran the gain law (``gain_law``, the gain bench without its stack figures, whose saturation
voltages are tabled for the five corners only) and the offset loop (``loop``) at all seven
crossings, once, with ``signoff sim crossings/crossings.toml gain_law loop --samples 0`` on
commit 3860859. gain_cell and ofc_pair are the extracted layouts, every other block is
schematic. Newton's method converged in every run.

.. list-table::
   :header-rows: 1

   * - corner
     - max gain (dB)
     - min gain (dB)
     - range (dB)
     - VCM (V)
     - load VSD (V)
     - follower level (V)
     - loop gain
     - margin (deg)
     - peaking (dB)
   * - ss_cold_hv
     - 61.9
     - −14.1
     - 75.9
     - 0.891
     - 0.408
     - 0.500
     - 734
     - 81.5
     - 1.07 (miss)
   * - ff_hot_lv
     - 59.2
     - −23.8
     - 83.0
     - 0.777
     - 0.355
     - 0.488
     - 402
     - 82.7
     - 0.95
   * - ss_hot_bcs
     - 57.7
     - −18.9
     - 76.6
     - 0.834
     - 0.311
     - 0.454
     - 368
     - 83.2
     - 0.89
   * - ss_cold_bcs
     - 57.9
     - −15.2
     - 73.0
     - 0.827
     - 0.270
     - 0.427
     - 397
     - 83.7
     - 0.82
   * - ff_hot_wcs
     - 59.8
     - −33.6
     - 93.4
     - 0.849
     - 0.466
     - 0.584
     - 451
     - 84.4
     - 0.73
   * - ff_cold_wcs
     - 63.3
     - −16.8
     - 80.1
     - 0.815
     - 0.467
     - 0.515
     - 832
     - 80.4
     - 1.20 (miss)
   * - ff_hot_lv_wcs
     - 58.5
     - −24.4
     - 82.9
     - 0.791
     - 0.326
     - 0.512
     - 415
     - 84.9
     - 0.67

Every crossing keeps the gain rows. The loads at ss_hot_bcs keep 0.311 V of VSD, so the third
review's expected triode loads there (design review S1) did not occur on this design. The
loop's peaking misses at the two cold crossings with a high loop gain, as at the ff corners.

Not run yet: the hp, cmfb, noise, startup and buffer benches at the crossings, and the trim
command at ss and ff at 27 °C. They stand in ``signoff/pending`` under ``crossings``.
