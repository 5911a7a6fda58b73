// Reset with asynchronous assertion and release on the second clock edge
`timescale 1ns / 1ps

module tulip_reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic synced_n
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            stage    <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            stage    <= 1'b1;
            synced_n <= stage;
        end
    end

endmodule
