// ==============================================================================
// arlinq_cycles_bench.sv : ten-cycle run top with a cycle record
// ==============================================================================

`timescale 1ps/1fs

module arlinq_cycles_bench #(
    parameter int FCW      = 1646592,
    parameter int BAND     = 14,
    parameter int FINE     = 86,
    parameter int G        = 27168,
    parameter int GEAR     = 1,
    parameter int DCO_NORM = 40000,
    parameter int TDC_NORM = 823
) (
    input  logic [27:0] in_vec,
    output logic [19:0] out_vec_0,
    output logic [19:0] out_vec_1,
    output logic [16:0] out_vec_2
);

    arlinq_cosim #(
        .FCW      (FCW),
        .BAND     (BAND),
        .FINE     (FINE),
        .G        (G),
        .GEAR     (GEAR),
        .DCO_NORM (DCO_NORM),
        .TDC_NORM (TDC_NORM)
    ) core (
        .in_vec    (in_vec),
        .out_vec_0 (out_vec_0),
        .out_vec_1 (out_vec_1),
        .out_vec_2 (out_vec_2)
    );

    // ------------------------------------------------------------------------
    // Cycle record
    // ------------------------------------------------------------------------

    wire clk = in_vec[27];

    integer             record;
    logic [15:0]        phr_used     = '0;
    logic signed [19:0] residue_used = '0;
    logic [4:0]         code_used    = '0;

    // ngspice runs in the run folder, so the record lands beside the deck.
    initial begin
        record = $fopen("cycles_record.txt", "w");
        $fwrite(record, "time_ps rst_n running phr residue code count tdc_ones early saturated ");
        $fwrite(record, "phase_error fine g_value tracking lock\n");
    end

    // PHR_F, DTC code and rounding residue of the edge being converted are
    // taken at the FREF rising edge, since the clock that uses them replaces them.
    always @(negedge clk) begin
        if (in_vec[26] === 1'b1) begin
            phr_used     = core.loop.phr_now;
            residue_used = core.loop.residue_ui;
            code_used    = core.loop.dtc_code;
        end
    end

    // one line a logic clock, just after its registers update
    always @(posedge clk) begin
        #1;
        $fwrite(record, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                $realtime, in_vec[26], core.loop.running, phr_used, residue_used, code_used,
                core.loop.count, core.loop.tdc_ones, core.loop.early, core.loop.tdc_saturated,
                core.loop.phase_error, core.loop.fine, core.loop.g_value, core.loop.tracking,
                core.loop.lock);
        $fflush(record);
    end

endmodule
