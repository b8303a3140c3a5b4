// ------------------------------------------------------------------
// run.sv  driver of the model: plusargs in, record out
// ------------------------------------------------------------------

`timescale 1ps/1fs

module model_run;

    localparam real PI               = 3.14159265358979323846;
    localparam real PS               = 1.0e12;
    localparam int  STEPS_PER_PERIOD = 20;    // a held input then loses under 0.04 dB

    real        rf = 0.0;
    real        ift = 0.0;
    real        vdd = 0.0;
    logic       lo;
    logic [3:0] trim;
    logic       test_en;
    real        if_out;

    orpwell dut (
        .rf(rf), .lo(lo), .trim(trim), .test_en(test_en),
        .ift(ift), .vdd(vdd), .if_out(if_out));

    // ---- settings ----
    string tables_path, out_path;
    int    trim_code, test_mode;
    real   lo_hz;
    real   rf1_hz, rf1_v, rf2_hz, rf2_v;
    real   ift1_hz, ift1_v, ift2_hz, ift2_v;
    real   vdd_v, ripple_hz, ripple_v;
    real   step_s, t_stop_s, t_rec_s, rec_step_s;
    bit    vdd_given;

    task automatic fail(input string reason);
        $display("model_run: ERROR %s", reason);
        $fatal(1);
    endtask

    // Plusargs obey the tables' own number grammar.
    task automatic real_arg(input string name, input real fallback, output real value, output bit given);
        string text;
        given = $value$plusargs({name, "=%s"}, text);
        value = fallback;
        if (!given) return;
        if (!dut.is_number(text)) fail($sformatf("+%s=%s is not a number", name, text));
        value = text.atoreal();
    endtask

    task automatic count_arg(input string name, input int fallback, input int highest, output int value);
        string text;
        value = fallback;
        if (!$value$plusargs({name, "=%s"}, text)) return;
        if (!dut.is_count(text) || text.len() > 4 || text.atoi() > highest)
            fail($sformatf("+%s=%s is not a whole number from 0 to %0d", name, text, highest));
        value = text.atoi();
    endtask

    task automatic need_step(input string name, input real hz);
        if (hz > 0.0 && step_s * hz * STEPS_PER_PERIOD > 1.0)
            fail($sformatf("+step_s=%g is more than 1/%0d of the period of +%s=%g",
                           step_s, STEPS_PER_PERIOD, name, hz));
    endtask

    function automatic longint whole_steps(input real span);
        return longint'(span / step_s);
    endfunction

    task automatic need_multiple(input string name, input real span);
        real ratio, off;
        ratio = span / step_s;
        off = ratio - $floor(ratio + 0.5);
        if (off > 1.0e-6 * (ratio + 1.0) || -off > 1.0e-6 * (ratio + 1.0))
            fail($sformatf("+%s=%g is not a whole number of steps of %g s", name, span, step_s));
    endtask

    task automatic read_settings;
        bit given;
        if (!$value$plusargs("tables=%s", tables_path)) fail("+tables=PATH is missing");
        if (!$value$plusargs("out=%s", out_path)) fail("+out=PATH is missing");

        count_arg("trim", 0, 15, trim_code);
        count_arg("test_en", 0, 1, test_mode);

        real_arg("lo_hz",      0.0,     lo_hz,      given);
        real_arg("rf1_hz",     0.0,     rf1_hz,     given);
        real_arg("rf1_v",      0.0,     rf1_v,      given);
        real_arg("rf2_hz",     0.0,     rf2_hz,     given);
        real_arg("rf2_v",      0.0,     rf2_v,      given);
        real_arg("ift1_hz",    0.0,     ift1_hz,    given);
        real_arg("ift1_v",     0.0,     ift1_v,     given);
        real_arg("ift2_hz",    0.0,     ift2_hz,    given);
        real_arg("ift2_v",     0.0,     ift2_v,     given);
        real_arg("vdd_v",      0.0,     vdd_v,      vdd_given);
        real_arg("ripple_hz",  0.0,     ripple_hz,  given);
        real_arg("ripple_v",   0.0,     ripple_v,   given);
        real_arg("step_s",     5.0e-12, step_s,     given);
        real_arg("t_stop_s",   2.5e-6,  t_stop_s,   given);
        real_arg("t_rec_s",    0.5e-6,  t_rec_s,    given);
        real_arg("rec_step_s", 1.0e-10, rec_step_s, given);

        // ranges
        if (lo_hz < 0.0 || rf1_hz < 0.0 || rf2_hz < 0.0 || ift1_hz < 0.0 || ift2_hz < 0.0
                || ripple_hz < 0.0)
            fail("a frequency is negative");
        if (vdd_given && vdd_v <= 0.0) fail($sformatf("+vdd_v=%g must be positive", vdd_v));
        if (step_s <= 0.0) fail($sformatf("+step_s=%g must be positive", step_s));
        if (step_s * PS < 0.001) fail($sformatf("+step_s=%g is below the 1 fs resolution", step_s));
        if (rec_step_s <= 0.0) fail($sformatf("+rec_step_s=%g must be positive", rec_step_s));
        if (t_rec_s < 0.0 || t_stop_s <= t_rec_s)
            fail($sformatf("need 0 <= +t_rec_s < +t_stop_s, have %g and %g", t_rec_s, t_stop_s));

        // step against the signals
        need_step("lo_hz", lo_hz);
        need_step("rf1_hz", rf1_hz);
        need_step("rf2_hz", rf2_hz);
        need_step("ift1_hz", ift1_hz);
        need_step("ift2_hz", ift2_hz);
        need_step("ripple_hz", ripple_hz);
        need_multiple("t_stop_s", t_stop_s);
        need_multiple("t_rec_s", t_rec_s);
        need_multiple("rec_step_s", rec_step_s);
    endtask

    initial begin
        int     fd, records, countdown;
        longint k, steps, k_rec, k_every, half_count;
        real    t, t_next_step, t_next_toggle, half_ps;
        real    w_rf1, w_rf2, w_ift1, w_ift2, w_ripple;
        bit     rf2_on, ift_on, ift2_on, ripple_on;

        lo = 1'b0;
        read_settings();
        trim = trim_code[3:0];
        test_en = test_mode[0];
        // supply at the tables' own vdd_v unless given
        wait (dut.tables_read);
        if (!vdd_given) vdd_v = dut.vdd_v;
        vdd = vdd_v;

        fd = $fopen(out_path, "w");
        if (fd == 0) fail($sformatf("cannot write %s", out_path));
        $fdisplay(fd, "time rf ift v_if if_out");

        w_rf1    = 2.0 * PI * rf1_hz;
        w_rf2    = 2.0 * PI * rf2_hz;
        w_ift1   = 2.0 * PI * ift1_hz;
        w_ift2   = 2.0 * PI * ift2_hz;
        w_ripple = 2.0 * PI * ripple_hz;

        // idle tones skipped, since each sine costs a large share of a step
        rf2_on    = rf2_v != 0.0;
        ift_on    = ift1_v != 0.0 || ift2_v != 0.0;
        ift2_on   = ift2_v != 0.0;
        ripple_on = ripple_v != 0.0;

        steps     = whole_steps(t_stop_s);
        k_rec     = whole_steps(t_rec_s);
        k_every   = whole_steps(rec_step_s);
        countdown = 1;
        records   = 0;

        // LO toggles at exact half periods, between steps where they fall
        half_ps = lo_hz > 0.0 ? PS / (2.0 * lo_hz) : 0.0;
        half_count = 1;
        t_next_toggle = lo_hz > 0.0 ? half_ps : 1.0e30;

        k = 0;
        while (k <= steps) begin
            t_next_step = k * step_s * PS;
            if (t_next_toggle < t_next_step) begin
                #(t_next_toggle - $realtime);
                lo = ~lo;
                half_count++;
                t_next_toggle = half_count * half_ps;
                continue;
            end
            #(t_next_step - $realtime);

            // inputs at this step
            t  = k * step_s;
            rf = rf1_v * $sin(w_rf1 * t);
            if (rf2_on) rf += rf2_v * $sin(w_rf2 * t);
            if (ift_on) begin
                ift = ift1_v * $sin(w_ift1 * t);
                if (ift2_on) ift += ift2_v * $sin(w_ift2 * t);
            end
            if (ripple_on) vdd = vdd_v + ripple_v * $sin(w_ripple * t);

            // record, after the model's update in this time step
            if (k >= k_rec) begin
                countdown--;
                if (countdown == 0) begin
                    $fstrobe(fd, "%.12e %.12e %.12e %.12e %.12e", t, rf, ift, dut.v_if, if_out);
                    records++;
                    countdown = k_every;
                end
            end
            k++;
        end

        #1;
        $fclose(fd);
        $display("model_run: done %0d", records);
        $finish(0);
    end

endmodule
