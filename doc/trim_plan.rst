Trim path plan
==============

The trim search runs in test mode at the 35 dB setting, with the input shorted to VCM and
FAST on. For each bit from the MSB, the logic sets the trial code, waits SETTLE (128 cycles of
20 MHz, 6.4 us) and clocks the comparator 16 times, once every 100 ns. The bit is kept when at
least 9 of the 16 decisions say that VOUTP − VOUTN lies below the comparator's threshold. The
search therefore ends on the highest code whose output lies below the threshold. The
comparator reads the buffer's outputs (VOUT, common mode about 0.51 V at tt) through an RC
prefilter.

This revision changes the comparator's threshold, its prefilter and the DAC's unit current.

Why the search misses
---------------------

The one-step row asks that, from every output offset within ±32 mV, the search ends within
one step of the best code (model). With the threshold at zero the search truncates, so it ends on the best
code or one below it even without noise. The output noise then moves some decisions that lie
more than half a step from the threshold, and those searches end two codes from the best.

.. list-table:: Search bench on the model at the last CI run (1 MHz prefilter, zero threshold)
   :header-rows: 1

   * - corner
     - step (mV)
     - noise at VOUT (uV/√Hz)
     - reach below and above mid code (mV)
     - worst distance (codes)
   * - tt
     - 2.18
     - 1.45
     - −32.7 / +34.9
     - 2
   * - ss_hot
     - 2.35
     - 1.89
     - −35.2 / +37.7
     - 2
   * - ss_cold
     - 2.24
     - 1.77
     - −33.6 / +35.9
     - 2
   * - ff_cold
     - 1.99
     - 1.02
     - −29.8 / +31.8
     - 2
   * - ff_hot
     - 2.04
     - 1.07
     - −30.6 / +32.8
     - 2

The noise density is from .noise at 300 kHz in test mode, and the model takes it as white
below the prefilter's corner. At 1 MHz each decision sees about 2.4 mV rms at ss_hot, which is
about one step, and 16 decisions 100 ns apart behind a 160 ns time constant are worth only
about six independent ones. At ff_cold the DAC cannot cancel −32 mV (reach −29.8 mV), so the
best code there leaves 1.1 steps.

Changes
-------

Half-step threshold
  The comparator's threshold moves to half a step above zero, so the search ends on the code
  whose output lies nearest zero. A current I_H is pushed into a tap on the VOUTN arm of the
  prefilter, R_H of rppd from VOUTN, and the comparator decides high when
  VOUTP − VOUTN > I_H·R_H. The step at VOUT is 2·I_LSB·R_T·g, with g = 0.78 at tt (the
  buffer's gain and the loop). With I_H = I_LSB/4, I_H·R_H = step/2 needs R_H = 4·g·R_T,
  7.0 kohm for R_T = 2.24 kohm. I_H and I_LSB come from the same IREF mirror and R_H and R_T
  are both rppd, so the ratio holds over process and temperature apart from g.

  I_H comes from four PMOS in series on the DAC's turnaround gate PTURN, each the size of the
  DAC's cascode-bias device, in one n-well at VDD. The narrow devices run about 14 % above a
  quarter of a unit, so R_H is 6.2 kohm. The current leaves the DAC on a new port (HALF) and
  enters the comparator on a new port of the same name. It flows through R_H into the follower
  output, which has about 0.3 kohm, and moves VOUT by about 0.06 mV in both modes.

Prefilter at 310 kHz
  Each arm becomes 66 kohm of rppd (6.2 kohm to the tap and 60 kohm on, with the VOUTP arm
  drawn the same). The floating capacitor grows from 1.95 to 3.9 pF as two 1.95 pF cap_cmim
  halves turned opposite ways, so that each input carries one bottom plate, and
  2·R·C = 510 ns. Each decision then sees about 0.9 mV rms at ss_hot, and the 16 decisions
  span about three time constants, so the majority is close to the sign of the output averaged
  over 1.6 us.

  The loop's settling after a trial code, which SETTLE must also cover, is set out under
  "Trial settling" below.

DAC unit current 25 % up
  I_LSB goes from 0.625 to 0.78 uA. The replica branch, the cascode-bias branch and the
  sum-current return pair scale by 1.25, and the switches keep their sizes. The step becomes
  about 2.5 mV at ff_cold, 2.7 mV at tt and 2.9 mV at ss_hot, and the reach at least −36 mV
  below the mid code at every corner. The sum current goes from 19.4 to 24.2 uA, about 6 uW
  more in the core. The steps depart from the 2 mV of the original plan, because at 0.625 uA
  the reach at ff_cold is −29.8 mV and noise against step at ss_hot sets how often the search
  misses.

The logic, the loop, the gain cells and the drawn core are unchanged.

Expected result
---------------

Before the netlists changed, we ran the search on the model (the logic in Icarus) from drawn
offsets within ±32 mV with the ss_hot step and noise, where noise against step is worst, and
with the threshold and prefilter set in the model (24 December 2026, a scratch copy of the
search testbench with those as parameters; the step and noise are the search bench's figures
at ss_hot before the revision):

.. list-table::
   :header-rows: 1

   * - threshold
     - prefilter
     - unit current
     - searches two codes off
   * - zero
     - 1 MHz
     - 0.625 uA
     - 25 of 1,000 (tt weights and noise)
   * - half step
     - 1 MHz
     - 0.625 uA
     - 18 of 4,000
   * - half step
     - 1 MHz
     - 0.78 uA
     - 5 of 4,000
   * - half step
     - 300 kHz
     - 0.625 uA
     - 3 of 6,000
   * - half step
     - 300 kHz
     - 0.78 uA
     - 0 of 6,000

None of 6,000 is consistent with a rate near 1e-4. The records after the change are in the
trim search records.

The residual after trim is at most 1.5 steps (4.4 mV at ss_hot), because noise can still move
the search one code from the nearest, plus the comparator's own offset (1.2 mV rms over the
seeds at tt), against the 15 mV of the residual rows. The search takes as long as before.

The comparator's offset is not in the threshold budget. A die whose offset exceeds one step
ends two codes from the best for some offsets, so the one-step row holds on the model at each
corner's nominal threshold, and the seeds are judged by the residual rows.

Comparator rest state
---------------------

The comparator's output latch is a cross-coupled NAND pair driven from the StrongARM's
regeneration nodes. While CLKC is low the StrongARM is in reset, both of its latch nodes sit
low, and the NAND pair only holds what it held before. Nothing sets that state. In normal mode
CLKC stays low for good, and an operating point (or a die after power-up) can leave Q and QB
anywhere, including the metastable point where both NANDs draw crowbar current. The
logic reads CMPO only at the clock edge that ends each high phase of CLKC, so the latch has to
hold a decision through one 50 ns low phase of the search, and no longer.

We add an idle reset inside the comparator. It clears the latch (Q low, QB high, CMPO low) once
CLKC has been low for much longer than one low phase, and lets go within 2 ns of CLKC rising,
before the StrongARM has decided.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - role
   * - xidp (PMOS, gate CK1)
     - 1 / 0.13
     - precharges the idle node IL to VDD while CLKC is high
   * - xidn (NMOS, gate VDD)
     - 0.15 / 20
     - always-on weak sink that discharges IL while CLKC is low
   * - xidc (NMOS gate capacitor on IL)
     - 8 / 4
     - sets the idle delay, in inversion over the whole swing that matters
   * - xirn, xirp (inverter IL to RST)
     - 0.3 / 0.13, 0.6 / 0.13
     - turns the slow ramp on IL into a clean RST
   * - xrst (NMOS, Q to VSS, gate RST)
     - 0.6 / 0.13
     - pulls Q low, so QB rises and the pair rests with no device in conflict

CK1 is the comparator's first clock inverter (high while CLKC is low), so the reset adds one
small gate to that node. The weak sink's gate is tied to VDD rather than to a clock, so its
20 um gate loads no clock node. It draws up to about 2 uA from the precharge device while CLKC
is high (ff_cold), and only leakage at rest. The logic never parks CLKC high, so that current
flows only during a burst of decisions. The StrongARM, its prefilter and the threshold current
are unchanged, so the decisions stay symmetric.

The six devices come last in the comparator's netlist. The kit draws each device's mismatch in
netlist order, so devices placed ahead of the StrongARM would give every later device of a seed
a new draw, and the seeds' thresholds and codes would move for that reason alone.

Scratch runs of the comparator alone (schematic, 25 December 2026; input 3 mV over the
threshold, 4 us transient with three 20 MHz clock periods after 2 us of idle) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - IL lowest in a 50 ns low phase (V)
     - CLKC falling to CMPO cleared (ns)
     - CLKC rising to CMPO set after idle (ns)
   * - tt
     - 1.05
     - 208
     - 1.9
   * - ss_cold
     - 0.95
     - 216
     - 3.0
   * - ss_hot
     - 0.99
     - 316
     - 2.7
   * - ff_cold
     - 1.08
     - 138
     - 1.4
   * - ff_hot
     - 1.15
     - 213
     - 1.5

The operating point with CLKC low has Q = 0 and QB = VDD at all five corners with no nodeset.
The shortest idle delay (138 ns at ff_cold) is close to three low phases of the search, and the
latch holds every decision until the logic has read it. Between bits (SETTLE, 6.4 us) the
latch is cleared, which the logic does not see, because it reads no decision there.

Expected effects:

- The power bench's transient starts from a latch at rest, so the idle current carries no
  crowbar current. The bench prints q − qb, which must be −VDD.
- The first CMPO after power-up or after a long idle is low.
- The threshold deck's single decisions start from the cleared latch and overwrite it, so the
  thresholds and the 30 searched codes should not move. A seed whose code moves needs a vote
  within the comparator's noise of its threshold to explain it.
- The nodesets on the latch in the benches are removed.

The codes on 30 seeds, run with the reset in the schematic comparator, are compared with the
run before it in the design failure log ("Comparator latch at rest").

Trial settling
--------------

Each trial code must have settled at the comparator's input when the first of its 16 decisions
is taken. Bit k's trial moves the DAC by 2^k codes from the code before it, whichever way the
bit above went, so the largest trial step is 8 codes (bit 3). Bit 4 tries the mid code. With
blank fuses the DAC holds it from reset, and with any other fused code it moves there as SHORT
rises, START + SETTLE clocks before bit 4's first decision.

The macro does not settle as one lowpass. In test mode at the 35 dB setting the DAC's new
current first pulls x3's outputs through R_T, so VOUT moves against the step by about 1.5 times
its settled size. The loop then takes it over with one pole whose time constant (0.32 to
0.74 us over the corners) is two to five times the 0.145 us that the first plan took from the
model, and the comparator's prefilter lags the result. We ran an 8-code step (code 16 to 24
through a 1 ns edge) on the macro at each corner's 35 dB setting, with SHORT and FAST high,
gain_cell, ofc_pair, buffer and comparator extracted and no mismatch (scratch decks on commit
b5e7dca, 25 December 2026). The pole is fitted to VOUT from 0.5 to
2.4 us after the step, and its starting remainder counts the wrong-way start.

.. list-table::
   :header-rows: 1

   * - corner
     - loop time constant (us)
     - starting remainder
     - prefilter corner (kHz)
     - left at the comparator input after 2.4 us (steps)
     - after 6.4 us (steps)
   * - tt
     - 0.491
     - 2.57
     - 304
     - 0.91
     - 0.001
   * - ss_cold
     - 0.743
     - 2.59
     - 255
     - 2.53
     - 0.019
   * - ss_hot
     - 0.655
     - 2.51
     - 250
     - 2.03
     - 0.010
   * - ff_cold
     - 0.364
     - 2.56
     - 378
     - 0.29
     - below 0.001
   * - ff_hot
     - 0.323
     - 2.46
     - 370
     - 0.22
     - below 0.001

At the old SETTLE of 48 clocks (2.4 us) an 8-code trial still lies 2.5 steps short of its value
at the comparator's input at ss_cold when voting starts, and the search can end two codes from
the best. The search bench could not see it while its model ran at maximum gain with the tt
loop.

Change
  SETTLE goes from 48 to 128 clocks (6.4 us), so that an 8-code trial leaves at most a tenth of
  a step at the comparator's input at the first decision at every corner (0.019 step at
  ss_cold). A tenth of a step is about a third of one decision's prefiltered noise (0.7 to
  0.9 mV rms against steps of 2.5 to 2.9 mV), so it moves only offsets that noise already
  splits. The loop settles more slowly at lower gain, and at ss_cold 128 clocks keep the tenth
  of a step down to a trim gain of about 31.5 dB, so VCTL on the tester must set the gain no more
  than 3.5 dB below 35 dB. One bit a step, 16 decisions a bit, the keep rule of 9, START, the
  loop, the DAC and the comparator are unchanged. The search takes
  2 + START + 5 × (SETTLE + 32) = 894 clocks, so ``done`` rises 44.7 us after the logic's first
  clock instead of 24.7 us. The transistor-level search in CI simulates 45 us instead of 25 us,
  but the settling phases take few time steps, because the comparator is idle.

  A faster FAST state is not taken. The prefilter alone needs about 2.8 us at ss_cold to leave
  a tenth of a step of an 8-code trial, and FAST also runs at maximum gain during START, where a
  loop five times faster would cross over near 20 MHz and need its own stability work. A settle
  time that shrinks with the trial's size would save about 3.5 us of the search, or about 9 us
  if bit 4, whose trial code the DAC already holds, skipped its wait, at the cost of a table in
  the logic. It is not taken either.

The search bench now takes the model's settling from the macro at each corner: the 8-code step
above gives the loop's time constant and starting remainder, and an AC run gives the
prefilter's corner. The model runs at the corner's 35 dB VCTL, and its fast lowpass corner and
DAC direct share are set so that at its own loop gain there it follows the macro's pole and
start. The bench holds the model's remainder at the comparator's input at the first decision
against the macro's (own row settle_model), and the macro's against a tenth of a step (own row
trial_settle).

