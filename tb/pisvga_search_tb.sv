// Trim searches on the macro's model from many output offsets, all at once.
`timescale 1ns / 1ps

module pisvga_search_tb #(
    parameter real    WEIGHT0 = 2.0e-3,    // V at the output
    parameter real    WEIGHT1 = 4.0e-3,
    parameter real    WEIGHT2 = 8.0e-3,
    parameter real    WEIGHT3 = 16.0e-3,
    parameter real    WEIGHT4 = 32.0e-3,
    parameter real    LOWEST  = -32.0e-3,  // V, offset range
    parameter real    HIGHEST = 32.0e-3,
    parameter integer POINTS  = 257,
    parameter integer DRAWN   = 0,         // 0: evenly spaced offsets, 1: drawn from SEED
    parameter integer SEED    = 1,         // also the first noise seed, one more each point
    parameter real    THRESHOLD = 1.443e-3, // V, comparator threshold at VOUT
    parameter real    NOISE   = 1.28e-6,  // V/sqrt(Hz) at VOUT, test mode
    parameter real    VCTL    = 0.0,       // V, gain setting of the search
    parameter real    DAC_SHARE = 1.0,     // see pisvga_trim_unit
    parameter real    DAC_DIRECT = 1.552,
    parameter real    LOWPASS_FAST_HZ = 1.402e4,
    parameter real    PREFILTER_HZ = 3.1e5,
    parameter real    STEP_NS = 25.0       // model step, a twentieth of the prefilter's time constant
);

    localparam real PERIOD   = 50.0;  // 20 MHz
    localparam int  WATCHDOG = 4000;  // cycles, several searches long

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic report = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // OFFSETS
    // Drawn offsets come from an integer hash of the point and the seed, so that they do not
    // depend on the simulator's random generator.
    function automatic real uniform(input integer index, input integer seed);
        logic [31:0] x;
        x = (32'(index) * 32'h9E3779B1) ^ (32'(seed) * 32'h85EBCA77);
        x = x ^ (x >> 16);
        x = x * 32'h7FEB352D;
        x = x ^ (x >> 15);
        x = x * 32'h846CA68B;
        x = x ^ (x >> 16);
        uniform = x / 4294967296.0;
    endfunction

    function automatic real point_offset(input integer index);
        if (DRAWN != 0) point_offset = LOWEST + (HIGHEST - LOWEST) * uniform(index, SEED);
        else            point_offset = LOWEST + (HIGHEST - LOWEST) * index / (POINTS - 1);
    endfunction

    // ONE SEARCH A POINT
    logic [POINTS-1:0] finished;

    for (genvar index = 0; index < POINTS; index++) begin : point
        logic       short, fast, clkc, done, cmpo;
        logic [4:0] dac, code;

        pisvga_trim_unit #(
            .OFFSET(point_offset(index)),
            .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2), .WEIGHT3(WEIGHT3), .WEIGHT4(WEIGHT4),
            .STEP_NS(STEP_NS),
            .SEED(SEED + index), .THRESHOLD(THRESHOLD), .NOISE(NOISE),
            .VCTL(VCTL), .DAC_SHARE(DAC_SHARE), .DAC_DIRECT(DAC_DIRECT),
            .LOWPASS_FAST_HZ(LOWPASS_FAST_HZ), .PREFILTER_HZ(PREFILTER_HZ)
        ) unit (
            .clk(clk), .rst_n(rst_n), .test(test), .fuse(5'b00000), .drive_cmp(1'b0), .bench_cmp(1'b0),
            .drive_dac(1'b0), .bench_dac(5'd0),
            .short(short), .fast(fast), .clkc(clkc), .done(done), .dac(dac), .code(code), .cmpo(cmpo)
        );

        assign finished[index] = done;

        always @(posedge report) $display("point %0d %0d %b %.9e", index, dac, done, point_offset(index));
    end

    // RESET, THEN TEST MODE
    // test rises straight after reset, so the search starts from the cold start's first cycle.
    // A point that never finishes is reported with done low.
    initial begin
        int cycles;
        #(PERIOD / 5) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        test = 1'b1;
        cycles = 0;
        while (finished !== '1 && cycles < WATCHDOG) begin
            @(negedge clk);
            cycles++;
        end
        report = 1'b1;
        #1;
        $display("points = %0d", POINTS);
        $finish;
    end

endmodule
