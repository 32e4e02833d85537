// Reset test of pisvga_trim: no output may be X or Z from reset until the inputs first change.
`timescale 1ns / 1ps

module pisvga_trim_reset_tb;

    localparam real PERIOD  = 50.0;  // 20 MHz
    localparam int  CYCLES  = 300;   // past the cold start into normal mode
    localparam int  OUTPUTS = 14;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] fuse = 5'b00000;

    logic       short, fast, clkc, done;
    logic [4:0] dac, code;

    logic [OUTPUTS-1:0] unknown_seen = '0;
    int                 checks = 0;

    pisvga_trim dut (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp), .fuse(fuse),
        .short(short), .fast(fast), .clkc(clkc), .dac(dac), .code(code), .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [OUTPUTS-1:0] unknown_bits();
        logic [OUTPUTS-1:0] outputs;
        logic [OUTPUTS-1:0] flags;
        outputs = {short, fast, clkc, done, dac, code};
        for (int index = 0; index < OUTPUTS; index++) flags[index] = $isunknown(outputs[index]);
        return flags;
    endfunction

    task automatic check(input string where);
        logic [OUTPUTS-1:0] flags;
        flags = unknown_bits();
        checks++;
        if (flags != '0 && (flags & ~unknown_seen) != '0)
            $display("unknown at %s (%0t): short fast clkc done dac code = %b %b %b %b %b %b",
                     where, $time, short, fast, clkc, done, dac, code);
        unknown_seen |= flags;
    endtask

    initial begin
        // ASSERT RESET
        // The reset falls after time zero, so the flops see a real negative edge in every
        // scheduling order.
        #(PERIOD / 5) rst_n = 1'b0;
        #1 check("reset asserted");
        repeat (3) begin
            @(negedge clk) check("in reset");
        end

        // RELEASE AND RUN
        @(negedge clk) rst_n = 1'b1;
        #1 check("reset released");
        repeat (CYCLES) begin
            @(posedge clk) #1 check("after a rising edge");
            @(negedge clk) check("before a rising edge");
        end

        // FIRST INPUT CHANGE ENDS THE TEST
        test = 1'b1;

        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
