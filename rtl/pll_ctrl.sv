`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int BIAS_WAIT    = 64,
    parameter int OSC_WAIT     = 64,
    parameter int SETTLE       = 16,
    parameter int SEARCH_LEN   = 512,
    parameter int LOCK_LEN     = 128,
    parameter int TIMEOUT      = 64,
    parameter int HOLDOFF      = 157,
    parameter int RETRIES      = 3,
    parameter int CLOSURES     = 3,
    parameter int GOOD_WINDOWS = 4,
    parameter int LOCK_WINDOWS = 8,
    // 100 us of held lock, well over the 59 us that a drop-out and its search take, clears the retry count
    parameter int HELD_WINDOWS = 58
) (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       comp_hi,
    input  logic       comp_lo,
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       logic_clk,
    output logic [3:0] bank,
    output logic [1:0] cp_trim,
    output logic       bias_en,
    output logic       vco_en,
    output logic       cp_en,
    output logic       preset,
    output logic       locked,
    output logic       search_fail,
    output logic       ref_lost
);

    localparam logic [11:0] SEARCH_TARGET = 12'(2 * SEARCH_LEN);
    localparam logic [11:0] LOCK_TARGET   = 12'(2 * LOCK_LEN);
    localparam int          HELD_BITS     = $clog2(HELD_WINDOWS);
    localparam logic [2:0]  STEP_PROBE    = 3'd6;

    localparam logic [3:0] ADDR_CONTROL    = 4'h0;
    localparam logic [3:0] ADDR_TRIM       = 4'h1;
    localparam logic [3:0] ADDR_STATUS     = 4'h2;
    localparam logic [3:0] ADDR_BANK       = 4'h3;
    localparam logic [3:0] ADDR_COUNT_LOW  = 4'h4;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'h5;
    localparam logic [3:0] ADDR_STEPS      = 4'h6;
    localparam logic [3:0] ADDR_ACQUIRE    = 4'h7;

    typedef enum logic [3:0] {
        S_START   = 4'd0,
        S_BIAS    = 4'd1,
        S_OSC     = 4'd2,
        S_TRIAL   = 4'd3,
        S_MEASURE = 4'd4,
        S_CLOSE   = 4'd5,
        S_ACQUIRE = 4'd6,
        S_LOCKED  = 4'd7,
        S_FAIL    = 4'd8,
        S_PAUSE   = 4'd9
    } state_t;

    // logic clock
    logic ref_half;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_half <= 1'b0;
        else
            ref_half <= ~ref_half;
    end

    assign logic_clk = ref_half;

    // resets
    logic reg_rst_n;
    logic div_rst_n;
    logic core_rst_n;
    logic watchdog_lost;

    pll_ctrl_reset_sync reg_reset  (.clk(logic_clk), .hold(~rst_n), .release_n(reg_rst_n));
    pll_ctrl_reset_sync div_reset  (.clk(div_clk),   .hold(~rst_n), .release_n(div_rst_n));

    // the watchdog sets ref_lost without a clock, because the logic clock has stopped by then.
    // The release waits for two logic clock edges, so the core leaves reset synchronously.
    pll_ctrl_reset_sync lost_reset (.clk(logic_clk), .hold(~rst_n | watchdog_lost), .release_n(core_rst_n));

    assign ref_lost = ~core_rst_n;

    // reference watchdog
    logic ref_tick;

    always_ff @(posedge logic_clk or negedge reg_rst_n) begin
        if (!reg_rst_n)
            ref_tick <= 1'b0;
        else
            ref_tick <= ~ref_tick;
    end

    pll_ctrl_watchdog watchdog (
        .div_clk  (div_clk),
        .div_rst_n(div_rst_n),
        .ref_tick (ref_tick),
        .lost     (watchdog_lost)
    );

    // frequency counter
    logic        count_start;
    logic [9:0]  count_length;
    logic        count_busy;
    logic        count_done;
    logic        count_timeout;
    logic [11:0] count;

    pll_ctrl_counter #(.WIDTH(12), .TIMEOUT(TIMEOUT)) counter (
        .logic_clk  (logic_clk),
        .logic_rst_n(core_rst_n),
        .div_clk    (div_clk),
        .div_rst_n  (div_rst_n),
        .start      (count_start),
        .length     (count_length),
        .busy       (count_busy),
        .done       (count_done),
        .timeout    (count_timeout),
        .count      (count)
    );

    // pulse width check
    logic phase_clear;
    logic up_long;
    logic dn_long;
    logic up_long_sync;
    logic dn_long_sync;

    pll_ctrl_pulse_check up_check (.pulse(up), .clear(phase_clear), .long_seen(up_long));
    pll_ctrl_pulse_check dn_check (.pulse(dn), .clear(phase_clear), .long_seen(dn_long));

    pll_ctrl_sync up_long_stage (.clk(logic_clk), .rst_n(core_rst_n), .d(up_long), .q(up_long_sync));
    pll_ctrl_sync dn_long_stage (.clk(logic_clk), .rst_n(core_rst_n), .d(dn_long), .q(dn_long_sync));

    // comparators
    logic comp_hi_sync;
    logic comp_lo_sync;

    pll_ctrl_sync comp_hi_stage (.clk(logic_clk), .rst_n(reg_rst_n), .d(comp_hi), .q(comp_hi_sync));
    pll_ctrl_sync comp_lo_stage (.clk(logic_clk), .rst_n(reg_rst_n), .d(comp_lo), .q(comp_lo_sync));

    // registers
    logic       restart;
    logic       track_en;
    logic       drift_limit;
    logic [1:0] retries;
    logic [1:0] closures;
    logic       acquire_fail;
    logic [7:0] steps;

    always_ff @(posedge logic_clk or negedge reg_rst_n) begin
        if (!reg_rst_n) begin
            restart  <= 1'b0;
            track_en <= 1'b1;
            cp_trim  <= 2'd2;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        restart  <= reg_wdata[0];
                        track_en <= reg_wdata[1];
                    end
                    ADDR_TRIM: cp_trim <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    state_t state;

    always_ff @(posedge logic_clk or negedge reg_rst_n) begin
        if (!reg_rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL:    reg_rdata <= {6'd0, track_en, 1'b0};
                ADDR_TRIM:       reg_rdata <= {6'd0, cp_trim};
                ADDR_STATUS:     reg_rdata <= {comp_lo_sync, comp_hi_sync, retries, drift_limit,
                                               ref_lost, search_fail, locked};
                ADDR_BANK:       reg_rdata <= {state, bank};
                ADDR_COUNT_LOW:  reg_rdata <= count[7:0];
                ADDR_COUNT_HIGH: reg_rdata <= {4'd0, count[11:8]};
                ADDR_STEPS:      reg_rdata <= steps;
                ADDR_ACQUIRE:    reg_rdata <= {5'd0, closures, acquire_fail};
                default:         reg_rdata <= '0;
            endcase
        end
    end

    // sequencer
    logic [8:0]  wait_count;
    logic [2:0]  step;
    logic [3:0]  sar;
    logic [11:0] count_low_code;
    logic [3:0]  windows;
    logic [2:0]  good_run;
    logic [7:0]  holdoff;
    logic        window_good;
    logic [3:0]  trial;
    logic [3:0]  pair_low;
    logic [HELD_BITS-1:0] held;

    // requests to the register side
    logic        search_request;
    logic        fail_request;
    logic        retry_request;
    logic        retry_clear;
    logic        closure_request;
    logic        step_down;
    logic        step_up;
    logic        limit_request;

    assign pair_low = (sar == 4'd15) ? 4'd14 : sar;

    always_comb begin
        case (step)
            3'd0:    trial = sar | 4'b1000;
            3'd1:    trial = sar | 4'b0100;
            3'd2:    trial = sar | 4'b0010;
            3'd3:    trial = sar | 4'b0001;
            3'd4:    trial = pair_low;
            3'd5:    trial = pair_low + 4'd1;
            default: trial = bank;
        endcase
    end

    // a drift step moves the phase by about 0.3 ns, which the short delay line of the fast corner can
    // read as a long pulse, so windows that overlap the hold-off after a step are judged on the count alone
    logic pulse_masked;

    assign window_good = (count >= LOCK_TARGET - 12'd1) && (count <= LOCK_TARGET + 12'd1)
                         && (pulse_masked || !up_long_sync && !dn_long_sync);

    // nearest of the two codes that bracket the target, and whether it lies within half their step
    logic [11:0] error_low;
    logic [11:0] error_high;
    logic [11:0] error_best;
    logic [11:0] pair_step;
    logic        high_nearer;
    logic        pair_ok;

    assign error_low   = (count_low_code >= SEARCH_TARGET) ? count_low_code - SEARCH_TARGET
                                                           : SEARCH_TARGET - count_low_code;
    assign error_high  = (count >= SEARCH_TARGET) ? count - SEARCH_TARGET : SEARCH_TARGET - count;
    assign high_nearer = error_high < error_low;
    assign error_best  = high_nearer ? error_high : error_low;
    assign pair_step   = (count_low_code > count) ? count_low_code - count : 12'd0;
    assign pair_ok     = {error_best, 1'b0} <= {1'b0, pair_step};

    always_ff @(posedge logic_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            state           <= S_START;
            cp_en           <= 1'b0;
            preset          <= 1'b1;
            locked          <= 1'b0;
            wait_count      <= '0;
            step            <= '0;
            sar             <= '0;
            count_low_code  <= '0;
            count_start     <= 1'b0;
            count_length    <= 10'(SEARCH_LEN);
            phase_clear     <= 1'b1;
            pulse_masked    <= 1'b0;
            windows         <= '0;
            good_run        <= '0;
            holdoff         <= '0;
            held            <= '0;
            search_request  <= 1'b0;
            fail_request    <= 1'b0;
            retry_request   <= 1'b0;
            retry_clear     <= 1'b0;
            closure_request <= 1'b0;
            step_down       <= 1'b0;
            step_up         <= 1'b0;
            limit_request   <= 1'b0;
        end else begin
            count_start     <= 1'b0;
            phase_clear     <= 1'b0;
            search_request  <= 1'b0;
            fail_request    <= 1'b0;
            retry_request   <= 1'b0;
            retry_clear     <= 1'b0;
            closure_request <= 1'b0;
            step_down       <= 1'b0;
            step_up         <= 1'b0;
            limit_request   <= 1'b0;
            if (holdoff != 8'd0)
                holdoff <= holdoff - 8'd1;

            if (restart) begin
                locked <= 1'b0;
                cp_en  <= 1'b0;
                preset <= 1'b1;
                state  <= S_START;
            end else begin
                case (state)
                    S_START: begin
                        wait_count <= '0;
                        if (!bias_en) begin
                            state <= S_BIAS;
                        end else if (!vco_en) begin
                            state <= S_OSC;
                        end else begin
                            step           <= '0;
                            sar            <= '0;
                            search_request <= 1'b1;
                            state          <= S_TRIAL;
                        end
                    end

                    S_BIAS: begin
                        wait_count <= wait_count + 9'd1;
                        if (wait_count == 9'(BIAS_WAIT - 1)) begin
                            wait_count <= '0;
                            state      <= S_OSC;
                        end
                    end

                    // the divide-by-16 leaves reset with vco_en, and preset holds Vtune at vmid meanwhile
                    S_OSC: begin
                        wait_count <= wait_count + 9'd1;
                        if (wait_count == 9'(OSC_WAIT - 1)) begin
                            wait_count     <= '0;
                            step           <= '0;
                            sar            <= '0;
                            search_request <= 1'b1;
                            state          <= S_TRIAL;
                        end
                    end

                    S_TRIAL: begin
                        wait_count <= wait_count + 9'd1;
                        if (wait_count == 9'(SETTLE - 1)) begin
                            wait_count   <= '0;
                            count_start  <= 1'b1;
                            count_length <= 10'(SEARCH_LEN);
                            state        <= S_MEASURE;
                        end
                    end

                    S_MEASURE: begin
                        if (count_timeout) begin
                            fail_request <= 1'b1;
                            state        <= S_FAIL;
                        end else if (count_done) begin
                            if (step == STEP_PROBE) begin
                                step  <= '0;
                                state <= S_TRIAL;
                            end else if (step < 3'd4) begin
                                if (count >= SEARCH_TARGET)
                                    sar <= trial;
                                step  <= step + 3'd1;
                                state <= S_TRIAL;
                            end else if (step == 3'd4) begin
                                count_low_code <= count;
                                step           <= 3'd5;
                                state          <= S_TRIAL;
                            end else if (pair_ok) begin
                                state <= S_CLOSE;
                            end else begin
                                fail_request <= 1'b1;
                                windows      <= '0;
                                state        <= S_PAUSE;
                            end
                        end
                    end

                    S_CLOSE: begin
                        preset   <= 1'b0;
                        cp_en    <= 1'b1;
                        windows  <= '0;
                        good_run <= '0;
                        held     <= '0;
                        state    <= S_ACQUIRE;
                    end

                    S_ACQUIRE, S_LOCKED: begin
                        if (!count_busy && !count_start && !count_done && !count_timeout) begin
                            count_start  <= 1'b1;
                            count_length <= 10'(LOCK_LEN);
                            phase_clear  <= 1'b1;
                            if (holdoff == 8'd0)
                                pulse_masked <= 1'b0;
                        end

                        if (count_timeout) begin
                            locked <= 1'b0;
                            cp_en  <= 1'b0;
                            preset <= 1'b1;
                            if (retries == 2'(RETRIES)) begin
                                fail_request <= 1'b1;
                                state        <= S_FAIL;
                            end else begin
                                // div_clk can return in the middle of the first window, so that window is
                                // a probe whose count is discarded, and the search starts at the next one
                                retry_request  <= 1'b1;
                                step           <= STEP_PROBE;
                                sar            <= '0;
                                search_request <= 1'b1;
                                state          <= S_TRIAL;
                            end
                        end else if (count_done && state == S_LOCKED) begin
                            if (!window_good) begin
                                locked   <= 1'b0;
                                windows  <= '0;
                                good_run <= '0;
                                held     <= '0;
                                state    <= S_ACQUIRE;
                            end else if (held == HELD_BITS'(HELD_WINDOWS - 1)) begin
                                retry_clear <= 1'b1;
                            end else begin
                                held <= held + 1'b1;
                            end
                        end else if (count_done) begin
                            windows <= windows + 4'd1;
                            if (window_good && good_run == 3'(GOOD_WINDOWS - 1)) begin
                                locked  <= 1'b1;
                                holdoff <= '0;
                                state   <= S_LOCKED;
                            end else if (windows == 4'(LOCK_WINDOWS - 1)) begin
                                cp_en           <= 1'b0;
                                preset          <= 1'b1;
                                step            <= '0;
                                sar             <= '0;
                                search_request  <= 1'b1;
                                closure_request <= 1'b1;
                                state           <= S_TRIAL;
                            end else begin
                                good_run <= window_good ? good_run + 3'd1 : 3'd0;
                            end
                        end

                        // drift tracking, only while lock stands
                        if (state == S_LOCKED && !count_timeout && !(count_done && !window_good)
                            && track_en && holdoff == 8'd0 && comp_hi_sync != comp_lo_sync) begin
                            if (comp_hi_sync && bank != 4'd0 || comp_lo_sync && bank != 4'd15) begin
                                step_down    <= comp_hi_sync;
                                step_up      <= comp_lo_sync;
                                holdoff      <= 8'(HOLDOFF);
                                pulse_masked <= 1'b1;
                            end else begin
                                limit_request <= 1'b1;
                            end
                        end
                    end

                    S_FAIL: begin
                        cp_en  <= 1'b0;
                        preset <= 1'b1;
                    end

                    // the reference may come back at the right rate without a gap that the watchdog sees,
                    // so a search that found no code is tried again after eight lock windows
                    S_PAUSE: begin
                        wait_count <= wait_count + 9'd1;
                        if (wait_count == 9'(LOCK_LEN - 1)) begin
                            wait_count <= '0;
                            windows    <= windows + 4'd1;
                            if (windows == 4'(LOCK_WINDOWS - 1)) begin
                                step           <= '0;
                                sar            <= '0;
                                search_request <= 1'b1;
                                state          <= S_TRIAL;
                            end
                        end
                    end

                    default: state <= S_START;
                endcase
            end
        end
    end

    assign acquire_fail = closures == 2'(CLOSURES);

    // bank, enables and status stay through a loss of the reference
    always_ff @(posedge logic_clk or negedge reg_rst_n) begin
        if (!reg_rst_n) begin
            bias_en     <= 1'b0;
            vco_en      <= 1'b0;
            bank        <= 4'd8;
            search_fail <= 1'b0;
            drift_limit <= 1'b0;
            retries     <= '0;
            closures    <= '0;
            steps       <= '0;
        end else begin
            if (state == S_START || state == S_BIAS)
                bias_en <= 1'b1;
            if (state == S_OSC)
                vco_en <= 1'b1;
            if (restart || retry_clear) begin
                retries  <= '0;
                closures <= '0;
            end
            if (search_request)
                drift_limit <= 1'b0;
            if (retry_request)
                retries <= retries + 2'd1;
            if (closure_request && !acquire_fail)
                closures <= closures + 2'd1;
            if (restart || state == S_CLOSE)
                search_fail <= 1'b0;
            if (fail_request)
                search_fail <= 1'b1;
            if (limit_request)
                drift_limit <= 1'b1;
            if (state == S_TRIAL)
                bank <= trial;
            if (state == S_MEASURE && count_done && step == 3'd5)
                bank <= high_nearer ? pair_low + 4'd1 : pair_low;
            if (step_down) begin
                bank  <= bank - 4'd1;
                steps <= steps + 8'd1;
            end
            if (step_up) begin
                bank  <= bank + 4'd1;
                steps <= steps + 8'd1;
            end
        end
    end

endmodule
