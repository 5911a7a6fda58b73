// PLL logic for the logic bench's d_cosim, behind a behavioural divide-by-2 that stands in for the
// transistor prescaler, so the second input is the VCO clock itself
`timescale 1ns / 1ps

module tulip_pll_bench_cosim (
    input  logic [6:0] inputs,
    output logic [2:0] outputs
);

    logic prescaled = 1'b0;

    always_ff @(posedge inputs[1]) prescaled <= ~prescaled;

    tulip_pll_logic pll_logic (
        .reference(inputs[0]),
        .prescaled(prescaled),
        .reset_n  (inputs[2]),
        .ratio    (inputs[6:3]),
        .up       (outputs[0]),
        .down     (outputs[1]),
        .divided  (outputs[2])
    );

endmodule
