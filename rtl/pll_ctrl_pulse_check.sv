`timescale 1ns / 1ps

module pll_ctrl_pulse_check (
    input  logic pulse,
    input  logic clear,
    output logic long_seen
);

    logic late;

    pll_ctrl_delay delay (.in(pulse), .out(late));

    // the delayed edge samples the pulse itself, so a pulse still high one delay after it rose is long.
    // A pulse near the threshold can leave this flop metastable, and the synchroniser behind it absorbs that.
    always_ff @(posedge late or posedge clear) begin
        if (clear)
            long_seen <= 1'b0;
        else
            long_seen <= long_seen | pulse;
    end

endmodule
