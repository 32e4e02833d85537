// Real-number model of the pisvga amplifier, offset loop, trim DAC and comparator.
`timescale 1ns / 1ps

// Defaults are tt with the extracted core: the gain law, loop and DAC from the model bench at
// tt, the comparator threshold and noise density from the search bench at tt.
module pisvga_model #(
    // SUPPLY AND LEVELS
    parameter real vout_cm_v             = 0.5076,  // follower output level

    // GAIN CONTROL
    // The steering pair moves a share of its current to the cross replica, and the replica
    // quad turns the currents into VQS - VQC, from dv_max_v down to dv_min_v.
    parameter real steer_mid_v           = 0.803,   // VCTL at an even share
    parameter real steer_slope_v         = 0.03913, // n*Ut of the steering pair
    parameter real steer_degeneration_v  = 0.07347, // tail current times the degeneration resistor
    parameter real replica_slope_v       = 0.07808, // n*Ut of the replica quad
    parameter real dv_max_v              = 0.1699,  // VQS - VQC at VCTL = 0
    parameter real dv_min_v              = 0.01014, // VQS - VQC at VCTL = VDD

    // GAIN CELLS AT 40 MHZ
    // A cell's gain is its gm*Ro times the quad's split, and Ro rises with the split.
    parameter real quad_slope_v          = 2.373,   // split = tanh((dv - quad_null_v) / quad_slope_v)
    parameter real quad_null_v           = -0.03261, // dv of zero gain at 40 MHz
    parameter real split_load_ratio      = 839.1,   // rise of Ro from balanced quad to full split
    parameter real first_gain            = 1408,    // gm*Ro of x1 with the offset pair and x2 as load
    parameter real middle_gain           = 1612,    // gm*Ro of x2 with x3 as load
    parameter real last_gain             = 1450,    // gm*Ro of x3 with the buffer and the loop as load
    parameter real buffer_gain           = 0.8629,

    // OFFSET LOOP
    parameter real loop_gain_max         = 565.5,   // DC loop gain at VCTL = 0
    parameter real lowpass_hz            = 1436,    // 1 / (2 pi 2 R_LP C_F)
    parameter real lowpass_fast_hz       = 1.402e+04, // with FAST high
    parameter real offset_in_v           = 0,       // input-referred offset of the cascade

    // TRIM DAC AT VOUT
    // The DAC's drop on R_T, times the buffer's gain. The loop passes (T - r)/(1 + T) of it.
    parameter real dac_zero_v            = -0.04601, // at code 0
    parameter real dac_bit0_v            = 0.002954,
    parameter real dac_bit1_v            = 0.005909,
    parameter real dac_bit2_v            = 0.01182,
    parameter real dac_bit3_v            = 0.0237,
    parameter real dac_bit4_v            = 0.04751,
    parameter real dac_direct            = 1.552,   // x3's own move against the DAC's drop on R_T, before the loop answers

    // COMPARATOR
    parameter real prefilter_hz          = 3.1e5,   // RC prefilter, differential
    parameter real comparator_offset_v   = 0.001443, // threshold of VOUTP - VOUTN
    parameter real noise_density         = 1.28e-06,  // V/sqrt(Hz) at VOUT, differential, test mode
    parameter integer noise_seed            = 1,

    parameter real step_ns               = 0.5
) (
    input  real        vinp,  vinn,   // V, input pins (common mode near VCM)
    input  real        vctl,          // V, 0 = maximum gain, VDD = minimum gain
    input  logic       short,         // test mode: inputs shorted to VCM
    input  logic       fast,          // loop's fast settling (bypasses most of the lowpass arms)
    input  logic       clkc,          // comparator clock, decides on the rising edge
    input  logic [4:0] d,             // trim DAC code
    output real        voutp, voutn,  // V, buffer outputs
    output logic       cmpo           // 1 when VOUTP > VOUTN (latched until the next rising edge)
);

    localparam real PI = 3.14159265358979;

    real dv;              // VQS - VQC
    real split;           // straight minus cross share of the quads' current
    real share_max;
    real cell_share;      // cell gain over its gm*Ro
    real chain_gain;      // VINP - VINN to x3 at 40 MHz
    real loop_gain;
    real dac_out;         // DAC's drop on R_T, at VOUT
    real drive;           // cascade input, with offset
    real filtered;        // loop lowpass output, referred to x3
    real x3;              // x3 output, differential
    real vout;            // VOUTP - VOUTN
    real sensed;          // comparator prefilter output
    integer seed;
    bit settled;

    // GAIN LAW
    function automatic real steer_share(input real control);
        real low, high, middle;
        low = 1.0e-12;
        high = 1.0 - 1.0e-12;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (steer_mid_v + steer_slope_v * $ln(middle / (1.0 - middle))
                + steer_degeneration_v * (2.0 * middle - 1.0) < control)
                low = middle;
            else
                high = middle;
        end
        steer_share = 0.5 * (low + high);
    endfunction

    function automatic real quad_dv(input real control);
        real bleed;
        bleed = 1.0 / ($exp((dv_max_v - dv_min_v) / replica_slope_v) - 1.0);
        quad_dv = dv_min_v + replica_slope_v * $ln((1.0 + bleed) / (steer_share(control) + bleed));
    endfunction

    function automatic real quad_split(input real difference);
        real x;
        x = (difference - quad_null_v) / quad_slope_v;
        if (x > 20.0) x = 20.0;
        if (x < -20.0) x = -20.0;
        quad_split = ($exp(x) - $exp(-x)) / ($exp(x) + $exp(-x));
    endfunction

    initial begin
        seed = noise_seed;
        settled = 0;
        filtered = 0.0;
        sensed = 0.0;
        cmpo = 1'b0;
        split = quad_split(quad_dv(0.0));
        share_max = split * (1.0 + split_load_ratio * split) / (1.0 + split_load_ratio);
    end

    // CLOCKED UPDATE
    // The loop state relaxes exactly for the step, so the step only has to resolve the input.
    always #(step_ns) begin : update
        real tau, target, noise;

        dv = quad_dv(vctl);
        split = quad_split(dv);
        cell_share = split * (1.0 + split_load_ratio * split) / (1.0 + split_load_ratio);
        chain_gain = first_gain * middle_gain * last_gain * cell_share * cell_share * cell_share;
        loop_gain = loop_gain_max * (cell_share / share_max) * (cell_share / share_max);

        dac_out = dac_zero_v + (d[0] ? dac_bit0_v : 0.0) + (d[1] ? dac_bit1_v : 0.0)
                + (d[2] ? dac_bit2_v : 0.0) + (d[3] ? dac_bit3_v : 0.0) + (d[4] ? dac_bit4_v : 0.0);
        drive = (short === 1'b1 ? 0.0 : vinp - vinn) + offset_in_v;

        // Offset loop: x3 = A*drive - T*filtered - r*D, where D is the DAC's drop on R_T and r*D
        // the move that the DAC's current gives x3's output at once. The lowpass follows x3 less D.
        target = (chain_gain * drive - (1.0 + dac_direct) * dac_out / buffer_gain) / (1.0 + loop_gain);
        tau = 1.0e9 / (2.0 * PI * (fast === 1'b1 ? lowpass_fast_hz : lowpass_hz));
        if (!settled) begin
            filtered = target;
            settled = 1;
        end else
            filtered = target + (filtered - target) * $exp(-step_ns * (1.0 + loop_gain) / tau);
        x3 = chain_gain * drive - loop_gain * filtered - dac_direct * dac_out / buffer_gain;
        vout = buffer_gain * x3;

        voutp = vout_cm_v + 0.5 * vout;
        voutn = vout_cm_v - 0.5 * vout;

        // Comparator sees the output through its prefilter, with the chain's noise added there.
        // The density is an estimate from .noise in test mode, white below the prefilter corner.
        noise = noise_density / $sqrt(2.0 * step_ns * 1.0e-9) * ($dist_normal(seed, 0, 1000000) / 1.0e6);
        sensed = vout + noise + (sensed - vout - noise) * $exp(-2.0 * PI * prefilter_hz * step_ns * 1.0e-9);
    end

    // DECISION
    always @(posedge clkc)
        cmpo <= (sensed > comparator_offset_v);

endmodule
