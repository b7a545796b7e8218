`timescale 1ns / 1ps

module pll_ctrl_reset_sync (
    input  logic clk,
    input  logic hold,
    output logic release_n
);

    logic meta;

    // asserted at once by hold, released on the second clock edge after hold falls
    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            meta      <= 1'b0;
            release_n <= 1'b0;
        end else begin
            meta      <= 1'b1;
            release_n <= meta;
        end
    end

endmodule
