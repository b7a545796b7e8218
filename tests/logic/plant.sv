`timescale 1ns / 1fs

module plant (
    input  logic       ref_clk,
    input  logic [3:0] bank,
    input  logic [1:0] cp_trim,
    input  logic       bias_en,
    input  logic       vco_en,
    input  logic       cp_en,
    input  logic       preset,
    output logic       div_clk,
    output logic       up,
    output logic       dn,
    output logic       comp_hi,
    output logic       comp_lo
);

    localparam real TAU_PRESET = 50e-9;
    localparam real RESET_NS   = 0.168;
    localparam real START_NS   = 100.0;

    // comparator trip points of the model bench at tt, taken as fractions of VDD at every corner
    localparam real HI_RISE = 0.706;
    localparam real HI_FALL = 0.693;
    localparam real LO_FALL = 0.294;
    localparam real LO_RISE = 0.306;

    // bench controls, with an assumed temperature coefficient of -100 ppm/K about the table's temperature
    real    temp_c;
    real    coefficient  = -100e-6;
    real    offset_hz    = 0.0;
    real    pump_gain    = 1.0;
    real    leak_target;
    real    tau_leak     = 1e-6;
    bit     leaking      = 1'b0;
    bit     div_hold     = 1'b0;

    // tuning table of one corner, with that corner's supply and temperature in its last two words
    logic [23:0] table_khz [0:49];
    string       table_path;
    real         vdd;
    real         vmid;
    real         table_temp_c;
    real         vtune;

    // filter and pump of the same corner: R1 in ohm, C1 in fF, then the pump current at trim codes 0 to 3 in nA
    logic [23:0] loop_words [0:5];
    string       loop_path;
    real         r1;
    real         c1;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            table_path = "tests/cases/plant_tuning_tt.mem";
        if (!$value$plusargs("loop=%s", loop_path))
            loop_path = "tests/cases/plant_loop_tt.mem";
        $readmemh(table_path, table_khz);
        if (^table_khz[49] === 1'bx) begin
            $display("plant: no tuning table in %s", table_path);
            $fatal(1);
        end
        $readmemh(loop_path, loop_words);
        if (^loop_words[5] === 1'bx) begin
            $display("plant: no loop table in %s", loop_path);
            $fatal(1);
        end
        r1 = loop_words[0];
        c1 = loop_words[1] * 1e-15;
        vdd = table_khz[48] / 1000.0;
        vmid = vdd / 2.0;
        table_temp_c = $signed(table_khz[49]);
        temp_c = table_temp_c;
        vtune = vmid;
        leak_target = vmid;
    end

    function automatic real table_f(input int code, input real vtune);
        real u;
        real f_low;
        real f_mid;
        real f_high;
        real slope;
        f_low  = table_khz[3 * code] * 1e3;
        f_mid  = table_khz[3 * code + 1] * 1e3;
        f_high = table_khz[3 * code + 2] * 1e3;
        u = (vtune / vdd - 0.5) / 0.2;
        if (u < -1.0) begin
            slope = (f_high - f_low) / 2.0 - (f_high - 2.0 * f_mid + f_low);
            return f_low + slope * (u + 1.0);
        end else if (u > 1.0) begin
            slope = (f_high - f_low) / 2.0 + (f_high - 2.0 * f_mid + f_low);
            return f_high + slope * (u - 1.0);
        end
        return f_mid + u * (f_high - f_low) / 2.0 + u * u * (f_high - 2.0 * f_mid + f_low) / 2.0;
    endfunction

    function automatic real frequency(input int code, input real vtune);
        return table_f(code, vtune) * (1.0 + coefficient * (temp_c - table_temp_c)) + offset_hz;
    endfunction

    function automatic real kvco(input int code, input real vtune);
        return (frequency(code, vtune + 0.005) - frequency(code, vtune - 0.005)) / 0.01;
    endfunction

    function automatic real pump_current(input logic [1:0] trim);
        return loop_words[2 + trim] * 1e-9;
    endfunction

    // filter state, integrated exactly between events
    real     shift_s = 0.0;
    realtime marked = 0;
    logic    up_held = 1'b0;
    logic    dn_held = 1'b0;
    logic    preset_held = 1'b1;
    logic    cp_en_held = 1'b0;

    task automatic advance;
        real dt;
        real charge;
        dt = ($realtime - marked) * 1e-9;
        marked = $realtime;
        if (preset_held === 1'b1) begin
            vtune = vmid + (vtune - vmid) * $exp(-dt / TAU_PRESET);
        end else if (cp_en_held === 1'b1 && pump_gain > 0.0) begin
            charge = pump_gain * pump_current(cp_trim) * ((up_held ? 1.0 : 0.0) - (dn_held ? 1.0 : 0.0)) * dt;
            vtune = vtune + charge / c1;
            shift_s = shift_s + kvco(bank, vtune) * r1 * charge / frequency(bank, vtune);
        end else if (leaking) begin
            vtune = leak_target + (vtune - leak_target) * $exp(-dt / tau_leak);
        end
        if (vtune < 0.0)
            vtune = 0.0;
        if (vtune > vdd)
            vtune = vdd;

        // the proportional path saturates at the rails
        if (shift_s > 1e-9)
            shift_s = 1e-9;
        if (shift_s < -1e-9)
            shift_s = -1e-9;
    endtask

    always @(up or dn or preset or cp_en) begin
        advance();
        up_held = up;
        dn_held = dn;
        preset_held = preset;
        cp_en_held = cp_en;
    end

    // comparators with the measured hysteresis, polled every 20 ns, because the pump moves Vtune by under 1 mV
    // in that time and the logic's synchronisers take 26 ns
    initial begin
        comp_hi = 1'b0;
        comp_lo = 1'b0;
        forever begin
            #20;
            advance();
            if (vtune > HI_RISE * vdd)
                comp_hi = 1'b1;
            else if (vtune < HI_FALL * vdd)
                comp_hi = 1'b0;
            if (vtune < LO_FALL * vdd)
                comp_lo = 1'b1;
            else if (vtune > LO_RISE * vdd)
                comp_lo = 1'b0;
        end
    end

    // oscillator and divide-by-32
    bit running = 1'b0;

    always @(posedge vco_en) begin
        #(START_NS);
        if (vco_en && bias_en)
            running = 1'b1;
    end

    always @(negedge vco_en or negedge bias_en)
        running = 1'b0;

    real half_ns;

    initial begin
        div_clk = 1'b0;
        forever begin
            if (!running || div_hold) begin
                div_clk = 1'b0;
                @(running or div_hold);
            end else begin
                advance();
                half_ns = 16.0e9 / frequency(bank, vtune) - shift_s * 1e9;
                shift_s = 0.0;
                if (half_ns < 0.5)
                    half_ns = 0.5;
                #(half_ns);
                if (running && !div_hold)
                    div_clk = ~div_clk;
            end
        end
    end

    // tri-state PFD with its reset delay
    logic pfd_reset;

    always @(posedge ref_clk or posedge pfd_reset)
        if (pfd_reset)
            up <= 1'b0;
        else
            up <= 1'b1;

    always @(posedge div_clk or posedge pfd_reset)
        if (pfd_reset)
            dn <= 1'b0;
        else
            dn <= 1'b1;

    initial begin
        up = 1'b0;
        dn = 1'b0;
    end

    assign #(RESET_NS) pfd_reset = up & dn;

endmodule
