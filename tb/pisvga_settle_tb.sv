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

    localparam real PERIOD  = 50.0;
    localparam real STEP_AT = 2000.0 + STEP_NS / 2;  // between two model updates, SHORT and FAST high
    localparam real END_NS  = 20000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] code_in = 5'd16;
    logic short, fast, clkc, done, cmpo;
    logic [4:0] dac, code;

    always #(PERIOD / 2) clk = ~clk;

    // The logic only holds the model in test mode here. The bench sets its DAC code.
    pisvga_trim_unit #(
        .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2), .WEIGHT3(WEIGHT3), .WEIGHT4(WEIGHT4),
        .STEP_NS(STEP_NS), .NOISE(0.0),
        .VCTL(VCTL), .DAC_SHARE(DAC_SHARE), .DAC_DIRECT(DAC_DIRECT),
        .LOWPASS_FAST_HZ(LOWPASS_FAST_HZ), .PREFILTER_HZ(PREFILTER_HZ)
    ) unit (
        .clk(clk), .rst_n(rst_n), .test(1'b1), .fuse(5'b00000), .drive_cmp(1'b0), .bench_cmp(1'b0),
        .drive_dac(1'b1), .bench_dac(code_in),
        .short(short), .fast(fast), .clkc(clkc), .done(done), .dac(dac), .code(code), .cmpo(cmpo)
    );

    // MID CODE, THEN BIT 3
    initial begin
        #(PERIOD / 5) rst_n = 1'b1;
        #(STEP_AT - STEP_NS - PERIOD / 5);
        if (short !== 1'b1 || fast !== 1'b1) $display("error: the model is not in test mode at the step");
        $display("loop_gain = %.9e", unit.model.loop_gain);
        $display("settle before %.9e %.9e", unit.voutp - unit.voutn, unit.model.sensed);
        #(STEP_NS);
        code_in = 5'd24;
        #(FIRST_NS);
        $display("settle first %.9e %.9e", unit.voutp - unit.voutn, unit.model.sensed);
        #(END_NS - FIRST_NS);
        if (short !== 1'b1 || fast !== 1'b1) $display("error: the model left test mode");
        $display("settle end %.9e %.9e", unit.voutp - unit.voutn, unit.model.sensed);
        $finish;
    end

endmodule
