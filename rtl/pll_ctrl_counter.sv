`timescale 1ns / 1ps

module pll_ctrl_counter #(
    parameter int WIDTH   = 12,
    parameter int TIMEOUT = 64
) (
    input  logic             logic_clk,
    input  logic             logic_rst_n,
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             start,
    input  logic [9:0]       length,
    output logic             busy,
    output logic             done,
    output logic             timeout,
    output logic [WIDTH-1:0] count
);

    // logic clock side
    typedef enum logic [1:0] {IDLE, OPEN, WAIT} phase_t;

    phase_t     phase;
    logic       gate;
    logic [9:0] elapsed;
    logic       answer_sync;
    logic       answer_seen;

    // div_clk side
    logic             gate_sync;
    logic             gate_last;
    logic [WIDTH-1:0] running;
    logic [WIDTH-1:0] result;
    logic             answer;

    pll_ctrl_sync answer_sync_stage (.clk(logic_clk), .rst_n(logic_rst_n), .d(answer), .q(answer_sync));

    assign busy = phase != IDLE;

    always_ff @(posedge logic_clk or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            phase       <= IDLE;
            gate        <= 1'b0;
            elapsed     <= '0;
            answer_seen <= 1'b0;
            done        <= 1'b0;
            timeout     <= 1'b0;
            count       <= '0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            case (phase)
                IDLE: begin
                    answer_seen <= answer_sync;
                    if (start) begin
                        gate    <= 1'b1;
                        elapsed <= '0;
                        phase   <= OPEN;
                    end
                end

                // a late answer from an earlier window is absorbed while the gate is open
                OPEN: begin
                    answer_seen <= answer_sync;
                    elapsed     <= elapsed + 10'd1;
                    if (elapsed == length - 10'd1) begin
                        gate    <= 1'b0;
                        elapsed <= '0;
                        phase   <= WAIT;
                    end
                end

                WAIT: begin
                    elapsed <= elapsed + 10'd1;
                    if (answer_sync != answer_seen) begin
                        answer_seen <= answer_sync;
                        count       <= result;
                        done        <= 1'b1;
                        phase       <= IDLE;
                    end else if (elapsed == 10'(TIMEOUT - 1)) begin
                        timeout <= 1'b1;
                        phase   <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    pll_ctrl_sync gate_sync_stage (.clk(div_clk), .rst_n(div_rst_n), .d(gate), .q(gate_sync));

    // result is held from the answer toggle until the next gate closes, so the logic side reads it stable
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gate_last <= 1'b0;
            running   <= '0;
            result    <= '0;
            answer    <= 1'b0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync && !gate_last)
                running <= WIDTH'(1);
            else if (gate_sync && running != {WIDTH{1'b1}})
                running <= running + WIDTH'(1);
            if (!gate_sync && gate_last) begin
                result <= running;
                answer <= ~answer;
            end
        end
    end

endmodule
