Level plan at 1.08 V
====================

The cascade is DC coupled, so each cell's output common mode is the next cell's input,
VCM. The input pair's and the quad's drain-to-source voltages then share the pair's own
gate-source voltage::

    VDS_pair + VDS_quad = VGS_pair        (cell at rest, output at VCM)

Every margin below is VDS − VDSAT at rest, with VDSAT taken as PSP's ``vdss``. The
device figures come from DC sweeps of a single sg13_lv device (10 um, two fingers, VDS
0.25 V, source-bulk voltage as noted) at each corner, run by hand in a scratch folder
and not kept in the project. The cell figures that hold the plan are printed by the gain
bench.

Why the input pair is short
---------------------------

The first cut used L = 0.5 um for the pair, where the kit's threshold is lowest. At the
fast and hot corner that leaves no room for the quad:

.. list-table::
   :header-rows: 1

   * - pair device at 4 to 5 uA/um, VSB 0.25 V
     - corner
     - VGS (V)
     - VDSAT (V)
     - VGS − VDSAT (V)
   * - L = 0.5 um
     - ss_hot
     - 0.43 to 0.45
     - 0.18 to 0.19
     - 0.25
   * - L = 0.5 um
     - ff_hot
     - 0.33 to 0.35
     - 0.18 to 0.19
     - 0.15 to 0.16
   * - L = 0.13 um
     - ff_hot
     - 0.415 to 0.43
     - 0.163 to 0.167
     - 0.25 to 0.26
   * - L = 0.13 um
     - ss_hot
     - 0.53 to 0.545
     - 0.152 to 0.156
     - 0.38 to 0.39

The quad's VDSAT never falls below about 0.15 V at 85 °C, even in weak inversion, so an
L = 0.5 um pair cannot keep 50 mV on both the pair and the quad at ff_hot, whatever its
width. The kit's halo implant raises the threshold at short length by about 170 mV at
ff_hot (0.38 V at 0.13 um against 0.21 V at 0.5 um), and the extra VGS goes straight to
the quad. The pair is therefore drawn at L = 0.13 um. Its smaller gate area costs matching,
so it is made wider and runs at lower density (near 5 uA/um, gm/ID 14.7 at ff_hot and 17.8
at ss_cold).

The followers, the feedback pair and the tails keep their long channels, because there a
low threshold or a low VDSAT is what counts.

Stack at the worst corners
--------------------------

Planned values at rest, per cell (230 uA tail, 115 uA a side at maximum gain).

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - ss_hot
     - ff_hot
   * - pair VGS at 5 uA/um, L = 0.13 um (V)
     - 0.61
     - 0.545
     - 0.43
   * - pair VDSAT (V)
     - 0.12
     - 0.156
     - 0.167
   * - pair VDS, set by the quad-gate replica at VDSAT + 50 mV (V)
     - 0.17
     - 0.21
     - 0.22
   * - quad VDS = VGS_pair − VDS_pair (V)
     - 0.44
     - 0.34
     - 0.21
   * - quad VDSAT at about 2 uA/um, L = 0.3 um, gm/ID ≥ 16 (V)
     - 0.10
     - 0.15
     - 0.15
   * - tail VDS, VDSAT + 60 mV (V)
     - 0.20
     - 0.26
     - 0.26
   * - VCM = tail VDS + pair VGS (V)
     - 0.81
     - 0.81
     - 0.69
   * - PMOS load VSD at VDD (V)
     - 0.27
     - 0.27
     - 0.63
   * - PMOS load VDSAT at about 2 uA/um (V)
     - 0.15
     - 0.20
     - 0.20

The quad keeps 60 mV at ff_hot and far more elsewhere, and the pair exactly its 50 mV
everywhere, because the replica tracks it. The PMOS loads are the limit at ss_hot: 70 mV at
rest, so they run at low density, and only x3 sees the ±120 mV swing of the hd3 test, which
the hd3 bench judges.

Levels and their generators
---------------------------

.. list-table::
   :header-rows: 1

   * - level
     - target
     - how it is held
   * - tail node
     - tail VDSAT + 60 mV at every corner
     - VCM comes from a replica of pair and tail: a diode-connected pair device at the
       pair's density over a tail replica held just in saturation by an NBG-gated device,
       so VCM − VGS_pair follows the tail's VDSAT over process, temperature and passives
   * - pair drain
     - pair VDSAT + 50 mV
     - the replica quad in gain_ctrl sits on a pair replica whose drain is held at its
       VDSAT + 50 mV, so VQS and VQC carry that level to every quad
   * - output common mode
     - within ±15 mV of VCM for every cell, corner and VCTL
     - PMOS loads copied at the same VSD as the outputs, and a CMFB with range for the
       remaining error. The trim DAC's constant sum current (about 19 µA) is returned at
       x3 by an IREF-fed PMOS pair, so x3's CMFB does not carry it
   * - follower output
     - at least 0.25 V at ss_cold, sink VDSAT at most 0.10 V
     - about 120 uA a follower with a wide sink
   * - every node
     - a defined current at every VCTL
     - the cross replica in gain_ctrl keeps a floor current at maximum gain, so VQC
       never floats and Newton's method converges at every corner

Gain and high-pass window
-------------------------

The maximum gain must stay at 57 to 62 dB over the corners and crossings. The top is set
by the high-pass row, f_HP = (1 + T)/(2π·2R_LP·C_F), with R_LP kept at 1.8 Mohm and C_F
raised to about 32 pF (115 us at tt, 68 us at ff_hot), so T ≤ 850 holds 2 MHz. The
minimum gain targets 1 − 2α near 0.047 a cell, so the worst of the 30 seeds sits near
−8 dB and every cell keeps 3σ from its null.

Revision after the first review
-------------------------------

The review of the plan above (see the design review log) and the first schematic runs of
the re-levelled cell changed five things. Each is a level or budget, not a new block.

.. list-table::
   :header-rows: 1

   * - item
     - first plan
     - revision, and why
   * - input pair
     - one 23 um device a side
     - four separate 4.5 um units a side, 6.7 uA/um. The kit draws its length error once an
       instance, and at 0.13 um that error matters as much as the threshold. Finger width is
       pinned at 4.5 um, because narrower fingers lower VGS − VDSAT at ff_hot
   * - quad
     - about 2 uA/um at L = 0.3 um
     - 64 um at L = 0.5 um a device (1.9 uA/um at tt). At 0.3 um the quad's own output
       conductance let the pair's drain swing with the input and cost 4 dB of chain gain
   * - PMOS loads
     - 3/4 fixed, 1/4 controlled
     - about 1/3 fixed (copied from one tail finger, so it tracks the tail) and 2/3 controlled
       by the CMFB, whose current is doubled to 40 uA with 0.2 pF on its output node. All loads
       are at L = 0.8 um. The fixed share's copy error then stays inside the CMFB's range, and
       the output common mode stays within 15 mV of VCM at x1 and x2
   * - pair drain level
     - replica quad on a resistor carrying the replica currents
     - the resistor carries an IREF share only (28 uA into 6.9 kohm), and the replica quads'
       own current is sunk beside it, because the core current rises 1.55 times at ff_hot
   * - feedback pair
     - one tail, gm near 1.4 mS
     - a split tail (60 uA a side) with a 1.5 kohm rppd between the sources. This sets the loop
       gain near 450 at tt, holds the loop's peaking below 1 dB at ff_cold, and keeps the pair
       linear past a 30 mV input offset
   * - gain law
     - steering degenerated by 7.5 kohm, replica widths 1.3 and 1.5 um
     - 3.7 kohm, so the steering is complete 0.15 V above VCM, which is below 1.08 V at the
       slow corners. Replica widths 8.7 and 11.3 um at L = 0.5 um. Each steering mirror keeps
       a 0.25 uA bleed, so no node is without current at either end of VCTL
   * - sense resistors
     - 10 kohm
     - 14.5 kohm, because the cell's gain falls about 1.5 dB at ss_cold where the pair runs in
       moderate inversion at 0.58 of its tt current

Figures of the revision at the worst corners (schematic, ``signoff sim`` of the gain, loop and
offset benches with 13.5 kohm sense resistors, before the last step to 14.5 kohm):

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - tt
   * - maximum gain (dB)
     - 55.7
     - 55.7
     - 61.4
     - 62.3
     - 60.3
   * - smallest stack margin (mV)
     - 113
     - 58
     - 62
     - 29 (quad of x3)
     - 106
   * - high-pass corner (MHz)
     - 0.30
     - 0.30
     - 1.06
     - 1.19
     - 0.67
   * - loop gain at 10 Hz
     - 332
     - 242
     - 551
     - 469
     - 449
   * - loop peaking (dB)
     - 0.20
     - 0.31
     - 0.87
     - 0.79
     - 0.63

The quad of x3 at ff_hot is the open point. Its VGS_pair − VDSAT_pair − VDSAT_quad is about
110 mV there, so the plan's two 50 mV margins leave 10 mV for the replica's tracking error,
which is about 40 mV between ss_hot and ff_hot.

Second revision
---------------

A second review of the first revision (see the design review log) and the runs of the drawn
and extracted core changed the plan again.

.. list-table::
   :header-rows: 1

   * - item
     - first revision
     - second revision, and why
   * - cell current
     - all from the constant-gm core
     - NBG is a separate long diode fed half from the core and half from IREF. The core alone
       gave 0.58 times its typical current at ss_cold and 1.55 times at ff_hot, and the short
       pair's gm follows the current, not the core's resistor, so the chain spread over 8 dB
       and the extracted macro fell to 54.4 dB at ss_cold
   * - sense resistors
     - 14.5 kohm
     - 15.5 kohm, because the drawn cell loses 1.2 to 1.5 dB a cell at 40 MHz to its wiring
   * - feedback pair
     - 1.5 kohm between the sources
     - 4 kohm, which holds the loop gain near 450 at tt with the higher cell gain
   * - feedback pair returns
     - 24 um PMOS a side
     - 48 um, so they stay saturated at ss_hot
   * - pair drain level
     - IREF share only
     - unchanged. A share from the core (two thirds) was tried and put the pair's drain 220 mV
       above its VDSAT at ff_hot, with the quad in triode

Open points of this revision, each recorded in the failure log:

- The quad of x3 keeps about 40 mV at ff_hot, not 50 mV.
- The loop's peaking at the ff corners is 1.3 to 1.5 dB with the extracted core. A lower loop
  gain holds 1 dB but then a 30 mV input offset costs 1.6 dB of gain at ff_hot.
- The replica quads in gain_ctrl are 4 and 5 um². Their mismatch is shared by every cell, so
  the minimum gain on the seeds carries it three times.
