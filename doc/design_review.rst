Design review
=============

The plan was reviewed before design by reading and hand calculation against the requirements,
and again later by a second reading of the plan. Each finding below gives the case that failed
on paper, how much it mattered, what the design does about it, and the bench or run that shows
the fix holds. Where that bench is not built yet, or the fix does not hold yet at every corner,
the row says so and the item stands in ``signoff/pending``.

Figures quoted in the first three tables are from schematic netlists, in the whole
``signoff run`` of commit 3c2d1a6, except those of finding 11, which come from ``signoff sim``
runs of the hp and loop benches on a copy with the planted fault applied. The later tables
cover the corners work: the first cut's corner cases, the plan's level-plan findings, and the
reviews of the project's own level plan and its revisions.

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
     - search bench figure code_error_lsb, which counts the best code's residual in nominal
       steps. The trim bench prints step_mv and reach_mv.

Corner cases of the first cut
-----------------------------

The first cut's runs at the corners, at three crossings and on the 30 seeds (schematic, commit
1b6c002) gave the cases below. Each row names the fix and the bench that now shows it. The
figures after the fix come from the whole ``signoff run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The NMOS stack of every cell sat at the edge of saturation. At ss_hot the pair of x3
       was in triode (VDS 0.136 V against 0.188 V) and the cells gave 11 to 18 dB.
     - blocks gain_max at the slow corners
     - The level plan: a 0.13 um input pair, whose higher threshold gives the quad its
       room, a pair drain placed by the replica in gain_ctrl, and a tail level that follows
       the tail's VDSAT.
     - gain bench figure stack_margin_mv, row stack_margin (own), at five corners
   * - C2
     - Cell outputs sat 34 to 120 mV below VCM, because the fixed three quarters of each load
       were copied at the wrong VSD and the CMFB ran out of range.
     - blocks the level plan, and costs gain downstream
     - Two thirds of each load is now CMFB-controlled, the fixed third is copied from one
       tail finger, all at L = 0.8 um, and the CMFB runs at 40 uA. The trim DAC's sum current
       is returned into XP and XN.
     - gain bench figure cm_error_mv, row cell_cm_error (own), still missed (24 to 61 mV)
       and pending with the CMFB's attempts
   * - C3
     - Gain fell to 43.8 dB at ss_hot and to 38.6 dB at a crossing, and spread over 4 dB on
       the seeds.
     - blocks gain_max and main_gain
     - C1 and C2, sense resistors of 16 kohm, and the gain window checked on the seeds.
     - gain and main benches at five corners, gain_seeds rows (own) on 30 seeds, crossings
   * - C4
     - At ss_cold every bench's operating point came from ngspice's transient fallback, and
       VQC floated at maximum gain.
     - voids every figure at ss_cold
     - Each steering mirror in gain_ctrl keeps a bleed. The comparator's bistable latch gets
       its resting state as a start value in the shared bench fixture, and every node gets
       a 300 Gohm shunt from the simulator option rshunt = 3e11 (found by trial, see the
       failure log).
     - signoff prints no fallback note in the CI run (see the README for what remains)
   * - C5
     - The followers' sinks left saturation (0.18 V output against 0.23 V VDSAT at ss_hot).
     - blocks hd3 and the ADC drive
     - About 160 uA a follower over low-density sinks.
     - buffer bench (no row, figures recorded in the failure log), hd3 bench
   * - C6
     - Only x1's common-mode loop had a stability bench.
     - hides an unstable x2 or x3
     - The cmfb bench breaks each cell's loop at its controlled loads' gate, in place, over
       VCTL, and prints the worst margin.
     - cmfb bench, row cmfb_phase_margin
   * - C7
     - Start-up was shown for one 10 us supply ramp only.
     - hides a core that does not start
     - A start-up bench of the bias block with its real loads, on 100 ns and 1 ms ramps.
     - startup bench, rows bias_startup and bias_startup_slow (own)
   * - C8
     - Noise read 15.9 nV/rtHz at ss_hot, where the gain was short.
     - blocks noise
     - C1 to C3.
     - noise bench at five corners
   * - C9
     - Loop peaking read 5.2 dB at ss_cold (on the fallback) and 1.26 dB at ff_cold.
     - blocks loop_peaking
     - C4, a 32 pF loop capacitor, and a split-tail feedback pair with a source resistor that
       sets the loop gain near 450.
     - loop bench at five corners

Level-plan findings of the plan's own review
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - With a 0.5 um pair, VGS − VDSAT at ss_hot is 0.25 V, so the quad cannot keep 50 mV at
       the hd3 peak.
     - blocks the stack margin
     - Margins at rest only, and the project's level plan goes further: at ff_hot an
       0.5 um pair leaves 0.15 V, so the pair is 0.13 um.
     - gain bench stack figures at five corners, crossings run
   * - 12
     - An rppd I·R tail level falls at bcs while the tail's VDSAT rises.
     - blocks the tail margin at a crossing
     - The tail level keeps an I·R drop of equal core and IREF shares (see the level plan). The
       crossing ss_hot with bcs passives is recorded with its figure.
     - crossings run (doc/crossings.rst)
   * - 13
     - The followers' sinks could not keep 50 mV at 0.2 V, and x3 carried the DAC's 19.4 uA.
     - blocks hd3 and x3's common mode
     - Followers at about 160 uA with low-density sinks, and the DAC's sum current returned
       from the IREF mirror.
     - buffer bench, gain bench figure cm_error_mv
   * - 14
     - The range is fixed by 1 − 2α, so the minimum gain rises with the maximum, and the
       replica's error is shared by all six quads.
     - blocks gain_min on the seeds
     - Replica quads of 17 and 20 um² run at the cell quads' density, at four times the
       first cut's current.
     - gain_seeds rows (own) on 30 seeds
   * - 15
     - A maximum above about 60 dB at ff_hot puts the high-pass corner above 2 MHz.
     - blocks hp_corner
     - C_F is 32 pF and the feedback pair's source resistor holds the loop gain, so the
       corner stays near 1 MHz at ff_hot with the higher gain.
     - hp bench at five corners

Review of the project's level plan
----------------------------------

The level plan (doc/level_plan.rst) departs from the shared plan with a 0.13 um input pair.
It was read by one reviewer who had no part in it, with the requirement and the plans only,
by hand calculation and single-device sweeps of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 85 °C, 1.08 V with bcs passives the core gives 1.26 times its current, VCM
       rises to 0.835 V and the PMOS loads keep 31 mV.
     - blocks the stack margin and gain at that crossing
     - Loads at L = 0.8 um and about 1 uA/um, and the crossing is run.
     - crossings run (ss_hot_bcs)
   * - L2
     - Ro is not the sense resistors alone, so the chain's gain spreads about 9 dB over the
       corners, and at the top the high-pass corner passes 2 MHz.
     - blocks the gain window and hp_corner
     - The feedback pair's source resistor holds the loop gain, and in the second revision
       half the cell current comes from IREF. The spread is still about 8 dB (extracted).
     - gain and hp benches at five corners
   * - L3
     - The pair's finger width is a level of its own: at ff_hot a 23 um finger leaves the
       quad 26 mV, a 1.4 um finger 84 mV.
     - blocks the stack margin at ff_hot
     - Fingers pinned at 4.5 um, one unit a device.
     - gain bench stack figures on the extracted cell
   * - L4
     - The kit draws a 2 nm length error once an instance, which at 0.13 um adds as much
       offset as the threshold term.
     - moderate, eats into the pre-trim budget
     - Four separate units a side, drawn common-centroid.
     - trim bench figure before_mv on 30 seeds
   * - L5
     - VQS reaches 0.9 V at ss_hot, leaving the PMOS mirrors in gain_ctrl about 0.2 V.
     - moderate, limits the gain law at 1.08 V
     - The mirrors run at 1 uA/um, and the steering is complete below 1.08 V.
     - gain bench at ss_hot (minimum gain)
   * - L6
     - The plan's buffer pole of 400 MHz and sink VDSAT of 0.10 V cannot both hold at 85 °C.
     - minor
     - About 160 uA a follower, sinks at low density; the buffer bench prints the pole and
       the sink margin.
     - buffer bench at five corners

Review of the first revision
----------------------------

The first revision (input units, quad, load split, drain level, feedback pair, gain law and
sense resistors) was read by a second reviewer with the requirement and the plans only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica quads in gain_ctrl (8.7 and 10 um at 0.5 um) mismatch by 2.3 mV sigma,
       which moves 1 − 2α by 0.026 in all three cells at once. About one seed in ten could miss
       the −5 dB minimum.
     - blocks gain_min and gain_range on the seeds
     - Replicas four times larger were tried. At four times the current their PMOS mirrors
       lost headroom at ss_hot and the pair's drain level fell below its VDSAT, so the plan
       keeps the small replicas and the seeds decide.
     - gain_seeds rows (own) on 30 seeds
   * - R2
     - The IREF-only I·R drop for the pair's drain falls 39 mV from ss_hot to ff_hot while the
       target rises, so the quad of x3 keeps about 30 mV at ff_hot.
     - blocks the stack margin at ff_hot
     - Two thirds core share was tried and made it worse (the pair 220 mV above its VDSAT, the
       quad in triode). Left open with the figure.
     - stack_margin row (own), listed in signoff/pending
   * - R3
     - At ss_hot the loads keep about 24 mV at 2 uA/um, and x1's feedback-pair returns at
       3 uA/um sit in triode.
     - blocks gain at ss_hot
     - Loads at about 1 uA/um, returns widened to 48 um.
     - gain bench at ss_hot and the crossings
   * - R4
     - The constant-gm core does not hold the short pair's gm, so the chain spreads 6.6 dB.
     - blocks the gain window
     - Half the cell current from IREF (second revision).
     - gain bench at five corners

Review of the second revision
-----------------------------

The second revision (cell current half from the core and half from IREF, 15.5 kohm sense
resistors, 4 kohm feedback-pair degeneration) was read by a third reviewer with the
requirement and the plans only.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_hot the PMOS loads keep about 27 mV at rest (VSD 0.253 V against 0.226 V), and at
       ss, 85 °C, 1.08 V with bcs passives, where the cell current is at least 1.275 times its
       typical value, they are in triode (−31 mV), costing several dB a cell.
     - blocks gain_max at that crossing, and the plan's swing budget at ss_hot
     - No change. The crossing run on the final design reads 0.311 V of load VSD and 57.7 dB
       at ss_hot_bcs, and load_vsd_v at ss_hot is 0.236 V including the output swing.
     - crossings run (ss_hot_bcs) in doc/crossings.rst; gain bench figure load_vsd_v
   * - S2
     - The cell pole is 62 to 90 MHz, not 150 MHz, so a larger sense resistor buys only about
       0.4 dB a cell at 40 MHz.
     - gain margin at 40 MHz (a plan budget, not a row)
     - None yet. Narrower quads and shorter output wiring are the levers.
     - gain bench on the extracted core

Found while building the model, the logic benches and the flow
--------------------------------------------------------------

These were found in runs, not by a reviewer; the model, the logic benches and the flow script
add no block and change no level plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's gain law, fitted to the three cells' gains, runs to nonphysical values at
       ff_hot (a quad slope of 1,700 V) and misses the macro by 2.11 dB at VCTL = 1.1 V. After
       the trim path revision it also misses at ff_cold (1.67 dB at VCTL = 1.32 V).
     - blocks model_agreement at ff_hot and ff_cold
     - None yet. Three fits are recorded in the design failure log; the row is pending.
     - model bench at five corners
   * - M2
     - The fitted ΔV lies 2.8 to 7.3 dB from gain_ctrl's own VQS − VQC between the ends,
       because a cell's gain also moves with the quad's common mode.
     - the model's parameters are not the physical ones, only its gain is
     - Stated in the model's notes. The bench prints dv_error_db.
     - model bench figure dv_error_db
   * - F1
     - The kit's KLayout deck on the routed trim logic reports 15 items, all global density
       rules (fill of active, poly and each metal) on a block about 140 um across.
     - none for the block; density is met by the chip's fill
     - The flow bench runs the deck with its density rules off and counts every other rule
       as a violation.
     - flow bench figure violations

Review of the trim path revision
--------------------------------

The trim path revision (Trim path plan: a comparator threshold half a step above zero, a
300 kHz prefilter and a 25 % larger DAC unit) was read by a reviewer who had no part in it,
with the requirement and the revised plan only. The reviewer worked the cases by hand, with
small runs of the kit's devices (the PMOS stack, rppd, cap_cmim and a generic StrongARM) and
with a behavioural Monte Carlo of the search that reproduced the plan's model table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The comparator's own offset (1.2 mV rms over the seeds, 0.41 step at ss_hot) is not in
       the threshold budget. At ±2σ of it, 5 to 6 % of searches end two codes from the best,
       and a die whose comparator offset exceeds one step (1.4 to 3.8 % of dies) does so for
       some offsets even without noise.
     - the one-step row if the model carried seed offsets; the row is judged on the model at
       each corner's nominal threshold
     - No change to the row. The comparator's mismatch is judged on the transistors by the
       trim rows, whose residual is computed from each seed's offset, step and comparator
       offset. An offset-cancelled comparator is the route if the search must hold on every
       die.
     - trim bench on 30 seeds (trim_residual, trim_search)
   * - T2
     - SETTLE counted only the prefilter. At ss_cold the macro's trial step starts the wrong
       way and leaves 2.5 steps at the first vote.
     - the one-step row
     - SETTLE is 128 clocks (Trim path plan, "Trial settling").
     - search bench at five corners
   * - T3
     - The plan's table mixes counts and corners, and "0 of 6,000" fits a rate of about
       1e-4, which a 257-point grid at five corners meets about once in eight runs.
     - the one-step row's margin
     - The records were rerun at ss_hot with the corner's weights, threshold and noise
       (Trim search records). The bench's grid and seeds are fixed, so its figure is
       repeatable.
     - make trim-records
   * - T4
     - The floating cap_cmim puts its bottom plate on one input. With an estimated 18.5 fF
       plate there, the threshold moves by about ±0.4 mV (0.15 step).
     - adds to T1's budget
     - The prefilter capacitor is two 1.95 pF halves turned opposite ways, and each input
       carries 14 fF of estimated wire and plate capacitance.
     - comparator netlist; threshold from the trim and search benches
   * - T5
     - The plan's "residual at most half a step" is wrong. At ss_hot a quarter of searches end
       one code from the nearest, which leaves up to 1.5 steps (4.4 mV), and about 8 mV with
       a 3σ comparator offset.
     - none for the 15 mV rows
     - The plan states 1.5 steps plus the comparator offset.
     - trim bench on 30 seeds
   * - T6
     - The steps (2.4 to 2.9 mV over the corners) depart from the requirement's "steps near
       2 mV over ±32 mV".
     - no row
     - Kept and recorded in the plan. At the old 0.625 uA unit the ff_cold reach is −29.8 mV,
       short of −32 mV, and noise against step at ss_hot sets the miss rate.
     - search bench figures step_mv, reach_low_mv

Review of the built macro
-------------------------

The first complete build (every block, the drawn core extracted, the model, the logic and its
flow, the datasheet) was read as netlists, benches and a clean-clone CI run. Finding 19 of that
review concerns CI's time and is covered here. The other findings of that review stand in
``signoff/pending`` until the gain-cell re-plan and the model work that follow.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 19
     - CI took 4,495 s and 543 CPU-minutes on a clean clone of commit 76cd3c8, 371 of them in
       the 30 trim runs, against an aim of 30 minutes and a landing limit of 120.
     - every change waits on it, and a slower machine would not land
     - The trim search deck was profiled by phase (Design failures, "CI time of the trim
       search"). ngspice cuts the truncation-error tolerance to 1 in it because of its
       XSPICE devices; ``set xtrtol=7`` restored the analog decks' 7 for a time, until a
       reference run showed that at 7 the comparator's marginal decisions were the
       simulator's, so the deck runs at 1 again with a digital logic clock, with the analog
       clock where Icarus's time runs back, and at reltol 1e-4 where ngspice stops. The run ends
       when the search is done, the threshold transients are shorter and take larger steps,
       and the trim decks' operating points use source stepping. The main bench's clock runs
       only while the logic acts, and the hd3 bench searches its amplitude on short passes
       (Design failures, "CI time of the main and hd3 benches"). The
       operating-point benches use source stepping and solve no operating point that no figure
       reads (Design failures, "CI time of the operating-point benches"). No row lost
       a corner, a seed or a sample.
     - clean-clone ``.ci/run`` of 76cd3c8 and of 49999de one after the other on one machine
       (README, Use): 496 and 294 CPU-minutes, both green, which is 59 %. 49999de's search
       ran at trtol 7; the clean-clone run of 971baf3, at trtol 1 with the digital clock, was
       green and took 369 CPU-minutes (74 %), its 30 codes equal to 76cd3c8's. Half is
       missed, and the pending row ci_time stays open (Design failures, "CI time of the trim
       search")

Review of the third revision
----------------------------

The gain cell's third revision (Level plan at 1.08 V, "Third revision: bandwidth and
common-mode control") answers findings 16, 17 and 21 of the review of the built macro. It was
read by one reviewer who had no part in it, with the specification and the level plan only. The
reviewer worked ss_hot, ff_cold, ff_hot and the cold high-supply and hot low-supply crossings
through it by hand and on a cell of its own built from kit devices (ideal tail, VCM and VQS
sources, 30 mismatch seeds). The plan was corrected before the netlists changed. The figures
that cover each row come from ``signoff run signoff/pisvga.toml`` on commit 7f456a9 and from
``make crossings`` on the same commit (Crossing runs), with gain_cell and ofc_pair extracted.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 16
     - Each cell's output sat 24 to 61 mV off VCM, because the single-stage CMFB's loop gain of a
       few tens was capped by its pb pole. The next cell's tail and x3's quad lost their
       margins, and with them the offset row at ff_hot.
     - blocked offset_tolerance, loop_peaking, cmfb_phase_margin, cell_cm_error, stack_margin
     - Two-stage CMFB: a tailless long NMOS pair into a PMOS mirror drives the controlled loads,
       compensated by a capacitor from pb to the sense node, with a low-frequency loop gain of
       several hundred.
     - gain bench (cm_error_mv), cmfb bench and offset bench at five corners, cm_seeds bench
       on 30 seeds, the crossings
   * - 17
     - The stack margins came from saturation voltages stored per corner name, so they went
       stale when a size changed and failed at any other corner name.
     - a gate that could pass on a stale figure
     - The gain bench holds copies of the tail, a pair unit and the straight quad device of each
       cell at that cell's node voltages and reads their vdss in the same run. A unit test
       holds the copies' sizes equal to the cell's.
     - gain bench at five corners and at the crossings, tests/test_stack_copies.py
   * - 21
     - The extracted cell's pole sat at 43 to 48 MHz, so the chain's response peaked at 2.5 to
       5 MHz, 9 dB above its 40 MHz value.
     - the amplifier worked below its signal frequency, and no row saw it
     - Loads at the outputs' density, Ro lowered to about 5.6 kohm with gm1 raised to 2.5 mS,
       smaller followers and feedback-pair returns. Own rows hold each cell's pole with its real
       loads (at least 100 MHz) and the passband (at most 2 dB above the 40 MHz value).
     - hp bench (cell_pole_mhz, passband_rise_db) at five corners, the drawn cell's gain bench
       (pole_mhz) on the extracted cell
   * - R1
     - The CMFB's sense-side 1/20 um device has a VDSAT near 0.5 V (its VGS is VCM). Under a
       4/4 um mirror its drain sat at 0.47 V at ss_hot, 35 mV in triode, and the common-mode
       loop gain fell to 117.
     - margin of the common-mode level (3σ of 17.7 mV on the reviewer's seeds)
     - The mirror is 8/2 um. Its lower VSG leaves the sense device 120 mV at ss_hot and also
       brings the stage's systematic offset within 3 mV.
     - cell op in the plan's runs, cmfb bench and gain bench at five corners
   * - R2
     - A 30 mV input offset leaves about 30 mV/β at x3, 142 mV at ss_hot. The fixed loads keep
       47 to 55 mV at rest at ss_hot and 66 mV at fast, hot and 1.08 V, so the swing takes them
       out of saturation. The reviewer's bench lost 0.9 to 1.1 dB, and the offset bench read
       1.22 dB at fast, hot, 1.08 V with wcs passives.
     - blocks offset_tolerance at the hot low-supply crossing
     - The feedback pair's degeneration is 1.2 kohm instead of 2 kohm, which raises β. The
       offset bench read 0.88 dB at that crossing, with the high-pass corner at 0.98 MHz and
       the loop's peaking at 0.60 dB at ff_hot (schematic).
     - offset bench at five corners and at the crossings (Crossing runs)
   * - R3
     - The plan's capacitance table left out the overlap and Miller parts of the loads, the
       next cell's pair and the followers, and the sense arms. The device total at x2 is about
       164 fF, so the planned extracted pole assumed about 80 fF of wiring, not 40 fF.
     - the bandwidth budget
     - The table now gives each output's capacitance from the admittance that a driven current
       sees in the macro, and the wiring budget is checked on the extracted cell.
     - the drawn cell's gain bench (pole_mhz) and the hp bench on the extracted cell
   * - R4
     - The followers' pole into 1 pF is 400 to 470 MHz at tt, ss_hot, ff_hot and the hot
       low-supply crossing, not above 500 MHz.
     - a claim only
     - The plan says 400 MHz.
     - buffer bench (pole_mhz) at five corners

Review of the comparator's idle reset
-------------------------------------

The comparator's idle reset (Trim path plan, "Comparator rest state") answers finding 22 of the
review after the CI-time work. It was read by one reviewer who had no part in it, with the
specification and the changed plan only. The reviewer built its own copy of the changed block
from the plan and the block before the change, and ran it alone at the five corners, at three
supply crossings and on 10 mismatch seeds at ff_cold: operating points with CLKC low and no
nodeset, the idle delay against a 50 ns low phase, the release against the fastest decision,
the threshold by bisection before and after, supply ramps of 10 ns to 20 us, and current at
rest and with CLKC held high. It did not run the macro, the project's benches, the extracted
block or noise. The plan was corrected before the netlist changed, and the reviewer did
nothing else. Finding 23 of the same review is the hd3 measurement.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - 22
     - In normal mode the SR latch rested at q = qb near 0.59 V at four of the five corners,
       and the power bench's transient kept it there with crowbar current in the idle figure.
       The first CMPO after power-up was arbitrary.
     - the idle current misread, CMPO undefined until the first clock
     - An idle reset in the comparator clears the latch once CLKC has been low for several low
       phases of the search. The nodesets are gone.
     - power bench (latch_v, row latch_at_rest) at five corners, the comparator's decision row
       on the drawn block at five corners, the 30 trim searches
   * - 23
     - tone_amplitude summed from the first time point inside the window, so part of the
       fundamental leaked into the third harmonic and the hd3 reading moved with the time grid.
     - a stretch figure that moved with the simulator's steps
     - The sums run over exactly whole cycles, with both ends interpolated on the simulator's
       own points.
     - measurement test with a −60 dBc third harmonic on an uneven grid, hd3 bench at five
       corners
   * - C1
     - With the six devices placed ahead of the StrongARM, every later device of a seed took a
       new mismatch draw. At tt on seed 3 the single-decision trip point moved from 4.001 to
       1.230 mV with no change to the StrongARM, while with no mismatch it was identical
       (1.592 mV both). A searched code could then move for that reason alone, and the plan's
       test would have blamed noise.
     - the plan's own check of unchanged codes was invalid
     - The six devices come last in the block, so every other device of a seed keeps its draw
       in the schematic, and their own mismatch still counts.
     - the 30 trim searches with the reset on the schematic comparator against the run before
       the change
   * - C2
     - With CLKC held high the weak sink draws up to 2.1 uA from the precharge device
       (ff_cold), where the plan said a fraction of a microampere.
     - a claim only
     - The plan gives about 2 uA and says that the logic never parks CLKC high.
     - reviewer's runs at five corners
   * - C3
     - RST falls 0.71 to 1.83 ns after CLKC rises, several gate delays where the plan said one.
       After a long idle the decision sets CMPO up to 0.54 ns later than from a cleared latch
       (ss_hot, 300 mV input), and no decision was lost or glitched.
     - a claim only
     - The plan says that the reset lets go within 2 ns, before the StrongARM has decided.
     - reviewer's runs at five corners, the comparator's decision row

Review of the trial settling
----------------------------

The longer SETTLE (Trim path plan, "Trial settling") was read by one reviewer who had no part
in it, with the specification and the changed plan only. The reviewer ran, on its own copy of
the project before the change with SETTLE set by hand, the search bench at ss_cold (nominal and
seeds 1 and 2), ss_hot and the crossings ss_cold_hv and ss_cold_bcs, the logic bench at tt,
scratch step decks at ss_cold (16 to 8, 0 to 8, 31 to 23 and 0 to 16 with SHORT rising, and the
16 to 24 step at nine VCTL values), the transistor search at ss_cold with SETTLE 48 and 112, and
model searches from 1,000 offsets at three VCTL values. It did not run tt or the fast corners on
transistors, other seeds, or the idle reset. It found an 8-code trial at ss_cold leaving 0.051
to 0.061 of a step at 112 clocks on every case it ran, and the three faults below.

.. list-table::
   :header-rows: 1

   * - #
     - failing case
     - severity
     - fix or reason
     - covered by
   * - S1
     - The self-checking testbench still held SETTLE = 48 and failed 29 timing checks with the
       logic at 112. The transistor search's done time and run length (24.905 and 25.0 us)
       were written in, so its deck would have stopped mid-search.
     - CI red at once
     - The testbench's SETTLE follows the logic, and the trim bench takes its done time and
       run length from the logic's START and SETTLE.
     - logic bench, trim bench's done check
   * - S2
     - A tenth of a step holds only near 35 dB. At ss_cold and 112 clocks an 8-code trial left
       0.131 step at 32.6 dB and 0.207 at 31.3 dB, and the plan did not bound the trim gain.
     - a stated criterion with a gap; no search two codes off in 3,000 model searches
     - SETTLE is 128 clocks, which the reviewer's waveforms need at 31.3 dB (127), and the plan
       and datasheet bound the trim gain at 3.5 dB below 35 dB.
     - trial_settle at 35 dB at five corners; the bound is not simulated in CI
   * - S3
     - The plan's prefilter section gave 1.3 mV rms a decision at ss_hot, where the search
       bench reads 0.87 mV.
     - a claim only
     - The plan gives 0.9 mV.
     - search bench figure prefilter_noise_mv

