Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Entries that are
still open say so, and their rows stand in ``signoff/pending``. Every figure is from a
schematic simulation. Where an entry names no bench, it comes from the plain ngspice decks
that the block was designed with, which are not kept in the repository. Where it names one,
it comes from ``signoff sim`` of that bench.

Offset loop peaking with a 16 Mohm rhigh arm
--------------------------------------------

The first lowpass had 16 Mohm of rhigh an arm and a 3.5 pF floating C_F. The closed chain
peaked by about 10 dB near 300 kHz in a scratch AC run of the three cells with the loop.
The rhigh arm's distributed capacitance to the substrate (about 0.2 pF an arm) puts a pole
near the loop's crossover at about 0.5 MHz. We kept 2·R_LP·C_F at 112 us and moved the
balance to 2.7 Mohm and 21 pF. Peaking fell from 6.3 dB at 8 Mohm to 2 dB at 4 Mohm and
about 1 dB at 2.7 Mohm. The cost is a 14,000 um² cap_cmim.

Gain-cell tail copied at the wrong width
----------------------------------------

The first tail was built from 11.5 um fingers mirrored from the 4 um NBG unit, which gave
271 uA instead of 230 uA, and the CMFB ran out of range (outputs at 0.51 V against VCM). The
tail is now thirteen fingers of exactly the NBG unit width.

CMFB bandwidth against load accuracy
------------------------------------

A CMFB that drives the whole PMOS load would have to absorb the feedback pair's 30 uA a side
in x1, which pushes its loop bandwidth past the pole at the load gates (a hand estimate, not
simulated). Three quarters of each load is now a fixed PMOS copied from NBG and one quarter is
CMFB-controlled, and ofc_pair hands its own tail current back to x1's outputs through PMOS
sources, so x1's CMFB absorbs only mismatch.

Trailing comments in SPICE
--------------------------

ngspice does not take a trailing ``* text`` as a comment. On an instance line the words
are parsed, and a ``w=8u`` in such a comment replaced the real width in a scratch test. Every
size reason now follows a ``$``.

VCM too low at ss_cold
----------------------

The VCM replica and its tail resistor first ran on the constant-gm core current alone, which
falls by 40 % at ss_cold. VCM dropped to 0.62 V there and the buffer's output common mode to
0.148 V. A fixed 10 uA from IREF now also flows through the tail resistor (13.5 kohm), which
gives 0.695 V and 0.208 V at ss_cold.

Series input switch resistance
------------------------------

The series transmission gate measured 185 ohm at VCM = 0.6 V at tt. At 1.2 V both devices
lose drive to the body effect, and the PMOS wells sat at VDD. The PMOS wells are now tied to
the input side and the widths raised (NMOS 64 um, PMOS 128 um), which gives 45 ohm at worst.

Cascode gate margin
-------------------

The NCI generator first used an l = 1 um triode floor device and left the mirrors' bottom
devices only 29 mV above Vdsat. With l = 1.5 um the margin is 53 mV or more at every corner.

Comparator offset too large
---------------------------

The first StrongARM had short latch devices (PMOS 2/0.13 um, NMOS 1/0.26 um), which added
about as much offset as the 8/0.5 um input pair, and the offset sigma over 30 seeds was
2.24 mV against 2.5 mV with no margin. The input pair is now 16/0.5 um with the PMOS latch at
l = 0.3 um and the NMOS latch at l = 0.5 um, which gives 1.56 mV.

DAC unit current low
--------------------

I_LSB came out 11 % low (0.558 uA) at tt, and 18 % low at ss_cold once the copy was widened
to 0.57 um. A narrow 0.5 um copy of the 2 um NBI diode differs from it in narrow-width effect
and drain voltage. The copy is now four NBI-sized devices in series with a 2.15/2 PMOS ratio,
and I_LSB is 0.585 to 0.653 uA over the corners.

Bridge threshold band on the logic clock
----------------------------------------

In the first co-simulation the comparator clock came 128 cycles after SHORT instead of 140.
The clock bridge's undefined band (0.4 to 0.8 V) turned each edge into 0, X, 1, which Icarus
counts as two rising edges. Every input bridge now has one threshold (in_low = in_high).

Logic file not found by d_cosim
-------------------------------

ngspice lowercases the path in sim_args, so a path under a folder with capitals was not
found. Decks reach the built logic by a path relative to their run folder. A run where the
logic did not load went on with dead logic, so the main deck now measures FAST falling after
reset and stops with an error when it does not, and the trim command fails on the
co-simulator's messages.

Loop peaking in the whole macro
-------------------------------

With the arms at 2.7 Mohm and 21 pF the loop bench gave 1.02 dB of peaking at tt against the
1 dB limit, at a phase margin of 82 degrees. The rhigh arms' distributed capacitance puts a
pole near 3 MHz. With R_LP·C_F fixed, the ratio of the loop's crossover to that pole grows
with R_LP, so the arms went to 1.8 Mohm with C_F at 24 pF (86 us). Peaking fell to 0.71 dB
and the phase margin rose to 84 degrees, and the high-pass corner moved to 0.87 MHz.

Shared control block read as a comment
--------------------------------------

The 35 dB search lives in one control block that three benches share. Included by ngspice
itself, its ``$`` substitutions were read as the start of inline comments, so the search
never moved VCTL. signoff inlines included files, so the decks include it there, and the
trim command pastes the text into its own decks.

Digital clock and the co-simulator
----------------------------------

A digital oscillator in place of the analog 20 MHz clock removed the clock's breakpoints but
let ngspice reject analog steps after Icarus had moved on, which Icarus reports as time
reversal and which voids the run. The clock is an analog source again.

Comparator threshold from a ramp
--------------------------------

The first threshold measurement swept the outputs with a 16 us triangle and took the mean of
the rising and falling switch points to cancel the prefilter's lag. It took over two minutes
a seed. It is now a bisection of ten settled decisions on a DC drive, with no lag and
0.12 mV resolution, in under a minute.

Planted loop fault invisible to the high-pass bench
---------------------------------------------------

With the feedback pair's gates swapped, the hp bench still read a 0.8 MHz corner at tt,
because Newton's method settles on the wrong-sign loop's unstable balance and the magnitude
response there matches a working loop's to well under 1 %. Only at ss_cold, where the
operating point fell back to a transient and the loop latched, did the corner move. A
nodeset, a DC continuation and ngspice's transient operating point were tried and none gave
a latched point for the AC run (the last fails on this macro with a timestep too small).
The loop bench's phase margin did see the sign (about −96 degrees), but at ss_cold the
latched loop has no unity crossing, and that run's missing figure made the whole row an
error rather than a catch. The fault is now caught by a row of the project's own on the
same bench, the low-frequency loop gain (at least 100, positive for negative feedback),
which the wrong-sign loop misses at four corners with about −440. The hp measurement refuses
a response inverted at low frequency.

Newton's method at ss_cold
--------------------------

At ss_cold the operating point of every short bench fails dynamic and true gmin stepping
and source stepping, and comes from ngspice's transient fallback, which signoff notes as
possibly unsettled. With nodesets at the balanced levels the loop bench at ss_cold gave 0.47
dB of peaking instead of 5.2 dB, so part of the ss_cold misses may come from the fallback
rather than the circuit. VQC is undriven near 0 V at maximum gain (the cross replica carries
no current there), which is a likely cause. This is left for the corners work, and the
benches are unchanged.

Buffer sinks out of saturation
------------------------------

The first followers ran 268 uA a side over sinks gated from NBI at the NBI density. The
output level was 0.22 V at tt against a sink VDSAT of 0.19 V, and in a copy of the hd3 deck
at tt the sinks fell 68 mV below VDSAT at the negative peak. The sinks now run at a tenth of the NBI
density from a diode of their own, and the followers at 1 uA/um in 20 um fingers, where
the threshold is lower than in narrow fingers. The buffer bench gives an output level of
0.30 V at ss_cold with a sink vdss of 0.095 V there. PSP's vdss does not fall below about
0.12 V at 27 °C and 0.14 V at 85 °C even in weak inversion, so a sink VDSAT of 0.10 V can
only be met cold. At 120 uA a side the output pole into 1 pF was 330 MHz at ss_hot, because
the followers' gm/ID falls when hot, so each side now runs about 160 uA (147 to 224 uA over
the corners, since the sinks' drain voltage differs from their diode's).

Trim DAC sum current in R_T
---------------------------

The DAC sinks a constant 31 units (19.4 uA) from XP and XN together, and it came through R_T
from x3's outputs. x3's CMFB carried it, and x3's output common mode sat 0.630 V at tt against
0.665 V and 0.673 V for x1 and x2. A PMOS pair on the DAC's own turnaround mirror now
returns 15.5 units into each of XP and XN, which leaves 0.2 uA of common-mode current in R_T
at tt and lifts x3's outputs to 0.671 V. The DAC weights from the trim command's operating
points at tt without mismatch are unchanged within 0.1 %, and with the new buffer they give
a step of 2.34 mV and a reach of ±36.2 mV at VOUT.

Third harmonic at 400 mVpp
--------------------------

In a copy of the hd3 deck at tt that also saved x2's and x3's outputs, the first cut's third
harmonic was −24.7 dBc at x3's outputs and −24.1 dBc at VOUT, against −48.6 dBc at x2's
outputs, so x3 compresses and the buffer adds little. At the tone's peaks x3's quad fell
95 mV and its pair 56 mV below VDSAT. With the DAC sum current returned, x3's outputs sit
41 mV higher, and the hd3 bench gives −33.3 dBc at tt (−33.0 dBc at x3's outputs). The quad
still falls 54 mV and the pair 40 mV below VDSAT at the peaks, while the new sinks keep
165 mV, so the rest is x3's stack, which the level plan re-levels. At ff_hot the hd3 bench
gives −25.2 dBc, with −25.0 dBc already at x3's outputs. This entry stays open with the hd3
row.

Common-mode loop gain from the reference pin
--------------------------------------------

The first cmfb bench broke x1's loop by grounding its CMFB gate node through a large wire
load and took T = open/closed − 1 for a common-mode drive at the input. That reaches inner
elements, which an extracted cell renumbers. A drive at the cell's VCM pin alone, with
T = H/(1 − H), fails instead: the CMFB pair is not symmetric at low frequency, because its
tail has a finite output conductance. At tt the method read a low-frequency T of 16.6 where
the loop has 8.0, and once T exceeds about 16 the response passes 1 and the phase margin
turns meaningless. The bench now breaks the loop at pb from the outside. A drive at the VCM
pin gives pb to output, a common-mode current into the outputs gives output to pb, and their
product is T, exact at low frequency. At tt on the schematic it gives 93.2, 86.0 and 83.2
degrees for x1, x2 and x3. The wire-load method gave 92.4 degrees for x1, but 73.3 and 90.1
degrees for x2 and x3, where the input drive also passes the other cells' loops. A double
injection at the gate of the sense device, in a scratch copy of the cell, gave 89.1, 81.9 and
81.4 degrees, so a break at pb reads 2 to 4 degrees higher than one at the sense device.

The first cut's "loop gain below unity" for x1 at ss_cold came from the old method. Its
operating points at two VCTL settings came from ngspice's transient fallback with 1 F on pb,
which cannot settle, and there it read −0.89. At the other settings it read 6.1. The new
bench gives a low-frequency T of 6.1, 8.8 and 8.2 for x1, x2 and x3 at ss_cold, with 89
degrees or more. Its operating points at VCTL = VDD, and one at 3/4 VDD, still come from the
fallback there, so those settings are not trusted until Newton's method converges.

No room for the quad at ff_hot
------------------------------

With the input pair at L = 0.5 um, VGS − VDSAT of the pair is 0.15 to 0.16 V at ff_hot (single
device sweeps at 4 to 5 uA/um), while the quad's VDSAT never falls below about 0.15 V at 85 °C.
No width keeps 50 mV on both. The kit's halo implant raises the threshold by about 170 mV at
0.13 um, so the pair is now four 4.5/0.13 um units a side (see the level plan).

Quad output conductance
-----------------------

A 48/0.3 um quad let the pair's drain swing as much as the input, because the quad's own
output conductance (0.16 mS) and the short pair's (0.15 mS) split the signal current. The chain
lost about 4 dB at tt (schematic, scratch operating-point deck). The quad is now 64/0.5 um.

Node names differing only in case
---------------------------------

The split-tail feedback pair first named its sources ``sp`` and ``sn``, which SPICE reads as
the ports ``SP`` and ``SN``. Each drain was shorted to its source and the offset loop read a
loop gain of −0.004 at every corner. The sources are ``srcp`` and ``srcn``.

Output common mode of the gain cells
------------------------------------

With three quarters of each load fixed and copied at another VSD, the outputs sat 10 to 50 mV
off VCM, and the CMFB's correction was only about 0.15 mS. Two thirds of each load is now
CMFB-controlled, the fixed third is copied from one tail finger, and the CMFB runs at 40 uA
with 0.2 pF on its output node. The gain bench's cm_error_mv is 2 to 15 mV over the corners
(schematic).

Gain law short of its end at 1.08 V
-----------------------------------

The steering pair in gain_ctrl compared VCTL with VCM through 7.5 kohm of degeneration, so at
ss_hot the gain was still falling at VCTL = VDD and the minimum was −1.7 dB. A wider replica
ratio made it worse, because a wider cross replica lowers VQC. The control side of the
steering pair is now four times as wide as the reference side, with 2.7 kohm of
degeneration, so the steering ends about 0.1 V above VCM.

Operating point at ss_cold
--------------------------

Every bench at ss_cold fell back to ngspice's transient operating point. Removing the
comparator or the offset loop from a scratch copy made Newton's method converge, and a nodeset
at the fallback's own solution also converged, so the circuit has a solution that Newton's
method does not reach from its default start. Four mends were made: a bleed in each steering
mirror of gain_ctrl (VQC no longer floats), a start value for the comparator's bistable latch
in the bench fixture, and the simulator option rshunt = 3e11 (a 300 Gohm shunt on every node).
The last was found by trial: 1e12 and 1e10 did not converge on the same deck, so it is not a
robust mend. The CI run lists which benches still fall back at ss_cold, and they stand in
signoff/pending.

Gain spread over the corners
----------------------------

The constant-gm core gave 0.58 times its typical current at ss_cold and 1.55 times at ff_hot.
It holds gm·R of its own long devices, not of the short input pair, whose gm follows the
current. The extracted macro spread from 54.4 dB (ss_cold) to 63 dB (ff). Making the core's
NMOS pair units was tried and spread the gain further (59.1 to 67.2 dB, schematic). NBG is now
fed half from the core and half from IREF, which gave 57.5 dB at ss_cold with the extracted
core.

Pair drain level at ff_hot
--------------------------

The pair's drain is set by an I·R drop above a tail replica. The quad of x3 keeps only 30 to
40 mV at ff_hot while the pair keeps 80 to 100 mV there. Three attempts, schematic:

- IREF-only drop of 28 uA in 6.9 kohm: quad of x3 29 mV at ff_hot, pair 68 mV at ss_hot.
- Two thirds of the drop from the core: the pair 218 mV above VDSAT and the quad in triode
  (−105 mV) at ff_hot.
- Replica quads and their mirrors at four times the current, for matching: the PMOS mirrors
  left saturation at ss_hot and the pair fell 19 mV below its VDSAT.

The first is kept. The cause is the tail replica in gain_ctrl, whose drain sits at VDD and
whose threshold therefore differs from the cells' by the short channel's drain-induced
lowering, by an amount that changes with process. The row stack_margin stays in
signoff/pending.

Loop peaking against offset tolerance at the fast corners
---------------------------------------------------------

The loop's peaking at ff_cold and ff_hot comes from phase lost between 3 and 10 MHz, where the
three cells and the feedback pair add lag. Lowering the loop gain lowers the peaking, but the
residue of a 30 mV input offset then grows and x3 compresses. Schematic runs at ff_cold
(peaking) and ff_hot (gain loss with 30 mV offset):

.. list-table::
   :header-rows: 1

   * - sense resistors
     - feedback-pair source resistor
     - loop gain at ff_cold
     - peaking (dB)
     - gain loss (dB)
   * - 14.5 kohm
     - 2.3 kohm
     - 767
     - 1.25
     - 0.62
   * - 14.5 kohm
     - 3.5 kohm
     - 638
     - 1.05
     - 0.89
   * - 16 kohm
     - 6 kohm
     - 582
     - 0.99
     - 1.63

No setting met both rows. The design keeps 15.5 kohm and 4 kohm, which meets the offset row,
and loop_peaking stays in signoff/pending at the fast corners. The extracted core adds lag,
and the CI run's figures are in the README.

Gain lost to the drawn cell's wiring
------------------------------------

The drawn gain cell carries about 570 fF of wiring, most of it between the output drains and
VDD and between the outputs and the opposite quad's sources. Its extracted gain at 40 MHz is
1.2 to 1.5 dB a cell below the schematic's, and the macro's about 4 to 5 dB. The sense
resistors went from 14.5 to 15.5 kohm to hold 55 dB at ss_hot, where the extracted macro
reads about 55.5 dB.

Common-mode loop margin against accuracy
----------------------------------------

With two thirds of each load CMFB-controlled and a 12/0.5 um CMFB pair at 40 uA, the cmfb
bench (loop broken at pb, extracted core) read 19 to 40 degrees at every corner, although the
outputs sat within 21 mV of VCM. The compensation capacitor at pb moved the margin by only 2
degrees either way (none, 0.2 pF and 0.68 pF tried, schematic). Three CMFB pair sizes were
run at tt and ff_cold (schematic):

.. list-table::
   :header-rows: 1

   * - CMFB pair
     - margin tt (deg)
     - margin ff_cold (deg)
     - worst common-mode error (mV)
   * - 3/1 um
     - 50
     - 44
     - not read
   * - 2/2 um
     - 65
     - 58
     - 31 to 41
   * - 1.5/3 um
     - 91
     - 70
     - 100 to 290 (the pair runs out of range)

The design keeps 2/2 um. The extracted macro reads 55 to 78 degrees and 24 to 61 mV, so both
cmfb_phase_margin (at ff_cold) and the own row cell_cm_error stay in signoff/pending. The
common-mode error also costs the next cell's tail its margin at ss_hot. A CMFB with more gain at
low frequency and a pole split at pb (for example a Miller capacitor from pb to the outputs) is
the next step.

The CI run after the CMFB change read 2.8 dB of gain loss with a 30 mV input offset at ff_hot
(0.80 dB before the change) and −15 mV on the quad of x3 there. The weaker CMFB leaves the
output common mode up to 61 mV off VCM, which takes x3's quad out of saturation under the
offset's residue. offset_tolerance is therefore pending at ff_hot, with this as its first
recorded attempt.

Offset tolerance at ff_hot
--------------------------

Three more runs of the offset bench at ff_hot were made on scratch copies of the design after
the CMFB change (signoff sim with --schematic, so the drawn blocks' schematics stand in for
their layouts; 23 December 2026). The gain bench ran beside each for the common-mode error and
the quad's margin.

.. list-table::
   :header-rows: 1

   * - change
     - gain loss (dB)
     - worst common-mode error (mV)
     - quad margin of x3 (mV)
     - what it costs
   * - none (the design as committed)
     - 3.07
     - 55
     - −15
     -
   * - feedback-pair source resistor 4 to 2.3 kohm (loop gain up)
     - 2.00
     - 55
     - −15
     - peaking 1.25 dB at ff_cold (Loop peaking against offset tolerance)
   * - CMFB pair 2/2 to 3/1 um (common-mode accuracy up)
     - 1.23
     - 17
     - 25
     - CM loop margin 44 degrees at ff_cold (Common-mode loop margin against accuracy)
   * - both
     - 0.77
     - 17
     - 25
     - both of the above

Only the last meets the row, and it does so by giving up two other rows' margins, one of them
a common-mode loop at 44 degrees. The design keeps the committed sizes and offset_tolerance
stays pending at ff_hot. All three rows share one cause, the CMFB's low gain at low frequency
against its pole at pb, and wait for the CMFB to be reworked.

CI time of the trim search
--------------------------

The clean-clone CI run of commit 3860859 took about 50 minutes against the aim of 30. The 30
trim seeds at tt took most of it: 9.2 minutes a seed (signoff sim of the trim bench at tt,
seeds 1 and 2, 23 December 2026), of which the search deck took 7.9. A profile of its time
steps showed 38,000 steps in 28 us, two thirds of them in the five 1.6 us windows in which the
StrongARM is clocked, where its latch regenerates in picoseconds. Variants of the deck on seed
1 at tt, each over the first 6 or 9.5 us or the whole search:

.. list-table::
   :header-rows: 1

   * - variant
     - time against the deck before
   * - logic clock edges of 5 ns instead of 1 ns
     - −20 % (first 6 us)
   * - steps up to 25 ns instead of 5 ns between breakpoints
     - −18 % (first 6 us)
   * - start at the operating point with the logic in reset, no supply ramp
     - −10 % (3 us less to simulate)
   * - the three above together
     - −25 % (whole search: 354 s against 474 s)
   * - and ngspice's default reltol of 1e-3 instead of 1e-4
     - −36 % more (first 9.5 us); whole search 238 s
   * - trapezoidal integration instead of gear
     - −23 % (first 9.5 us); not taken: gear is what cured the MOS transients that stopped
       with "timestep too small", and whether the trapezoidal rule rings on the latch's stiff
       nodes was not checked
   * - the DAC's units merged into one device a bit
     - −12 % (first 9.5 us); not taken, because the kit draws a width and length error once
       an instance, so a merged bit would understate the DAC's mismatch

The first four are taken; the search deck alone uses reltol 1e-3, and the bisection of the
comparator threshold now makes ten decisions instead of twelve (0.12 mV resolution). On seeds
1 and 2 at tt the search found the same codes as before (10 and 23), with a residual of
−2.06 and −2.48 mV against −1.93 and −2.58 mV. A trim seed now takes 5.2 minutes. The hd3
bench's steps went from 20 ps to 50 ps, which read −47.9 dBc at tt against −48.1 dBc, in half
the time.

The clean-clone CI run of commit 6a1f818 still took 1817 s. With the trim path revision we
tried more variants of the search deck on seed 1 at tt (whole search, each alone on one core
with one other run beside it): a triangular logic clock (25 ns edges, half the breakpoints)
took 206 s against 239 s with the same code, but was not taken, because the logic then sees a
clock with no flat top. Looser vntol (1e-5) and abstol (1e-10) took 237 s, and trtol of 30
took 240 s, so neither the tolerances nor the truncation error limit the steps. Taken: the
searched code's output is averaged over 1 us instead of 2 us (the run ends at 27.2 us), and
the threshold bisection starts from a bracket of ±15 mV around the cancelled mid-code offset,
so it makes 8 decisions at the same 0.12 mV resolution.

The clean-clone CI run of commit 76cd3c8 took 4,495 s and 543 CPU-minutes on an 8-core
machine, 371 of them in the 30 trim runs, so we profiled the search deck by phase. The deck of
seed 1 at tt was run alone on one core with ngspice stopped at each phase boundary, and
``rusage`` read the counts there (signoff sim of the trim bench, 24 December 2026):

.. list-table::
   :header-rows: 1

   * - phase
     - time points
     - rejected
     - Newton iterations
   * - reset, 0.2 us
     - 160
     - 22
     - 497
   * - START, 4.7 us
     - 2,670
     - 259
     - 6,974
   * - each SETTLE, 2.4 us
     - 1,316 to 1,378
     - 115 to 130
     - 3,409 to 3,607
   * - each burst of 16 decisions, 1.6 us
     - 3,159 to 3,288
     - 686 to 755
     - 10,738 to 11,268
   * - after done, 2.3 us
     - 1,227
     - 96
     - 3,208
   * - whole search
     - 26,725
     - 4,492
     - 82,471

Loading the devices takes 82 % of the time (10.2 s of 12.4 s over the first 1.2 us), so the
time follows the Newton iterations. KLU in place of Sparse changed the factor and solve time
from 0.85 s to 0.49 s and the total by under 1 %. Newton's step cuts do not set the steps: with
itl4 at 5, 20 or 40 a comparator deck gave the same counts to the iteration, so no step needed
more than 5 iterations and every rejection is a truncation-error rejection. Between bursts,
the logic clock's four breakpoints set about 28 steps a 50 ns period, because ngspice restarts
after each at first order and a tenth of the previous step. In a burst a decision takes about
200 steps, against 90 in a deck with the comparator alone.

The difference is ngspice's own: in a deck with any XSPICE device it prints "Reducing trtol to
1 for xspice 'A' devices" and ignores ``.options trtol``. The search deck (bridges and
d_cosim) therefore ran with a truncation-error tolerance seven times tighter than every analog
deck, and the earlier finding that trtol of 30 changed nothing came from this override. In the
comparator deck, one adc_bridge on an unused node raised the iterations from 7,117 to 10,453
and made trtol ineffective. ``set xtrtol=7`` restores the analog decks' tolerance. Variants of
the search deck on seed 1 at tt, counted in Newton iterations over the whole search:

.. list-table::
   :header-rows: 1

   * - variant
     - iterations
     - effect on the search
     - taken
   * - before
     - 82,471
     - code 12, done at 24.905 us
     -
   * - ``set xtrtol=7``
     - 57,145 (−31 %)
     - code 12 and done as before. The five trials' mean outputs moved by at most 7 uV. Bit
       0's trial lay 0.98 mV above the threshold, with 0.91 mV rms of noise behind the
       prefilter, and 12 of its 16 votes read high instead of 16.
     - yes, and undone later: those four votes were the tolerance's (below)
   * - the run ends at 25.0 us, and the searched code's offset comes from an operating point
     - 2,535 fewer
     - the offset is free of the injected noise (below)
     - yes
   * - noise samples held 200 ns instead of 50 ns
     - −6 % alone, −2 % with xtrtol
     - code 12, other votes within the noise
     - no, a new noise realisation for little
   * - a sawtooth clock (5 ns rise, 45 ns fall) with the same rising crossings, and 200 ns noise
       samples
     - −35 % between bursts
     - the logic lost clock edges and done never rose
     - no
   * - a 10 ns triangle clock (three corners a period) with xtrtol
     - 41,294 (−50 %)
     - the logic lost clock edges: the first burst came four clocks late, the bursts held 78
       decisions in all instead of 80, and done did not rise by 25 us
     - no
   * - trapezoidal integration (comparator deck)
     - −41 %
     - the latch nodes ring by ±3 mV from point to point after each decision, and CKB
       overshoots to 1.26 V
     - no
   * - itl4 of 5, 20 and 40 (comparator deck)
     - no change
     -
     - no
   * - the comparator's estimated wire loads on CK1, CK2, SB, RB, Q, QB, NQ and NQB
       (comparator deck)
     - −4 % and +21 % on two inputs
     - the schematic carries them now for fidelity, not for time
     - yes

In the first clean-clone CI run with xtrtol (commit 18cc650), two of the 30 seeds stopped with
a time step too small: seed 13 at 19.81 us and seed 27 at 15.36 us ("trouble with node iref"),
both in a burst of decisions. At xtrtol 4 both searches finished (60,411 and 59,855 Newton
iterations). The trim command now runs the deck at trtol 7, and where ngspice stops it runs the
deck again at 4 and then at 1, keeps the stopped run's log, and prints the trtol of the run
that finished as search_trtol. The threshold deck's transient now ends at 99 ns, with the
decision read at 98 ns before the clock falls, instead of at 140 ns after it.

In the clean-clone CI run of commit b245007 the noiseless search's code was the same as in the
run of 76cd3c8 on all 30 seeds, and every done rose 494 clocks after reset. The searched code
moved on five seeds, each at a trial whose output lay within 0.63 mV of the comparator's
threshold, against 0.9 mV rms of noise behind the prefilter:

.. list-table::
   :header-rows: 1

   * - seed
     - searched code, before and after
     - trial that decided differently
     - its output less the threshold (mV)
   * - 3
     - 8, 7
     - bit 3
     - −0.63
   * - 15
     - 13, 14
     - bit 1
     - +0.51
   * - 21
     - 14, 15
     - bit 0
     - +0.23
   * - 25
     - 15, 14 (the noiseless code)
     - bit 0
     - +0.14
   * - 29
     - 18, 17
     - bit 1
     - −0.56

Seeds 13 and 27 finished at trtol 4. The comparator threshold moved by one 0.12 mV step of the
bisection on 10 seeds, from the comparator's wire loads.

Both clock shapes that lost edges kept every rising crossing where it was, so the logic
acts on the analog clock's shape through the bridge's events, not only through its rising
edges. The trim command now fails a run whose done does not rise 494 clocks after reset.
The threshold bisection's transients now take steps of up to 25 ns (8,601 to 7,120 transient
iterations, the same eight decisions on seed 1). The trim decks' operating points use source
stepping (``gminsteps=0``), which took the points deck from 7,076 to 2,259 Newton iterations,
the threshold deck from 9,558 to 8,347 and the trimmed-offset deck from 1,407 to 380 on seed 1,
and moved the outputs by at most 2 uV. The search deck keeps its operating point as it was.

The comparator's wire loads moved its threshold on some seeds by one step of the bisection's
0.12 mV resolution (seed 1: 2.30 to 2.42 mV), and source stepping moved it back on seed 1: its
last bisection decision falls at 2.36 mV, within microvolts of the threshold.

signoff starts the runs in the order of the rows, and the locked limits fix that order, so the
project's files cannot move a long run. The 30 trim runs already start third, after gain and
offset, and in the 76cd3c8 run the last runs to start were the flow, the 30 gain seeds (about
a minute each), start-up and the faults.

The old searched-code offset was the output averaged over 1 us with the injected noise. On the
26 seeds of the 76cd3c8 CI run whose search ended on the noiseless search's code, it differed
from that code's offset by 0.79 mV rms (1.6 mV at most). The operating point at the searched
code in the search's own conditions now gives the offset, within 0.08 mV of the residual
computed from the points on seeds 1 and 2. The noise check reads the last microsecond of START,
where the comparator is idle: the last burst's window read about 1 mV more from the
comparator's kickback.

The clean-clone CI runs of 76cd3c8 and 49999de, one after the other on the same machine on
24 December 2026 with nothing beside them, took 496 and 294 CPU-minutes of user time (4,111 and
2,536 s wall). That is 59 %, not the half that the review of the built macro asks for. CPU-minutes
of the specification runs, from the run folders' file times:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - 76cd3c8
     - 49999de
   * - trim
     - 30
     - 327
     - 219
   * - hd3
     - 5
     - 33
     - 15
   * - search
     - 5
     - 17
     - 11
   * - main
     - 5
     - 35
     - 9
   * - gain_seeds
     - 30
     - 19
     - 6
   * - model
     - 5
     - 11
     - 5
   * - startup
     - 5
     - 5
     - 5
   * - gain
     - 5
     - 16
     - 4
   * - the rest
     -
     - 21
     - 9

Seed 1's trim run took 406 s, of which the search transient took 351 s, the threshold bisection
34 s, the operating points 17 s and the trimmed offsets 4 s. Seeds 13 and 27 stopped at trtol 7
again and finished at 4, at 11 and 12 minutes against about 7 for the others. The searched,
noiseless and best codes of all 30 seeds were those of the b245007 run.

The profile put about half of each decision's steps and most of the steps between bursts on
the analog logic clock's four breakpoints a period, so we tried a digital clock on seed 1 at tt
(the search deck alone on one core, with one other run beside it):

.. list-table::
   :header-rows: 1

   * - variant
     - transient iterations
     - effect on the search
     - taken
   * - the deck of 49999de
     - 54,163
     - code 12, done at 24.9061 us
     -
   * - the clock from a d_source, its edges where the bridge put them (3.5 and 28.5 ns into each
       period)
     - 37,306 (−31 %)
     - code 12, done at 24.9045 us, but Icarus printed 63 time reversals, 61 of them in the
       bursts: ngspice rejected a step after Icarus had taken the clock edge, and Icarus cannot
       go back, so the logic's inputs and outputs are no longer tied to the analog time
     - no
   * - the d_source clock's edges 0.2 ns after the noise source's steps, with the noise held
       25 ns and its sigma raised by √2 for the same density
     - 46,966 (−13 %)
     - no time reversal and code 12; done rose at 24.9517 us, 494 clocks after the first rising
       edge after reset, which now fell at 250.2 ns instead of 203.5 ns (no edge was lost)
     - no
   * - the d_source clock's rising edges 0.2 ns after the noise source's 50 ns steps, falling
       edges half a period later, the noise as before, and reset released at 0.15 us so that
       the first counted edge falls at 200.2 ns
     - 38,558 (−29 %)
     - no time reversal, code 12, done at 24.9017 us, the noise check's mean and rms within
       0.03 mV of the deck of 49999de
     - in 01e2d8e, reverted (below)
   * - the same with the falling edges 1.2 ns after the rising ones
     - 38,558
     - the same to the iteration: the falling edges cost nothing, because the logic acts only
       on rising edges
     - no

The first variant's reversals came where a clock edge fell inside a step that ngspice then
rejected for its truncation error. Right after a breakpoint ngspice restarts at first order
with a tenth of the step, and those steps are almost never rejected; the injected noise already
sets a breakpoint every 50 ns, so a clock that rises 0.2 ns after each of them adds no
breakpoint of its own. Commit 01e2d8e ran the search with this digital clock, read the log for
Icarus's "time reversal" and ngspice's "XSPICE time is behind", ran the deck again with the
main bench's analog clock where it found either, and moved the clock out of benches/logic.inc
into each deck (the main bench's gain and start-up time at tt were unchanged to the last
printed digit, 60.3672 dB and 16.5731 us).

Its clean-clone CI run, started as the run of a2ca905 (docs only) was stopped, took 245
CPU-minutes of user time and 2,159 s wall, 49 % of 76cd3c8's 496, and was green. All 30
searches finished with the digital clock and no reversal, seed 13 at trtol 4. The trim runs
took 171 CPU-minutes against 219. But the searched code moved against the run of 76cd3c8 on six
seeds, and five of the six moves dropped a trial that lay below the comparator's threshold:

.. list-table::
   :header-rows: 1

   * - seed
     - searched code, 76cd3c8 and 01e2d8e
     - trial that decided differently
     - its output less the threshold (mV)
   * - 2
     - 22, 21
     - bit 1 dropped
     - −2.00
   * - 6
     - 15, 14
     - bit 0 dropped
     - −0.29
   * - 10
     - 19, 18
     - bit 0 dropped
     - −0.94
   * - 18
     - 20, 19
     - bit 2 dropped
     - −0.91
   * - 21
     - 14, 15
     - bit 0 kept
     - +0.23
   * - 24
     - 24, 23
     - bit 3 dropped
     - −0.07

The margins come from the operating points and the bisected threshold of each run. Seed 2's
decks of 49999de and 01e2d8e were run again with the comparator's prefiltered input and its
decisions written out (scratch copies, one core each, 24 December 2026). In the burst of bit 1
the prefiltered input at the clock's rising edges averaged −2.151 mV (0.40 mV rms) with the
analog clock and −2.153 mV (0.41 mV rms) with the digital one, yet 3 of 16 decisions read high
with the analog clock and 9 of 16 with the digital one; in bit 3's burst, with the same input,
13 and 16. The comparator therefore decides differently on the same input, one way more often
than the other. The two decks differ in the simulator's steps and in the clock's phase (the
digital clock's edges and the reset release come 3.3 ns and 50 ns earlier); which of them moves
the decisions was not separated. That is a change of decisions beyond the injected noise, so the digital
clock is not taken: the commit after 01e2d8e reverts it, and the search deck is again that of
49999de. Which of the two step patterns is nearer a tight-tolerance run was not checked, and
the comparator's sensitivity to the time steps stays with the pending row ci_time.

We then ran seed 2's two search decks against tight-tolerance references, with the
comparator's prefiltered input and its decisions written out (scratch copies of the decks of
49999de and 01e2d8e, seed 2 at tt, 24 December 2026). Votes that read high in the five bursts,
bit 4 first, and the user CPU time of the run:

.. list-table::
   :header-rows: 1

   * - clock
     - reltol
     - trtol
     - votes high, bits 4 to 0
     - user CPU (s)
   * - analog (49999de)
     - 1e-3
     - 7
     - 0, 13, 0, 3, 10
     - 371
   * - digital (01e2d8e)
     - 1e-3
     - 7
     - 0, 16, 0, 9, 0
     - not timed alone
   * - digital
     - 3e-4
     - 7
     - 0, 15, 0, 0, 16
     - 361
   * - analog
     - 1e-3
     - 1
     - 0, 16, 0, 0, 16
     - 523
   * - digital
     - 1e-3
     - 1
     - 0, 16, 0, 0, 16
     - 408
   * - analog
     - 1e-4
     - 7
     - 0, 16, 0, 0, 16
     - 586
   * - digital
     - 1e-4
     - 7
     - 0, 16, 0, 0, 16
     - 471
   * - analog and digital
     - 1e-4
     - 1
     - 0, 16, 0, 0, 16
     - not timed: these two ran with ngspice's device threads on

The timed runs each ran on one thread, six at once on the eight cores. The prefiltered input
was the same in every run to within 0.01 mV a burst (bit 1's burst: −2.15 mV mean, 0.40 mV
rms), and every run ended on code 22, the code of 76cd3c8. So the comparator does not decide
differently by its clock: at trtol 7 and reltol 1e-3 the truncation-error tolerance lets
ngspice integrate the latch's regeneration loosely enough to turn decisions on inputs a few
millivolts from the threshold, with either clock. At trtol 1, or at reltol 1e-4 with either
trtol, both clocks give the same unanimous votes. ``set xtrtol=7`` (taken in 18cc650, above)
therefore made the search's marginal decisions the simulator's rather than the circuit's:
bit 0's 12 of 16 votes on seed 1 and the five codes that moved in the b245007 run were put
down to the injected noise then, and the six moves of 01e2d8e to its clock, but each came at
trtol 7. Those seeds were not rerun one by one; the clean-clone CI run of this change compares
all 30 codes with the run of 76cd3c8, whose search deck ran at trtol 1.

The search deck now runs at trtol 1 again, which ngspice sets for a deck with XSPICE devices,
and with the digital clock of 01e2d8e, run again with the analog clock where Icarus's time ran
back or ngspice stopped. The stops at trtol 7 on seeds 13 and 27, with their reruns at trtol 4,
go with it. On seeds 1 and 2 at tt (signoff sim of the trim bench, two runs at once) the search
found codes 12 and 22, those of 76cd3c8, with the digital clock and no time reversal, and its
transient took 403 and 406 s, against 351 s for seed 1 in the CI run of 49999de at trtol 7.
Correct decisions cost this time back: the halving moves further off.

In the digital run at trtol 1, 71 % of the accepted time points lie in the five bursts, 131 a
decision: 31 in the nanosecond after the comparator's clock rises, where the latch regenerates,
and 32 in the one after it falls, where the StrongARM's nodes precharge. Between the bursts the
steps average 12.5 ns, set by the injected noise's breakpoint every 50 ns. Both edges' points
are the comparator's own dynamics, so no further lever on the search deck was found that keeps
its decisions.

The clean-clone CI run of commit 971baf3 (24 December 2026, nothing beside it, green, SIGNOFF
OPEN) took 3,170 s wall and 369 CPU-minutes of user time, 74 % of 76cd3c8's 496. The searched
code equals that of the 76cd3c8 run on all 30 seeds, so the five seeds that moved in the runs
of b245007 and 49999de (3, 15, 21, 25 and 29) are back, and with them the trim_search figures of
those seeds (seed 21: 0.16 mV against 2.57 mV). All 30 searches finished on the digital clock,
with no time reversal and no stop, done at 24.9017 us. Every figure that signoff reports for
the macro equals that of the 49999de run. The trim runs took 283.5 CPU-minutes against 218.6,
and the other benches 74 against 65. Their decks did not change (the main bench's clock moved
into its deck, with the same figures), so that seventh is the host's own variation, as the 7 %
between the runs of 49999de and 9abf2a2 on the same code was.

CI time of the main and hd3 benches
-----------------------------------

The main bench and the hd3 bench were the next largest runs in the 76cd3c8 CI run (38 and 34
CPU-minutes on that machine). Both were profiled at tt on one core, by phase, while the CI run
of 76cd3c8 loaded the machine, so the Newton iterations are the firm figures (signoff sim of
each bench, 24 December 2026).

The main bench took 60,019 iterations. The logic clock's four breakpoints a period held its
steps near 2 ns for the whole 47 us, and the loop's settling from 16.6 to 35 us alone took
20,625 iterations. The logic is held in reset until 12 us and, with TEST low, does nothing
once FAST has fallen at 16.56 us, so the clock now runs for 120 cycles from 11.5 us, on the
same edges as a free-running clock, and the steps may reach 50 ns once it stops. The tone is
read over 45.5 to 46 us, and the run ends at 46 us. That took the run to 13,397 iterations.
KLU made it slower (the matrix solve is 6 % of the time), and ``set xtrtol=7`` moved the gain
by −0.94 dB, so neither was taken. The gain read 0.23 dB higher (0.33 dB at ss_hot) with an
eighth of the relative tolerance, so we take that as the gain's numerical noise.

.. list-table::
   :header-rows: 1

   * - corner
     - main_gain (dB), before and after
     - startup (us), before and after
     - FAST falls (us), before and after
   * - tt
     - 60.413, 60.367
     - 16.5707, 16.5731
     - 16.5561, 16.5564
   * - ss_cold
     - 57.565, 57.505
     - 16.5741, 16.5712
     - 16.556, 16.5564
   * - ss_hot
     - 56.898, 56.808
     - 16.5707, 16.569
     - 16.556, 16.5564
   * - ff_cold
     - 63.019, 62.987
     - 16.573, 16.5723
     - 16.5561, 16.5565
   * - ff_hot
     - 61.136, 61.085
     - 16.5696, 16.5672
     - 16.5561, 16.5565

The hd3 bench spent 110 of its 123 s at tt in 300 ns passes at 50 ps steps, two to four of them
while it searched the amplitude for 400 mVpp. The amplitude is now searched on 100 ns passes
at 0.1 ns steps, whose swing over 75 to 100 ns read within 0.01 mV of a full pass at tt, with
the swing's slope against amplitude from the last two passes. One full pass of 150 ns at 50 ps
steps then gives HD3 over its last 100 ns. On the old 300 ns passes at the five corners the
swing over 50 to 150 ns was within 0.5 mV of the swing over 200 to 300 ns (1.9 mV at ff_hot,
where it still falls), and HD3 from a fit of the harmonics within 0.04 dB. KLU was slower, and
saving fewer vectors changed nothing. The run at tt fell from 122.6 to 48.6 s.

.. list-table::
   :header-rows: 1

   * - corner
     - hd3 (dBc), before and after
     - swing (mVpp), before and after
   * - tt
     - −46.492, −46.479
     - 399.18, 399.25
   * - ss_cold
     - −43.215, −43.024
     - 399.70, 400.12
   * - ss_hot
     - −42.846, −42.849
     - 399.74, 400.23
   * - ff_cold
     - −38.796, −38.793
     - 399.33, 399.95
   * - ff_hot
     - −23.046, −22.591
     - 390.58, 400.23

At ff_hot the old search ran out of passes at 390.6 mVpp, so its −23.0 dBc was read below the
row's swing. The new search reaches 400 mVpp there, and the old 300 ns pass at that amplitude
reads −22.63 dBc. At ss_cold the 0.19 dB change comes from the window's edge (below), and a fit
of the harmonics moved by 0.017 dB.

The hd3 figure has an error of its own. ``tone_amplitude`` in tools/measure.py starts its
sums at the first sample inside the window, so up to one step of the 200 mV fundamental leaks
into the third harmonic. At tt hd3 reads −46.5 dBc where a fit and a Hann-windowed transform
both give −48.4 dBc, and a 29 ps shift of the time grid moved the reading by 1.1 dB. Summing
over exactly the window would move hd3 by up to about −1.9 dB, so it is left to a change of its
own and listed in the pending list.

CI time of the operating-point benches
--------------------------------------

In the gain, seed, model, offset, loop, hp, cmfb and buffer benches almost all of the time
goes into operating points, and most of that into device evaluation; the AC solves are tiny.
With noopiter, each operating point starts with gmin stepping, which reaches a NaN near
gmin = 1e-7 (reported at node iref), loses about a hundred iterations to it and creeps on in
small steps: 451 Newton iterations at VCTL = 0 against 117 at VDD (gain bench at tt, one core,
24 December 2026). Source stepping (``gminsteps=0``) reaches the same points in about 89.

.. list-table::
   :header-rows: 1

   * - lever
     - effect on counts
     - effect on the figures
     - taken
   * - source stepping
     - Newton iterations at tt: gain 19,010 to 5,523, a seed 5,400 to 1,264, loop 1,353 to 267,
       cmfb 9,979 to 2,759, the model's block deck 4,022 to 2,602
     - gains within 0.001 dB, levels within 7 uV, margins within 0.002 mV, loop gain within
       1e-4, phases within 0.001 degree, at every corner and on seeds 1 and 2. The model's
       gain_error moved by up to 0.009 dB (ff_cold), but its fitted law's parameters moved by
       orders of magnitude, as they do between any two runs (below)
     - yes, except power
   * - source stepping in the power deck
     - 2,865 to 2,497
     - core_mw moved by up to −0.111 mW (ff_cold), because the comparator's latch starts in a
       different state (below)
     - no
   * - gminfactor of 3, 5 or 100
     - better or worse by point, worse than source stepping
     - none
     - no
   * - plain Newton first, with or without source stepping
     - 101 more iterations an operating point; Newton from zero still fails
     -
     - no
   * - KLU
     - factor time 0.16 to 0.11 s a seed, user time unchanged within noise
     - 2e-6 dB
     - no
   * - a DC sweep of VCTL, or a nodeset from the previous point
     - not possible: each ``ac`` solves its own operating point from zero, and nodesets are
       fixed when the deck is read
     -
     - no
   * - no operating point that no figure reads, and the AC run's own where it serves
       (``keepopinfo``)
     - hp and buffer one of two, offset 20 of 23, the model's macro deck 13 of 14
     - none
     - yes
   * - saving only the nodes read
     - the gain bench's AC time from 1.68 to 0.06 s at tt
     - none
     - yes in gain, the seeds, cmfb, offset and the model's decks

Under source stepping the first analysis after a deck is read lands on an operating point a
few tens of microvolts from the later ones, on nodes that only leakage sets in normal mode
(the comparator's tail and the loop filter's common mode). The gain, seed, cmfb and loop decks
keep an operating point first, so that every figure comes from a later one. Every post script
and the trim and model commands now fail a deck whose log shows ngspice's transient stand-in
for an operating point, or that left no log.

The power deck showed a fault of its own. The fixture's start value for the comparator's SR
latch never holds: under noopiter the nodeset acts only in gmin stepping's first step, and
source stepping scales it to zero. In the normal-mode operating points of the 76cd3c8 benches
the latch sat metastable (q = qb ≈ 0.59 V) at every corner but ss_hot, and in the power
deck's transient it stays there, which raises core_mw at ff_cold to 2.56 mW against 2.45 mW
with the latch at rest. It is listed in the pending list until the comparator has a defined
rest state.

The model's fitted gain law is degenerate, as finding 18 of the review of the built macro says.
Noise at the solver's tolerance on the block tables (3e-5 of a cell's gain, 10 uV on VQS − VQC)
swung gain_error at ff_cold between 0.51 and 2.44 dB over six perturbed fits, and two of them
at ff_cold (one at ff_hot) ended in a non-finite model output. So the model bench can fail by
chance, with or without this change, and its pending row says so.

Layout rebuilt under a fault
----------------------------

In the same CI run, the planted fault ofc_gates_swapped was not caught: its copy's loop gain
equalled the clean run's at every corner. Its rebuild, ``make layout``, had run beside the
other fault's ``make build``, and the kit's PCell library, which writes and deletes a file of
one fixed name in the temporary folder while it loads, failed in one of the two KLayout runs
with "No such file or directory: '/tmp/bondpad_code_pre.py'". KLayout still ended without an
error, so the fault was simulated on the old GDS. Each KLayout run now gets a temporary folder
of its own, and ``make layout`` removes the drawn GDS first and fails when a file is not
written again.

Model gain law at the fast corners
----------------------------------

The model's gain law (steering share, replica quad, each cell's split) is fitted at each
corner to the three cells' 40 MHz gains from a block deck, and the model bench compares it
with the whole macro at 13 VCTL points (extracted core, signoff sim of the model bench, 23
December 2026). Three fits were run:

.. list-table::
   :header-rows: 1

   * - fit
     - gain error (dB)
   * - least squares of the log gain error from one start
     - 0.46 at ss_hot, 1.68 at ff_cold (the simplex stalled on the flat end)
   * - the same from three starts along VCTL, each restarted once
     - 0.65 at tt, 0.44 at ss_cold, 0.54 at ff_cold, 2.11 at ff_hot (VCTL = 1.1 V)
   * - fourth powers of the log error, from three starts
     - 1.65 at ff_cold, 1.82 at ff_hot

Two causes add at ff_hot. The macro's gain exceeds the product of the three block cells and
the buffer by up to 0.9 dB near the minimum gain, while the two agree within 0.03 dB at
maximum gain, so the block deck's loads differ from the macro's where the quads are nearly
balanced. And the fitted law runs off to a nonphysical corner there (a quad slope of 1,700 V
and a split ratio of 1.6 million), so it follows the cells only within 1.3 dB. The model
keeps the three-start least-squares fit, and model_agreement stays pending at ff_hot.

After the trim path revision, whose larger DAC current also flows in the block deck's x3 load,
the clean-clone CI run of commit d24bc04 read 1.67 dB at ff_cold (0.54 dB before) and 2.14 dB
at ff_hot, with 0.43 to 0.67 dB at the other corners. At ff_cold the worst point is the
minimum gain (VCTL = 1.32 V, −15.6 dB in the model against −17.3 dB), and the fit ran off to a
quad slope of 0.014 V and a split ratio of 4e29, far from physical values. We did not rerun
the old netlists to separate the fit's move from the circuit's. It stays pending at both fast
corners.

Trim search two codes from the best
-----------------------------------

The search bench (the model and the RTL in Icarus, the DAC's weights simulated on the
transistors at each corner, every offset within ±32 mV in 0.25 mV steps) reads 2 steps at all
five corners against the row's 1. The search keeps a bit when the output lies below zero, so
it ends on the highest code below zero, which is the best code or the one below it. A decision
that falls within about 1.6 mV of zero is then lost to the comparator's noise for some
offsets, and the search ends one code lower still. The 16 votes are correlated through the
1 MHz prefilter, so they average the noise about as well as five independent votes. With the
model's noise set to zero (a scratch copy) the bench read 1 step at tt. At ff_cold the DAC's
reach is only −29.8 mV, which leaves 1.1 steps at −32 mV on its own.

We tried the fixes on the model first, with the logic in Icarus and the ss_hot weights and
noise. A threshold half a step above zero alone left 18 of 4,000 searches two codes off, and
with a 25 % larger unit current 5 of 4,000. A 300 kHz prefilter with the old unit left 3 of
6,000. The revision takes all three: the DAC pushes a quarter-unit current
into a 6.2 kohm tap on the comparator's VOUTN arm, the prefilter moves to 310 kHz, and the unit
goes to 0.78 uA (Trim path plan). The search bench then reads 1 step at all five corners. The noise that the
model takes is now the rms behind the prefilter from .noise over 1 kHz to 1 GHz, stated as a
white density at the output, because the offset loop shapes the test-mode noise and a spot
density at 300 kHz or 100 kHz misstates it by up to 30 %.

Common-mode loop with its dominant pole at pb
---------------------------------------------

The third revision's first two-stage CMFB put its compensation as a capacitor from pb to VDD.
The cmfb bench read 27° at tt and 18° at ff_cold (x2, minimum gain, scratch ``signoff sim`` on
the schematic, 25 December 2026). The outputs' own common-mode pole sits near 25 MHz, because
the loads' output resistance is high for the common mode, and a dominant pole at pb left the
second pole too close to the crossover. A smaller first-stage gm brought it to 52° and 32°.
The fix is a capacitor from pb to the sense node. It wraps the controlled loads, splits the
poles, and the sense resistors act as its nulling resistor, so the bench reads 74 to 82° at the
five corners. The sense node is a virtual ground for the differential signal, so the capacitor
loads no output.

CMFB amplifier at 1.08 V
------------------------

With a tail under the CMFB pair, the pair's source sits at VCM less its VGS, and at ss_hot pb is
only 0.56 V (VDD less the controlled loads' VSG). The VCM-side device was 30 to 127 mV in triode
at ss_hot for every size tried (3/3 um at 10 uA, 10/1 um at 2.5 uA), and the loop then failed to
cross unity. The pair has no tail now. Its VGS is VCM, so its current follows VCM less the
threshold and stays at 2 to 4 uA, and its VDSAT is near 0.5 V. The review then found its sense
side 35 mV in triode under a 4/4 um mirror (Review of the third revision, R1), and an 8/2 um
mirror leaves it 120 mV at ss_hot with the stage's systematic offset within 3 mV.

Pair replica starved of current
-------------------------------

Moving the pair replica's drain from VDD to the level node left the level node with current
sources on every side, so its voltage floated and the quads left saturation at ff_cold
(−139 mV). With the drain at VDD again the replica carried 1.3 uA at tt instead of 4.8 uA,
because its current is what the level resistor leaves of the sinks' current, and a few uA of
mirror error moved its VGS by tens of millivolts. The replica now runs at 24 uA, and a
quad-density cascode gated by VQS holds its drain at the cells' own pair drain level, which
keeps the drain-induced threshold shift alike. The pair's margin then runs 46 mV (ss_hot) to
105 mV (ff_cold) where it ran 4 to 148 mV.

Stack at ss_hot and ff_hot in the third revision
------------------------------------------------

At ff_hot the pair and the quad share VGS_pair − VDSAT_pair − VDSAT_quad, and at ss_hot the
pair's level runs lowest. Attempts, x2 on the schematic, the pair at ss_hot and the quad at
ff_hot (scratch ``signoff sim`` of an operating-point deck, 25 December 2026):

- Quad 48/0.5 um: 45 and 51 mV, but the quad had 91 mV to share with the pair at ff_hot.
- Quad 64/0.5 um with the level resistor 10 % longer: 48 and 61 mV at first, then 52 and
  46 mV once the CMFB mirror moved the outputs 3 mV lower at ff_hot.
- Quad 72/0.5 um: 45 and 55 mV, with each cell's pole 10 % lower.
- The level current from NBG instead of IREF: 26 mV (pair, ss_hot) and 6 mV (quad, ff_hot),
  since the core's current follows the process the wrong way for this level.

No fixed level suits both corners by 50 mV. The extracted macro then missed its pole and
passband rows with the 64/0.5 um quad (next entry), so the quad went to 51.2/0.4 um at the same
W/L, which costs the quad about 6 mV more at ff_hot. The row stack_margin stays in
signoff/pending.

Cell poles on the extracted macro
---------------------------------

The first full ``signoff run`` of the third revision (extracted gain_cell and ofc_pair, on
commit 61d94fa) read cell poles of 93 MHz (x1, ff_hot) to 103 MHz and a passband rise of 2.18
to 2.56 dB, where the schematic had given 130 to 150 MHz and 1.2 to 1.6 dB. The extracted cell
carries about 48 fF of metal on each output, and x1 also carries the feedback pair's drains and
wiring. Three changes cut the outputs' load: the quad at 51.2/0.4 um instead of 64/0.5 um, the
sense arms' rppd at 18 um instead of 21 um (1.4 dB less gain at tt), and the feedback pair at
6/0.5 um instead of 12/1 um, at the same W/L. ``signoff sim`` of the hp bench on the extracted
core then read 117 to 127 MHz and 1.66 to 1.86 dB at the five corners.

Gain spread over the corners in the third revision
--------------------------------------------------

With gm1·Ro setting the 40 MHz gain, the chain spread 7.8 dB, from 55.8 dB at ss_hot to 63.5 dB
at ff_cold (schematic), mostly gm1 falling at 85 °C and in the slow process. Longer loads
(0.4 um) moved every corner up and left the spread at 6.8 dB. A third of each sense arm is now
rsil, whose resistance rises 3100 ppm/K, which brought the spread to 6.2 dB and ss_hot to
57.3 dB at the same tt gain.

x3's pole under the followers
-----------------------------

With the new cell, x3 read 112 MHz where x2 read 224 MHz (schematic, tt), because the 160/0.5 um
followers put about 80 fF on its outputs. Followers of 80/0.25 um keep their pole above 400 MHz
into 1 pF and bring x3 to within 5 % of x2.

Offset tolerance at the fast, hot, high-supply crossing with wcs passives
------------------------------------------------------------------------

``make crossings`` on commit 7f456a9 read 1.83 dB of gain lost to a 30 mV input offset at
ff_hot_wcs (ff, 85 °C, 1.32 V, wcs passives), against 1 dB. There the pair's drain level, IREF
times an rppd resistor in gain_ctrl, rises with the wcs resistor, so the quad of x3 keeps 1.4 mV
at rest and the offset's swing takes it into triode. Three attempts, each a scratch
``signoff sim`` of the offset bench at ff_hot_wcs on the schematic (1.85 dB as built), 25 December
2026:

- Feedback-pair degeneration 4 to 1.2 kohm, for a smaller swing at x3 (the review's R2): built,
  1.85 dB here, where it took the hot low-supply crossing with wcs passives from 1.22 to 0.88 dB.
- Degeneration 0.6 kohm: 1.45 dB.
- Level resistor 26 um instead of 28.6 um: 1.09 dB, but the input pair at ss_hot_bcs falls to
  2 mV of margin.

None holds every crossing, because an I·R level follows the passives' corner while the stack's
room does not. The fix is a pair drain level that does not depend on the resistor's corner, a
change of the level plan that waits for its own review. The crossing stays in signoff/pending.
