Design review
=============

The plan was reviewed before design by reading and hand calculation against the requirements,
and again later by a second reading of the plan. Each finding below gives the case that failed
on paper, how much it mattered, what the design does about it, and the bench or run that shows
the fix holds. Where that bench is not built yet, or the fix does not hold yet at every corner,
the row says so and the item stands in ``signoff/pending``.

Figures quoted here are from schematic netlists, in the whole ``signoff run`` of commit
3c2d1a6, except those of finding 11, which come from ``signoff sim`` runs of the hp and loop
benches on a copy with the planted fault applied.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A control voltage that stops 50 mV short of the quad's balance leaves 1 − 2α at 0.3 to
       0.6 a cell, so the minimum gain stays above +20 dB.
     - blocks gain_min, gain_range
     - gain_ctrl bounds the quad's ΔV at ΔV_min from a replica quad fed a 0.535/0.465 split.
       The cells' quads run in strong inversion at 5 um² a device.
     - gain bench at five corners. At tt the minimum is −31.4 dB. The gain bench on the 30
       mismatch seeds is not built yet (pending).
   * - 2
     - A crossing voltage tied to VCM moved 240 mV over supply. A VCTL past it inverts every
       cell, and one cell inverting alone turns the offset loop positive.
     - breaks the product
     - VCTL runs from 0 V to VDD and gain_ctrl never reaches the crossing. The quads' ΔV
       stays at ΔV_min up to VDD.
     - gain bench, which sweeps VCTL to VDD and counts only a monotonic fall as range. At tt
       1 − 2α at minimum gain is about 0.035 a cell, half the plan's 0.07, and its margin
       over the quads' mismatch is not simulated yet (pending).
   * - 3
     - With rhigh loads and fixed-current gm the chain loses 10 to 15 dB at ff_hot.
     - blocks gain_max, main_gain
     - rppd sense resistors set Ro, and tails come from a constant-gm core with an rppd
       resistor, so gm1·Ro holds.
     - gain and main benches at five corners. The first cut still loses gain at ff_hot
       (pending).
   * - 4
     - The first sizing gave a 2 MHz high-pass corner at tt and 4.6 MHz at ss_cold.
     - blocks hp_corner
     - With the gain held, the corner follows 1/(R_LP·C_F). The arms are 1.8 Mohm of rhigh
       with a 24 pF floating cap_cmim (2·R_LP·C_F = 86 us), sized from the loop's peaking
       (see the failure log) with the corner at 0.87 MHz at tt.
     - hp bench at five corners
   * - 5
     - A peaking figure taken from the gain's shape counts the cells' own droop at 40 MHz as
       loop peaking.
     - blocks loop_peaking
     - The figure is the peak of 1/(1 + T), from the same T that gives the phase margin.
     - loop bench, with T from the open and closed responses
   * - 6
     - The offset budget left out the quad, whose mismatch moves the output current more
       than the pair's at 35 dB.
     - blocks trim_residual, trim_search
     - Quad devices of 5 um², β = 0.456, and a DAC step of about 2.2 mV at VOUT with a reach
       of about ±34 mV at tt.
     - trim bench on 30 seeds
   * - 7
     - A VCM of VDD − 0.45 V is 0.63 V at ss_cold, below what the pair and followers need.
     - blocks gain_max, main_gain and the trim at ss_cold
     - VCM is an NMOS replica of the pair plus its tail's drop, with a fixed share from IREF.
       Pairs and followers use L = 0.5 um.
     - gain bench at ss_cold, which prints VCM, the loads' smallest VSD and the followers'
       output level
   * - 8
     - With C_LP to ground, FP and FN start at 0 V and the loop settles in 280 to 350 us, so
       an early search decides its MSB with the loop open.
     - blocks startup
     - One floating cap_cmim across FP and FN, and FAST for START cycles after reset and in
       test mode.
     - main bench at five corners, and the trim bench's search from a cold start
   * - 9
     - The input pair's offset passes x1's quad but the correction does not, so a trim at
       35 dB moves at maximum gain.
     - breaks the product, no row sees it
     - The trim bench prints the trimmed offset at maximum gain for every seed.
     - trim bench figure maxgain_mv
   * - 10
     - At +32 mV every trial keeps its bit and the trial after code 31 wraps to 0. A tie fitted
       neither rule, and blank fuses gave code 0.
     - blocks search_model, trim_search
     - No trial past the fifth bit, a tie clears the bit, and the DAC takes fuse XOR 10000.
     - trim bench (the ideal search in the trim command makes no sixth trial, and its tests
       cover both ends of the range). The logic bench and the search bench are not built
       yet (pending).

Found while building the first cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The plan had the hp bench catch the feedback pair with its gates swapped. For a loop
       gain of about 440, |1 + T| and |1 − T| differ by well under 1 %, so the magnitude
       response of the wrong-sign loop at its (unstable) balance shows the same 0.8 MHz
       corner, and Newton's method finds that balance at four of the five corners.
     - hides a broken loop
     - The loop bench's return ratio keeps its sign, and a row of the project's own holds its
       low-frequency real part to at least 100 (loop_gain_dc). A wrong-sign loop reads about
       −440 there, and its margin about −96 degrees. The hp script refuses a response that
       is inverted at low frequency instead of giving it a corner.
     - the planted fault, caught by loop_gain_dc, and the tests of the hp and loop
       measurements. At ss_cold, where Newton's method fails and ngspice's transient
       fallback lets the wrong-sign loop latch, the open and closed responses no longer give
       a valid T, so the catch rests on the other four corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The search ends on code 20 and the logic showed 20 on ``code``. Fused as it is, normal
       mode gives fuse XOR 10000 = 4, sixteen steps off.
     - breaks every fused part
     - ``code`` carries the searched code XOR 10000, so normal mode returns exactly the
       searched code.
     - the logic bench, which copies ``code`` to ``fuse`` and drops ``test``. Not built yet
       (pending).
   * - 2
     - A constant-gm bias holds gm·R, not I·R. The DAC's reach falls to about ±24 mV at −40 °C,
       and a part trimmed at 27 °C drifts by over 5 mV.
     - blocks trim_residual over temperature
     - The DAC runs from the IREF mirror, sized for I_LSB·R_T = 1.4 mV at tt, which still
       reaches ±32 mV at the low rppd corner.
     - trim bench figures cold_mv and hot_mv, each seed's tt code applied at −40 °C and 85 °C
   * - 3
     - The search's noise source sat at the input, which test mode disconnects, so the votes
       saw a noiseless output.
     - hides a failure of trim_search
     - Seeded current noise is injected at VOUTP and VOUTN, sized from .noise in test mode
       below the prefilter's corner.
     - trim bench figures noise_density_nv and noise_rms_mv
   * - 4
     - If every DAC current is 25 % low, the reach is ±23 mV, yet a search that ends on the
       best code of that DAC passes.
     - hides a missed range
     - The search bench must also hold the best code within one nominal 2 mV step at every
       offset within ±32 mV.
     - search bench, not built yet (pending). The trim bench prints step_mv and reach_mv.
