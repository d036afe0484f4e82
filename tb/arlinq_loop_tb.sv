// ==============================================================================
// arlinq_loop_tb.sv : closed-loop lock cases, behavioural blocks
// ==============================================================================

`timescale 1ps/1fs

module arlinq_loop_tb;

    // ------------------------------------------------------------------------
    // Typical corner
    // ------------------------------------------------------------------------

    localparam real F_REF         = 125.0e6;
    localparam real T_REF_PS      = 8000.0;
    localparam real F_BAND0       = 5.75e9;
    localparam real F_BAND_STEP   = 35.5e6;
    localparam real K_FINE        = 0.4e6;
    localparam real DIV_DELAY_PS  = 45.0;
    localparam real GATE_DELAY_PS = 35.0;
    localparam real T0_PS         = 150.0;
    localparam real STEP_PS       = 24.5;     // fast, so G started 30% high reaches code 18
    localparam real LSB_PS        = 4.0;
    localparam real TDC_OFFSET_PS = 35.0;     // covers the stop-gate delay
    localparam int  D_OFFSET      = 1;
    localparam int  START_CYCLES  = 3;

    // ------------------------------------------------------------------------
    // Pass limits
    // ------------------------------------------------------------------------

    localparam real PHASE_LIMIT   = 0.05;     // UI
    localparam real LOCK_LIMIT_US = 15.0;
    localparam real G_LIMIT       = 0.02;
    localparam int  HOLD_CYCLES   = 256;
    localparam real SLEW_PS       = 2000.0;

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------

    logic        fref  = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] fcw         = '0;
    logic [4:0]  band_preset = '0;
    logic [7:0]  fine_preset = '0;
    logic [15:0] g_preset    = '0;
    logic        gear_preset = 1'b0;
    logic [15:0] dco_norm    = '0;
    logic [15:0] tdc_norm    = '0;

    wire         clk = ~fref;
    wire [19:0]  dtc_ek;
    wire [19:0]  dtc_eb;
    wire [4:0]   band;
    wire [7:0]   fine;
    wire         ckv;
    wire         ckfb;
    wire         fref_dly;
    wire [7:0]   count;
    wire         early;
    wire         ck_tdc;
    wire         ref_ok;
    wire [15:0]  tdc_q;
    wire signed [23:0] phase_error;
    wire [15:0]  g_value;
    wire [4:0]   dtc_code;
    wire         tracking;
    wire         lock;
    wire         tdc_saturated;
    wire         running;

    always #(T_REF_PS / 2.0) fref = ~fref;

    arlinq_loop #(.D_OFFSET(D_OFFSET), .START_CYCLES(START_CYCLES)) loop (
        .clk           (clk),
        .rst_n         (rst_n),
        .fcw           (fcw),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .g_preset      (g_preset),
        .gear_preset   (gear_preset),
        .dco_norm      (dco_norm),
        .tdc_norm      (tdc_norm),
        .lock_cycles   (8'd64),
        .tdc_q         (tdc_q),
        .count         (count),
        .early         (early),
        .ref_ok        (ref_ok),
        .dtc_ek        (dtc_ek),
        .dtc_eb        (dtc_eb),
        .band          (band),
        .fine          (fine),
        .phase_error   (phase_error),
        .g_value       (g_value),
        .dtc_code      (dtc_code),
        .tracking      (tracking),
        .lock          (lock),
        .tdc_saturated (tdc_saturated),
        .running       (running)
    );

    arlinq_dco_model #(
        .F_BAND0     (F_BAND0),
        .F_BAND_STEP (F_BAND_STEP),
        .K_FINE      (K_FINE),
        .START_PHASE (0.3)
    ) dco (
        .band (band),
        .fine (fine),
        .ckv  (ckv)
    );

    arlinq_div2_model #(.DELAY_PS(DIV_DELAY_PS)) divider (
        .ckv  (ckv),
        .ckfb (ckfb)
    );

    arlinq_counter_model #(.GATE_DELAY_PS(GATE_DELAY_PS)) counter (
        .ck       (ckfb),
        .fref_dly (fref_dly),
        .rstn     (rst_n),
        .count    (count),
        .early    (early),
        .ck_tdc   (ck_tdc),
        .ref_ok   (ref_ok)
    );

    arlinq_dtc_model #(.T0_PS(T0_PS), .STEP_PS(STEP_PS)) dtc (
        .fref     (fref),
        .ek       (dtc_ek),
        .eb       (dtc_eb),
        .fref_dly (fref_dly)
    );

    arlinq_tdc_model #(.LSB_PS(LSB_PS), .OFFSET_PS(TDC_OFFSET_PS)) tdc (
        .start (fref_dly),
        .stop  (ck_tdc),
        .q     (tdc_q)
    );

    // ------------------------------------------------------------------------
    // True phase error
    // ------------------------------------------------------------------------

    real fcw_value   = 25.0;
    real ckfb_last   = 0.0;
    real ckfb_period = 0.0;
    real true_error  = 0.0;
    real true_total  = 0.0;   // unwrapped from the alignment edge
    bit  true_start  = 1'b0;

    function automatic real wrap(input real value);
        return value - $floor(value + 0.5);
    endfunction

    // CKFB phase less PHR_F at which the TDC reads mid-scale with an exact G.
    // The extra half LSB is the bias of the floor in the TDC.
    function automatic real lock_point();
        real period_ps;
        real interval_ps;
        period_ps   = 1.0e12 / (fcw_value * F_REF);
        interval_ps = TDC_OFFSET_PS + 8.5 * LSB_PS - GATE_DELAY_PS;
        return -(T0_PS + D_OFFSET * dtc.step_ps + interval_ps) / period_ps;
    endfunction

    always @(posedge ckfb) begin
        if (ckfb_last > 0.0) ckfb_period = $realtime - ckfb_last;
        ckfb_last = $realtime;
    end

    // lead of the DCO against its lock position, UI of CKV/2
    always @(posedge fref) begin
        real previous;
        previous = true_error;
        if (ckfb_period > 0.0)
            true_error = wrap(($realtime - ckfb_last) / ckfb_period
                              - loop.phr_now / 65536.0 - lock_point());
        if (true_start) begin
            true_total = true_error;
            true_start = 1'b0;
        end else begin
            true_total = true_total + wrap(true_error - previous);
        end
    end

    // per-cycle trace with +trace
    bit trace = 1'b0;
    always @(posedge clk) begin
        if (trace && rst_n)
            $display("%10.3f ns q=%2d early=%b count=%2d expected=%2d code=%2d pe=%8.4f true=%8.4f fine=%3d G=%7.3f track=%b lock=%b run=%b",
                     $realtime / 1000.0, loop.tdc_ones, early, loop.count_measured, loop.count_expected,
                     dtc_code, loop.phase_error_now / 65536.0, true_error, fine, g_value / 1024.0,
                     tracking, lock, running);
    end

    // ------------------------------------------------------------------------
    // Case runner
    // ------------------------------------------------------------------------

    int    passed = 0;
    int    failed = 0;
    int    cases;
    string selected;

    task automatic run_case(
        input string name,
        input real   fcw_target,
        input bit    start_tracking,
        input real   g_scale,
        input real   lead_ui,
        input real   step_ps,
        input int    max_cycles,
        input bit    check_lock_time,
        input bit    drift,
        input bit    check_g_frozen
    );
        real    f_target;
        real    period_ps;
        real    g_true;
        real    g_error;
        real    g_error_at_lock;
        real    g_error_worst;
        real    lock_time_us;
        real    start_time;
        real    predicted;
        real    shift;
        real    final_error;
        int     band_code;
        int     fine_code;
        int     cycle;
        int     lock_cycle;
        int     drops;
        int     saturations;
        int     slips;
        bit     pass;
        string  notes;

        if (selected != "" && selected != name) return;

        // presets
        rst_n       = 1'b0;
        fcw_value   = fcw_target;
        f_target    = 2.0 * fcw_target * F_REF;
        period_ps   = 1.0e12 / (fcw_target * F_REF);
        g_true      = period_ps / step_ps;
        band_code   = $rtoi((f_target - F_BAND0 - 128.0 * K_FINE) / F_BAND_STEP + 0.5);
        fine_code   = $rtoi((f_target - F_BAND0 - band_code * F_BAND_STEP) / K_FINE + 0.5);
        fcw         = 21'($rtoi(fcw_target * 65536.0 + 0.5));
        band_preset = 5'(band_code);
        fine_preset = 8'(fine_code);
        g_preset    = 16'($rtoi(g_scale * g_true * 1024.0 + 0.5));
        gear_preset = start_tracking;
        dco_norm    = 16'($rtoi(F_REF / (K_FINE / 2.0) * 64.0 + 0.5));
        tdc_norm    = 16'($rtoi(LSB_PS / period_ps * 65536.0 + 0.5));
        dtc.step_ps = step_ps;

        repeat (4) @(posedge clk);
        @(posedge fref);
        #1000 rst_n = 1'b1;

        // Place the DCO at the requested lead before the alignment edge. The
        // phase is moved by a short frequency offset so the divider sees only
        // whole CKV cycles.
        repeat (START_CYCLES) @(posedge clk);
        #100;
        start_time = $realtime + T_REF_PS / 2.0 - 100.0;
        predicted  = wrap(($realtime - ckfb_last) / ckfb_period
                          + dco.frequency / 2.0 * (start_time - $realtime) * 1.0e-12
                          - loop.phr_now / 65536.0 - lock_point());
        shift      = wrap(lead_ui - predicted);
        dco.set_offset(2.0 * shift / (SLEW_PS * 1.0e-12));
        #(SLEW_PS);
        dco.set_offset(0.0);
        true_start = 1'b1;

        // run
        cycle           = 0;
        lock_cycle      = -1;
        drops           = 0;
        saturations     = 0;
        g_error_at_lock = 0.0;
        g_error_worst   = 0.0;
        lock_time_us    = 0.0;
        while (cycle < max_cycles) begin
            @(posedge clk);
            #1;
            cycle = cycle + 1;

            if (drift) begin
                if (cycle > 2000 && cycle <= 52000)
                    dtc.step_ps = step_ps * (1.0 + 0.1 * (cycle - 2000) / 50000.0);
            end

            g_true  = period_ps / dtc.step_ps;
            g_error = g_value / 1024.0 / g_true - 1.0;
            if (drift && cycle > 2000 && (g_error > g_error_worst || -g_error > g_error_worst))
                g_error_worst = (g_error < 0.0) ? -g_error : g_error;

            if (lock && lock_cycle < 0) begin
                lock_cycle      = cycle;
                lock_time_us    = ($realtime - start_time) * 1.0e-6;
                g_error_at_lock = g_error;
            end
            if (lock_cycle >= 0 && !lock) drops = drops + 1;
            if (lock_cycle >= 0 && tdc_saturated) saturations = saturations + 1;

            if (!drift && lock_cycle >= 0 && cycle >= lock_cycle + HOLD_CYCLES) break;
        end

        // verdict
        final_error = phase_error / 65536.0;
        slips       = $rtoi($floor(true_total - true_error + 0.5));
        pass  = 1'b1;
        notes = "";
        if (lock_cycle < 0 || !lock) begin
            pass  = 1'b0;
            notes = {notes, " no-lock"};
        end
        if (drops > 0 || saturations > 0) begin
            pass  = 1'b0;
            notes = {notes, " lock-lost"};
        end
        if (final_error > PHASE_LIMIT || -final_error > PHASE_LIMIT ||
            true_error > PHASE_LIMIT || -true_error > PHASE_LIMIT) begin
            pass  = 1'b0;
            notes = {notes, " phase"};
        end
        if (check_lock_time && (lock_time_us > LOCK_LIMIT_US ||
            g_error_at_lock > G_LIMIT || -g_error_at_lock > G_LIMIT)) begin
            pass  = 1'b0;
            notes = {notes, " lock-time-or-g"};
        end
        if (drift && g_error_worst > G_LIMIT) begin
            pass  = 1'b0;
            notes = {notes, " g-tracking"};
        end
        if (check_g_frozen && g_value != g_preset) begin
            pass  = 1'b0;
            notes = {notes, " g-moved"};
        end

        $display("%-20s locked = %0d  lock time = %5.2f us  phase error = %7.4f UI  true = %7.4f UI  slips = %0d  G = %6.3f (%+5.2f %%, at lock %+5.2f %%, worst %4.2f %%)  %s%s",
                 name, lock, lock_time_us, final_error, true_error, slips, g_value / 1024.0,
                 100.0 * g_error, 100.0 * g_error_at_lock, 100.0 * g_error_worst,
                 pass ? "PASS" : "FAIL", notes);
        if (drift)
            $display("drift_g_error_pct = %0.3f", 100.0 * g_error_worst);
        if (pass) passed = passed + 1;
        else      failed = failed + 1;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", selected)) selected = "";
        trace = $test$plusargs("trace");

        //        name                 FCW      track  G     lead   step   cycles  time  drift  frozen
        run_case("track_lead_0p15",    25.125,  1,     1.0,  0.15,  24.5,  3000,   0,    0,     0);
        run_case("g_high_lead_0p20",   25.125,  0,     1.3,  0.20,  24.5,  3000,   1,    0,     0);
        run_case("g_high_lag_0p20",    25.125,  0,     1.3, -0.20,  24.5,  3000,   1,    0,     0);
        run_case("g_high_lead_0p45",   25.125,  0,     1.3,  0.45,  24.5,  3000,   1,    0,     0);
        run_case("g_high_lag_0p45",    25.125,  0,     1.3, -0.45,  24.5,  3000,   1,    0,     0);
        run_case("g_low_lead_0p20",    25.125,  0,     0.7,  0.20,  24.5,  3000,   1,    0,     0);
        run_case("g_low_lag_0p20",     25.125,  0,     0.7, -0.20,  24.5,  3000,   1,    0,     0);
        run_case("g_low_lead_0p45",    25.125,  0,     0.7,  0.45,  24.5,  3000,   1,    0,     0);
        run_case("g_low_lag_0p45",     25.125,  0,     0.7, -0.45,  24.5,  3000,   1,    0,     0);
        run_case("dtc_clamp_g_high",   25.125,  0,     1.3,  0.20,  19.0,  3000,   1,    0,     0);
        run_case("integer_fcw",        25.0,    0,     1.0,  0.15,  24.5,  3000,   0,    0,     1);
        run_case("near_integer_drift", 25.0025, 1,     1.0,  0.15,  24.5,  62000,  0,    1,     0);

        // A mistyped case name must not read as a clean run.
        cases = passed + failed;
        if (cases == 0) begin
            $display("Error: no case ran (case=%s)", selected);
            failed = 1;
        end

        $display("loop_cases = %0d", cases);
        $display("loop_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "%0d loop cases failed", failed);
        $finish;
    end

endmodule
