// Tri-state phase-frequency detector.
// Up is set by a reference edge and down by the divider's terminal count on the prescaled clock, so the
// down edge is the clock edge that ends each divider period. Once both are set, their AND clears both
// through the asynchronous resets, and the width of that clear pulse is the detector's reset time.
`timescale 1ns / 1ps

module tulip_detector (
    input  logic reference,
    input  logic reference_reset_n,
    input  logic clock,
    input  logic clock_reset_n,
    input  logic terminal,
    output logic up,
    output logic down
);

    logic both;
    logic up_clear_n;
    logic down_clear_n;

    assign both         = up & down;
    assign up_clear_n   = reference_reset_n & ~both;
    assign down_clear_n = clock_reset_n & ~both;

    always_ff @(posedge reference or negedge up_clear_n) begin
        if (!up_clear_n) up <= 1'b0;
        else up <= 1'b1;
    end

    always_ff @(posedge clock or negedge down_clear_n) begin
        if (!down_clear_n) down <= 1'b0;
        else if (terminal) down <= 1'b1;
    end

endmodule
