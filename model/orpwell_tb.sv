// ------------------------------------------------------------------
// orpwell_tb.sv  self-checking testbench of the mixer model
// ------------------------------------------------------------------

`timescale 1ps/1fs

// Icarus cannot pass a string localparam to a string parameter, so the path is a macro.
`define CASE_TABLES "tests/cases/model_tables.txt"

module orpwell_tb;

    localparam real PI = 3.14159265358979323846;
    localparam real PS = 1.0e12;

    // ---- the test case's tables ----
    localparam real VDD_V      = 1.5;
    localparam real CORE_GAIN  = 25.0;
    localparam real TEST_GAIN  = 0.060;
    localparam real PSRR       = 0.05;
    localparam real OUT_DC_V   = 0.78;
    localparam real A1_CODE0   = 3.0;
    localparam real A3_CODE0   = -20.0;
    localparam real POLE_CODE0 = 11.0e6;
    localparam real CORE_POLE  = 3.0e8;
    localparam real CORE_C3    = -300.0;

    // ---- stimulus ----
    localparam real F_PATH   = 10.0e6;
    localparam real V_PATH   = 0.02;       // 1.2 mV at the IF nodes: a3 moves the gain by 7e-6
    localparam real F1       = 9.5e6;
    localparam real F2       = 10.5e6;
    localparam real V_TWO    = 0.33;       // 20 mV a tone at the IF nodes
    localparam real F_RIPPLE = 1.0e6;
    localparam real V_RIPPLE = 0.01;
    localparam real F_LO     = 2.44e9;
    localparam real F_RF     = 2.48e9;
    localparam real V_RF     = 4.472e-3;   // -40 dBm, matched amplitude
    localparam real F_IF     = 40.0e6;
    localparam real F_IFA    = 30.0e6;     // core two-tone: IM3 at 20 and 50 MHz
    localparam real F_IFB    = 40.0e6;

    // ---- steps and windows (ps) ----
    localparam real SLOW_STEP  = 100.0;
    localparam real SLOW_START = 300.0e3;  // 20 output time constants
    localparam real SLOW_STOP  = 2300.0e3; // 2 us: whole periods of every tone
    localparam real FAST_STEP  = 5.0;
    localparam real FAST_START = 250.0e3;
    localparam real FAST_STOP  = 350.0e3;  // 100 ns: whole periods of IF, LO and RF
    localparam real LO_HOLD    = 20.0e3;

    // ---- limits ----
    localparam real PATH_DB    = 0.05;
    localparam real PSRR_SHARE = 0.01;
    localparam real HELD_SHARE = 1.0e-6;
    localparam real GAIN_DB    = 0.1;
    localparam real IM3_DB     = 0.5;

    // ==================================================================
    // models under test
    // ==================================================================

    real        ift_path = 0.0, ift_two = 0.0, vdd_ripple = VDD_V;
    real        rf_fast = 0.0, rf_two = 0.0;
    logic       lo_running = 1'b0, lo_held = 1'b0;
    real        vdd_trim = VDD_V;
    logic [3:0] trim_trim = 4'd0;
    real        out_path, out_two, out_ripple, out_held, out_running, out_trim, out_core;

    // test path, code 0, LO stopped
    orpwell #(.TABLES(`CASE_TABLES)) path (
        .rf(0.0), .lo(1'b0), .trim(4'd0), .test_en(1'b1),
        .ift(ift_path), .vdd(VDD_V), .if_out(out_path));

    orpwell #(.TABLES(`CASE_TABLES)) two_tone (
        .rf(0.0), .lo(1'b0), .trim(4'd0), .test_en(1'b1),
        .ift(ift_two), .vdd(VDD_V), .if_out(out_two));

    // supply ripple, no signal
    orpwell #(.TABLES(`CASE_TABLES)) ripple (
        .rf(0.0), .lo(1'b0), .trim(4'd0), .test_en(1'b0),
        .ift(0.0), .vdd(vdd_ripple), .if_out(out_ripple));

    // RF tone, LO stopped after 20 ns or running; test tone with test_en low
    orpwell #(.TABLES(`CASE_TABLES)) held (
        .rf(rf_fast), .lo(lo_held), .trim(4'd0), .test_en(1'b0),
        .ift(ift_path), .vdd(VDD_V), .if_out(out_held));

    orpwell #(.TABLES(`CASE_TABLES)) running (
        .rf(rf_fast), .lo(lo_running), .trim(4'd0), .test_en(1'b0),
        .ift(0.0), .vdd(VDD_V), .if_out(out_running));

    // RF two-tone, LO running: the core's cubic
    orpwell #(.TABLES(`CASE_TABLES)) core_two (
        .rf(rf_two), .lo(lo_running), .trim(4'd0), .test_en(1'b0),
        .ift(0.0), .vdd(VDD_V), .if_out(out_core));

    // trim bus with unknown bits
    orpwell #(.TABLES(`CASE_TABLES)) trimmed (
        .rf(0.0), .lo(1'b0), .trim(trim_trim), .test_en(1'b0),
        .ift(0.0), .vdd(vdd_trim), .if_out(out_trim));

    // ==================================================================
    // single-bin DFTs
    // ==================================================================

    localparam int PATH_IF = 0, PATH_OUT = 1;
    localparam int TWO_IF1 = 2, TWO_IF2 = 3, TWO_OUT1 = 4, TWO_OUT2 = 5, TWO_LOW = 6, TWO_HIGH = 7;
    localparam int RIPPLE_OUT = 8;
    localparam int HELD_IF = 9, HELD_OUT = 10, HELD_RF = 11, HELD_TEST = 12;
    localparam int RUNNING_IF = 13, RUNNING_OUT = 14;
    localparam int CORE_A = 15, CORE_B = 16, CORE_LOW = 17, CORE_HIGH = 18;
    localparam int BINS = 19;

    real bin_re [0:BINS-1];
    real bin_im [0:BINS-1];
    int  slow_samples = 0, fast_samples = 0;

    task accumulate(input int b, input real value, input real hz, input real t_ps);
        bin_re[b] += value * $cos(2.0 * PI * hz * t_ps / PS);
        bin_im[b] -= value * $sin(2.0 * PI * hz * t_ps / PS);
    endtask

    function automatic real amplitude(input int b, input int samples);
        return 2.0 / samples * $sqrt(bin_re[b] ** 2 + bin_im[b] ** 2);
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real pole_gain(input real f, input real pole);
        return 1.0 / $sqrt(1.0 + (f / pole) ** 2);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real smaller(input real a, input real b);
        return a < b ? a : b;
    endfunction

    // ==================================================================
    // stimulus and sampling
    // ==================================================================

    bit slow_done = 0, fast_done = 0, trim_done = 0;

    // Each sample is taken after a zero delay, once every model has updated for its step.
    initial begin
        real t;
        for (int b = 0; b < BINS; b++) begin bin_re[b] = 0.0; bin_im[b] = 0.0; end
        for (longint k = 0; k * SLOW_STEP < SLOW_STOP; k++) begin
            #(k * SLOW_STEP - $realtime);
            t = $realtime;
            ift_path   = V_PATH * $sin(2.0 * PI * F_PATH * t / PS);
            ift_two    = V_TWO * ($sin(2.0 * PI * F1 * t / PS) + $sin(2.0 * PI * F2 * t / PS));
            vdd_ripple = VDD_V + V_RIPPLE * $sin(2.0 * PI * F_RIPPLE * t / PS);
            #0;
            if (t >= SLOW_START) begin
                accumulate(PATH_IF,    path.v_if,     F_PATH,        t);
                accumulate(PATH_OUT,   out_path,      F_PATH,        t);
                accumulate(TWO_IF1,    two_tone.v_if, F1,            t);
                accumulate(TWO_IF2,    two_tone.v_if, F2,            t);
                accumulate(TWO_OUT1,   out_two,       F1,            t);
                accumulate(TWO_OUT2,   out_two,       F2,            t);
                accumulate(TWO_LOW,    out_two,       2.0 * F1 - F2, t);
                accumulate(TWO_HIGH,   out_two,       2.0 * F2 - F1, t);
                accumulate(RIPPLE_OUT, out_ripple,    F_RIPPLE,      t);
                slow_samples++;
            end
        end
        slow_done = 1;
    end

    // LO at exact half periods
    initial begin
        for (longint j = 1; ; j++) begin
            #(j * PS / (2.0 * F_LO) - $realtime);
            lo_running = ~lo_running;
            if ($realtime < LO_HOLD) lo_held = lo_running;
        end
    end

    initial begin
        real t;
        for (longint k = 0; k * FAST_STEP < FAST_STOP; k++) begin
            #(k * FAST_STEP - $realtime);
            t = $realtime;
            rf_fast = V_RF * $sin(2.0 * PI * F_RF * t / PS);
            rf_two  = V_RF * ($sin(2.0 * PI * (F_LO + F_IFA) * t / PS)
                              + $sin(2.0 * PI * (F_LO + F_IFB) * t / PS));
            #0;
            if (t >= FAST_START) begin
                accumulate(HELD_IF,     held.v_if,    F_IF,   t);
                accumulate(HELD_OUT,    out_held,     F_IF,   t);
                accumulate(HELD_RF,     held.v_if,    F_RF,   t);
                accumulate(HELD_TEST,   held.v_if,    F_PATH, t);
                accumulate(RUNNING_IF,  running.v_if, F_IF,   t);
                accumulate(RUNNING_OUT, out_running,  F_IF,   t);
                accumulate(CORE_A,      core_two.v_if, F_IFA,               t);
                accumulate(CORE_B,      core_two.v_if, F_IFB,               t);
                accumulate(CORE_LOW,    core_two.v_if, 2.0 * F_IFA - F_IFB, t);
                accumulate(CORE_HIGH,   core_two.v_if, 2.0 * F_IFB - F_IFA, t);
                fast_samples++;
            end
        end
        fast_done = 1;
    end

    // trim: x, then a known code, then z, then a known code
    real trim_x_out, trim_z_out, trim_known_out, trim_cleared_out;
    int  trim_x_errors, trim_errors_end;
    initial begin
        #10000;
        $display("orpwell_tb: trim set to 01x0, then z000; the model reports each");
        trim_trim = 4'b01x0;

        // unknown code held over several updates
        for (int i = 1; i <= 4; i++) #1000 vdd_trim = VDD_V + 0.001 * i;
        #1000 vdd_trim = VDD_V;
        #1000;
        trim_x_out = out_trim;
        trim_x_errors = trimmed.trim_errors;
        trim_trim = 4'd5;
        #1000 trim_known_out = out_trim;
        trim_trim = 4'bz000;
        #1000 trim_z_out = out_trim;
        trim_trim = 4'd9;
        #1000 trim_cleared_out = out_trim;
        trim_errors_end = trimmed.trim_errors;
        trim_done = 1;
    end

    // ==================================================================
    // checks
    // ==================================================================

    int failures = 0;

    task report(input string name, input string measured, input string expected, input bit pass);
        $display("check %s: measured %s expected %s %s", name, measured, expected, pass ? "PASS" : "FAIL");
        if (!pass) failures++;
    endtask

    task near(input string name, input real measured, input real expected, input real tolerance);
        report(name, $sformatf("%.6g", measured), $sformatf("%.6g+-%.3g", expected, tolerance),
               measured - expected <= tolerance && expected - measured <= tolerance);
    endtask

    task below(input string name, input real measured, input real limit);
        report(name, $sformatf("%.3g", measured), $sformatf("<%.3g", limit), measured < limit);
    endtask

    initial begin
        real transfer, carrier_1, carrier_2, x1, x2, cubic, im3, im3_closed;
        real running_if, running_out;

        wait (slow_done && fast_done && trim_done);

        // test path
        near("test_gain_db", db(amplitude(PATH_IF, slow_samples) / V_PATH), db(TEST_GAIN), PATH_DB);
        below("test_off_v_if", amplitude(HELD_TEST, fast_samples) / amplitude(PATH_IF, slow_samples),
              HELD_SHARE);

        // code 0 leaves no aux term
        near("code0_a1_aux", path.a1_aux, 0.0, 0.0);
        near("code0_a3_aux", path.a3_aux, 0.0, 0.0);
        transfer = amplitude(PATH_OUT, slow_samples) / amplitude(PATH_IF, slow_samples);
        near("code0_transfer_db", db(transfer), db(A1_CODE0 * pole_gain(F_PATH, POLE_CODE0)), PATH_DB);

        // supply ripple
        near("psrr", amplitude(RIPPLE_OUT, slow_samples) / V_RIPPLE, PSRR, PSRR_SHARE * PSRR);

        // a stopped LO converts nothing
        running_if  = amplitude(RUNNING_IF, fast_samples);
        running_out = amplitude(RUNNING_OUT, fast_samples);
        below("held_lo_v_if", amplitude(HELD_IF, fast_samples) / running_if, HELD_SHARE);
        below("held_lo_if_out", amplitude(HELD_OUT, fast_samples) / running_out, HELD_SHARE);
        below("held_lo_rf_v_if", amplitude(HELD_RF, fast_samples) / running_if, HELD_SHARE);

        // unknown trim bits
        near("trim_errors", trim_errors_end, 2.0, 0.0);
        near("trim_errors_once", trim_x_errors, 1.0, 0.0);
        report("trim_x_out", $sformatf("%g", trim_x_out), "nan", trim_x_out != trim_x_out);
        near("trim_known_out", trim_known_out, OUT_DC_V, 0.0);
        report("trim_z_out", $sformatf("%g", trim_z_out), "nan", trim_z_out != trim_z_out);
        near("trim_cleared_out", trim_cleared_out, OUT_DC_V, 0.0);

        // core gain, LO running
        near("core_gain_db", db(running_if / V_RF), db(CORE_GAIN), GAIN_DB);

        // two-tone IM3 against the cubic's closed form
        x1 = amplitude(TWO_IF1, slow_samples);
        x2 = amplitude(TWO_IF2, slow_samples);
        carrier_1 = amplitude(TWO_OUT1, slow_samples);
        carrier_2 = amplitude(TWO_OUT2, slow_samples);
        im3 = db(larger(amplitude(TWO_LOW, slow_samples), amplitude(TWO_HIGH, slow_samples))
                 / smaller(carrier_1, carrier_2));
        cubic = 0.75 * magnitude(A3_CODE0);
        im3_closed = db(larger(cubic * x1 * x1 * x2 * pole_gain(2.0 * F1 - F2, POLE_CODE0),
                               cubic * x1 * x2 * x2 * pole_gain(2.0 * F2 - F1, POLE_CODE0))
                        / smaller(A1_CODE0 * x1 * pole_gain(F1, POLE_CODE0),
                                  A1_CODE0 * x2 * pole_gain(F2, POLE_CODE0)));
        near("im3_dbc", im3, im3_closed, IM3_DB);

        // core two-tone IM3 against the core cubic's closed form, through the core's pole
        cubic = 0.75 * magnitude(CORE_C3) * V_RF * V_RF;
        im3 = db(larger(amplitude(CORE_LOW, fast_samples), amplitude(CORE_HIGH, fast_samples))
                 / smaller(amplitude(CORE_A, fast_samples), amplitude(CORE_B, fast_samples)));
        im3_closed = db(larger(cubic * pole_gain(2.0 * F_IFA - F_IFB, CORE_POLE),
                               cubic * pole_gain(2.0 * F_IFB - F_IFA, CORE_POLE))
                        / smaller(pole_gain(F_IFA, CORE_POLE), pole_gain(F_IFB, CORE_POLE)));
        near("core_im3_dbc", im3, im3_closed, IM3_DB);

        if (failures == 0) begin
            $display("orpwell_tb: PASS");
            $finish(0);
        end
        $display("orpwell_tb: FAIL %0d", failures);
        $fatal(1);
    end

endmodule
