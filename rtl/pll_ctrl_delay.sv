`timescale 1ns / 1ps

module pll_ctrl_delay (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    logic middle;

    // about 0.80 ns at slow, 0.52 ns at typical and 0.36 ns at fast from the Liberty tables, so under 1 ns everywhere
    sg13g2_dlygate4sd3_1 first  (.A(in),     .X(middle));
    sg13g2_dlygate4sd1_1 second (.A(middle), .X(out));
`else
    parameter realtime DELAY = 0.52ns;

    /* verilator lint_off ASSIGNDLY */
    assign #(DELAY) out = in;
    /* verilator lint_on ASSIGNDLY */
`endif

endmodule
