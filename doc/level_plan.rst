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

Third revision: bandwidth and common-mode control
-------------------------------------------------

The extracted cell of the second revision had its pole at 43 to 48 MHz, so the chain's gain at
40 MHz was gm over the outputs' capacitance, and its response peaked at 2.5 to 5 MHz, 9 dB above
the IF. Each output carried about 82 fF of PMOS load (144 um at L = 0.8 um), 77 fF of quad, the
followers' 100 fF at x3, the feedback pair's returns at x1 and about 190 fF of wiring. The cells'
output common mode sat 24 to 61 mV off VCM, because the CMFB was a single pair into a diode at
pb with about 1 pF of load gates on it, which held its low-frequency gain to a few tens.

This revision sets the cell's gain at 40 MHz by gm·Ro with the pole well above the IF, and
gives the common-mode loop its gain from a second stage that loads no output.

Cell at a glance
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - device
     - second revision
     - third revision, and why
   * - tail
     - 13 NBG fingers, 240 uA
     - 16 NBG fingers, about 300 uA, for gm1 near 2.5 mS at tt
   * - input pair
     - four 4.5/0.13 um units a side, 6.7 uA/um
     - four 8.25/0.13 um units a side, 4.5 uA/um. The lower density takes about 12 mV off
       VCM at ss_hot, where the loads and the tail share 100 mV of slack
   * - quad
     - 64/0.5 um, ng = 8
     - 51.2/0.4 um, ng = 8, the same W/L. The shorter quad has 20 % less drain and overlap
       capacitance, which the extracted cells' poles needed, at the cost of about 6 mV of the
       quad's room at ff_hot
   * - loads
     - 48/0.8 um fixed and 96/0.8 um controlled a side, 0.8 uA/um
     - 22.5/0.3 um fixed (five fingers, mirrored from one tail finger) and 22.5/0.3 um
       controlled a side, 3.3 uA/um. VDSAT is about 0.22 V at ss_hot, inside the 0.28 V that
       1.08 V leaves
   * - sense resistors
     - 15.5 kohm rppd
     - about 4.7 kohm rppd in series with about 3.1 kohm rsil a side. The rsil share rises
       3100 ppm/K and makes up for gm1/ID falling at 85 °C (about 1 dB of chain gain between
       −40 °C and 85 °C). Its length sets the gain at tt, trimmed on the extracted cell
   * - CMFB
     - 2/2 um pair at 20 uA into a pb diode, 4x mirror to the loads, 0.2 pF pb to VDD
     - two stages: a tailless 1/20 um NMOS pair (sense and VCM at the gates, about 3 uA a
       side) into an 8/2 um PMOS mirror, whose output pb drives the controlled loads. A
       0.5 pF cap_cmim from pb to the sense node compensates it

Bandwidth
~~~~~~~~~

Capacitance and conductance on one output at 40 MHz and tt, from the differential admittance
that a current driven into each cell's outputs sees in the macro (schematic with the estimated
wire loads, scratch ``signoff sim`` runs of 25 December 2026):

.. list-table::
   :header-rows: 1

   * - cell
     - second revision: C (fF), G (uS)
     - third revision: C (fF), G (uS)
   * - x1
     - 263, 123
     - 224, 209
   * - x2
     - 226, 104
     - 213, 177
   * - x3
     - 374, 102
     - 224, 178

The devices' share, from AC sweeps of each part alone at its operating point (tt): the quad's
two drains about 80 fF, the loads 46 fF, the next cell's input pair 40 fF, the followers 55 fF
at x3, the sense arm 3 fF with its rppd end at the output. Most of the bandwidth therefore comes
from the lower Ro (5.6 kohm against 9.6 kohm) with more gm1, and at x3 from the smaller
followers. The quad is the largest single part, and it cannot shrink while the ff_hot stack
needs its width.

The followers go to 80/0.25 um (four 20 um fingers) from 160/0.5 um, which keeps their pole
into 1 pF above 400 MHz at every corner and their output level at 0.37 V at ss_cold. The feedback pair's
returns go to 13.5/0.3 um from 48/0.8 um, at the loads' density.

Cell poles and chain gain (schematic with estimated wire loads, ``signoff sim`` of a pole bench
on a scratch copy, 25 December 2026, with the sense resistors at 21 um rppd and 220 um rsil).
The pole is the −3 dB point of each stage's own response, relative to 10 MHz, with its real
loads in the macro:

.. list-table::
   :header-rows: 1

   * - corner
     - x1 pole (MHz)
     - x2 pole
     - x3 pole
     - chain gain at 1 MHz / 40 MHz (dB)
     - rise above 40 MHz (dB)
   * - tt
     - 137
     - 138
     - 141
     - 63.8 / 63.0
     - 1.52
   * - ss_cold
     - 151
     - 146
     - 149
     - 61.0 / 59.9
     - 1.25
   * - ss_hot
     - 154
     - 145
     - 146
     - 59.4 / 58.3
     - 1.22
   * - ff_cold
     - 142
     - 152
     - 148
     - 64.0 / 64.0
     - 1.48
   * - ff_hot
     - 132
     - 141
     - 137
     - 63.8 / 64.4
     - 1.62

The extracted cell adds its wiring. With the 40 fF budget an output the pole is planned at 110
to 125 MHz, above the 100 MHz floor and below the 150 MHz aim. The floor holds at ff_hot up to
about 110 fF of wiring at x2 and 95 fF at x3.

The chain's spread over the corners is 6 dB, mostly gm1 (2.3 mS at ss_hot against 2.8 mS at
ff_cold). The sense resistors are set on the extracted cell for 61 dB at tt, which puts the
corners at about 56.5 to 62.5 dB. The gain window therefore becomes 56 to 63 dB. Its top no
longer comes from the high-pass row, because the DC gain is now within 1 dB of the 40 MHz gain
(it was 9 dB above), so the loop gain is a third of the second revision's at the same 40 MHz
gain. The minimum gain still rises one for one with the maximum at tt, so tt stays at 61 dB.

The feedback pair's degeneration goes from 4 to 1.2 kohm, so that a 30 mV input offset leaves a
smaller swing at x3, where the loads have the least room (ss_hot, and fast hot at 1.08 V with
wcs passives). Schematic
figures at the five corners: loop gain at 10 Hz 183 (ss_hot) to 415 (ff_cold), phase margin
85 to 89°, peaking 0.22 to 0.60 dB, high-pass corner 0.22 to 0.96 MHz, and a 30 mV input offset
costs 0.11 to 0.64 dB at 35 dB.

Stack at 1.08 V
~~~~~~~~~~~~~~~

Margins VDS − VDSAT at rest and maximum gain, VDSAT read from PSP in the same run (schematic,
x2, millivolts):

.. list-table::
   :header-rows: 1

   * - corner
     - tail
     - pair
     - quad
     - fixed load
     - controlled load
   * - tt
     - 86
     - 72
     - 153
     - 221
     - 260
   * - ss_cold
     - 83
     - 90
     - 268
     - 128
     - 152
   * - ss_hot
     - 64 (58 at x1)
     - 46
     - 174
     - 55
     - 83
   * - ff_cold
     - 101
     - 105
     - 140
     - 399
     - 451
   * - ff_hot
     - 95
     - 52
     - 50
     - 306
     - 358

The VCM generator's tail drop falls from 13.5 to about 12 kohm of rppd, which takes about 30 mV
off VCM at every corner, so that the loads keep their margin at ss_hot.

The pair's drain level comes from gain_ctrl's replica as before, with two changes. The pair
replica's drain is held at the cells' own pair drain level by a quad-density cascode gated by
VQS, where it sat at VDD and missed the cells' drain-induced threshold shift. The replica pair
runs at 24 uA, five times its old current, because its current is the difference of the level
resistor's and the sinks' currents, and at 4.8 uA a 3 uA error of that difference moved its
VGS by tens of millivolts. The replica quads run at twice their old currents, so that they sit
at the new quads' density with 7 and 8 um² a device.

The pair at ss_hot and the quad at ff_hot are the open point. With the 64/0.5 um quad of this
table they were 4 mV and 0 mV short, and with the 51.2/0.4 um quad as built both keep 47 mV
(Figures as built). No fixed level suits both corners by 50 mV. The attempts are in the failure
log (Stack at ss_hot and ff_hot in the third revision).

Common-mode loop
~~~~~~~~~~~~~~~~

The first stage compares the sense node with VCM on two 1/20 um NMOS devices whose sources
sit at VSS. A tail would put the pair's source near VCM − VGS, and at ss_hot, where pb is
VDD − VSG of the controlled loads (0.56 V), no input pair kept 50 mV of VDS. Without a tail the
pair's current follows VCM − VT, which the VCM generator holds near the pair's tail level plus
its overdrive, so it stays at 2 to 4 uA over the corners. The long devices set both its
matching and its current. Their VDSAT is VCM less the threshold, near 0.5 V, so the mirror runs
at a low VSG (8/2 um) to leave the sense device's drain room at ss_hot, and the mirror's VSG
then sits close to the loads' VSG, which keeps the stage's systematic offset within 3 mV.

pb is the mirror's output, so its swing covers the whole copy error of the fixed loads and the
currents of the feedback pair and the DAC. The compensation capacitor runs from pb to the
sense node, which the outputs drive through half a sense resistor. It splits the poles around
the controlled loads, and the sense resistors act as its nulling resistor, which puts the zero
in the left half plane. The sense node is a virtual ground for the differential signal, so the
capacitor loads no output.

.. list-table::
   :header-rows: 1

   * - corner
     - loop gain at 1 kHz
     - phase margin, worst cell and VCTL (deg)
     - output common mode against VCM, at rest (mV)
   * - tt
     - about 440
     - 76
     - 3.2 to 3.5
   * - ss_cold
     -
     - 80
     - 6.5
   * - ss_hot
     -
     - 81
     - 7.4 to 7.5
   * - ff_cold
     -
     - 79
     - 3.5 to 4.1
   * - ff_hot
     -
     - 74
     - 2.8 to 3.3

On the 30 seeds at tt the three cells sit −2.2 to +11.6 mV from VCM (σ 2.6 to 3.2 mV), from the
first stage's own mismatch. The rest of the error is systematic, the first stage's mirror at
two different source-drain voltages.

Current and power
~~~~~~~~~~~~~~~~~

A cell takes 300 uA of tail, 20 uA of fixed-load diode and about 6 uA of CMFB. gain_ctrl takes
about 45 uA more than before (the 24 uA pair replica and the doubled replica quads). The
power bench reads 2.28 mW at tt against 2.15 mW before and 3.6 mW allowed. Input noise at
ss_hot is 7.1 nV/√Hz.

Figures as built
~~~~~~~~~~~~~~~~

The first full run of the revision on the extracted core missed its pole and passband rows
(Design failures, "Cell poles on the extracted macro"), so the quad, the sense arms and the
feedback pair were trimmed as the tables above now give. Figures of ``signoff run
signoff/pisvga.toml`` on commit 7f456a9 (gain_cell and ofc_pair extracted, every other block
schematic), 25 December 2026:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - chain gain at 40 MHz (dB)
     - 60.8
     - 57.8
     - 57.0
     - 61.6
     - 62.1
   * - smallest cell pole (MHz)
     - 117.8
     - 122.7
     - 117.4
     - 127.1
     - 117.1
   * - passband rise above 40 MHz (dB)
     - 1.84
     - 1.60
     - 1.67
     - 1.66
     - 1.86
   * - tail, pair, quad margins (mV)
     - 82, 72, 151
     - 77, 92, 263
     - 55, 47, 168
     - 98, 105, 137
     - 91, 52, 47
   * - output common mode against VCM, worst cell (mV)
     - 0.9
     - 0.4
     - 2.9
     - 1.2
     - 1.6
   * - common-mode loop phase margin, worst cell and VCTL (deg)
     - 82.1
     - 85.6
     - 85.1
     - 86.1
     - 79.8
   * - offset loop gain at 10 Hz, phase margin (deg), peaking (dB)
     - 276, 87.4, 0.37
     - 203, 88.5, 0.23
     - 170, 88.8, 0.21
     - 309, 86.7, 0.46
     - 299, 86.4, 0.49
   * - high-pass corner (MHz)
     - 0.41
     - 0.19
     - 0.21
     - 0.59
     - 0.76

The drawn cell alone into the next cell (signoff run signoff/gain_cell.toml, same layout) has its
pole at 120.7 MHz (ss_hot) to 137.4 MHz, with 20.2 to 21.7 dB at 40 MHz. On the 30 seeds at tt
the cells sit within 10.9 mV of VCM, the maximum gain runs 60.3 to 61.2 dB and the minimum gain
−44.9 to −8.0 dB. Power at tt is 2.28 mW.

