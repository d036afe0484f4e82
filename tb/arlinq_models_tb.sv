// ==============================================================================
// arlinq_models_tb.sv : transfer checks of the behavioural blocks
// ==============================================================================

`timescale 1ps/1fs

module arlinq_models_tb;

    localparam real F_BAND0       = 5.75e9;
    localparam real F_BAND_STEP   = 35.5e6;
    localparam real K_FINE        = 0.4e6;
    localparam real DIV_DELAY_PS  = 45.0;
    localparam real T0_PS         = 150.0;
    localparam real STEP_PS       = 12.0;
    localparam real LSB_PS        = 4.0;
    localparam real OFFSET_PS     = 35.0;
    localparam real GATE_DELAY_PS = 35.0;
    localparam real CK_PERIOD_PS  = 312.5;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        bit good;
        good = (value >= expected - tolerance) && (value <= expected + tolerance);
        $display("%-34s %14.6f  expected %14.6f  %s", name, value, expected, good ? "PASS" : "FAIL");
        if (good) passed = passed + 1;
        else      failed = failed + 1;
    endtask

    // ------------------------------------------------------------------------
    // DCO and divider
    // ------------------------------------------------------------------------

    logic [4:0] band = 5'd14;
    logic [7:0] fine = 8'd86;
    wire        ckv;
    wire        ckfb;
    real        ckv_last  = 0.0;
    real        ckfb_last = 0.0;

    arlinq_dco_model #(.F_BAND0(F_BAND0), .F_BAND_STEP(F_BAND_STEP), .K_FINE(K_FINE)) dco (
        .band (band),
        .fine (fine),
        .ckv  (ckv)
    );

    arlinq_div2_model #(.DELAY_PS(DIV_DELAY_PS)) divider (
        .ckv  (ckv),
        .ckfb (ckfb)
    );

    always @(posedge ckv)  ckv_last  = $realtime;
    always @(posedge ckfb) ckfb_last = $realtime;

    task automatic check_frequency(input string name, input real expected_hz);
        real first;
        @(posedge ckv) first = $realtime;
        repeat (1000) @(posedge ckv);
        check(name, 1000.0 / (($realtime - first) * 1.0e-12) / 1.0e6, expected_hz / 1.0e6, 1.0e-3);
    endtask

    // ------------------------------------------------------------------------
    // DTC and TDC
    // ------------------------------------------------------------------------

    logic        fref  = 1'b0;
    logic [19:0] ek    = 20'd1;
    logic [19:0] eb    = 20'd1;
    logic        start = 1'b0;
    logic        stop  = 1'b0;
    wire         fref_dly;
    wire  [15:0] q;
    real         fref_rise = 0.0;
    real         dly_rise  = 0.0;

    arlinq_dtc_model #(.T0_PS(T0_PS), .STEP_PS(STEP_PS)) dtc (
        .fref     (fref),
        .ek       (ek),
        .eb       (eb),
        .fref_dly (fref_dly)
    );

    arlinq_tdc_model #(.LSB_PS(LSB_PS), .OFFSET_PS(OFFSET_PS)) tdc (
        .start (start),
        .stop  (stop),
        .q     (q)
    );

    always @(posedge fref_dly) dly_rise = $realtime;

    task automatic check_dtc(input int code);
        ek = 20'd1 << code;
        eb = (20'd2 << code) - 20'd1;
        #1000 fref = 1'b1;
        fref_rise = $realtime;
        #2000 fref = 1'b0;
        #2000;
        check($sformatf("dtc delay code %0d (ps)", code), dly_rise - fref_rise,
              T0_PS + code * STEP_PS, 0.001);
    endtask

    task automatic check_tdc(input real interval_ps, input int expected);
        int ones;
        #1000 start = 1'b1;
        #(interval_ps) stop = 1'b1;
        #1000;
        ones = $countones(q);
        check($sformatf("tdc level at %0.1f ps", interval_ps), ones, expected, 0.0);
        start = 1'b0;
        stop  = 1'b0;
        #5000;
    endtask

    // ------------------------------------------------------------------------
    // Counter
    // ------------------------------------------------------------------------

    logic       ck        = 1'b0;
    logic       strobe    = 1'b0;
    logic       rstn      = 1'b0;
    bit         ck_run    = 1'b0;
    wire  [7:0] count;
    wire        early;
    wire        ck_tdc;
    wire        ref_ok;
    int         stop_pulses = 0;
    real        stop_rise   = 0.0;

    arlinq_counter_model #(.GATE_DELAY_PS(GATE_DELAY_PS)) counter (
        .ck       (ck),
        .fref_dly (strobe),
        .rstn     (rstn),
        .count    (count),
        .early    (early),
        .ck_tdc   (ck_tdc),
        .ref_ok   (ref_ok)
    );

    always begin
        #(CK_PERIOD_PS / 2.0);
        if (ck_run) ck = ~ck;
    end

    always @(posedge ck_tdc) begin
        stop_pulses = stop_pulses + 1;
        stop_rise   = $realtime;
    end

    function automatic int johnson_value(input logic [7:0] state);
        return state[7] ? 16 - $countones(state) : $countones(state);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    initial begin
        real edge_time;
        real rise_time;
        int  previous;

        // DCO frequency and retuning
        #10000;
        check_frequency("dco band 14 fine 86 (MHz)", F_BAND0 + 14 * F_BAND_STEP + 86 * K_FINE);
        fine = 8'd200;
        check_frequency("dco band 14 fine 200 (MHz)", F_BAND0 + 14 * F_BAND_STEP + 200 * K_FINE);

        // divider, whose delay is shorter than a CKV period
        @(posedge ckfb);
        check("ckfb delay after ckv (ps)", $realtime - ckv_last, DIV_DELAY_PS, 0.01);
        @(posedge ckfb) edge_time = $realtime;
        @(posedge ckfb);
        check("ckfb period (ps)", $realtime - edge_time, 2.0e12 / dco.frequency, 0.01);

        // DTC transfer
        check_dtc(0);
        check_dtc(17);
        check_dtc(19);

        // TDC transfer
        check_tdc(OFFSET_PS - 2.0, 0);
        check_tdc(OFFSET_PS + 1.0, 0);
        check_tdc(OFFSET_PS + 7.5 * LSB_PS, 7);
        check_tdc(OFFSET_PS + 16.5 * LSB_PS, 16);
        check_tdc(OFFSET_PS + 100.0 * LSB_PS, 16);

        // counter: strobe late in a CK low phase, then early in a high phase
        #1000 rstn = 1'b1;
        ck_run = 1'b1;
        @(posedge ck);
        repeat (10) @(posedge ck);
        #(CK_PERIOD_PS * 0.75) strobe = 1'b1;
        rise_time = $realtime;
        previous    = johnson_value(counter.johnson);
        #2000 strobe = 1'b0;
        check("early with ck low", early, 1.0, 0.0);
        check("count with ck low", johnson_value(count), (previous + 1) % 16, 0.0);
        check("ck_tdc delay after strobe (ps)", stop_rise - rise_time,
              CK_PERIOD_PS * 0.25 + GATE_DELAY_PS, 0.01);

        @(posedge ck);
        #(CK_PERIOD_PS * 0.25) strobe = 1'b1;
        previous = johnson_value(counter.johnson);
        #2000 strobe = 1'b0;
        check("early with ck high", early, 0.0, 0.0);
        check("count with ck high", johnson_value(count), previous, 0.0);
        check("ck_tdc pulses", stop_pulses, 2.0, 0.0);

        // watchdog
        @(posedge ck) #1 strobe = 1'b1;
        #100 strobe = 1'b0;
        repeat (62) @(posedge ck);
        #10 check("ref_ok after 62 idle cycles", ref_ok, 1.0, 0.0);
        repeat (3) @(posedge ck);
        #10 check("ref_ok after 65 idle cycles", ref_ok, 0.0, 0.0);
        strobe = 1'b1;
        @(posedge ck) #10 check("ref_ok after a strobe", ref_ok, 1.0, 0.0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "model checks failed");
        $finish;
    end

endmodule
