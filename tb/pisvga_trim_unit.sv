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
    parameter real    NOISE   = 1.28e-6,  // V/sqrt(Hz) at VOUT, test mode
    parameter real    VCTL    = 0.0,      // V, gain setting of the search
    parameter real    DAC_SHARE = 1.0,    // share of the DAC's drop that the loop passes at VCTL
    parameter real    DAC_DIRECT = 1.552, // the model's dac_direct
    parameter real    LOWPASS_FAST_HZ = 1.402e4,  // the model's lowpass_fast_hz
    parameter real    PREFILTER_HZ = 3.1e5  // the model's prefilter_hz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [4:0] fuse,
    input  logic       drive_cmp,  // bench decides in place of the comparator
    input  logic       bench_cmp,
    input  logic       drive_dac,  // bench sets the model's DAC code in place of the logic
    input  logic [4:0] bench_dac,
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
    real vctl = VCTL;
    logic cmp;
    logic [4:0] code_in;

    assign cmp = drive_cmp ? bench_cmp : cmpo;
    assign code_in = drive_dac ? bench_dac : dac;

    // OFFSET AS A DAC SHIFT
    // In test mode a static offset adds to the output as the DAC's own shift does, so the
    // offset moves the code-0 output. The weights are settled moves at VOUT, and the model takes
    // the drops on R_T that give them, so with DAC_SHARE the model's own share at VCTL the mid
    // code lands exactly on OFFSET.
    pisvga_model #(
        .dac_zero_v((OFFSET - WEIGHT4) / DAC_SHARE),
        .dac_bit0_v(WEIGHT0 / DAC_SHARE),
        .dac_bit1_v(WEIGHT1 / DAC_SHARE),
        .dac_bit2_v(WEIGHT2 / DAC_SHARE),
        .dac_bit3_v(WEIGHT3 / DAC_SHARE),
        .dac_bit4_v(WEIGHT4 / DAC_SHARE),
        .dac_direct(DAC_DIRECT),
        .lowpass_fast_hz(LOWPASS_FAST_HZ),
        .prefilter_hz(PREFILTER_HZ),
        .noise_seed(SEED),
        .comparator_offset_v(THRESHOLD),
        .noise_density(NOISE),
        .step_ns(STEP_NS)
    ) model (
        .vinp(vcm), .vinn(vcm), .vctl(vctl),
        .short(short), .fast(fast), .clkc(clkc), .d(code_in),
        .voutp(voutp), .voutn(voutn), .cmpo(cmpo)
    );

    pisvga_trim trim (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp), .fuse(fuse),
        .short(short), .fast(fast), .clkc(clkc), .dac(dac), .code(code), .done(done)
    );

endmodule
