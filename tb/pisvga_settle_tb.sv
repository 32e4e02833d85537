// An 8-code trial step of the trim DAC on the macro's model, in test mode.
`timescale 1ns / 1ps

module pisvga_settle_tb #(
    parameter real WEIGHT0 = 2.0e-3,   // V at the output, settled bit weights
    parameter real WEIGHT1 = 4.0e-3,
    parameter real WEIGHT2 = 8.0e-3,
    parameter real WEIGHT3 = 16.0e-3,
    parameter real WEIGHT4 = 32.0e-3,
    parameter real VCTL    = 0.0,      // V, gain setting of the search
    parameter real DAC_SHARE = 1.0,    // see pisvga_trim_unit
    parameter real DAC_DIRECT = 1.552,
    parameter real LOWPASS_FAST_HZ = 1.402e4,
    parameter real PREFILTER_HZ = 3.1e5,
    parameter real FIRST_NS = 2400.0,  // code change to the first decision
    parameter real STEP_NS  = 25.0     // as in the search testbench
);

    localparam real STEP_AT = 2000.0 + STEP_NS / 2;  // between two model updates
    localparam real END_NS  = 20000.0;

    real vctl = VCTL;
    real vcm = 0.6;
    real voutp, voutn;
    logic [4:0] d = 5'd16;
    logic cmpo;

    pisvga_model #(
        .dac_zero_v(-WEIGHT4 / DAC_SHARE),
        .dac_bit0_v(WEIGHT0 / DAC_SHARE),
        .dac_bit1_v(WEIGHT1 / DAC_SHARE),
        .dac_bit2_v(WEIGHT2 / DAC_SHARE),
        .dac_bit3_v(WEIGHT3 / DAC_SHARE),
        .dac_bit4_v(WEIGHT4 / DAC_SHARE),
        .dac_direct(DAC_DIRECT),
        .lowpass_fast_hz(LOWPASS_FAST_HZ),
        .prefilter_hz(PREFILTER_HZ),
        .noise_density(0.0),
        .step_ns(STEP_NS)
    ) model (
        .vinp(vcm), .vinn(vcm), .vctl(vctl),
        .short(1'b1), .fast(1'b1), .clkc(1'b0), .d(d),
        .voutp(voutp), .voutn(voutn), .cmpo(cmpo)
    );

    // MID CODE, THEN BIT 3
    initial begin
        #(STEP_AT - STEP_NS);
        $display("loop_gain = %.9e", model.loop_gain);
        $display("settle before %.9e %.9e", voutp - voutn, model.sensed);
        #(STEP_NS);
        d = 5'd24;
        #(FIRST_NS);
        $display("settle first %.9e %.9e", voutp - voutn, model.sensed);
        #(END_NS - FIRST_NS);
        $display("settle end %.9e %.9e", voutp - voutn, model.sensed);
        $finish;
    end

endmodule
