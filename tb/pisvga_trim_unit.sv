// One trim loop: pisvga_trim searching on the macro's model.
`timescale 1ns / 1ps

module pisvga_trim_unit #(
    parameter real OFFSET = 0.0  // V, differential output offset at the mid code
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
    real vctl = 0.0;
    logic cmp;

    assign cmp = drive_cmp ? bench_cmp : cmpo;

    pisvga_model #(.OFFSET_OUT(OFFSET)) model (
        .vinp(vcm), .vinn(vcm), .vctl(vctl),
        .short(short), .fast(fast), .clkc(clkc), .d(dac),
        .voutp(voutp), .voutn(voutn), .cmpo(cmpo)
    );

    pisvga_trim trim (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp), .fuse(fuse),
        .short(short), .fast(fast), .clkc(clkc), .dac(dac), .code(code), .done(done)
    );

endmodule
