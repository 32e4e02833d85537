// Self-checking bench of pisvga_trim on the macro's model.
`timescale 1ns / 1ps

module pisvga_trim_tb;

    localparam real PERIOD = 50.0;  // 20 MHz
    localparam int  START  = 92;
    localparam int  SETTLE = 128;
    localparam int  BITS   = 5;
    localparam int  VOTES  = 16;
    localparam int  UNITS  = 3;
    localparam int  SEARCH = START + BITS * (SETTLE + 2 * VOTES);
    localparam int  ENTRY  = 4;     // cycles from test to short, synchronizer included
    localparam int  RUN    = 60 * SEARCH;
    localparam int  SHOWN  = 40;    // failure messages printed

    localparam logic [4:0] FLIP = 5'b10000;

    // WHERE A SEARCH STOPS
    localparam int TO_DONE    = -2;  // not at all
    localparam int AFTER_DONE = -1;
    localparam int AFTER_WAIT = 0;

    // SIGNALS
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic drive_cmp = 1'b0;
    logic bench_cmp = 1'b1;

    logic [4:0] fuse [UNITS];
    logic       short [UNITS];
    logic       fast [UNITS];
    logic       clkc [UNITS];
    logic       done [UNITS];
    logic       cmpo [UNITS];
    logic [4:0] dac [UNITS];
    logic [4:0] code [UNITS];

    int failures = 0;
    int checks = 0;
    int cycle = 0;

    logic [4:0] searched [UNITS];
    logic [4:0] trials [UNITS][BITS];
    int         best [UNITS];

    // UNITS AT BOTH ENDS OF THE RANGE AND AT ZERO
    pisvga_trim_unit #(.OFFSET(32e-3), .SEED(1)) unit_high (
        .clk(clk), .rst_n(rst_n), .test(test), .fuse(fuse[0]), .drive_cmp(drive_cmp), .bench_cmp(bench_cmp),
        .drive_dac(1'b0), .bench_dac(5'd0),
        .short(short[0]), .fast(fast[0]), .clkc(clkc[0]), .done(done[0]), .dac(dac[0]), .code(code[0]), .cmpo(cmpo[0])
    );

    pisvga_trim_unit #(.OFFSET(0.0), .SEED(2)) unit_zero (
        .clk(clk), .rst_n(rst_n), .test(test), .fuse(fuse[1]), .drive_cmp(drive_cmp), .bench_cmp(bench_cmp),
        .drive_dac(1'b0), .bench_dac(5'd0),
        .short(short[1]), .fast(fast[1]), .clkc(clkc[1]), .done(done[1]), .dac(dac[1]), .code(code[1]), .cmpo(cmpo[1])
    );

    pisvga_trim_unit #(.OFFSET(-32e-3), .SEED(3)) unit_low (
        .clk(clk), .rst_n(rst_n), .test(test), .fuse(fuse[2]), .drive_cmp(drive_cmp), .bench_cmp(bench_cmp),
        .drive_dac(1'b0), .bench_dac(5'd0),
        .short(short[2]), .fast(fast[2]), .clkc(clkc[2]), .done(done[2]), .dac(dac[2]), .code(code[2]), .cmpo(cmpo[2])
    );

    initial begin
        best[0] = 0;   // +32 mV needs the whole MSB taken off
        best[1] = 16;
        best[2] = 31;  // -32 mV lies one step past the top code
    end

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle == RUN) begin
            check(1'b0, "watchdog: the bench ran out of cycles");
            finish_bench();
        end
    end

    // CHECKS
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN) $display("FAIL at %0.0f ns: %s", $realtime, what);
        end
    endtask

    task automatic finish_bench();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // The search's timing does not depend on the offset, so every unit's controls must match.
    task automatic step();
        @(negedge clk);
        for (int unit = 1; unit < UNITS; unit++)
            check({short[unit], fast[unit], clkc[unit], done[unit]} === {short[0], fast[0], clkc[0], done[0]},
                  $sformatf("unit %0d out of step with unit 0", unit));
    endtask

    task automatic wait_short(input logic level, input string why);
        int cycles;
        cycles = 0;
        while (short[0] !== level && cycles < ENTRY) begin
            step();
            cycles++;
        end
        check(short[0] === level, $sformatf("%s: short not %b within %0d cycles", why, level, ENTRY));
    endtask

    // COLD START
    // Called on the first cycle of a cold start. FAST must stay high for exactly START cycles,
    // with the fused code on the DAC.
    task automatic cold_start(input string why);
        int cycles;
        cycles = 0;
        while (fast[0] === 1'b1 && cycles <= 2 * START) begin
            for (int unit = 0; unit < UNITS; unit++) begin
                check(short[unit] === 1'b0 && clkc[unit] === 1'b0 && done[unit] === 1'b0,
                      $sformatf("%s: unit %0d short, clkc or done high in the cold start", why, unit));
                check(dac[unit] === (fuse[unit] ^ FLIP),
                      $sformatf("%s: unit %0d dac %0d in the cold start, fuse %0d", why, unit, dac[unit], fuse[unit]));
            end
            step();
            cycles++;
        end
        check(cycles == START, $sformatf("%s: fast high for %0d cycles, expected %0d", why, cycles, START));
        for (int unit = 0; unit < UNITS; unit++) begin
            check(fast[unit] === 1'b0 && short[unit] === 1'b0, $sformatf("%s: unit %0d not in normal mode", why, unit));
            check(dac[unit] === (fuse[unit] ^ FLIP),
                  $sformatf("%s: unit %0d dac %0d in normal mode, fuse %0d", why, unit, dac[unit], fuse[unit]));
        end
    endtask

    task automatic drop_test(input string why);
        test = 1'b0;
        wait_short(1'b0, why);
        for (int unit = 0; unit < UNITS; unit++)
            check(clkc[unit] === 1'b0 && done[unit] === 1'b0,
                  $sformatf("%s: unit %0d clkc or done high after test fell", why, unit));
        cold_start(why);
    endtask

    // SEARCH
    // Raises test in normal mode and follows the search cycle by cycle. Unless run TO_DONE,
    // the task returns stop_cycles after the stop_after-th comparator clock, after short rose
    // (AFTER_WAIT) or after done (AFTER_DONE), for the caller to drop test there.
    task automatic search(input string why, input int stop_after, input int stop_cycles, output bit stopped);
        int cycles, since_change, clocks, group, group_clocks, target;
        logic last_clkc;
        logic [4:0] group_dac, last_dac;

        stopped = 1'b0;
        @(negedge clk) test = 1'b1;
        wait_short(1'b1, why);
        check(fast[0] === 1'b1, $sformatf("%s: fast low in test mode", why));
        if (stop_after == AFTER_WAIT) begin
            repeat (stop_cycles) step();
            stopped = 1'b1;
            return;
        end

        cycles = 0;
        since_change = 0;
        clocks = 0;
        group = -1;
        group_clocks = 0;
        group_dac = dac[0];
        last_dac = dac[0];
        last_clkc = 1'b0;
        target = -1;
        while (done[0] !== 1'b1 && cycles <= 2 * SEARCH) begin
            check(short[0] === 1'b1 && fast[0] === 1'b1, $sformatf("%s: short or fast low in the search", why));
            if (clkc[0] === 1'b1) begin
                check(last_clkc === 1'b0, $sformatf("%s: clkc high for two cycles", why));
                if (group < 0 || dac[0] !== group_dac) begin
                    if (group >= 0)
                        check(group_clocks == VOTES,
                              $sformatf("%s: %0d comparator clocks for bit %0d", why, group_clocks, BITS - 1 - group));
                    group++;
                    group_clocks = 0;
                    group_dac = dac[0];
                    check(since_change == (group == 0 ? START + SETTLE : SETTLE),
                          $sformatf("%s: bit %0d clocked %0d cycles after its trial", why, BITS - 1 - group,
                                    since_change));
                    if (group < BITS)
                        for (int unit = 0; unit < UNITS; unit++) trials[unit][group] = dac[unit];
                end
                group_clocks++;
                clocks++;
                if (stop_after > 0 && clocks == stop_after) target = cycles + stop_cycles;
            end
            if (cycles == target) begin
                stopped = 1'b1;
                return;
            end
            last_clkc = clkc[0];
            last_dac = dac[0];
            step();
            cycles++;
            if (dac[0] !== last_dac) since_change = 0;
            else                     since_change++;
        end

        check(done[0] === 1'b1, $sformatf("%s: no done within %0d cycles", why, 2 * SEARCH));
        check(group == BITS - 1 && group_clocks == VOTES,
              $sformatf("%s: %0d bits tried, %0d clocks on the last", why, group + 1, group_clocks));
        check(clocks == BITS * VOTES, $sformatf("%s: %0d comparator clocks in the search", why, clocks));

        // Each trial holds the bits decided so far, the bit under test, and nothing below.
        for (int unit = 0; unit < UNITS; unit++) begin
            searched[unit] = dac[unit];
            check(code[unit] === (dac[unit] ^ FLIP), $sformatf("%s: unit %0d code %0d for dac %0d", why, unit,
                                                                code[unit], dac[unit]));
            for (int bit_index = BITS - 1; bit_index >= 0; bit_index--) begin
                logic [4:0] above;
                above = dac[unit] & ~((5'd1 << (bit_index + 1)) - 5'd1);
                check(trials[unit][BITS - 1 - bit_index] === (above | (5'd1 << bit_index)),
                      $sformatf("%s: unit %0d tried %b for bit %0d, found %b", why, unit,
                                trials[unit][BITS - 1 - bit_index], bit_index, dac[unit]));
            end
        end

        // No trial past the fifth bit
        for (int index = 0; index < 2 * SEARCH; index++) begin
            if (stop_after == AFTER_DONE && index == stop_cycles) begin
                stopped = 1'b1;
                return;
            end
            step();
            for (int unit = 0; unit < UNITS; unit++)
                check(clkc[unit] === 1'b0 && done[unit] === 1'b1 && dac[unit] === searched[unit]
                      && short[unit] === 1'b1 && fast[unit] === 1'b1,
                      $sformatf("%s: unit %0d moved after done (clkc %b done %b dac %0d)", why, unit,
                                clkc[unit], done[unit], dac[unit]));
        end
    endtask

    // BENCH DECISIONS
    // The model cannot give a chosen count of decisions, so these cases drive cmp from here:
    // lows[bit] of the bit's 16 decisions say the output lies below zero, scattered over
    // the 16 by a stride of 7.
    int lows [BITS];
    int decision = 0;

    always @(posedge clkc[0]) begin
        if (drive_cmp) begin
            #5;
            bench_cmp = ((decision % VOTES) * 7 % VOTES) >= lows[BITS - 1 - decision / VOTES];
            decision++;
        end
    end

    task automatic bench_search(input string why, input int low4, input int low3, input int low2, input int low1,
                                input int low0, input logic [4:0] expected);
        bit stopped;
        lows[4] = low4;
        lows[3] = low3;
        lows[2] = low2;
        lows[1] = low1;
        lows[0] = low0;
        decision = 0;
        drive_cmp = 1'b1;
        search(why, TO_DONE, 0, stopped);
        for (int unit = 0; unit < UNITS; unit++)
            check(searched[unit] === expected,
                  $sformatf("%s: unit %0d found %b, expected %b", why, unit, searched[unit], expected));
        drop_test(why);
        drive_cmp = 1'b0;
    endtask

    task automatic interrupted(input string why, input int stop_after, input int stop_cycles);
        bit stopped;
        search(why, stop_after, stop_cycles, stopped);
        check(stopped, $sformatf("%s: the search ended before the stop", why));
        drop_test(why);
    endtask

    // CASES
    initial begin
        bit stopped;

        for (int unit = 0; unit < UNITS; unit++) fuse[unit] = 5'b00000;

        // Reset, then blank fuses give the mid code under FAST for START cycles
        #(PERIOD / 5) rst_n = 1'b0;
        repeat (3) step();
        for (int unit = 0; unit < UNITS; unit++)
            check(dac[unit] === 5'd16 && fast[unit] === 1'b1 && short[unit] === 1'b0 && done[unit] === 1'b0
                  && clkc[unit] === 1'b0, $sformatf("reset: unit %0d dac %0d fast %b short %b done %b clkc %b", unit,
                                                    dac[unit], fast[unit], short[unit], done[unit], clkc[unit]));
        rst_n = 1'b1;
        cold_start("blank fuses after reset");
        for (int unit = 0; unit < UNITS; unit++)
            check(dac[unit] === 5'd16, $sformatf("blank fuses: unit %0d dac %0d", unit, dac[unit]));

        // Searches at +32 mV, zero and -32 mV
        search("search on the model", TO_DONE, 0, stopped);
        for (int unit = 0; unit < UNITS; unit++) begin
            $display("unit %0d: searched code %0d, best %0d", unit, searched[unit], best[unit]);
            check(int'(searched[unit]) >= best[unit] - 1 && int'(searched[unit]) <= best[unit] + 1,
                  $sformatf("search: unit %0d found %0d, best %0d", unit, searched[unit], best[unit]));
        end

        // Fused code copied back from code
        for (int unit = 0; unit < UNITS; unit++) fuse[unit] = code[unit];
        drop_test("fused code");
        for (int unit = 0; unit < UNITS; unit++)
            check(dac[unit] === searched[unit],
                  $sformatf("fused code: unit %0d dac %0d, searched %0d", unit, dac[unit], searched[unit]));

        // Majority ties clear a bit, nine votes keep it
        bench_search("majority, ties at bits 4 and 2", 8, 9, 8, 16, 7, 5'b01010);
        bench_search("majority, ties at bits 3, 1 and 0", 9, 8, 16, 8, 8, 5'b10100);

        // Test dropped in every state of the search
        interrupted("test fell while waiting", AFTER_WAIT, 40);
        interrupted("test fell while bit 4 settled", AFTER_WAIT, START + 20);
        interrupted("test fell with clkc high", 6, 0);
        interrupted("test fell between decisions of bit 4", 5, 1);
        interrupted("test fell while bit 2 settled", 2 * VOTES, 30);
        interrupted("test fell while bit 0 was decided", 4 * VOTES + 6, 1);
        interrupted("test fell after done", AFTER_DONE, 10);

        finish_bench();
    end

endmodule
