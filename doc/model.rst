Real-number model
=================

``model/pisvga_model.sv`` is a real-number model of the macro for the chip team's
simulations in Icarus (``iverilog -g2012``). It updates every 0.5 ns. The gain at 40 MHz is
memoryless, while the offset loop, the comparator's prefilter and its noise carry state.

Equations
---------

- gain_ctrl: the steering pair gives the cross replica a share x of its current, with
  VCTL = steer_mid_v + steer_slope_v ln(x/(1 − x)) + steer_degeneration_v (2x − 1). The replica
  quad turns the share into VQS − VQC, which falls from dv_max_v to dv_min_v.
- Each cell's gain is its gm·Ro times a share of the quad's split, tanh((ΔV − quad_null_v) /
  quad_slope_v), with Ro rising with the split by split_load_ratio.
- Offset loop: x3 = A·u − T·f − r·D, and f follows x3 less the DAC's drop D on R_T with the
  lowpass corner (or its fast value). T scales with the square of the cell gain, from
  loop_gain_max at VCTL = 0. The DAC's current first pulls x3's output through R_T, by r·D
  (dac_direct), before the loop takes it over, so a code step starts the wrong way.
- D at VOUT is dac_zero_v plus the bit weights, and the loop passes (T − r)/(1 + T) of it.
- The comparator decides on the prefiltered output plus white noise of noise_density, against
  comparator_offset_v.

The defaults are tt with the extracted core. The comparator offset (−0.023 mV) and the noise
density (1.45 uV/√Hz at VOUT in test mode, from .noise at 300 kHz) come from the trim bench at
tt without mismatch. The noise density is an estimate, and the search sees it through the
prefilter.

Trial step in test mode
-----------------------

The search bench (Trim search records) runs the model in test mode at each corner's 35 dB
setting, with the settling of an 8-code trial step taken from the macro at the same corner:
the time constant and starting remainder of the macro's step at VOUT, and the comparator's
prefilter corner from an AC run. At that VCTL the fitted gain law gives the model a loop gain
far above the macro's (186 at tt on the search bench's tt run of commit f16a0e6, where the
macro's 0.49 us step with the fast lowpass near 14 kHz implies about 22), so the bench sets
the fast lowpass corner that makes the model's pole the macro's (1.73 kHz at tt), and the
DAC direct share and the DAC's drop that give the macro's wrong-way start and settled weights.
The model's own lowpass_fast_hz (the block's corner) then holds only at maximum gain. The
default dac_direct (1.55) is the tt figure of that run.

Agreement bench
---------------

``tools/model_bench.py`` (bench ``model``) simulates the blocks at the corner: one deck holds
bias, gain_ctrl, and three gain cells each fed from VCM with its own load (x2 with the offset
pair, x3, and the buffer with the lowpass and DAC). It sweeps VQS − VQC with a DC sweep and the
cells' gains at 40 MHz at 13 VCTL points, measures the loop's DC parts at maximum gain, the
lowpass corner normal and fast, and the DAC's levels at codes 0 and 2^k. The gain law is fitted
to the cells' gains, with VQS − VQC at both ends taken from gain_ctrl. The parameters go to
``pisvga_model_params.svh`` in the run folder. The model then runs in Icarus at the same
points, and the macro runs in ngspice as in the gain_seeds bench.

The fitted law holds the cells' gains, not VQS − VQC in between: ``dv_error_db`` prints how far
the model's ΔV lies from gain_ctrl's (2.8 dB at tt, 5.0 dB at ff_cold). The split law alone
could not follow the cells, because a cell's gain also moves with the quad's common mode, so
the fitted parameters (a gm·Ro near 220 with a split_load_ratio near 1000) are not the
physical ones. The fit restarts from three points because the simplex stalled once at
ff_cold on a flat end (1.68 dB).

Results of ``signoff sim signoff/pisvga.toml model`` (gain_error_db, largest |model − transistors|):

.. list-table::
   :header-rows: 1

   * - corner
     - commit
     - gain_error_db
     - worst VCTL (V)
     - model / transistor maximum (dB)
   * - tt
     - 3c364c8
     - 0.65
     - 0.8
     - 61.0 / 60.7
   * - ss_hot
     - 604e821 (one fit start)
     - 0.46
     - 0.09
     - 57.7 / 57.3
   * - ff_cold
     - 3c364c8
     - 0.53
     - 0.55
     - 63.3 / 63.3

The bench took about 50 s at tt. On commit b567061 it also read 0.44 dB at ss_cold and
2.11 dB at ff_hot (VCTL = 1.1 V), a miss that the design failure log records under "Model gain
law at the fast corners".

Gain step
---------

``make model-step`` runs ``model/pisvga_model_step_tb.sv``: a 0.2 mV tone at 40 MHz, VCTL from
0.729 V (35 dB at tt) to 0 V at 10 us and back at 25 us, with a 4-period envelope. On the tt
defaults the envelope is 11.3 mV before the step, 225.0 mV within the first window after it,
and 11.3 mV again after the step back. The model has no dynamics in its gain law, so the
step is complete in one window. The circuit's own step (VQS and VQC behind 0.94 pF each) was
not simulated.

Gain law at 121 points
----------------------

``make model-law`` ran on commit b567061 (23 December 2026, extracted core) and fitted the law
at 121 VCTL points at each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - gain_error_db
     - worst VCTL (V)
     - model / transistor maximum (dB)
   * - tt
     - 0.82
     - 1.2
     - 61.0 / 60.7
   * - ss_cold
     - 0.53
     - 1.08
     - 58.2 / 57.8
   * - ss_hot
     - 0.45
     - 0.02
     - 57.7 / 57.3
   * - ff_cold
     - 2.34 (miss)
     - 0.83
     - 63.3 / 63.3
   * - ff_hot
     - 1.94 (miss)
     - 1.09
     - 61.7 / 61.6

The fine sweep misses at both fast corners, in the steep part of the law at ff_cold and near
the minimum at ff_hot, where the 13-point bench saw 0.54 and 2.11 dB.
