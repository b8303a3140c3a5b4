// ------------------------------------------------------------------
// orpwell.sv  real-number model of the receive mixer
// ------------------------------------------------------------------

`timescale 1ps/1fs

module orpwell #(parameter string TABLES = "orpwell_tables.txt") (
    input  real        rf,
    input  wire        lo,
    input  wire [3:0]  trim,
    input  wire        test_en,
    input  real        ift,
    input  real        vdd,
    output real        if_out);

    localparam real PI         = 3.14159265358979323846;
    localparam real PS         = 1.0e12;
    localparam real LO_STOP_PS = 2000.0;
    localparam real NAN        = 0.0 / 0.0;
    localparam real NEVER      = -1.0e30;
    localparam int  CODES      = 16;
    localparam int  KEYS       = 12;
    localparam int  MAX_FIELDS = 6;

    // ---- tables ----
    string tables_path;
    string corner;
    real   vdd_v, temp_c;
    real   core_gain, core_if_hz, core_pole_hz, core_c3;
    real   test_gain, test_if_hz;
    real   psrr, out_dc_v;
    real   a1_row   [0:CODES-1];
    real   a3_row   [0:CODES-1];
    real   pole_row [0:CODES-1];
    bit    tables_read = 0;

    // ---- derived gains ----
    real g_mix, g_test, tau_core;

    // ---- state ----
    real        v_if = 0.0;
    real        v_out = 0.0;
    real        u_core = 0.0;
    real        y = 0.0;
    real        m = 0.0;
    real        cube;
    real        a1_main, a3_main, a1_aux, a3_aux;
    real        tau_out;
    real        now, dt;
    real        t_last = 0.0;
    real        dt_held = -1.0;
    real        reach_if, reach_out;
    real        t_toggle = NEVER;
    logic       lo_last = 1'bx;
    logic [3:0] trim_last = 4'bxxxx;
    bit         code_unknown = 1;
    int         code = 0;
    int         trim_errors = 0;

    // ==================================================================
    // table file
    // ==================================================================

    string field [0:MAX_FIELDS-1];
    int    fields;

    // space, tab, line feed, carriage return
    function automatic bit is_blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // finite decimal number: [+-] digits [. digits] [e [+-] digits]
    function automatic bit is_number(input string text);
        int  i, digits, exponent_digits;
        real value;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            exponent_digits = 0;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin i++; exponent_digits++; end
            if (exponent_digits == 0) return 0;
        end
        if (i != text.len()) return 0;
        value = text.atoreal();
        return value - value == 0.0;
    endfunction

    function automatic bit is_count(input string text);
        if (text.len() == 0) return 0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i])) return 0;
        return 1;
    endfunction

    function automatic string key_name(input int k);
        case (k)
            0:       return "corner";
            1:       return "vdd_v";
            2:       return "temp_c";
            3:       return "core_gain";
            4:       return "core_if_hz";
            5:       return "core_pole_hz";
            6:       return "core_c3";
            7:       return "test_gain";
            8:       return "test_if_hz";
            9:       return "psrr";
            10:      return "out_dc_v";
            11:      return "codes";
            default: return "";
        endcase
    endfunction

    function automatic int key_index(input string name);
        for (int k = 0; k < KEYS; k++)
            if (name == key_name(k)) return k;
        return -1;
    endfunction

    // fields of one line, comment removed
    task automatic split_line(input string line);
        int start;
        fields = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == "#" || is_blank(line[i])) begin
                if (start >= 0) begin
                    if (fields < MAX_FIELDS) field[fields] = line.substr(start, i - 1);
                    fields++;
                    start = -1;
                end
                if (i < line.len() && line[i] == "#") break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    task automatic refuse(input int line_no, input string reason);
        $fatal(1, "orpwell: %s line %0d: %s", tables_path, line_no, reason);
    endtask

    function automatic bit must_be_positive(input string name);
        return name == "vdd_v" || name == "core_gain" || name == "core_if_hz"
            || name == "core_pole_hz" || name == "test_gain" || name == "test_if_hz";
    endfunction

    task automatic store_key(input int line_no, input string name, input string text);
        real value;
        if (name == "corner") begin
            corner = text;
            return;
        end
        if (name == "codes") begin
            if (!is_count(text) || text.atoi() != CODES)
                refuse(line_no, $sformatf("codes is '%s', must be %0d", text, CODES));
            return;
        end
        if (!is_number(text))
            refuse(line_no, $sformatf("%s: '%s' is not a number", name, text));
        value = text.atoreal();
        if (must_be_positive(name) && value <= 0.0)
            refuse(line_no, $sformatf("%s must be positive, is %s", name, text));
        if (name == "psrr" && value < 0.0)
            refuse(line_no, $sformatf("psrr must not be negative, is %s", text));
        if      (name == "vdd_v")        vdd_v        = value;
        else if (name == "temp_c")       temp_c       = value;
        else if (name == "core_gain")    core_gain    = value;
        else if (name == "core_if_hz")   core_if_hz   = value;
        else if (name == "core_pole_hz") core_pole_hz = value;
        else if (name == "core_c3")      core_c3      = value;
        else if (name == "test_gain")    test_gain    = value;
        else if (name == "test_if_hz")   test_if_hz   = value;
        else if (name == "psrr")         psrr         = value;
        else if (name == "out_dc_v")     out_dc_v     = value;
    endtask

    task automatic store_code(input int line_no, input int c);
        string index_text, a1_text, a3_text, pole_text;
        if (fields != 5)
            refuse(line_no, $sformatf("code line has %0d fields, needs 5 (code N a1 a3 out_pole_hz)", fields));
        index_text = field[1];
        a1_text    = field[2];
        a3_text    = field[3];
        pole_text  = field[4];
        if (!is_count(index_text) || index_text.atoi() != c)
            refuse(line_no, $sformatf("code '%s' out of order, expected %0d", index_text, c));
        if (!is_number(a1_text))
            refuse(line_no, $sformatf("code %0d: a1 '%s' is not a number", c, a1_text));
        if (!is_number(a3_text))
            refuse(line_no, $sformatf("code %0d: a3 '%s' is not a number", c, a3_text));
        if (!is_number(pole_text))
            refuse(line_no, $sformatf("code %0d: out_pole_hz '%s' is not a number", c, pole_text));
        a1_row[c]   = a1_text.atoreal();
        a3_row[c]   = a3_text.atoreal();
        pole_row[c] = pole_text.atoreal();
        if (a1_row[c] <= 0.0)
            refuse(line_no, $sformatf("code %0d: a1 must be positive, is %s", c, a1_text));
        if (pole_row[c] <= 0.0)
            refuse(line_no, $sformatf("code %0d: out_pole_hz must be positive, is %s", c, pole_text));
    endtask

    task automatic read_tables;
        int    fd, line_no, key, c, k;
        string line, name, text;
        // Icarus fixes parameters at compile time, so +tables=PATH names the file at run
        // time and lets one compiled bench read every corner's tables.
        if (!$value$plusargs("tables=%s", tables_path)) tables_path = TABLES;
        fd = $fopen(tables_path, "r");
        if (fd == 0) $fatal(1, "orpwell: %s line 0: cannot open the tables", tables_path);
        line_no = 0;
        key = -1;
        c = 0;
        while ($fgets(line, fd) > 0) begin
            line_no++;
            split_line(line);
            if (fields == 0) continue;
            // Icarus mishandles methods called on an element of a string array, so the
            // fields are copied into plain strings before use.
            name = field[0];
            text = "";
            if (fields > 1) text = field[1];

            // header
            if (key < 0) begin
                if (fields != 2 || name != "orpwell_tables" || text != "1")
                    refuse(line_no, "header is not 'orpwell_tables 1'");
                key = 0;
                continue;
            end

            // keys in fixed order
            if (key < KEYS) begin
                k = key_index(name);
                if (name == "code")
                    refuse(line_no, $sformatf("key %s missing before the code lines", key_name(key)));
                if (k < 0)
                    refuse(line_no, $sformatf("unknown key '%s'", name));
                if (k < key)
                    refuse(line_no, $sformatf("key %s repeated", name));
                if (k > key)
                    refuse(line_no, $sformatf("key %s out of order, expected %s", name, key_name(key)));
                if (fields != 2)
                    refuse(line_no, $sformatf("key %s takes one value, has %0d", name, fields - 1));
                store_key(line_no, name, text);
                key++;
                continue;
            end

            // code lines
            if (name != "code")
                refuse(line_no, $sformatf("unknown key '%s'", name));
            if (c >= CODES)
                refuse(line_no, $sformatf("more than %0d code lines", CODES));
            store_code(line_no, c);
            c++;
        end
        $fclose(fd);
        if (key < 0) refuse(line_no, "no header 'orpwell_tables 1'");
        if (key < KEYS) refuse(line_no, $sformatf("key %s missing", key_name(key)));
        if (c < CODES) refuse(line_no, $sformatf("%0d code lines, needs %0d", c, CODES));
    endtask

    // ==================================================================
    // equations
    // ==================================================================

    function automatic real pole_gain(input real f, input real pole);
        return 1.0 / $sqrt(1.0 + (f / pole) ** 2);
    endfunction

    function automatic real tau_ps(input real pole);
        return PS / (2.0 * PI * pole);
    endfunction

    // code rows
    task set_code(input int c);
        code    = c;
        a1_main = a1_row[0];
        a3_main = a3_row[0];
        a1_aux  = a1_row[c] - a1_row[0];
        a3_aux  = a3_row[c] - a3_row[0];
        tau_out = tau_ps(pole_row[c]);
        dt_held = -1.0;
    endtask

    task update;
        now = $realtime;
        dt = now - t_last;
        t_last = now;

        // one pole each, exact for the input held over dt
        if (dt != dt_held) begin
            dt_held  = dt;
            reach_if  = 1.0 - $exp(-dt / tau_core);
            reach_out = 1.0 - $exp(-dt / tau_out);
        end
        v_if  += (u_core - v_if) * reach_if;
        v_out += (y - v_out) * reach_out;

        // mixing; an x or z LO stops at once
        if (lo !== lo_last) begin
            if ($isunknown(lo))           t_toggle = NEVER;
            else if (!$isunknown(lo_last)) t_toggle = now;
            lo_last = lo;
        end
        if (now - t_toggle > LO_STOP_PS) m = 0.0;
        else                             m = lo ? 1.0 : -1.0;

        // trim
        if (trim !== trim_last) begin
            trim_last = trim;
            code_unknown = $isunknown(trim);
            if (code_unknown) begin
                trim_errors++;
                $error("orpwell: trim is %b, an unknown bit; if_out is NaN until the code is known", trim);
            end else begin
                set_code(trim);
            end
        end

        // core
        u_core = g_mix * m * (rf + core_c3 * rf * rf * rf);

        // test path
        if (test_en === 1'b1) u_core += g_test * ift;

        // IF amplifier
        cube = v_if * v_if * v_if;
        y = a1_main * v_if + a3_main * cube + a1_aux * v_if + a3_aux * cube;

        // output pole and supply
        if (code_unknown) if_out = NAN;
        else              if_out = out_dc_v + v_out + psrr * (vdd - vdd_v);
    endtask

    initial begin
        read_tables();

        // gains that meet the tables at their own IFs
        g_mix    = core_gain / ((2.0 / PI) * pole_gain(core_if_hz, core_pole_hz));
        g_test   = test_gain / pole_gain(test_if_hz, core_pole_hz);
        tau_core = tau_ps(core_pole_hz);
        set_code(0);
        t_last = $realtime;
        tables_read = 1;

        // event-driven: every input change is an update
        forever begin
            update();
            @(rf, lo, trim, test_en, ift, vdd);
        end
    end

endmodule
