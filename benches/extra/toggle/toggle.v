// The fastest divide-by-2 of the kit's cells: a flop whose Q_N feeds its own D
module toggle (input clock, input reset_n, output q);
    wire q_n;
    sg13g2_dfrbp_1 flop (.CLK(clock), .RESET_B(reset_n), .D(q_n), .Q(q), .Q_N(q_n));
endmodule
