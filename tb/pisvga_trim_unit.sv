// One trim loop: pisvga_trim searching on the macro's model.
`timescale 1ns / 1ps

module pisvga_trim_unit #(
    parameter real    OFFSET  = 0.0,      // V, differential output at the mid code
    parameter real    WEIGHT0 = 2.0e-3,   // V at the output, nominal bit weights
    parameter real    WEIGHT1 = 4.0e-3,
    parameter real    WEIGHT2 = 8.0e-3,
    parameter real    WEIGHT3 = 16.0e-3,
    parameter real    WEIGHT4 = 32.0e-3,
    parameter real    STEP_NS = 5.0,      // the model solves its gain law at every step, so 0.5 ns is slow
    parameter integer SEED    = 1,
    parameter real    THRESHOLD = 1.443e-3, // V, comparator threshold at VOUT
    parameter real    NOISE   = 1.28e-6  // V/sqrt(Hz) at VOUT, test mode
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [4:0] fuse,
    input  logic       drive_cmp,  // bench decides in place of the comparator
    input  logic       bench_cmp,
    output logic       short,
    output logic       fast,
    output logic       clkc,
    output logic       done,
    output logic [4:0] dac,
    output logic [4:0] code,
    output logic       cmpo
);

    real voutp, voutn;
    real vcm = 0.6;
    real vctl = 0.0;  // maximum gain, where the loop passes 99.8 % of the DAC's shift
    logic cmp;

    assign cmp = drive_cmp ? bench_cmp : cmpo;

    // OFFSET AS A DAC SHIFT
    // In test mode a static offset adds to the output as the DAC's own shift does, so the
    // offset moves the code-0 output and the mid code lands exactly on OFFSET.
    pisvga_model #(
        .dac_zero_v(OFFSET - WEIGHT4),
        .dac_bit0_v(WEIGHT0),
        .dac_bit1_v(WEIGHT1),
        .dac_bit2_v(WEIGHT2),
        .dac_bit3_v(WEIGHT3),
        .dac_bit4_v(WEIGHT4),
        .noise_seed(SEED),
        .comparator_offset_v(THRESHOLD),
        .noise_density(NOISE),
        .step_ns(STEP_NS)
    ) model (
        .vinp(vcm), .vinn(vcm), .vctl(vctl),
        .short(short), .fast(fast), .clkc(clkc), .d(dac),
        .voutp(voutp), .voutn(voutn), .cmpo(cmpo)
    );

    pisvga_trim trim (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp), .fuse(fuse),
        .short(short), .fast(fast), .clkc(clkc), .dac(dac), .code(code), .done(done)
    );

endmodule
