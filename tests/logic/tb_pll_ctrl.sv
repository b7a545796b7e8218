`timescale 1ns / 1fs

module tb_pll_ctrl;

    localparam real F_TARGET   = 5.0e9;
    localparam real REF_HALF   = 3.2;
    localparam real COUNT_HZ   = 5.0e9 / 1024.0;
    localparam real LOGIC_NS   = 12.8;

    // held lock that clears the retry count, 58 lock windows of 135 logic cycles each
    localparam real HELD_NS = 58 * 135 * LOGIC_NS;

    // pause before a failed search is tried again, eight windows of 128 logic cycles
    localparam real PAUSE_NS = 8 * 128 * LOGIC_NS;

    localparam logic [3:0] ADDR_ACQUIRE = 4'h7;

    // reference source, the ref_en pin and a bench switch for a lost reference; a new half period takes
    // effect at the next edge, so the rate changes without a gap
    logic ref_source  = 1'b0;
    logic ref_en      = 1'b1;
    logic ref_alive   = 1'b1;
    real  ref_half_ns = REF_HALF;
    logic ref_gated;

    always #(ref_half_ns) ref_source = ~ref_source;

    assign ref_gated = ref_source & ref_en & ref_alive;

    // every input of pll_ctrl can be made unknown for the reset case
    logic unknown_inputs = 1'b0;
    logic rst_n = 1'bx;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;

    logic plant_div;
    logic plant_up;
    logic plant_dn;
    logic plant_hi;
    logic plant_lo;

    logic ref_clk;
    logic div_clk;
    logic up;
    logic dn;
    logic comp_hi;
    logic comp_lo;

    assign ref_clk = unknown_inputs ? 1'bx : ref_gated;
    assign div_clk = unknown_inputs ? 1'bx : plant_div;
    assign up      = unknown_inputs ? 1'bx : plant_up;
    assign dn      = unknown_inputs ? 1'bx : plant_dn;
    assign comp_hi = unknown_inputs ? 1'bx : plant_hi;
    assign comp_lo = unknown_inputs ? 1'bx : plant_lo;

    logic [7:0] reg_rdata;
    logic       logic_clk;
    logic [3:0] bank;
    logic [1:0] cp_trim;
    logic       bias_en;
    logic       vco_en;
    logic       cp_en;
    logic       preset;
    logic       locked;
    logic       search_fail;
    logic       ref_lost;

    pll_ctrl dut (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .comp_hi    (comp_hi),
        .comp_lo    (comp_lo),
        .up         (up),
        .dn         (dn),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .logic_clk  (logic_clk),
        .bank       (bank),
        .cp_trim    (cp_trim),
        .bias_en    (bias_en),
        .vco_en     (vco_en),
        .cp_en      (cp_en),
        .preset     (preset),
        .locked     (locked),
        .search_fail(search_fail),
        .ref_lost   (ref_lost)
    );

`ifdef PULSE_DELAY
    defparam dut.up_check.delay.DELAY = `PULSE_DELAY;
    defparam dut.dn_check.delay.DELAY = `PULSE_DELAY;
`endif

    plant plant (
        .ref_clk(ref_gated),
        .bank   (bank),
        .cp_trim(cp_trim),
        .bias_en(bias_en),
        .vco_en (vco_en),
        .cp_en  (cp_en),
        .preset (preset),
        .div_clk(plant_div),
        .up     (plant_up),
        .dn     (plant_dn),
        .comp_hi(plant_hi),
        .comp_lo(plant_lo)
    );

    // checks
    int    checks = 0;
    int    failures = 0;
    string case_name;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("check failed at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    // unknown output bits, sampled on the bench's own 10 ns timer
    logic [42:0] outputs;
    int          unknown_now;
    int          unknown_most = 0;
    bit          watch_unknown = 1'b0;

    assign outputs = {reg_rdata, logic_clk, bank, cp_trim, bias_en, vco_en, cp_en, preset, locked,
                      search_fail, ref_lost, 20'd0};

    always #10 begin
        if (watch_unknown) begin
            unknown_now = 0;
            if (^outputs[42:20] === 1'bx)
                for (int i = 20; i < 43; i++)
                    if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                        unknown_now++;
            if (unknown_now > unknown_most)
                unknown_most = unknown_now;
        end
    end

    // event records
    int      logic_edges = 0;
    int      bank_changes = 0;
    int      searches = 0;
    int      lock_events = 0;
    realtime last_bank_change = 0;
    realtime last_lock = 0;

    always @(posedge logic_clk)
        logic_edges++;

    always @(bank)
        if ($realtime > 0) begin
            bank_changes++;
            last_bank_change = $realtime;
        end

    always @(posedge preset)
        if (vco_en)
            searches++;

    always @(posedge locked) begin
        lock_events++;
        last_lock = $realtime;
    end

    // register port, driven and sampled on logic_clk
    task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge logic_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge logic_clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge logic_clk);
        reg_addr = address;
        @(negedge logic_clk);
        data = reg_rdata;
    endtask

    // the plant starts at its table's own temperature
    task automatic start;
        #1;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        watch_unknown = 1'b1;
    endtask

    task automatic wait_lock(input real limit_us, output bit ok);
        realtime give_up;
        give_up = $realtime + limit_us * 1000.0;
        while (locked !== 1'b1 && $realtime < give_up)
            #100;
        ok = locked === 1'b1;
    endtask

    // codes whose preset frequency is as near 5.000 GHz as the count resolution can tell
    function automatic bit near_code(input int code);
        real best;
        real error;
        best = 1e12;
        for (int c = 0; c < 16; c++) begin
            error = plant.frequency(c, plant.vmid) - F_TARGET;
            if (error < 0)
                error = -error;
            if (error < best)
                best = error;
        end
        error = plant.frequency(code, plant.vmid) - F_TARGET;
        if (error < 0)
            error = -error;
        return error <= best + COUNT_HZ;
    endfunction

    function automatic int nearest_code();
        real best;
        real error;
        int  code;
        best = 1e12;
        code = 0;
        for (int c = 0; c < 16; c++) begin
            error = plant.frequency(c, plant.vmid) - F_TARGET;
            if (error < 0)
                error = -error;
            if (error < best) begin
                best = error;
                code = c;
            end
        end
        return code;
    endfunction

    function automatic bit inside_window();
        return plant.vtune > 0.3 * plant.vdd && plant.vtune < 0.7 * plant.vdd;
    endfunction

    task automatic expect_lock(input real limit_us, input string what);
        bit ok;
        wait_lock(limit_us, ok);
        check(ok, {what, ": lock declared"});
        if (ok) begin
            check(near_code(bank), $sformatf("%s: code %0d holds 5.000 GHz nearest", what, bank));
            check(!search_fail, {what, ": search_fail low"});
            check(inside_window(), $sformatf("%s: Vtune %0.3f V inside the window", what, plant.vtune));
        end
    endtask

    // cases
    task automatic case_cold(input real temp_c);
        bit      ok;
        int      code;
        start();
        plant.temp_c = temp_c;
        wait_lock(300.0, ok);
        check(ok, "lock declared");
        if (ok) begin
            code = bank;
            $display("figure: %0.0f C, lock at %0.2f us, code %0d, Vtune %0.3f V, error %0.2f MHz",
                     temp_c, now_us(), code, plant.vtune, (plant.frequency(code, plant.vtune) - F_TARGET) / 1e6);
            check(near_code(code), $sformatf("code %0d holds 5.000 GHz nearest (nearest %0d)", code, nearest_code()));
            check(!search_fail, "search_fail low");
            check(cp_en && !preset, "loop closed");
            #20000;
            check(locked && bank == code, "lock and code hold for 20 us");
            check(inside_window(), "Vtune inside the window");
        end
    endtask

    task automatic wait_change(input int code, input real limit_us);
        realtime give_up;
        give_up = $realtime + limit_us * 1000.0;
        while (bank == code && $realtime < give_up)
            #10;
    endtask

    task automatic drift_steps(input int direction, input int limit_code);
        realtime previous;
        real     interval;
        int      code;
        int      guard;
        logic [7:0] status;
        previous = 0;
        guard = 0;
        while (bank != limit_code && guard < 800 && locked) begin
            code = bank;
            plant.offset_hz = plant.offset_hz + direction * 1e6;
            #100;
            if (bank != code) begin
                check(bank == code + direction, $sformatf("step %0d to %0d is one code", code, bank));
                if (previous > 0) begin
                    interval = ($realtime - previous) / 1000.0;
                    check(interval >= 2.0, $sformatf("%0.2f us between steps", interval));
                end
                previous = $realtime;
            end
            guard++;
        end
        check(bank == limit_code, $sformatf("tracking reached code %0d", limit_code));
        check(locked === 1'b1, $sformatf("lock held to code %0d", limit_code));

        // one more push past the end of the bank
        for (int i = 0; i < 60; i++) begin
            plant.offset_hz = plant.offset_hz + direction * 1e6;
            #100;
        end
        #3000;
        reg_read(4'h2, status);
        check(bank == limit_code, $sformatf("code stays at %0d", limit_code));
        check(status[3], $sformatf("drift limit bit at code %0d", limit_code));
        check(direction < 0 ? plant_hi : plant_lo, "comparator still asks for a step");
        $display("figure: end of the bank at code %0d, Vtune %0.3f V, status %02h", bank, plant.vtune, status);
    endtask

    // after the first step the drift runs at 25 MHz/us, faster than one code in 2 us, until the comparator trips
    // again inside the hold-off. The loop tracks a ramp with a lag of about 0.11 ns at 25 MHz/us on the slow
    // table, which the shortest pulse check threshold reads as a long pulse, so the ramp runs at 10 MHz/us up to
    // the first step and stops once the comparator has tripped again.
    task automatic quick_steps(input int direction);
        int      code;
        int      guard;
        realtime first;
        realtime second;
        bit      held;
        code = bank;
        guard = 0;
        while (bank == code && guard < 400) begin
            plant.offset_hz = plant.offset_hz + direction * 1e6;
            #100;
            guard++;
        end
        first = last_bank_change;
        check(bank == code + direction, $sformatf("first step from %0d to %0d", code, bank));
        held = 1'b0;
        for (int i = 0; i < 25; i++) begin
            if (!(direction < 0 ? plant_hi : plant_lo))
                plant.offset_hz = plant.offset_hz + direction * 2.5e6;
            #100;
            if ($realtime >= first + 1900.0 && $realtime < first + 2000.0)
                held = (direction < 0 ? plant_hi : plant_lo) && bank == code + direction;
        end
        wait_change(code + direction, 3.0);
        second = last_bank_change;
        check(held, "comparator high again 1.9 us after the first step");
        check(bank == code + 2 * direction, "second step one more code");
        check((second - first) / 1000.0 >= 2.0 && (second - first) / 1000.0 < 2.3,
              $sformatf("hold-off %0.3f us between steps", (second - first) / 1000.0));
        if (direction < 0)
            $display("figure: steps down %0.3f us apart", (second - first) / 1000.0);
        else
            $display("figure: steps up %0.3f us apart", (second - first) / 1000.0);
        #5000;
        check(locked === 1'b1, "lock held through two quick steps");
    endtask

    task automatic case_drift;
        start();
        expect_lock(300.0, "start");
        if (!locked)
            return;
        #5000;

        quick_steps(-1);
        quick_steps(1);

        // slow drift to each end of the bank
        drift_steps(-1, 0);
        drift_steps(1, 15);
        check(lock_events == 1, $sformatf("lock never dropped while tracking (%0d declarations)", lock_events));
    endtask


    task automatic case_ref_lost;
        int         code;
        int         target;
        int         steps_before;
        int         edges;
        int         changes;
        bit         seen_lost;
        bit         seen_low;
        bit         parked;
        bit         leaked;
        real        lost_us;
        realtime    stopped;
        realtime    restored;
        logic [7:0] value;
        start();
        expect_lock(300.0, "start");
        if (!locked)
            return;
        #5000;
        code = bank;
        reg_read(4'h6, value);
        steps_before = value;

        // reference stopped for 20 us, watched on the bench timer
        ref_alive = 1'b0;
        stopped = $realtime;
        edges = logic_edges;
        changes = bank_changes;
        seen_lost = 1'b0;
        seen_low = 1'b0;
        parked = 1'b1;
        leaked = 1'b0;
        lost_us = 0.0;
        for (int i = 0; i < 400; i++) begin
            #50;
            if (ref_lost === 1'b1 && !seen_lost) begin
                seen_lost = 1'b1;
                lost_us = ($realtime - stopped) / 1000.0;
            end
            if (plant_lo)
                seen_low = 1'b1;
            if (seen_lost && (locked !== 1'b0 || cp_en !== 1'b0 || preset !== 1'b1 || ref_lost !== 1'b1))
                parked = 1'b0;
            if (i > 40 && (plant.vtune < plant.vmid - 0.05 || plant.vtune > plant.vmid + 0.05))
                leaked = 1'b1;

            // the die warms by two codes while the reference is away
            if (i == 100)
                plant.offset_hz = F_TARGET - plant.frequency(code - 2, plant.vmid) + plant.offset_hz;
        end
        $display("figure: ref_lost %0.3f us after the reference stopped, comp_lo tripped %0d", lost_us, seen_low);
        check(seen_lost && lost_us < 1.0, $sformatf("ref_lost within 1 us (%0.3f us)", lost_us));
        check(parked, "locked low, cp_en low, preset high, ref_lost high for the whole loss");
        check(!leaked, "Vtune parked at vmid");
        check(logic_edges == edges, "logic clock stopped");
        check(bank_changes == changes && bank == code, "no bank change while the reference is away");

        // reference back, new search and lock
        target = code - 2;
        ref_alive = 1'b1;
        restored = $realtime;
        changes = bank_changes;
        wait (ref_lost === 1'b0);
        $display("figure: ref_lost released %0.3f us after the reference returned", ($realtime - restored) / 1000.0);
        check(($realtime - restored) / 1000.0 < 1.0, "ref_lost released within 1 us");
        check(locked === 1'b0, "lock not restored by the release");
        expect_lock(300.0, "return");
        check(bank == target, $sformatf("lock at code %0d after the move (expected %0d)", bank, target));
        check(bank_changes - changes >= 4, "a bank search ran after the return");
        reg_read(4'h6, value);
        check(value == steps_before, "no drift step between the return and the new lock");
        $display("figure: lock %0.2f us after the return, code %0d", ($realtime - restored) / 1000.0, bank);
    endtask

    task automatic case_hold_search;
        realtime held;
        bit      ok;
        start();
        wait (vco_en === 1'b1);
        #20000;
`ifndef GATE_LEVEL
        wait (dut.counter.phase == 2'd1);
        #1000;
        check(dut.state == 4'd3 || dut.state == 4'd4, "bank search running");
`endif
        plant.div_hold = 1'b1;
        held = $realtime;
        while (search_fail !== 1'b1 && $realtime < held + 20000.0)
            #10;
        $display("figure: search_fail %0.3f us after div_clk stopped", ($realtime - held) / 1000.0);
        check(search_fail === 1'b1, "search_fail set");
        check(($realtime - held) / 1000.0 < 6.6 + 1.0, "within one window and the 64-cycle timeout");
        #2000;
        check(!locked && !cp_en && preset, "loop open with Vtune preset");
        plant.div_hold = 1'b0;
        wait_lock(50.0, ok);
        check(!ok, "stays stopped after div_clk returns");
    endtask

    task automatic case_hold_lock;
        int      researches;
        int      drops;
        realtime held;
        bit      ok;
        start();
        expect_lock(300.0, "start");
        researches = 0;
        drops = 0;

        // div_clk stops 2 us after every lock and returns once the search has begun
        for (int round = 0; round < 6 && locked; round++) begin
            #2000;
            plant.div_hold = 1'b1;
            held = $realtime;
            while (locked === 1'b1 && $realtime < held + 10000.0)
                #10;
            check(locked === 1'b0, "lock dropped with div_clk held");
            check(($realtime - held) / 1000.0 < 1.64 + 0.82 + 0.2, $sformatf("lock dropped within a window and the timeout (%0.3f us)", ($realtime - held) / 1000.0));
            drops++;
            #100;
            check(!cp_en && preset, "loop opened");
            if (search_fail)
                break;
            researches++;
            #2000;
            plant.div_hold = 1'b0;
            wait_lock(300.0, ok);
        end
        #5000;
        $display("figure: %0d drops of lock, %0d searches after them", drops, researches);
        check(researches == 3, $sformatf("three searches after lost lock (%0d)", researches));
        check(search_fail === 1'b1 && locked === 1'b0, "search_fail after the fourth timeout");
`ifndef GATE_LEVEL
        check(dut.retries == 2'd3, "retry count 3");
`endif
    endtask

    // drop-outs far apart, each after the retry count has cleared, never stop the loop
    task automatic case_hold_lock_spaced;
        int         drops;
        realtime    held;
        realtime    relock;
        logic [7:0] status;
        start();
        expect_lock(300.0, "start");
        drops = 0;
        for (int round = 0; round < 4 && locked; round++) begin
            #(last_lock + HELD_NS - 5000.0 - $realtime);
            reg_read(4'h2, status);
            check(status[5:4] == 2'(round > 0), $sformatf("retry count %0d just before the clearing", status[5:4]));
            #(last_lock + HELD_NS + 2000.0 - $realtime);
            reg_read(4'h2, status);
            check(status[5:4] == 2'd0, $sformatf("retry count clear after held lock (%0d)", status[5:4]));
            check(locked === 1'b1, "lock held until the drop-out");

            plant.div_hold = 1'b1;
            held = $realtime;
            while (locked === 1'b1 && $realtime < held + 10000.0)
                #10;
            check(locked === 1'b0, "lock dropped with div_clk held");
            drops++;
            #100;
            check(!cp_en && preset, "loop opened");
            #2000;
            plant.div_hold = 1'b0;
            expect_lock(300.0, $sformatf("drop-out %0d", drops));
            relock = ($realtime - held) / 1000.0;
            reg_read(4'h2, status);
            check(status[5:4] == 2'd1, $sformatf("one retry counted after drop-out %0d (%0d)", drops, status[5:4]));
        end
        #5000;
        $display("figure: %0d drop-outs spaced by held lock, lock again %0.2f us after the last", drops, relock);
        check(drops == 4, $sformatf("four drop-outs (%0d)", drops));
        check(locked === 1'b1 && !search_fail && cp_en && !preset, "locked with the loop closed after the fourth");
    endtask

    task automatic case_no_solution;
        bit         ok;
        bit         held;
        real        pause_us;
        realtime    failed;
        logic [7:0] value;
        plant.offset_hz = 400e6;
        start();
        while (search_fail !== 1'b1 && $realtime < 200000.0)
            #100;
        check(search_fail === 1'b1, "search_fail with every code above 5 GHz");
        check(bank == 4'd15, $sformatf("stops at the nearest code 15 (%0d)", bank));
        failed = $realtime;
        $display("figure: search_fail at %0.2f us, code %0d", now_us(), bank);

        // searched again after eight lock windows, with search_fail held
        held = 1'b1;
        while (bank == 4'd15 && $realtime < failed + 2.0 * PAUSE_NS) begin
            #100;
            if (search_fail !== 1'b1)
                held = 1'b0;
        end
        pause_us = ($realtime - failed) / 1000.0;
        $display("figure: searched again %0.2f us after search_fail", pause_us);
        check(bank != 4'd15, "a new search after the failed one");
        check(pause_us > PAUSE_NS / 1000.0 - 0.2 && pause_us < PAUSE_NS / 1000.0 + 0.2,
              $sformatf("eight lock windows before it (%0.2f us)", pause_us));
        check(held, "search_fail held while waiting");
        wait_lock(50.0, ok);
        check(!ok && !cp_en && preset, "never locks, loop open");
        check(search_fail === 1'b1 && bank == 4'd15, "search_fail again at code 15");

        // every code below 5 GHz, searched again through the restart bit
        plant.offset_hz = -400e6;
        reg_write(4'h0, 8'h03);
        #1000;
        check(search_fail === 1'b0, "restart clears search_fail");
        while (search_fail !== 1'b1 && $realtime < 400000.0)
            #100;
        check(search_fail === 1'b1, "search_fail with every code below 5 GHz");
        check(bank == 4'd0, $sformatf("stops at the nearest code 0 (%0d)", bank));
        reg_read(4'h2, value);
        check(value[1], "search_fail in the status register");
        wait_lock(50.0, ok);
        check(!ok, "never locks");
    endtask

    task automatic solve_vtune(input int code, input real f_hz, output real vtune);
        real low;
        real high;
        low = 0.0;
        high = plant.vdd;
        for (int i = 0; i < 40; i++) begin
            vtune = (low + high) / 2.0;
            if (plant.frequency(code, vtune) < f_hz)
                low = vtune;
            else
                high = vtune;
        end
    endtask

    // windows that the count alone would pass, watched while the loop acquires
    int count_windows = 0;
    int count_passes = 0;
    int count_run = 0;
    int count_run_most = 0;
    real error_low = 1e12;
    real error_high = -1e12;
    real error_now;

`ifndef GATE_LEVEL
    always @(posedge dut.count_done)
        if (dut.state == 4'd6 || dut.state == 4'd7) begin
            count_windows++;
            if (dut.count >= 12'd255 && dut.count <= 12'd257) begin
                count_passes++;
                count_run++;
                if (count_run > count_run_most)
                    count_run_most = count_run;
            end else begin
                count_run = 0;
            end
            error_now = plant.frequency(bank, plant.vtune) - F_TARGET;
            if (error_now < error_low)
                error_low = error_now;
            if (error_now > error_high)
                error_high = error_now;
        end
`endif

    // the leak target follows every search while the pump is dead, so the output stays 18 MHz off at whichever
    // code was picked
    string leak_codes = "";

    task automatic leak_after_search;
        real vtune;
        forever begin
            wait (cp_en === 1'b1);
            if (plant.pump_gain == 0.0) begin
                solve_vtune(bank, F_TARGET + 18e6, vtune);
                plant.leak_target = vtune;
                plant.leaking = 1'b1;
                leak_codes = {leak_codes, leak_codes == "" ? "" : " ", $sformatf("%0d", bank)};
            end
            wait (cp_en === 1'b0);
        end
    endtask

    // runs with the pump dead until the loop closes again after acquire_fail
    task automatic dead_pump(output bit flagged);
        int         searches_before;
        int         failed;
        realtime    closed;
        realtime    give_up;
        logic [7:0] value;
        plant.pump_gain = 0.0;
        plant.tau_leak = 0.2e-6;
        fork
            leak_after_search();
        join_none
        start();
        wait (cp_en === 1'b1);
        closed = $realtime;
        searches_before = searches;

        // three closures without lock set acquire_fail, read through the register port
        value = '0;
        while ($realtime < closed + 200000.0 && locked !== 1'b1 && value[0] !== 1'b1) begin
            #1000;
            reg_read(ADDR_ACQUIRE, value);
        end
        failed = searches - searches_before;
        flagged = value[0] === 1'b1;
        $display("figure: acquire_fail %0.2f us after the first closure, %0d closures without lock, register %02h",
                 ($realtime - closed) / 1000.0, failed, value);
        check(flagged, "acquire_fail with the pump dead");
        check(failed == 3, $sformatf("acquire_fail at the third closure without lock (%0d)", failed));

        // the search goes on and closes the loop again
        give_up = $realtime + 60000.0;
        while (cp_en !== 1'b1 && $realtime < give_up)
            #100;
        check(cp_en === 1'b1, "a search after acquire_fail closes the loop again");
        reg_read(ADDR_ACQUIRE, value);
        check(value[0] === 1'b1, "acquire_fail held through the next closure");
        $display("figure: error %0.2f to %0.2f MHz, count passed %0d of %0d windows (run of %0d), %0d searches, codes %s",
                 error_low / 1e6, error_high / 1e6, count_passes, count_windows, count_run_most,
                 searches - searches_before, leak_codes);
        check(error_low > 17e6 && error_high < 19e6, "output 18 MHz off while the loop is closed");
        check(count_run_most >= 4, "the count alone passes four windows in a row");
        check(lock_events == 0, "lock never declared with the pump dead and the output 18 MHz off");
    endtask

    task automatic case_dead_pump;
        bit flagged;
        dead_pump(flagged);
    endtask

    // the pump works again after acquire_fail: lock without a restart, and the bit clears with held lock
    task automatic case_pump_recovery;
        bit         flagged;
        realtime    restored;
        logic [7:0] value;
        dead_pump(flagged);
        if (!flagged)
            return;
        plant.pump_gain = 1.0;
        plant.leaking = 1'b0;
        restored = $realtime;
        expect_lock(100.0, "pump working");
        if (!locked)
            return;
        $display("figure: lock %0.2f us after the pump works again, code %0d", ($realtime - restored) / 1000.0, bank);
        reg_read(ADDR_ACQUIRE, value);
        check(value == 8'h07, $sformatf("acquire_fail and three closures still read after lock (%02h)", value));
        #(last_lock + HELD_NS - 5000.0 - $realtime);
        reg_read(ADDR_ACQUIRE, value);
        check(value[0] === 1'b1, "acquire_fail held until the lock has held");
        #(last_lock + HELD_NS + 2000.0 - $realtime);
        reg_read(ADDR_ACQUIRE, value);
        check(value == 8'h00, $sformatf("acquire_fail and the closure count clear after held lock (%02h)", value));
        check(locked === 1'b1 && lock_events == 1 && cp_en && !preset, "lock held with the loop closed");
    endtask

    // the reference moves to 8 ns with no gap, where no code holds the target, and comes back in a search
    task automatic case_wrong_rate;
        bit         held;
        bit         lost;
        int         code;
        real        pause_us;
        realtime    moved;
        realtime    failed;
        realtime    returned;
        start();
        expect_lock(300.0, "start");
        if (!locked)
            return;
        code = bank;
        #5000;
        lost = 1'b0;
        fork
            begin
                @(posedge ref_lost);
                lost = 1'b1;
            end
        join_none

        ref_half_ns = 4.0;
        moved = $realtime;
        while (search_fail !== 1'b1 && $realtime < moved + 200000.0)
            #100;
        failed = $realtime;
        $display("figure: search_fail %0.2f us after the reference moved to 8 ns, code %0d",
                 (failed - moved) / 1000.0, bank);
        check(search_fail === 1'b1, "search_fail with the reference at 8 ns");
        check(bank == 4'd15, $sformatf("stops at the nearest code 15 (%0d)", bank));
        check(!locked && !cp_en && preset, "loop open after the failed search");

        // searched again after eight lock windows at the slower logic clock
        held = 1'b1;
        while (bank == 4'd15 && $realtime < failed + 4.0 * PAUSE_NS) begin
            #100;
            if (search_fail !== 1'b1)
                held = 1'b0;
        end
        pause_us = ($realtime - failed) / 1000.0;
        check(bank != 4'd15, "a new search after the failed one");
        check(pause_us > 1.25 * PAUSE_NS / 1000.0 - 0.2 && pause_us < 1.25 * PAUSE_NS / 1000.0 + 0.2,
              $sformatf("eight lock windows of the 8 ns reference before it (%0.2f us)", pause_us));
        check(held, "search_fail held while waiting");

        // back to 6.4 ns in the middle of that search
        #20000;
        ref_half_ns = REF_HALF;
        returned = $realtime;
        expect_lock(130.0, "reference back at 6.4 ns");
        $display("figure: searched again %0.2f us after search_fail, lock %0.2f us after the return, code %0d",
                 pause_us, ($realtime - returned) / 1000.0, bank);
        check(bank == code, $sformatf("lock at the code of the first lock (%0d)", code));
        check(!lost, "ref_lost never set");
    endtask

    task automatic case_ref_en;
        int edges;
        bit ok;
        ref_en = 1'b0;
        start();
        edges = logic_edges;
        #5000;
        check(logic_edges == edges, "no logic clock with ref_en low");
        check(!bias_en && !vco_en && !cp_en && preset && !locked, "outputs at rest with ref_en low");
        check(ref_lost === 1'b1, "ref_lost high with no reference");
        ref_en = 1'b1;
        wait_lock(300.0, ok);
        check(ok, "lock after ref_en rises");
        check(ref_lost === 1'b0, "ref_lost low");
        $display("figure: lock %0.2f us after ref_en rose, code %0d", now_us() - 5.1, bank);
    endtask

    task automatic case_registers;
        logic [7:0] value;
        bit         ok;
        int         code;
        start();
        #1000;
        reg_read(4'h1, value);
        check(value == 8'h02 && cp_trim == 2'd2, "trim resets to 2");
        reg_read(4'h0, value);
        check(value == 8'h02, "tracking enabled after reset");
        for (int trim = 0; trim < 4; trim++) begin
            @(negedge logic_clk);
            reg_addr = 4'h1;
            reg_wdata = 8'(trim);
            reg_we = 1'b1;
            @(posedge logic_clk);
            #0.1;
            check(cp_trim == trim, $sformatf("cp_trim %0d on the write edge", trim));
            @(negedge logic_clk);
            reg_we = 1'b0;
            reg_read(4'h1, value);
            check(value == 8'(trim), $sformatf("trim %0d reads back", trim));
        end
        reg_write(4'h2, 8'hff);
        reg_write(4'h3, 8'hff);
        reg_read(4'h2, value);
        check(value[0] == locked && value[1] == search_fail && value[2] == ref_lost, "status matches the pins");
        reg_write(4'h1, 8'h01);
        wait_lock(300.0, ok);
        check(ok, "lock with trim 1");
        reg_read(4'h3, value);
        check(value[3:0] == bank && value[7:4] == 4'd7, "bank register and sequencer state");
        reg_read(4'h2, value);
        check(value[0] == 1'b1, "locked in the status register");
        reg_read(ADDR_ACQUIRE, value);
        check(value == 8'h00, $sformatf("no closure without lock before the first lock (%02h)", value));
        reg_read(4'h4, value);
        check(value == 8'h00 || value == 8'h01 || value == 8'hff, $sformatf("last count low byte %02h", value));

        // trim held through a search to another code
        code = bank;
        plant.offset_hz = -70e6;
        reg_write(4'h0, 8'h03);
        wait (locked === 1'b0);
        wait_lock(300.0, ok);
        check(ok && bank != code, $sformatf("new code %0d after restart", bank));
        check(cp_trim == 2'd1, "cp_trim held through the search");
        reg_write(4'h0, 8'h00);
        reg_read(4'h0, value);
        check(value == 8'h00, "tracking disabled");
    endtask

    task automatic case_reset;
        bit ok;
        unknown_inputs = 1'b1;
        reg_addr = 'x;
        reg_wdata = 'x;
        reg_we = 1'bx;
        #1;
        rst_n = 1'b0;
        watch_unknown = 1'b1;
        #200;
        check(unknown_most == 0, $sformatf("%0d output bits unknown in reset with unknown inputs", unknown_most));

        // release with known inputs and run to lock, still watching
        unknown_inputs = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 8'd0;
        reg_we = 1'b0;
        #100;
        rst_n = 1'b1;
`ifdef GATE_LEVEL
        // the kit's cell models carry no delay, so the pulse check reads every pulse as long here
        #80000;
`else
        wait_lock(300.0, ok);
        check(ok, "lock after the reset");
        #5000;
`endif
        $display("unknown_outputs = %0d", unknown_most);
    endtask

    task automatic report;
        check(unknown_most == 0, $sformatf("%0d output bits unknown after reset", unknown_most));
        $display("case %s: %s (%0d checks, %0d failed, %0.1f us)", case_name, failures == 0 ? "pass" : "fail",
                 checks, failures, now_us());
        $finish;
    endtask

    // no case runs past 1 ms of simulated time
    initial begin
        #1000000;
        check(1'b0, "case ran past 1 ms");
        report();
    end

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            case_name = "cold_27";
        if (case_name == "cold_m40")
            case_cold(-40.0);
        else if (case_name == "cold_27")
            case_cold(27.0);
        else if (case_name == "cold_125")
            case_cold(125.0);
        else if (case_name == "drift")
            case_drift();
        else if (case_name == "ref_lost")
            case_ref_lost();
        else if (case_name == "hold_search")
            case_hold_search();
        else if (case_name == "hold_lock")
            case_hold_lock();
        else if (case_name == "hold_lock_spaced")
            case_hold_lock_spaced();
        else if (case_name == "no_solution")
            case_no_solution();
        else if (case_name == "dead_pump")
            case_dead_pump();
        else if (case_name == "pump_recovery")
            case_pump_recovery();
        else if (case_name == "wrong_rate")
            case_wrong_rate();
        else if (case_name == "ref_en")
            case_ref_en();
        else if (case_name == "registers")
            case_registers();
        else if (case_name == "reset")
            case_reset();
        else begin
            $display("unknown case %s", case_name);
            failures++;
        end
        report();
    end

endmodule
