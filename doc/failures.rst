Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Entries that are
still open say so, and their rows stand in ``signoff/pending``. Figures are from schematic
simulations unless the entry names the extracted core. Where an entry names no bench, it comes
from the plain ngspice decks that the block was designed with, which are not kept in the
repository. Where it names one, it comes from ``signoff sim`` of that bench.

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

The first cmfb bench broke x1's loop by grounding its CMFB gate through a large wire load and
took T = open/closed − 1. That reaches inner nodes, which an extracted cell renumbers. A drive
at the VCM pin alone with T = H/(1 − H) fails too, because the CMFB pair's tail has a finite
output conductance: at tt it read a low-frequency T of 16.6 where the loop has 8.0. The bench
now breaks the loop at pb from outside. A drive at the VCM pin gives pb to output, a
common-mode current into the outputs gives output to pb, and their product is T, exact at low
frequency (93.2, 86.0 and 83.2 degrees for x1, x2 and x3 at tt, schematic). A double injection
at the sense device's gate in a scratch copy read 2 to 4 degrees lower.

The first cut's "loop gain below unity" for x1 at ss_cold came from the old method on
operating points from ngspice's transient fallback (1 F on pb cannot settle). The new bench
gives T of 6.1 to 8.8 there with 89 degrees or more.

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

The loop's peaking at ff_cold and ff_hot comes from phase lost between 3 and 10 MHz in the three
cells and the feedback pair. Lowering the loop gain lowers the peaking, but the residue of a
30 mV input offset then grows and x3 compresses. Schematic runs, peaking at ff_cold and gain
loss with 30 mV of offset at ff_hot:

- sense 14.5 kohm, pair source 2.3 kohm: loop gain 767, peaking 1.25 dB, loss 0.62 dB.
- sense 14.5 kohm, pair source 3.5 kohm: loop gain 638, peaking 1.05 dB, loss 0.89 dB.
- sense 16 kohm, pair source 6 kohm: loop gain 582, peaking 0.99 dB, loss 1.63 dB.

No setting met both rows. The second revision kept 15.5 and 4 kohm, which met the offset row,
and left loop_peaking pending at the fast corners. The third revision's cell poles (Cell poles
on the extracted macro) removed the lag, and the row is met.

Gain lost to the drawn cell's wiring
------------------------------------

The drawn gain cell carries about 570 fF of wiring, most of it between the output drains and
VDD and between the outputs and the opposite quad's sources. Its extracted gain at 40 MHz is
1.2 to 1.5 dB a cell below the schematic's, and the macro's about 4 to 5 dB. The sense
resistors went from 14.5 to 15.5 kohm to hold 55 dB at ss_hot, where the extracted macro
reads about 55.5 dB.

Common-mode loop margin against accuracy
----------------------------------------

With two thirds of each load under CMFB and a 12/0.5 um CMFB pair at 40 uA, the cmfb bench
(loop broken at pb, extracted core) read 19 to 40 degrees, although the outputs sat within
21 mV of VCM. A capacitor at pb (none, 0.2 pF, 0.68 pF) moved the margin by 2 degrees at most.
Three CMFB pairs at tt and ff_cold (schematic):

- 3/1 um: 50 and 44 degrees, error not read.
- 2/2 um: 65 and 58 degrees, error 31 to 41 mV.
- 1.5/3 um: 91 and 70 degrees, error 100 to 290 mV (the pair runs out of range).

The second revision kept 2/2 um. The extracted macro then read 55 to 78 degrees and 24 to
61 mV, which left cmfb_phase_margin and cell_cm_error pending, and 2.8 dB of gain loss with a
30 mV offset at ff_hot (the first recorded attempt at offset_tolerance there). The cause is the
CMFB's low gain at low frequency against its pole at pb. The third revision's two-stage CMFB
with a Miller capacitor from pb to the sense node fixed it (CMFB amplifier at 1.08 V).

Offset tolerance at ff_hot
--------------------------

After the second revision's CMFB change, three more runs of the offset bench at ff_hot were made
on scratch copies (signoff sim with --schematic, 23 December 2026), with the gain bench beside
each for the common-mode error and the quad margin of x3:

- as committed: 3.07 dB loss, 55 mV error, −15 mV margin.
- feedback-pair source 4 to 2.3 kohm: 2.00 dB, 55 mV, −15 mV, and 1.25 dB of peaking at ff_cold.
- CMFB pair 2/2 to 3/1 um: 1.23 dB, 17 mV, 25 mV, and 44 degrees of CMFB margin at ff_cold.
- both: 0.77 dB, 17 mV, 25 mV, at the cost of both rows above.

Only the last met the row, by giving up two other rows' margins, so the sizes were kept and
offset_tolerance stayed pending at ff_hot. All three rows had one cause, the CMFB's low gain at
low frequency, and the third revision's CMFB met the row at every corner (0.22 to 0.57 dB,
signoff run of commit 7f456a9, extracted core).

CI time of the trim search
--------------------------

- Failed: clean-clone CI of commit 76cd3c8 took 543 CPU-minutes, 371 of them in the 30 trim
  runs, against the halving that finding 19 of the review of the built macro asks for.
- Cause: the search deck's steps sit on the comparator's own dynamics. On seed 1 at tt, 71 % of
  the time points lie in the five bursts, about 130 a decision, half of them in the nanosecond
  after each clock edge. Device loading takes 82 % of the time.
- Levers, seed 1 at tt, in search-deck time or Newton iterations:
  - 5 ns logic clock edges, steps up to 25 ns, start from reset with no supply ramp: −25 %, taken.
  - reltol 1e-3 in the search deck alone: −36 %, taken.
  - threshold bisection of 8 decisions from a ±15 mV bracket, taken. Source stepping in the
    trim operating points (points deck 7,076 to 2,259 iterations), taken.
  - trapezoidal integration: −23 to −41 %, not taken (the latch nodes ring after decisions).
  - DAC units merged into one device a bit: −12 %, not taken (it hides the bits' mismatch).
  - KLU, looser vntol and abstol, itl4 of 5 to 40: under 1 %, not taken.
  - triangular or sawtooth logic clock: −35 to −50 %, not taken (the logic lost clock edges).
  - ``set xtrtol=7``: −31 %, taken in 18cc650 and undone, because reference runs of seed 2 at
    trtol 1 or reltol 1e-4 gave unanimous votes where trtol 7 gave 13 of 16, so the marginal
    decisions were the simulator's.
  - digital logic clock from a d_source, its edges 0.2 ns after the noise steps: −29 %, taken,
    with the analog clock as fallback where Icarus's time runs back.
- Figure: clean-clone CI of 971baf3 took 369 CPU-minutes against 496 for 76cd3c8, run one after
  the other on one machine (74 %, green, 24 December 2026), with 76cd3c8's searched codes on all
  30 seeds. The halving stays pending (ci_time).

CI time of the main and hd3 benches
-----------------------------------

- Failed: the main and hd3 benches took 38 and 34 CPU-minutes in the CI run of 76cd3c8.
- Cause: in the main bench the logic clock's breakpoints held the steps near 2 ns for 47 us. The
  hd3 bench ran two to four 300 ns passes at 50 ps steps while it searched the amplitude.
- Levers, at tt on one core (signoff sim, 24 December 2026):
  - main: the clock runs 120 cycles from 11.5 us, the steps grow once it stops, the run ends at
    46 us: 60,019 to 13,397 iterations, gain within 0.09 dB at the five corners, taken.
  - main: ``set xtrtol=7`` moved the gain by −0.94 dB, not taken. KLU was slower, not taken.
  - hd3: the amplitude is searched on 100 ns passes at 0.1 ns steps, then one 150 ns pass is
    read: 122.6 to 48.6 s, taken. At ff_hot the old search had stopped at 390.6 mVpp.
  - hd3: KLU and fewer saved vectors changed nothing, not taken.
- Found on the way: tone_amplitude let up to one step of the fundamental into the third harmonic
  (Third harmonic window).

CI time of the operating-point benches
--------------------------------------

- Failed: the gain, seed, model, offset, loop, hp, cmfb and buffer benches spent almost all of
  their time in operating points.
- Cause: under noopiter each operating point starts with gmin stepping, which meets a NaN near
  gmin = 1e-7 and creeps on: 451 Newton iterations at VCTL = 0 against about 89 with source
  stepping (gain bench at tt, one core, 24 December 2026).
- Levers:
  - source stepping (``gminsteps=0``): gain 19,010 to 5,523 iterations, a seed 5,400 to 1,264,
    gains within 0.001 dB and levels within 7 uV at every corner, taken except in power, and
    later kept only in decks with one operating point (Operating points after the first
    analysis).
  - source stepping in the power deck: core_mw moved by −0.111 mW at ff_cold, because the
    comparator's latch started in another state, not taken (Comparator latch at rest).
  - gminfactor of 3, 5 or 100, and plain Newton first: worse, not taken.
  - KLU: no change in user time, not taken.
  - no operating point that no figure reads (``keepopinfo``), and saving only the nodes read:
    taken.
- Also found: the model's fitted gain law is degenerate, and solver noise on its block tables
  swung gain_error at ff_cold between 0.51 and 2.44 dB over six perturbed fits (Model gain law
  at the fast corners). Every post script now fails a deck whose log shows the transient
  fallback.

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

The model's gain law (steering share, replica quad, each cell's split) is fitted at each corner
to the three cells' 40 MHz gains from a block deck, and the model bench compares it with the
whole macro at 13 VCTL points (extracted core, signoff sim of the model bench, 23 December
2026). Three fits were run:

- least squares of the log gain error from one start: 0.46 dB at ss_hot, 1.68 dB at ff_cold
  (the simplex stalled on the flat end).
- the same from three starts along VCTL, each restarted once: 0.44 to 0.65 dB, but 2.11 dB at
  ff_hot (VCTL = 1.1 V).
- fourth powers of the log error, from three starts: 1.65 dB at ff_cold, 1.82 dB at ff_hot.

Two causes add at the fast corners. The macro's gain exceeds the product of the block cells and
the buffer by up to 0.9 dB near the minimum gain, because the block deck feeds each cell from
VCM. And the fit runs off to nonphysical values (a quad slope of 0.014 V and a split ratio of
4e29 at ff_cold after the trim path revision). The model keeps the three-start fit, and
model_agreement stays pending (1.52 dB at ff_hot, signoff run of commit 7f456a9) until the
gain law's parameters are measured on the circuit.

Trim search two codes from the best
-----------------------------------

The search bench (the model and the RTL in Icarus, the DAC's weights from the transistors, every
offset within ±32 mV in 0.25 mV steps) read 2 steps at all five corners against the row's 1.
The search keeps a bit when the output lies below zero, so it ends on the best code or the one
below it, and a decision within about 1.6 mV of zero is lost to the comparator's noise for some
offsets. The 16 votes are correlated through the 1 MHz prefilter. With the model's noise at
zero the bench read 1 step at tt, and at ff_cold the DAC's reach of −29.8 mV left 1.1 steps.

Fixes tried on the model with the ss_hot weights and noise: a threshold half a step above zero
left 18 of 4,000 searches two codes off, with a 25 % larger unit 5 of 4,000, and a 300 kHz
prefilter 3 of 6,000. The revision takes all three (Trim path plan), and the bench reads 1 step
at all five corners. The model's noise is now the rms behind the prefilter from .noise over
1 kHz to 1 GHz, stated as a white density, because a spot density misstates it by up to 30 %.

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

Comparator latch at rest
------------------------

- Failed: in normal mode the comparator's SR latch sat metastable (q = qb near 0.59 V) in the
  operating points of the 76cd3c8 benches at every corner but ss_hot, and the power bench's
  transient kept it there, with the NAND pair drawing crowbar current.
- Cause: nothing set the latch while CLKC stays low, and the fixture's nodeset acted only in gmin
  stepping's first step.
- Fix: an idle reset in the comparator (Trim path plan, "Comparator rest state") clears the latch
  once CLKC has been low for 140 to 320 ns and lets go within 2 ns of CLKC rising. Its devices come
  last in the block, because the kit draws mismatch in netlist order. The nodesets are gone, and
  the power bench prints q − qb under a row of its own (latch_at_rest).
- Figure: the power bench at ff_cold read q − qb = −1.32 V and core_mw = 2.573 mW (signoff sim,
  schematic comparator, 25 December 2026). On 30 seeds at tt (trim bench, commit 2cd71bb with the
  buffer's layout key taken out) every pre-trim offset was unchanged, and the searched code moved
  on 9 seeds, each at a trial within 0.97 mV of the threshold against 0.82 mV rms of noise. The
  injected trrandom noise shares the mismatch's random stream, after the new devices, so its
  realisation changed. Five thresholds fell by one 0.12 mV step of the bisection.

Third harmonic window
---------------------

- Failed: the hd3 bench's reading moved with the simulator's time grid (1.1 dB for a 29 ps shift
  of the grid at tt, scratch runs, 24 December 2026).
- Cause: tone_amplitude summed from the first time point inside the window to the last, so the
  window covered less than whole cycles, and part of the fundamental leaked into the third
  harmonic.
- Fix: the sums now run over exactly whole cycles, with both ends of the window interpolated
  onto the simulator's own points, divided by the exact window length. A measurement test puts
  a third harmonic at −60 dBc on an uneven grid that misses both window ends. The old function
  read −66.8 dBc there, and the test fails on it and on a doubled harmonic.
- Figure: on each corner's own hd3 waveform (signoff sim of the hd3 bench on commit ddfc227, gain_cell
  and ofc_pair extracted, 25 December 2026) the new reading equals a least-squares fit of the
  first five harmonics within 0.001 dB. The old function read 0.04 to 0.64 dB lower (tt −42.50
  against −42.13 dBc, ff_cold −43.18 against −42.54 dBc). The stretch row stays missed at
  ss_cold, ss_hot and ff_hot, where x3 compresses (−30.0 dBc at its output at ff_hot against
  −53.9 dBc at x2's, scratch copy of that run saving each stage).

Operating points after the first analysis
-----------------------------------------

- Failed: with the comparator and the buffer extracted, the signoff run of commit 84c17d0 fell
  back to ngspice's transient operating point at ss_cold in the gain, offset, cmfb, search and
  model benches, and in seed 10's trimmed-offset deck at tt, so those rows gave no figure.
- Cause: every analysis after the first started its source stepping from the last analysis'
  solution. In a scratch copy of the gain deck the same circuit converged as the first analysis
  and fell back as the second. Which deck misses moves with any change of the netlist (the
  schematic comparator passed, the extracted one with its arm segments merged missed more), so
  no device was at fault.
- Tried: rshunt of 1e10 in place of 3e11 (the gain deck passed, the search deck still missed two
  points); a reset before each analysis with source stepping alone (1 miss in 61 points at
  ss_cold); a reset with gmin stepping first and source stepping second (no miss in 61 points
  at ss_cold, 174 s against 98 s of user time at tt).
- Fix: every deck that solves several operating points resets the circuit before each and sets
  its alters again, and lets ngspice try gmin stepping and then source stepping. Decks with one
  operating point keep source stepping alone. The fallback in seed 10's deck had read 4.18 mV
  at −40 C where the converged point gives 1.70 mV.

Layout fault patch out of context
---------------------------------

- Failed: the first clean-clone CI run after the buffer and comparator were merged (commit
  3ae1934) failed gain_cell's configuration. The planted fault layout_pair_drain did not apply
  ("1 out of 1 hunk FAILED"), and an unapplied fault is an error, not a catch.
- Cause: the patch's context lines were the old end of the size table, which the buffer's and
  comparator's tables moved, and the block configurations had not been run after the merge.
- Fix: the patch was renewed against the new layout script and caught by LVS again
  (``signoff run signoff/gain_cell.toml`` on commit bdaa723, faults 1 of 1 passed). That run of
  CI was stopped and CI was run again on bdaa723.

Trial code not settled at the first vote
----------------------------------------

- Failed: with the search bench's model settling as the macro, the search ended two codes from
  the best at ss_cold (code_error_lsb 2, signoff sim of the search bench on commit b4587f0). On
  the macro, 2.53 steps of an 8-code trial remained at the comparator's input at the first of
  its 16 decisions (0.82 step at VOUT), 2.4 us after the code change.
- Cause: SETTLE (48 clocks) was sized for the prefilter, on a loop time constant of 0.145 us
  from the model at maximum gain. On the macro at the 35 dB setting the DAC's current first
  pulls x3 through R_T, so VOUT first moves about 1.5 times the trial's size the wrong way, and
  the loop then settles with
  0.32 to 0.74 us. The search bench ran the model at maximum gain with the tt loop at every
  corner and saw none of it.
- Fix: the search bench takes the model's settling from the macro's 8-code step and the
  prefilter's corner at each corner's 35 dB setting (rows settle_model and trial_settle), and
  SETTLE is 128 clocks (Trim path plan, "Trial settling"). The review's case of a trim gain
  below 35 dB raised the plan's first 112 clocks to 128.
- Figure: the search bench at ss_cold on commit b6ad8cf (gain_cell, ofc_pair, buffer and
  comparator extracted) reads 1 step, with 0.019 step left at the comparator's input on the
  macro and 0.019 on the model.

Trim seed at its time-out
-------------------------

- Failed: clean-clone CI of commit 86cfb88 on the landing host ended with SIGNOFF FAIL for the
  macro (failed: spec, exit 2 after 5,202 s). The part of that run's output on record names no
  row, so the cause below is read from this machine's runs, not from the failed one.
- Cause: the trim bench's seeds ran close to the bench's 15-minute time-out, past which signoff
  fails the run. In the clean-clone CI run of 10eecda they took 641 to 795 s each; in that of
  3984d5c, with the time-out at 30 minutes, 758 to 1,027 s (points 123 to 179 s, threshold 58
  to 97 s, search at trtol 1 534 to 743 s, trimmed offsets 17 to 27 s, timed by their logs),
  and 7 of the 30 went past 900 s. The seeds share the host's cores, so their time follows the
  host's load and speed. Every other bench stayed under a third of its time-out in both runs
  (search 382 and 346 s, model 286 and 315 s, of 30 minutes).
- Fix: the trim bench's time-out is 45 minutes, room for a host at half the speed of the
  3984d5c run. Nothing in the bench or the design changed.
- Figure: clean-clone CI of 9bb86ea was green, its seeds 800 to 976 s, 10 of 30 past 900 s,
  and every value the same as in the run of 3984d5c.

Buffer followers beyond the substrate tie's reach
-------------------------------------------------

- Failed: in the buffer's follower row (20 um fingers) of 7bd61a4 the top 3 um of every
  finger, dummies included, lay farther than the kit's latch-up rule (LU.b) allows from a
  substrate tie: the farthest part of N+Activ was 23.0 um from one, against 20 um. signoff's
  DRC passed the cell, because the kit's KLayout deck flags an N+Activ shape only when no part
  of it lies within 20 um of a tie.
- Cause: each row had one tap, on the lowest track under its devices, and the followers'
  fingers plus the tracks below them are taller than the rule's reach.
- Fix: a row whose diffusion reaches farther than 20 um from its own tap gets a second tap on
  a rail track above its top tracks. Only the follower row needs one; the cell grows by 1.4 um.
- Figure: farthest N+Activ from a substrate tie, measured by hand with a KLayout script (not
  kept) on each drawn cell's GDS of 96e4891: buffer 13.5 um (23.0 on 7bd61a4's), comparator
  15.8, gain_cell 12.1, ofc_pair 8.6. signoff run of the buffer on 96e4891: DRC clean, LVS
  match, extracted gain −1.36 dB at tt and −1.50 dB at ss_hot, as before.

Trim search stopped at the idle reset
-------------------------------------

- Failed: in clean-clone CI of 1158daa the trim bench's seed 6 at tt gave no value. ngspice
  stopped its search ("Timestep too small", cause unrecorded) at 29.061 us with the digital
  clock and at 21.063 us with the analog one, in each case 160 ns after a trial code was set,
  while the comparator's idle reset flipped its output latch. Both runs were at reltol 1e-3.
  The other 29 seeds finished with the digital clock.
- Cause: numerical, and not found in full. The same deck with the buffer extracted from
  7bd61a4, whose wiring differs by the new tap's rail track (under 0.5 fF a net), ran through,
  and a diagnostic copy whose logic did not read the comparator passed that bit's idle reset
  in steps of 25 to 50 ps.
- Fix: where ngspice stops, the trim command runs the search again with the same clock at
  reltol 1e-4, the other decks' tolerance; the analog clock stays for Icarus's time running back.
- Figure: seed 6's deck from that run, run by hand with ngspice: at reltol 1e-4 it ran through
  with the digital clock in 549 s and with the analog one in 707 s, both to code 19, which the
  run at 1e-3 with 7bd61a4's buffer also found (400 s, analog clock). In clean-clone CI of
  c173f0d seed 6 ran again at 1e-4 and ended on its ideal code, 19, in 866 s in all.
