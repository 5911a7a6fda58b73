// PLL logic: feedback divider and phase-frequency detector, each clock domain with its own reset release
`timescale 1ns / 1ps

module tulip_pll_logic (
    input  logic       reference,
    input  logic       prescaled,
    input  logic       reset_n,
    input  logic [3:0] ratio,
    output logic       up,
    output logic       down,
    output logic       divided
);

    logic reference_reset_n;
    logic prescaled_reset_n;
    logic terminal;

    tulip_reset_sync reference_sync (
        .clock   (reference),
        .reset_n (reset_n),
        .synced_n(reference_reset_n)
    );

    tulip_reset_sync prescaled_sync (
        .clock   (prescaled),
        .reset_n (reset_n),
        .synced_n(prescaled_reset_n)
    );

    tulip_divider divider (
        .reference        (reference),
        .reference_reset_n(reference_reset_n),
        .clock            (prescaled),
        .reset_n          (prescaled_reset_n),
        .ratio            (ratio),
        .terminal         (terminal)
    );

    tulip_detector detector (
        .reference        (reference),
        .reference_reset_n(reference_reset_n),
        .clock            (prescaled),
        .clock_reset_n    (prescaled_reset_n),
        .terminal         (terminal),
        .up               (up),
        .down             (down)
    );

    assign divided = terminal;

endmodule
