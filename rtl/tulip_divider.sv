// Programmable feedback divider on the prescaled VCO clock.
// A four-bit LFSR (x^4 + x^3 + 1) steps from a start state to the end state 4'b0001 and then reloads, so
// terminal is high for one clock cycle in every ratio cycles. We use an LFSR rather than a binary counter
// because its next state is one XOR deep, and the reload select is registered one state early in its own
// register, apart from terminal. The start state is looked up in the reference domain, where the table has
// 10 ns, and passes two registers into the prescaled domain.
`timescale 1ns / 1ps

module tulip_divider (
    input  logic       reference,
    input  logic       reference_reset_n,
    input  logic       clock,
    input  logic       reset_n,
    input  logic [3:0] ratio,
    output logic       terminal
);

    // state one step before the end state
    localparam logic [3:0] LAST = 4'b1000;

    logic [3:0] ratio_meta;
    logic [3:0] ratio_sync;
    logic [3:0] lookup;
    logic [3:0] start_meta;
    logic [3:0] start;
    logic [3:0] state;
    logic       at_end;

    // ratio into the reference domain
    always_ff @(posedge reference or negedge reference_reset_n) begin
        if (!reference_reset_n) begin
            ratio_meta <= 4'd2;
            ratio_sync <= 4'd2;
        end else begin
            ratio_meta <= ratio;
            ratio_sync <= ratio_meta;
        end
    end

    // Start state for each ratio, ratio - 1 steps before the end state. Ratios 0 and 1 are out of range
    // and divide by 2.
    always_ff @(posedge reference or negedge reference_reset_n) begin
        if (!reference_reset_n) lookup <= LAST;
        else begin
            case (ratio_sync)
                4'd3:    lookup <= 4'b1100;
                4'd4:    lookup <= 4'b1110;
                4'd5:    lookup <= 4'b1111;
                4'd6:    lookup <= 4'b0111;
                4'd7:    lookup <= 4'b1011;
                4'd8:    lookup <= 4'b0101;
                4'd9:    lookup <= 4'b1010;
                4'd10:   lookup <= 4'b1101;
                4'd11:   lookup <= 4'b0110;
                4'd12:   lookup <= 4'b0011;
                4'd13:   lookup <= 4'b1001;
                4'd14:   lookup <= 4'b0100;
                4'd15:   lookup <= 4'b0010;
                default: lookup <= LAST;
            endcase
        end
    end

    // start state into the prescaled domain
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= LAST;
            start      <= LAST;
        end else begin
            start_meta <= lookup;
            start      <= start_meta;
        end
    end

    // While the start state changes, its bits can arrive in different cycles, and a reload can then take
    // a wrong state or all zeros. The end detect ignores the top bit, so that all zeros reloads at the next
    // clock like the last state. A ratio change therefore gives a few periods of other lengths, and the
    // divider never stops.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state    <= LAST;
            at_end   <= 1'b0;
            terminal <= 1'b0;
        end else begin
            state    <= at_end ? start : {state[2:0], state[3] ^ state[2]};
            at_end   <= (state[2:0] == 3'b000);
            terminal <= at_end;
        end
    end

endmodule
