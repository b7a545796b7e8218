`timescale 1ns / 1ps

module pll_ctrl_watchdog #(
    parameter int LIMIT = 32
) (
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic ref_tick,
    output logic lost
);

    logic       tick_sync;
    logic       tick_last;
    logic [5:0] idle;

    pll_ctrl_sync tick_sync_stage (.clk(div_clk), .rst_n(div_rst_n), .d(ref_tick), .q(tick_sync));

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            tick_last <= 1'b0;
            idle      <= '0;
            lost      <= 1'b0;
        end else begin
            tick_last <= tick_sync;
            if (tick_sync != tick_last) begin
                idle <= '0;
                lost <= 1'b0;
            end else if (idle != 6'(LIMIT)) begin
                idle <= idle + 6'd1;
            end else begin
                lost <= 1'b1;
            end
        end
    end

endmodule
