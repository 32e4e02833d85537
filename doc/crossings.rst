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

The gain law (``gain_law``, the gain bench without its stack figures, whose saturation
voltages are tabled for the five corners only) and the offset loop (``loop``) were run at all
seven crossings with ``make crossings`` on 24 December 2026, on commit 3731ea2 (after the trim
path revision). signoff exits non-zero on the crossings' misses, so make stopped before the
trim part, which was run on its own (below). gain_cell and ofc_pair are the extracted layouts, every other block is
schematic. Newton's method converged in every run. The earlier run on commit 3860859 gave
the same figures within 2 in the loop gain, 0.1 in the margin and 0.01 dB in the peaking.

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
     - 732
     - 81.6
     - 1.07 (miss)
   * - ff_hot_lv
     - 59.2
     - −23.8
     - 83.0
     - 0.777
     - 0.355
     - 0.488
     - 401
     - 82.7
     - 0.94
   * - ss_hot_bcs
     - 57.7
     - −18.9
     - 76.6
     - 0.834
     - 0.311
     - 0.454
     - 367
     - 83.2
     - 0.88
   * - ss_cold_bcs
     - 57.9
     - −15.1
     - 73.0
     - 0.827
     - 0.270
     - 0.427
     - 395
     - 83.8
     - 0.82
   * - ff_hot_wcs
     - 59.8
     - −33.6
     - 93.4
     - 0.849
     - 0.466
     - 0.584
     - 450
     - 84.5
     - 0.73
   * - ff_cold_wcs
     - 63.3
     - −16.8
     - 80.1
     - 0.815
     - 0.467
     - 0.515
     - 830
     - 80.5
     - 1.19 (miss)
   * - ff_hot_lv_wcs
     - 58.5
     - −24.4
     - 82.9
     - 0.791
     - 0.326
     - 0.512
     - 414
     - 84.9
     - 0.67

Every crossing keeps the gain rows. The loads at ss_hot_bcs keep 0.311 V of VSD, so the third
review's expected triode loads there (design review S1) did not occur on this design. The
loop's peaking misses at the two cold crossings with a high loop gain, as at the ff corners.

The high-pass corner, the common-mode loops, the input noise, the bias start-up and the
buffer levels come from the same ``make crossings`` run on commit 3731ea2. gain_cell and
ofc_pair are the extracted layouts, every other block is schematic. signoff printed no note of
a transient operating point. Against the run on f19af44, before the trim path revision, the
CMFB margins rose by up to 0.4 degrees and the buffer poles fell by up to 7 MHz. We did not
trace the cause of either shift.

.. list-table::
   :header-rows: 1

   * - corner
     - high-pass corner (MHz)
     - input noise (nV/√Hz)
     - CMFB margin, worst cell (deg)
     - start-up after 100 ns ramp (µs)
     - start-up from 1 ms ramp (µs)
     - x3 common mode − VCM (mV)
     - follower level (V)
     - sink margin at the negative peak (V)
     - buffer pole (MHz)
   * - ss_cold_hv
     - 0.70
     - 7.35
     - 57.1 (x3, miss)
     - 0.79
     - 979
     - −6
     - 0.500
     - 0.254
     - 647
   * - ff_hot_lv
     - 1.02
     - 8.59
     - 78.2 (x3)
     - 0.40
     - 984
     - −66
     - 0.488
     - 0.243
     - 486
   * - ss_hot_bcs
     - 0.93
     - 8.87
     - 82.0 (x2)
     - 0.44
     - 986
     - −78
     - 0.454
     - 0.209
     - 434
   * - ss_cold_bcs
     - 0.75
     - 7.47
     - 66.1 (x3)
     - 0.57
     - 979
     - −23
     - 0.427
     - 0.181
     - 577
   * - ff_hot_wcs
     - 0.56
     - 8.56
     - 63.0 (x3)
     - 0.60
     - 981
     - −33
     - 0.584
     - 0.338
     - 527
   * - ff_cold_wcs
     - 0.79
     - 7.21
     - 54.1 (x3, miss)
     - 0.70
     - 979
     - +1
     - 0.515
     - 0.269
     - 718
   * - ff_hot_lv_wcs
     - 0.51
     - 8.93
     - 71.7 (x3)
     - 0.59
     - 984
     - −53
     - 0.512
     - 0.266
     - 490

The high-pass corner (at most 2 MHz), the noise (at most 15 nV/√Hz) and both start-up rows
hold at every crossing. The follower stays at least 0.43 V and its sinks keep at least 0.18 V
at the negative peak of 400 mVpp. The CMFB's phase margin misses the 60 degrees at the two cold
crossings with high supply and wcs passives, as at ff_cold: this is the row
cmfb_phase_margin, pending with its attempts in doc/failures.rst (Common-mode loop margin
against accuracy). x3's output common mode sits up to 78 mV below VCM at the low-supply hot
crossings, the same weak CMFB as the own row cell_cm_error.

Trim at ss and ff, 27 °C
------------------------

The trim command ran on seeds 1 and 2 at ss and ff, 1.2 V, 27 °C (typical passives) on 24
December 2026, with ``signoff sim crossings/crossings.toml trim --corner ss_27,ff_27 --samples
2`` on the working tree of the trim path revision (Trim path plan: comparator threshold half a
step above zero, 310 kHz prefilter, 0.78 uA DAC unit). gain_cell and ofc_pair are the
extracted layouts. Offsets are differential at VOUT, at 35 dB gain unless named. The reach is
half of code 31 less code 0.

.. list-table::
   :header-rows: 1

   * - corner, seed
     - before trim (mV)
     - step (mV)
     - reach (mV)
     - comparator threshold (mV)
     - search's code (best)
     - after the search (mV)
     - computed residual (mV)
     - code at −40 / 85 °C (mV)
   * - ss_27, 1
     - 12.2
     - 2.77
     - ±42.9
     - 2.06
     - 12 (11)
     - 0.47
     - 1.35
     - 1.04 / 1.74
   * - ss_27, 2
     - 17.9
     - 2.77
     - ±42.9
     - 0.73
     - 22 (22)
     - 0.06
     - 1.34
     - 0.81 / 1.46
   * - ff_27, 1
     - 12.9
     - 2.88
     - ±44.6
     - 2.54
     - 12 (11)
     - 0.09
     - 1.51
     - 1.01 / 2.40
   * - ff_27, 2
     - 18.4
     - 2.86
     - ±44.4
     - 0.97
     - 22 (22)
     - 0.01
     - 1.29
     - 0.59 / 2.30

Every trim row holds at both corners on these figures. In that run signoff printed trim_search
as not measured, because values so far below 15 mV looked to it like a unit slip; the trim
bench now declares search_mv as printed in mV, and CI judges it. The comparator's threshold is the half step (1.4 mV)
plus seed 1's comparator offset of about +0.7 to +1.1 mV, and at 0.75 to 0.9 step it ends
seed 1's search one code above the best, as the computed search does. The offset after the
search is averaged over 1 us in test mode with the injected noise in it (about 0.9 mV rms in
that window), so it differs from the computed residual by up to about 1 mV.

Before the revision, with the threshold at zero, the same seeds ended one code below the best
on every run, with 1.97 to 2.73 mV after the search.
