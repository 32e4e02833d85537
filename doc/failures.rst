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
a seed. It is now a bisection of twelve settled decisions on a DC drive, with no lag and
0.015 mV resolution, in about 30 seconds.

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
