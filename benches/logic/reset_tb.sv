// Reset test of the PLL logic in Icarus
`timescale 1ns / 1ps

module reset_tb;

    logic       reference;
    logic       prescaled;
    logic       reset_n;
    logic [3:0] ratio;
    logic       up;
    logic       down;
    logic       divided;

    tulip_pll_logic dut (.*);

    // outputs seen unknown since reset was first asserted
    logic [2:0] unknown;
    logic       checking;
    int         divided_edges;

    // reset before any clock edge, with both clocks still unknown
    initial begin
        reference = 1'bx;
        prescaled = 1'bx;
        ratio     = 4'd10;
        checking  = 1'b0;
        unknown   = '0;
        reset_n   = 1'b1;
        #1 reset_n = 1'b0;
        #1 checking = 1'b1;

        #5 reference = 1'b0;
        #2 prescaled = 1'b0;
        fork
            forever #5 reference = ~reference;
            forever #0.5 prescaled = ~prescaled;
        join_none

        // release between clock edges, once in each domain's cycle
        #41.3 reset_n = 1'b1;
        #2000;

        // a second reset in the middle of operation
        #3.7 reset_n = 1'b0;
        #40 reset_n = 1'b1;
        #500;

        $display("divided_edges = %0d", divided_edges);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    always #0.05 if (checking) unknown |= {$isunknown(up), $isunknown(down), $isunknown(divided)};

    always @(posedge divided) divided_edges++;

endmodule
