// Real-number model of the Siemix in-phase receive path, from balun input to differential IF.
`timescale 1ns/1ps

module siemix #(
    parameter string PARAMS_FILE = "siemix.params"  // +params=FILE overrides it
) (
    input  logic       en,                  // 1 runs, 0 powers down
    input  logic       mode,                // 1 high gain, 0 low power
    input  logic [3:0] code,                // bank code, a 1 adds capacitance
    input  real        rf_amplitude,        // half the open-circuit source amplitude, V
    input  real        rf_frequency,        // Hz
    output real        if_amplitude = 0.0,  // differential, V
    output real        if_frequency = 0.0,  // Hz
    output logic       if_valid = 1'b0      // IF is live
);

    // BEHAVIOUR
    // The path starts powered down and goes live wake_delay_s after en rises. Every change of en
    // restarts that wait, so a pulse shorter than the delay never wakes it.
    // A code change while awake takes effect at once. A mode change while awake sets the new gain at
    // once, but if_valid stays low for the entered mode's mode_delay_s, until the chain is within 1 dB
    // of its settled gain. Another mode edge in that time restarts the wait for the mode now selected,
    // and any change of en cancels it. While powered down or waking, the wake-up delay covers a mode change.
    // An X or Z on en, mode or code zeroes if_amplitude and sets if_valid to X (an X on en also powers down).
    // A mode pin that passes through X or Z and returns to its old value has not changed mode.

    localparam int HG = 1;  // tables are indexed by the mode pin
    localparam int LP = 0;
    localparam real NS_PER_S = 1.0e9;

    // PARAMETERS
    real lo_frequency_hz;
    real wake_delay_s;
    real mode_delay_s [0:1];
    real q [0:1];
    real mixer_gain_db [0:1];
    real balun_gain_db [0:1][0:15];
    real centre_hz [0:1][0:15];

    logic loaded = 1'b0;
    logic awake = 1'b0;
    logic settling = 1'b0;          // within mode_delay_s of a mode edge
    int wake_ticket = 0;
    int mode_ticket = 0;
    int held_mode = HG;             // last known level of the mode pin

    // EQUATIONS
    function automatic real conversion_gain_db(input int m, input int c, input real f);
        real detune;
        detune = 2.0 * q[m] * (f - centre_hz[m][c]) / centre_hz[m][c];
        return balun_gain_db[m][c] - 10.0 * $log10(1.0 + detune * detune) + mixer_gain_db[m];
    endfunction

    always @(loaded, awake, settling, en, mode, code, rf_amplitude, rf_frequency) begin
        if (!loaded) begin
            if_amplitude = 0.0;
            if_frequency = 0.0;
            if_valid = 1'b0;
        end else begin
            if_frequency = rf_frequency >= lo_frequency_hz ? rf_frequency - lo_frequency_hz
                                                           : lo_frequency_hz - rf_frequency;
            // Reduction XOR instead of $isunknown, which misreads a concatenation in Icarus.
            if (^{en, mode, code} === 1'bx) begin
                if_amplitude = 0.0;
                if_valid = 1'bx;
            end else if (en && awake) begin
                if_amplitude = rf_amplitude * 10.0 ** (conversion_gain_db(mode, code, rf_frequency) / 20.0);
                if_valid = !settling;
            end else begin
                if_amplitude = 0.0;
                if_valid = 1'b0;
            end
        end
    end

    // WAKE-UP
    task automatic wake_after_delay;
        int ticket;
        ticket = wake_ticket;
        #(wake_delay_s * NS_PER_S);
        if (ticket == wake_ticket && en === 1'b1) begin
            // A level held from time zero raised no event on mode, so it is taken here.
            if (mode === 1'b0 || mode === 1'b1)
                held_mode = mode;
            awake = 1'b1;
        end
    endtask

    always @(en, loaded) begin
        wake_ticket = wake_ticket + 1;
        mode_ticket = mode_ticket + 1;
        settling = 1'b0;
        awake = 1'b0;
        if (loaded && en === 1'b1)
            fork
                wake_after_delay;
            join_none
    end

    // MODE CHANGE
    task automatic settle_after_delay(input int entered);
        int ticket;
        ticket = mode_ticket;
        #(mode_delay_s[entered] * NS_PER_S);
        if (ticket == mode_ticket)
            settling = 1'b0;
    endtask

    always @(mode) begin
        if (mode === 1'b0 || mode === 1'b1) begin
            if (awake && mode != held_mode) begin
                mode_ticket = mode_ticket + 1;
                settling = mode_delay_s[mode] > 0.0;
                if (settling)
                    fork
                        settle_after_delay(mode);
                    join_none
            end
            held_mode = mode;
        end
    end

    // PARAMETER FILE
    // Fields are kept as positions in the line, because Icarus mishandles arrays of strings.
    string path;
    string line;
    int field_start [0:7];
    int field_stop [0:7];
    int field_count;
    int line_number;
    bit seen_lo;
    bit seen_wake;
    bit seen_mode_delay [0:1];
    bit seen_q [0:1];
    bit seen_mixer [0:1];
    bit seen_balun [0:1][0:15];

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\015" || character == "\n";
    endfunction

    function automatic string field(input int index);
        return line.substr(field_start[index], field_stop[index]);
    endfunction

    // Decimal or scientific notation only, so inf, nan and trailing letters are refused.
    function automatic bit is_number(input string text);
        int index;
        int digits;
        int exponent_digits;
        index = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && is_digit(text[index])) begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            exponent_digits = 0;
            while (index < text.len() && is_digit(text[index])) begin
                index++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return index == text.len();
    endfunction

    task automatic split_fields;
        int index;
        field_count = 0;
        index = 0;
        while (index < line.len() && line[index] != "#") begin
            if (is_space(line[index])) begin
                index++;
            end else begin
                if (field_count == 8)
                    $fatal(1, "siemix: %s line %0d: too many fields", path, line_number);
                field_start[field_count] = index;
                while (index < line.len() && !is_space(line[index]) && line[index] != "#")
                    index++;
                field_stop[field_count] = index - 1;
                field_count++;
            end
        end
    endtask

    task automatic expect_fields(input string key, input int count);
        if (field_count != count)
            $fatal(1, "siemix: %s line %0d: %s takes %0d fields, found %0d",
                   path, line_number, key, count, field_count);
    endtask

    task automatic read_number(input int index, output real value);
        string text;
        text = field(index);
        if (!is_number(text))
            $fatal(1, "siemix: %s line %0d: \"%s\" is not a number", path, line_number, text);
        value = text.atoreal();
        if (value != value || value - value != 0.0)
            $fatal(1, "siemix: %s line %0d: \"%s\" is not finite", path, line_number, text);
    endtask

    task automatic read_mode(input int index, output int m);
        string text;
        text = field(index);
        if (text == "hg")
            m = HG;
        else if (text == "lp")
            m = LP;
        else
            $fatal(1, "siemix: %s line %0d: unknown mode \"%s\", use hg or lp", path, line_number, text);
    endtask

    task automatic read_code(input int index, output int c);
        string text;
        text = field(index);
        if (text.len() > 2 || !is_digit(text[0]) || (text.len() == 2 && !is_digit(text[1])))
            $fatal(1, "siemix: %s line %0d: \"%s\" is not a code from 0 to 15", path, line_number, text);
        c = text.atoi();
        if (c > 15)
            $fatal(1, "siemix: %s line %0d: \"%s\" is not a code from 0 to 15", path, line_number, text);
    endtask

    task automatic duplicate(input string entry);
        $fatal(1, "siemix: %s line %0d: second %s entry", path, line_number, entry);
    endtask

    // Icarus cannot take a string as a case expression, hence the if chain.
    task automatic read_entry;
        string key;
        int m;
        int c;
        real value;
        real gain;
        key = field(0);
        if (key == "lo_frequency_hz") begin
            expect_fields(key, 2);
            read_number(1, value);
            if (seen_lo)
                duplicate(key);
            if (value <= 0.0)
                $fatal(1, "siemix: %s line %0d: LO frequency must be positive", path, line_number);
            lo_frequency_hz = value;
            seen_lo = 1;
        end else if (key == "wake_delay_s") begin
            expect_fields(key, 2);
            read_number(1, value);
            if (seen_wake)
                duplicate(key);
            if (value < 0.0)
                $fatal(1, "siemix: %s line %0d: wake-up delay must not be negative", path, line_number);
            wake_delay_s = value;
            seen_wake = 1;
        end else if (key == "mode_delay_s") begin
            expect_fields(key, 3);
            read_mode(1, m);
            read_number(2, value);
            if (seen_mode_delay[m])
                duplicate({"mode_delay_s ", field(1)});
            if (value < 0.0)
                $fatal(1, "siemix: %s line %0d: mode-change delay must not be negative", path, line_number);
            mode_delay_s[m] = value;
            seen_mode_delay[m] = 1;
        end else if (key == "q") begin
            expect_fields(key, 3);
            read_mode(1, m);
            read_number(2, value);
            if (seen_q[m])
                duplicate({"q ", field(1)});
            if (value <= 0.0)
                $fatal(1, "siemix: %s line %0d: Q must be positive", path, line_number);
            q[m] = value;
            seen_q[m] = 1;
        end else if (key == "mixer_gain_db") begin
            expect_fields(key, 3);
            read_mode(1, m);
            read_number(2, value);
            if (seen_mixer[m])
                duplicate({"mixer_gain_db ", field(1)});
            mixer_gain_db[m] = value;
            seen_mixer[m] = 1;
        end else if (key == "balun") begin
            expect_fields(key, 5);
            read_mode(1, m);
            read_code(2, c);
            read_number(3, gain);
            read_number(4, value);
            if (seen_balun[m][c])
                duplicate($sformatf("balun %s %0d", field(1), c));
            if (value <= 0.0)
                $fatal(1, "siemix: %s line %0d: centre frequency must be positive", path, line_number);
            balun_gain_db[m][c] = gain;
            centre_hz[m][c] = value;
            seen_balun[m][c] = 1;
        end else begin
            $fatal(1, "siemix: %s line %0d: unknown key \"%s\"", path, line_number, key);
        end
    endtask

    task automatic check_complete;
        if (!seen_lo)
            $fatal(1, "siemix: %s has no lo_frequency_hz entry", path);
        if (!seen_wake)
            $fatal(1, "siemix: %s has no wake_delay_s entry", path);
        foreach (seen_q[m]) begin
            if (!seen_mode_delay[m])
                $fatal(1, "siemix: %s has no mode_delay_s %s entry", path, m == HG ? "hg" : "lp");
            if (!seen_q[m])
                $fatal(1, "siemix: %s has no q %s entry", path, m == HG ? "hg" : "lp");
            if (!seen_mixer[m])
                $fatal(1, "siemix: %s has no mixer_gain_db %s entry", path, m == HG ? "hg" : "lp");
            for (int c = 0; c < 16; c++)
                if (!seen_balun[m][c])
                    $fatal(1, "siemix: %s has no balun %s %0d entry", path, m == HG ? "hg" : "lp", c);
        end
    endtask

    initial begin : read_parameters
        int fd;
        path = PARAMS_FILE;
        void'($value$plusargs("params=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "siemix: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            split_fields;
            if (field_count > 0)
                read_entry;
        end
        $fclose(fd);
        check_complete;
        loaded = 1'b1;
    end

endmodule
