// Reads the Siemix model's gain, centre frequency, wake-up and mode-change delays for the model bench.
`timescale 1ns/1ps

module model_drive;

    localparam real RF_HZ = 1575.42e6;
    localparam real IF_HZ = 4.092e6;
    localparam real RF_AMPLITUDE = 1.0e-3;         // 2 mV open circuit
    localparam real SWEEP_START_HZ = 1.2e9;
    localparam real SWEEP_STOP_HZ = 2.0e9;
    localparam real SWEEP_STEP_HZ = 0.1e6;
    localparam real TIMEOUT_NS = 100.0e3;

    logic en = 1'b0;
    logic mode = 1'b1;
    logic [3:0] code = 4'd0;
    real rf_amplitude = RF_AMPLITUDE;
    real rf_frequency = RF_HZ;
    real if_amplitude;
    real if_frequency;
    logic if_valid;

    siemix dut (
        .en(en),
        .mode(mode),
        .code(code),
        .rf_amplitude(rf_amplitude),
        .rf_frequency(rf_frequency),
        .if_amplitude(if_amplitude),
        .if_frequency(if_frequency),
        .if_valid(if_valid)
    );

    real gain_db [0:1];
    real centre_mhz [0:1];
    real wake_us [0:1];
    real mode_us [0:1];

    function automatic string mode_name(input int m);
        return m == 1 ? "hg" : "lp";
    endfunction

    function automatic int code_plusarg(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "model_drive: +%s=N is missing", name);
        if (value < 0 || value > 15)
            $fatal(1, "model_drive: +%s=%0d is outside 0 to 15", name, value);
        return value;
    endfunction

    // Time in us from start until if_valid is 1, which must come within TIMEOUT_NS. The rise
    // is stamped as it happens, so an output that never dropped reads zero.
    realtime live_since = 0.0;
    always @(posedge if_valid)
        live_since = $realtime;

    task automatic await_live(input realtime start, input string what, output real elapsed_us);
        fork
            wait (if_valid === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        if (if_valid !== 1'b1)
            $fatal(1, "model_drive: output not live %.0f ns after %s", TIMEOUT_NS, what);
        elapsed_us = live_since > start ? (live_since - start) / 1.0e3 : 0.0;
    endtask

    // WAKE-UP AND GAIN AT 1575.42 MHZ
    task automatic measure_gain(input int m, input int c);
        realtime rise;
        real elapsed_us;
        mode = m;
        code = c;
        rf_frequency = RF_HZ;
        en = 1'b0;
        #100;
        if (if_valid !== 1'b0 || if_amplitude != 0.0)
            $fatal(1, "model_drive: %s output is live with en low", mode_name(m));

        rise = $realtime;
        en = 1'b1;
        await_live(rise, {"en rose in ", mode_name(m)}, elapsed_us);
        wake_us[m] = elapsed_us;

        #1;
        if (!(if_amplitude > 0.0))
            $fatal(1, "model_drive: %s IF amplitude is %g while live", mode_name(m), if_amplitude);
        if (!(if_frequency > IF_HZ - 1.0 && if_frequency < IF_HZ + 1.0))
            $fatal(1, "model_drive: IF at %.3f Hz, not at 4.092 MHz", if_frequency);
        gain_db[m] = 20.0 * $log10(if_amplitude / rf_amplitude);
    endtask

    // CENTRE FREQUENCY
    // The peak is refined by a parabola through the three highest points in dB.
    task automatic measure_centre(input int m);
        int points;
        int best;
        real level;
        real best_level;
        real below;
        real above;
        real offset;
        points = $rtoi((SWEEP_STOP_HZ - SWEEP_START_HZ) / SWEEP_STEP_HZ + 0.5) + 1;
        best = -1;
        best_level = 0.0;
        for (int k = 0; k < points; k++) begin
            rf_frequency = SWEEP_START_HZ + k * SWEEP_STEP_HZ;
            #1;
            if (if_valid !== 1'b1 || !(if_amplitude > 0.0))
                $fatal(1, "model_drive: %s output dropped at %.0f Hz", mode_name(m), rf_frequency);
            level = 20.0 * $log10(if_amplitude / rf_amplitude);
            if (best < 0 || level > best_level) begin
                best = k;
                best_level = level;
            end
        end
        if (best == 0 || best == points - 1)
            $fatal(1, "model_drive: %s peak at the edge of the sweep", mode_name(m));

        rf_frequency = SWEEP_START_HZ + (best - 1) * SWEEP_STEP_HZ;
        #1 below = 20.0 * $log10(if_amplitude / rf_amplitude);
        rf_frequency = SWEEP_START_HZ + (best + 1) * SWEEP_STEP_HZ;
        #1 above = 20.0 * $log10(if_amplitude / rf_amplitude);
        offset = 0.5 * (below - above) / (below - 2.0 * best_level + above);
        centre_mhz[m] = (SWEEP_START_HZ + (best + offset) * SWEEP_STEP_HZ) / 1.0e6;
    endtask

    // MODE CHANGE
    // Entered from the other mode, settled and awake, at the entered mode's own code.
    task automatic measure_mode_change(input int m, input int c);
        realtime flip;
        real level;
        real elapsed_us;
        code = c;
        rf_frequency = RF_HZ;
        #1;
        if (mode === m || if_valid !== 1'b1)
            $fatal(1, "model_drive: output not live in the other mode before entering %s", mode_name(m));

        flip = $realtime;
        mode = m;
        // One picosecond lets the model act on the edge first, where #0 would race with it.
        #0.001;
        level = if_amplitude > 0.0 ? 20.0 * $log10(if_amplitude / rf_amplitude) : -999.0;
        if (level < gain_db[m] - 1.0e-6 || level > gain_db[m] + 1.0e-6)
            $fatal(1, "model_drive: gain %.6f dB just after entering %s, settled %.6f dB",
                   level, mode_name(m), gain_db[m]);

        // Icarus drops an output argument bound straight to an array element.
        await_live(flip, {"entering ", mode_name(m)}, elapsed_us);
        mode_us[m] = elapsed_us;
    endtask

    initial begin
        int codes [0:1];
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model_drive: +params=FILE is missing");
        codes[1] = code_plusarg("code_hg");
        codes[0] = code_plusarg("code_lp");

        for (int m = 1; m >= 0; m--) begin
            measure_gain(m, codes[m]);
            measure_centre(m);
        end
        measure_mode_change(1, codes[1]);
        measure_mode_change(0, codes[0]);

        $display("model_gain_hg_db = %.6f", gain_db[1]);
        $display("model_gain_lp_db = %.6f", gain_db[0]);
        $display("model_fc_hg_mhz = %.6f", centre_mhz[1]);
        $display("model_fc_lp_mhz = %.6f", centre_mhz[0]);
        $display("model_wake_us = %.6f", wake_us[1] > wake_us[0] ? wake_us[1] : wake_us[0]);
        $display("model_mode_hg_us = %.6f", mode_us[1]);
        $display("model_mode_lp_us = %.6f", mode_us[0]);
        $finish(0);
    end

endmodule
