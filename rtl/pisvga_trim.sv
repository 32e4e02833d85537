// Offset trim search and fuse decode for the pisvga trim DAC.
`timescale 1ns / 1ps

module pisvga_trim #(
    parameter int START  = 92,  // cold-start cycles with fast = 1
    parameter int SETTLE = 128  // cycles between a trial code and its first comparison
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    input  logic [4:0] fuse,
    output logic       short,
    output logic       fast,
    output logic       clkc,
    output logic [4:0] dac,
    output logic [4:0] code,
    output logic       done
);

    // STATES
    localparam logic [2:0] COLD         = 3'd0;  // normal mode, loop still on fast
    localparam logic [2:0] NORMAL       = 3'd1;
    localparam logic [2:0] WAIT         = 3'd2;  // input shorted, loop settling on fast
    localparam logic [2:0] SETTLE_TRIAL = 3'd3;
    localparam logic [2:0] COMPARE      = 3'd4;
    localparam logic [2:0] HOLD         = 3'd5;  // search finished

    localparam int LONGEST     = (START > SETTLE) ? START : SETTLE;
    localparam int COUNT_WIDTH = $clog2(((LONGEST > 32) ? LONGEST : 32) + 1);

    localparam logic [4:0] FUSE_FLIP  = 5'b10000;
    localparam logic [4:0] KEEP_VOTES = 5'd9;  // 8:8 clears the bit

    logic [1:0] test_sync;
    logic       test_level;
    logic       count_odd;

    logic [2:0]             state, state_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic [2:0]             bit_index, bit_index_next;
    logic [4:0]             trial, trial_next;
    logic [4:0]             votes, votes_next;
    logic [4:0]             dac_next;
    logic                   clkc_next;

    // TEST SYNCHRONIZER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) test_sync <= 2'b00;
        else        test_sync <= {test_sync[0], test};
    end

    assign test_level = test_sync[1];
    assign count_odd  = count[0];

    // NEXT STATE
    always_comb begin
        state_next     = state;
        count_next     = count + 1'b1;
        bit_index_next = bit_index;
        trial_next     = trial;
        votes_next     = votes;
        clkc_next      = 1'b0;

        if (state == COLD || state == NORMAL) begin
            trial_next     = FUSE_FLIP;
            bit_index_next = 3'd4;
            votes_next     = '0;
        end

        case (state)
            COLD: begin
                if (test_level) begin
                    state_next = WAIT;
                    count_next = '0;
                end else if (count == COUNT_WIDTH'(START - 1)) begin
                    state_next = NORMAL;
                end
            end

            NORMAL: begin
                count_next = '0;
                if (test_level) state_next = WAIT;
            end

            WAIT: begin
                if (count == COUNT_WIDTH'(START - 1)) begin
                    state_next = SETTLE_TRIAL;
                    count_next = '0;
                end
            end

            SETTLE_TRIAL: begin
                if (count == COUNT_WIDTH'(SETTLE - 1)) begin
                    state_next = COMPARE;
                    count_next = '0;
                    clkc_next  = 1'b1;
                end
            end

            // Even counts hold clkc high. cmp is read on the edge that ends the high
            // phase, 50 ns after the comparator was clocked, so it needs no synchronizer.
            COMPARE: begin
                if (!count_odd) begin
                    votes_next = votes + {4'd0, ~cmp};
                end else if (count != COUNT_WIDTH'(31)) begin
                    clkc_next = 1'b1;
                end else begin
                    trial_next[bit_index] = (votes >= KEEP_VOTES);
                    votes_next = '0;
                    count_next = '0;
                    if (bit_index == 3'd0) begin
                        state_next = HOLD;
                    end else begin
                        bit_index_next = bit_index - 1'b1;
                        trial_next[bit_index - 1'b1] = 1'b1;
                        state_next = SETTLE_TRIAL;
                    end
                end
            end

            HOLD: begin
                count_next = '0;
            end

            default: begin
                state_next = COLD;
                count_next = '0;
            end
        endcase

        // Test falling anywhere in the search restarts the cold start, because the
        // loop has to settle again on the fused code with the input connected.
        if (!test_level && (state == WAIT || state == SETTLE_TRIAL || state == COMPARE || state == HOLD)) begin
            state_next = COLD;
            count_next = '0;
            clkc_next  = 1'b0;
        end
    end

    // OUTPUT DECODE
    always_comb begin
        if (state_next == COLD || state_next == NORMAL) dac_next = fuse ^ FUSE_FLIP;
        else                                            dac_next = trial_next;
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= COLD;
            count     <= '0;
            bit_index <= 3'd4;
            trial     <= FUSE_FLIP;
            votes     <= '0;
            dac       <= FUSE_FLIP;
            clkc      <= 1'b0;
            short     <= 1'b0;
            fast      <= 1'b1;
            done      <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            bit_index <= bit_index_next;
            trial     <= trial_next;
            votes     <= votes_next;
            dac       <= dac_next;
            clkc      <= clkc_next;
            short     <= (state_next != COLD) && (state_next != NORMAL);
            fast      <= (state_next != NORMAL);
            done      <= (state_next == HOLD);
        end
    end

    assign code = dac ^ FUSE_FLIP;

endmodule
