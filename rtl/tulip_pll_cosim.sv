// PLL logic for ngspice's d_cosim, with one input vector and one output vector
`timescale 1ns / 1ps

module tulip_pll_cosim (
    input  logic [6:0] inputs,
    output logic [2:0] outputs
);

    tulip_pll_logic pll_logic (
        .reference(inputs[0]),
        .prescaled(inputs[1]),
        .reset_n  (inputs[2]),
        .ratio    (inputs[6:3]),
        .up       (outputs[0]),
        .down     (outputs[1]),
        .divided  (outputs[2])
    );

endmodule
