// Divider period at every ratio, in prescaled cycles
`timescale 1ns / 1ps

module divider_tb;

    logic       reference = 1'b0;
    logic       prescaled = 1'b0;
    logic       reset_n = 1'b0;
    logic [3:0] ratio;
    logic       up;
    logic       down;
    logic       divided;

    tulip_pll_logic dut (.*);

    always #5 reference = ~reference;
    always #0.5 prescaled = ~prescaled;

    int cycles;
    int last;

    always @(posedge prescaled) cycles++;

    // period between the last two divided pulses, after the new ratio has settled
    initial begin
        for (int value = 0; value < 16; value++) begin
            ratio = value[3:0];
            reset_n = 1'b0;
            #20 reset_n = 1'b1;
            #200;
            @(posedge divided) last = cycles;
            @(posedge divided) $display("ratio %0d cycles %0d", value, cycles - last);
        end
        $finish;
    end

endmodule
