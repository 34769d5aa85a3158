// Self-checking testbench of the Siemix model on tests/cases/model_good.params.
`timescale 1ns/1ps

module siemix_tb;

    localparam int HG = 1;
    localparam int LP = 0;

    // EXPECTED VALUES
    // Copied from tests/cases/model_good.params, so that a parser fault cannot hide itself.
    localparam real LO_HZ = 1571.328e6;
    localparam real WAKE_NS = 350.0;
    localparam real MODE_HG_NS = 200.0;             // lp to hg
    localparam real MODE_LP_NS = 120.0;             // hg to lp
    localparam real RF_HZ = 1575.42e6;
    localparam real RF_AMPLITUDE = 1.0e-3;
    int centre_codes [0:2] = '{0, 7, 15};          // codes of the centre-gain cases
    real if_cases_hz [0:2] = '{RF_HZ, 1567.236e6, 1600.0e6};  // signal, image, off band
    real q [0:1] = '{7.8, 8.2};                     // lp, hg
    real mixer_gain_db [0:1] = '{4.0, 7.0};
    real balun_gain_db [0:1][0:15] = '{
        '{14.82, 14.75, 14.68, 14.61, 14.54, 14.47, 14.40, 14.33,
          14.26, 14.19, 14.12, 14.05, 13.98, 13.91, 13.84, 13.77},
        '{20.08, 20.00, 19.92, 19.84, 19.76, 19.68, 19.60, 19.52,
          19.44, 19.36, 19.28, 19.20, 19.12, 19.04, 18.96, 18.88}};
    real centre_hz [0:1][0:15] = '{
        '{1.68500e9, 1.66609e9, 1.64781e9, 1.63011e9, 1.61298e9, 1.59637e9, 1.58026e9, 1.56463e9,
          1.54946e9, 1.53472e9, 1.52040e9, 1.50646e9, 1.49291e9, 1.47971e9, 1.46685e9, 1.45433e9},
        '{1.68000e9, 1.66115e9, 1.64292e9, 1.62528e9, 1.60819e9, 1.59163e9, 1.57557e9, 1.55999e9,
          1.54486e9, 1.53017e9, 1.51588e9, 1.50199e9, 1.48848e9, 1.47532e9, 1.46250e9, 1.45001e9}};

    // DUT
    logic en = 1'b0;
    logic mode = 1'b1;
    logic [3:0] code = 4'd6;
    real rf_amplitude = RF_AMPLITUDE;
    real rf_frequency = RF_HZ;
    real if_amplitude;
    real if_frequency;
    logic if_valid;

    siemix #(.PARAMS_FILE("tests/cases/model_good.params")) dut (
        .en(en),
        .mode(mode),
        .code(code),
        .rf_amplitude(rf_amplitude),
        .rf_frequency(rf_frequency),
        .if_amplitude(if_amplitude),
        .if_frequency(if_frequency),
        .if_valid(if_valid)
    );

    // CHECKING
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) begin
            passed++;
            $display("pass  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    function automatic string mode_name(input int m);
        return m == HG ? "hg" : "lp";
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real gain_db();
        return if_amplitude > 0.0 ? 20.0 * $log10(if_amplitude / rf_amplitude) : -999.0;
    endfunction

    function automatic real expected_gain_db(input int m, input int c, input real f);
        real detune;
        detune = 2.0 * q[m] * (f - centre_hz[m][c]) / centre_hz[m][c];
        return balun_gain_db[m][c] - 10.0 * $log10(1.0 + detune * detune) + mixer_gain_db[m];
    endfunction

    task automatic apply(input int m, input int c, input real f);
        mode = m;
        code = c;
        rf_frequency = f;
        #1;
    endtask

    function automatic bit is_dead();
        return if_valid === 1'b0 && if_amplitude == 0.0;
    endfunction

    function automatic bit is_live();
        return if_valid === 1'b1 && if_amplitude > 0.0;
    endfunction

    // Centre found by a sweep from 1.40 to 1.75 GHz in 0.1 MHz steps.
    task automatic sweep_centre(input int m, input int c, output real centre);
        real best;
        best = -1000.0;
        centre = 0.0;
        for (int k = 0; k <= 3500; k++) begin
            apply(m, c, 1.40e9 + k * 0.1e6);
            if (gain_db() > best) begin
                best = gain_db();
                centre = rf_frequency;
            end
        end
    endtask

    // RESET TEST
    // Outputs are sampled every nanosecond and on every change from time zero, while the
    // inputs are driven. The unknown-input cases at the end stop the watch first.
    bit watching = 1'b1;
    int samples = 0;
    int unknowns = 0;

    function automatic bit unknown_real(input real x);
        return !(x - x == 0.0);                     // NaN, and infinity too
    endfunction

    task automatic sample_outputs;
        if (watching) begin
            samples++;
            if ((if_valid !== 1'b0 && if_valid !== 1'b1) || unknown_real(if_amplitude)
                    || unknown_real(if_frequency)) begin
                unknowns++;
                if (unknowns <= 3)
                    $display("unknown output at %0.3f ns: if_valid %b, if_amplitude %g, if_frequency %g",
                             $realtime, if_valid, if_amplitude, if_frequency);
            end
        end
    endtask

    initial begin
        sample_outputs;
        #0 sample_outputs;
        forever begin
            #1 sample_outputs;
        end
    end

    always @(if_valid, if_amplitude, if_frequency)
        sample_outputs;

    // Set by a watcher that sees the output go live.
    bit woke;

    always @(if_valid, if_amplitude)
        if (if_valid === 1'b1 || if_amplitude != 0.0)
            woke = 1'b1;

    // Set by a watcher that sees if_valid rise, as the IF amplitude stays up through a mode change.
    bit settled;

    always @(if_valid)
        if (if_valid === 1'b1)
            settled = 1'b1;

    // CASES
    initial begin
        realtime rise;
        realtime flip;
        real centre [0:2];
        real low_gain;
        real high_gain;
        real target;
        bit ok;

        // power-down
        woke = 1'b0;
        #50;
        check(is_dead() && !woke, "zero output with en low",
              $sformatf("if_valid %b, if_amplitude %g", if_valid, if_amplitude));

        // wake-up
        en = 1'b1;
        rise = $realtime;
        #(WAKE_NS - 0.5);
        check(is_dead() && !woke, "zero output just before the wake-up delay",
              $sformatf("live %.3f ns after en rose", WAKE_NS - 0.5));
        #1;
        check(is_live(), "live just after the wake-up delay",
              $sformatf("if_valid %b %.3f ns after en rose", if_valid, $realtime - rise));

        // gain at the centre
        foreach (q[m])
            foreach (centre_codes[k]) begin
                int c;
                c = centre_codes[k];
                apply(m, c, centre_hz[m][c]);
                target = balun_gain_db[m][c] + mixer_gain_db[m];
                check(magnitude(gain_db() - target) <= 0.01,
                      $sformatf("centre gain %s code %0d", mode_name(m), c),
                      $sformatf("%.4f dB, expected %.4f dB", gain_db(), target));
            end

        // 3 dB points at fc (1 +/- 1/(2Q))
        foreach (q[m]) begin
            target = balun_gain_db[m][6] + mixer_gain_db[m] - 10.0 * $log10(2.0);
            apply(m, 6, centre_hz[m][6] * (1.0 - 0.5 / q[m]));
            check(magnitude(gain_db() - target) <= 0.05, $sformatf("3 dB below the centre %s", mode_name(m)),
                  $sformatf("%.4f dB, expected %.4f dB", gain_db(), target));
            apply(m, 6, centre_hz[m][6] * (1.0 + 0.5 / q[m]));
            check(magnitude(gain_db() - target) <= 0.05, $sformatf("3 dB above the centre %s", mode_name(m)),
                  $sformatf("%.4f dB, expected %.4f dB", gain_db(), target));
        end

        // code direction
        foreach (q[m]) begin
            for (int k = 0; k < 3; k++)
                sweep_centre(m, 5 + k, centre[k]);
            ok = 1;
            for (int k = 0; k < 3; k++)
                ok &= magnitude(centre[k] - centre_hz[m][5 + k]) <= 0.1e6;
            check(ok && centre[2] < centre[1], $sformatf("higher code lowers the centre %s", mode_name(m)),
                  $sformatf("code 6 at %.2f MHz, code 7 at %.2f MHz", centre[1] / 1e6, centre[2] / 1e6));
            check(ok && centre[0] > centre[1], $sformatf("lower code raises the centre %s", mode_name(m)),
                  $sformatf("code 6 at %.2f MHz, code 5 at %.2f MHz", centre[1] / 1e6, centre[0] / 1e6));
        end

        // each mode its own gain
        apply(HG, 6, RF_HZ);
        high_gain = gain_db();
        apply(LP, 6, RF_HZ);
        low_gain = gain_db();
        check(magnitude(high_gain - expected_gain_db(HG, 6, RF_HZ)) <= 0.01
                  && magnitude(low_gain - expected_gain_db(LP, 6, RF_HZ)) <= 0.01
                  && high_gain - low_gain > 1.0,
              "each mode gives its own gain at 1575.42 MHz",
              $sformatf("hg %.4f dB (expected %.4f), lp %.4f dB (expected %.4f)", high_gain,
                        expected_gain_db(HG, 6, RF_HZ), low_gain, expected_gain_db(LP, 6, RF_HZ)));

        // a change while awake sets the gain at once
        apply(HG, 6, centre_hz[LP][11]);
        mode = LP;
        code = 11;
        #0.001;
        target = balun_gain_db[LP][11] + mixer_gain_db[LP];
        check(if_valid === 1'b0 && magnitude(gain_db() - target) <= 0.01, "mode and code change set the gain at once",
              $sformatf("if_valid %b, %.4f dB, expected %.4f dB", if_valid, gain_db(), target));
        #(MODE_LP_NS);
        code = 4;
        #0.001;
        target = expected_gain_db(LP, 4, centre_hz[LP][11]);
        check(is_live() && magnitude(gain_db() - target) <= 0.01, "a code change alone takes effect at once",
              $sformatf("if_valid %b, %.4f dB, expected %.4f dB", if_valid, gain_db(), target));
        code = 11;

        // IF frequency
        ok = 1;
        foreach (if_cases_hz[k]) begin
            rf_frequency = if_cases_hz[k];
            #1;
            if (ok && magnitude(if_frequency - magnitude(rf_frequency - LO_HZ)) > 1.0) begin
                ok = 0;
                target = rf_frequency;
            end
        end
        check(ok, "IF frequency is |f - 1571.328 MHz|",
              $sformatf("wrong IF at %.3f MHz", target / 1e6));
        rf_frequency = RF_HZ;
        #1;

        // en falling
        en = 1'b0;
        #0.001;
        check(is_dead(), "zero output at once after en falls", $sformatf("if_valid %b", if_valid));

        // short pulse
        #100;
        woke = 1'b0;
        en = 1'b1;
        #(WAKE_NS - 1.0);
        en = 1'b0;
        #(2.0 * WAKE_NS);
        check(!woke, "an en pulse shorter than the wake-up delay never wakes it", "the output went live");

        // a drop of en during the wait restarts it
        en = 1'b1;
        #(WAKE_NS / 2.0);
        en = 1'b0;
        #20;
        woke = 1'b0;
        en = 1'b1;
        rise = $realtime;
        #(WAKE_NS - 0.5);
        ok = !woke;
        #1;
        check(ok && is_live(), "a drop of en during the wait restarts it",
              $sformatf("live early %b, live after the delay %b", !ok, is_live()));

        // a brief drop while awake restarts the wake-up
        #10;
        en = 1'b0;
        #20;
        woke = 1'b0;
        en = 1'b1;
        rise = $realtime;
        #(WAKE_NS - 0.5);
        ok = !woke;
        #1;
        check(ok && is_live(), "a brief drop of en while awake restarts the wake-up",
              $sformatf("live early %b, live after the delay %b", !ok, is_live()));

        // mode change, from a settled path at code 6 and 1575.42 MHz
        apply(HG, 6, RF_HZ);
        #(MODE_HG_NS + 10.0);

        // hg to lp while awake
        mode = LP;
        flip = $realtime;
        #0.5;
        target = expected_gain_db(LP, 6, RF_HZ);
        check(if_valid === 1'b0 && magnitude(gain_db() - target) <= 0.01, "lp gain at once after a hg-to-lp edge",
              $sformatf("if_valid %b, %.4f dB, expected %.4f dB", if_valid, gain_db(), target));
        #(MODE_LP_NS - 1.0);
        check(if_valid === 1'b0, "if_valid low just before the lp mode delay",
              $sformatf("live %.3f ns after the edge", $realtime - flip));
        #1;
        check(is_live(), "live just after the lp mode delay",
              $sformatf("if_valid %b %.3f ns after the edge", if_valid, $realtime - flip));

        // lp to hg while awake
        #10;
        mode = HG;
        flip = $realtime;
        #0.5;
        target = expected_gain_db(HG, 6, RF_HZ);
        check(if_valid === 1'b0 && magnitude(gain_db() - target) <= 0.01, "hg gain at once after a lp-to-hg edge",
              $sformatf("if_valid %b, %.4f dB, expected %.4f dB", if_valid, gain_db(), target));
        #(MODE_HG_NS - 1.0);
        check(if_valid === 1'b0, "if_valid low just before the hg mode delay",
              $sformatf("live %.3f ns after the edge", $realtime - flip));
        #1;
        check(is_live(), "live just after the hg mode delay",
              $sformatf("if_valid %b %.3f ns after the edge", if_valid, $realtime - flip));

        // second mode edge inside the wait
        #10;
        settled = 1'b0;
        mode = LP;
        #(MODE_LP_NS / 2.0);
        mode = HG;
        #(MODE_HG_NS - 0.5);
        ok = !settled;
        #1;
        target = expected_gain_db(HG, 6, RF_HZ);
        check(ok && is_live() && magnitude(gain_db() - target) <= 0.01,
              "a second mode edge restarts the wait for the mode now selected",
              $sformatf("live early %b, live after the hg delay %b, %.4f dB", !ok, is_live(), gain_db()));

        // en drop during the mode wait
        #10;
        mode = LP;
        #(MODE_LP_NS / 2.0);
        en = 1'b0;
        #20;
        woke = 1'b0;
        en = 1'b1;
        #(WAKE_NS - 0.5);
        ok = !woke;
        #1;
        check(ok && is_live(), "an en drop cancels the mode wait and the wake-up delay follows",
              $sformatf("live early %b, live after the wake-up delay %b", !ok, is_live()));

        // mode edge while powered down
        #10;
        en = 1'b0;
        #20;
        woke = 1'b0;
        mode = HG;
        #(MODE_HG_NS + 10.0);
        check(!woke && is_dead(), "a mode edge while powered down leaves the output dead",
              $sformatf("if_valid %b, if_amplitude %g", if_valid, if_amplitude));
        en = 1'b1;
        #(WAKE_NS - 0.5);
        ok = !woke;
        #1;
        check(ok && is_live(), "after a mode edge while powered down, live at the wake-up delay",
              $sformatf("live early %b, live after the wake-up delay %b", !ok, is_live()));

        // mode edge while waking
        // The edge comes 20 ns before the path wakes, so a mode wait started here would outlast the wake-up.
        #10;
        en = 1'b0;
        #20;
        woke = 1'b0;
        en = 1'b1;
        #(WAKE_NS - 20.0);
        mode = LP;
        #19.5;
        ok = !woke;
        #1;
        target = expected_gain_db(LP, 6, RF_HZ);
        check(ok && is_live() && magnitude(gain_db() - target) <= 0.01,
              "a mode edge while waking leaves the wake-up delay as it is",
              $sformatf("live early %b, live after the wake-up delay %b, %.4f dB", !ok, is_live(), gain_db()));

        // The unknown-input case below returns mode from Z to HG, which must not count as an edge.
        mode = HG;
        #(MODE_HG_NS + 10.0);

        // reset test
        watching = 1'b0;
        check(samples > 1000 && unknowns == 0, "no unknown output from time zero",
              $sformatf("%0d unknown of %0d samples", unknowns, samples));

        // unknown inputs
        en = 1'bx;
        #1;
        ok = if_amplitude == 0.0 && if_valid === 1'bx;
        en = 1'b1;
        #(WAKE_NS + 1.0);
        mode = 1'bz;
        #1;
        ok &= if_amplitude == 0.0 && if_valid === 1'bx;
        mode = HG;
        code = 4'b01x0;
        #1;
        ok &= if_amplitude == 0.0 && if_valid === 1'bx;
        code = 4'd6;
        #1;
        check(ok && is_live(), "unknown inputs give zero output and an unknown if_valid",
              $sformatf("if_valid %b, if_amplitude %g", if_valid, if_amplitude));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "siemix_tb: %0d failed", failed);
        $finish(0);
    end

endmodule
