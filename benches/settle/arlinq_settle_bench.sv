// ==============================================================================
// arlinq_settle_bench.sv : settling-run top, DCO lead and cycle records
// ==============================================================================

`timescale 1ps/1fs

module arlinq_settle_bench #(
    // presets
    parameter int  FCW            = 1646592,
    parameter int  BAND           = 14,
    parameter int  FINE           = 86,
    parameter int  G              = 27168,
    parameter int  GEAR           = 1,
    parameter int  DCO_NORM       = 40000,
    parameter int  TDC_NORM       = 823,
    parameter int  LOCK_CYCLES    = 16,

    // fitted at the corner
    parameter real F_BAND0        = 5.75e9,
    parameter real F_BAND_STEP    = 35.5e6,
    parameter real K_FINE         = 0.4e6,
    parameter real DIV_DELAY_PS   = 45.0,
    parameter real J_DELAY_PS     = 25.0,
    parameter real COUNT_DELAY_PS = 30.0,
    parameter real EARLY_DELAY_PS = 30.0,
    parameter real GATE_DELAY_PS  = 35.0,
    parameter real BOUNDARY_PS    = 0.0,
    parameter real APERTURE_PS    = 0.0,

    // start
    parameter real LOCK_DELAY_PS  = 600.0,   // FREF to the locked CKFB edge at DTC code D_OFFSET
    parameter real LEAD_UI        = 0.15,
    parameter real SLEW_PS        = 2000.0,
    parameter real T_REF_PS       = 8000.0,
    parameter int  START_CYCLES   = 3,

    // stop
    parameter int  STOP_AFTER     = 24
) (
    input  logic [18:0] in_vec,
    output logic [19:0] out_vec_0,
    output logic [19:0] out_vec_1,
    output logic [18:0] out_vec_2
);

    wire fref  = in_vec[18];
    wire rst_n = in_vec[17];

    logic [17:0] core_vec_2;
    logic        done = 1'b0;

    assign out_vec_2 = {core_vec_2, done};

    arlinq_settle_cosim #(
        .FCW            (FCW),
        .BAND           (BAND),
        .FINE           (FINE),
        .G              (G),
        .GEAR           (GEAR),
        .DCO_NORM       (DCO_NORM),
        .TDC_NORM       (TDC_NORM),
        .LOCK           (LOCK_CYCLES),
        .F_BAND0        (F_BAND0),
        .F_BAND_STEP    (F_BAND_STEP),
        .K_FINE         (K_FINE),
        .DIV_DELAY_PS   (DIV_DELAY_PS),
        .J_DELAY_PS     (J_DELAY_PS),
        .COUNT_DELAY_PS (COUNT_DELAY_PS),
        .EARLY_DELAY_PS (EARLY_DELAY_PS),
        .GATE_DELAY_PS  (GATE_DELAY_PS),
        .BOUNDARY_PS    (BOUNDARY_PS),
        .APERTURE_PS    (APERTURE_PS)
    ) core (
        .in_vec    (in_vec),
        .out_vec_0 (out_vec_0),
        .out_vec_1 (out_vec_1),
        .out_vec_2 (core_vec_2)
    );

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------

    // ngspice runs in the run folder, so the records land beside the deck.
    integer edge_file;
    integer cycle_file;
    real    ckfb_last   = 0.0;
    real    ckfb_period = 0.0;
    real    fref_last   = 0.0;
    int     held        = 0;

    initial begin
        edge_file  = $fopen("settle_ckfb.txt", "w");
        cycle_file = $fopen("settle_cycles.txt", "w");
        $fwrite(cycle_file, "time_ps rst_n running phase_error tdc_ones early count expected dtc_code fine g_value tracking saturated lock\n");
    end

    always @(posedge core.ckfb) begin
        if (ckfb_last > 0.0) ckfb_period = $realtime - ckfb_last;
        ckfb_last = $realtime;
        $fwrite(edge_file, "%.4f\n", $realtime);
    end

    always @(posedge fref) fref_last = $realtime;

    // One line a logic clock, just after its registers update. The deck stops
    // the transient when done rises, STOP_AFTER clocks after the logic declares
    // lock. The lock verdict is taken afterwards from the record and the edges.
    always @(negedge fref) begin : record
        #1;
        $fwrite(cycle_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                $realtime, rst_n, core.loop.running, core.loop.phase_error, core.loop.tdc_ones,
                core.early, core.loop.count_measured, core.loop.count_expected, core.loop.dtc_code,
                core.loop.fine, core.loop.g_value, core.loop.tracking, core.loop.tdc_saturated,
                core.loop.lock);
        $fflush(cycle_file);
        $fflush(edge_file);

        held = (rst_n && core.loop.lock) ? held + 1 : 0;
        if (held > STOP_AFTER) done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // DCO lead at the alignment edge
    // ------------------------------------------------------------------------

    function automatic real wrap(input real value);
        return value - $floor(value + 0.5);
    endfunction

    // The DCO is moved by a short frequency offset, so the divider sees only
    // whole cycles. The lead is taken against the CKFB phase at which the TDC
    // reads mid-scale, predicted from the fitted DTC, TDC and stop path.
    initial begin : lead
        real start_time;
        real predicted;
        real shift;
        @(posedge rst_n);
        repeat (START_CYCLES) @(negedge fref);
        #100;
        start_time = fref_last + T_REF_PS;
        predicted  = wrap(($realtime - ckfb_last) / ckfb_period
                          + core.dco.frequency / 2.0 * (start_time - $realtime) * 1.0e-12
                          - core.loop.phr_now / 65536.0 + LOCK_DELAY_PS / ckfb_period);
        shift      = wrap(LEAD_UI - predicted);
        core.dco.set_offset(2.0 * shift / (SLEW_PS * 1.0e-12));
        #(SLEW_PS);
        core.dco.set_offset(0.0);
        $fwrite(cycle_file, "# lead placed at %.3f ps by %.4f UI\n", start_time, shift);
    end

endmodule
