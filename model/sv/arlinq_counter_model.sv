// ==============================================================================
// arlinq_counter_model.sv : Johnson counter, retiming, stop gate, watchdog
// ==============================================================================

`timescale 1ps/1fs

// The stop gate's delay against lead comes from a table. A settling run
// defines ARLINQ_GATE_TABLE as the name of an include file that declares
// GATE_POINTS, gate_lead and gate_delay and fills them. Without it the table
// holds one point, the constant GATE_DELAY_PS.

module arlinq_counter_model #(
    parameter real J_DELAY_PS     = 25.0,   // CK rise to J
    parameter real COUNT_DELAY_PS = 30.0,   // CKR to COUNT
    parameter real EARLY_DELAY_PS = 30.0,   // FREF_DLY rise to EARLY
    parameter real GATE_DELAY_PS  = 35.0,   // CK to CK_TDC, and CK fall to CK_TDC fall
    parameter real BOUNDARY_PS    = 0.0,    // lead below which a CK rise is skipped, either sign
    parameter real APERTURE_PS    = 0.0,    // lead below which EARLY reads 0
    parameter int  WATCHDOG       = 64      // CK cycles without FREF_DLY
) (
    input  logic       ck,
    input  logic       fref_dly,
    input  logic       rstn,
    output logic [7:0] count,
    output logic       early,
    output logic       ck_tdc,
    output logic       ref_ok
);

    // ------------------------------------------------------------------------
    // Gate-delay table
    // ------------------------------------------------------------------------

`ifdef ARLINQ_GATE_TABLE
    `include `ARLINQ_GATE_TABLE
`else
    localparam int GATE_POINTS = 1;
    real gate_lead  [0:0];
    real gate_delay [0:0];
    initial begin
        gate_lead[0]  = 0.0;
        gate_delay[0] = GATE_DELAY_PS;
    end
`endif

    // linear between points, held beyond the ends
    function automatic real stop_delay(input real lead);
        if (lead <= gate_lead[0]) return gate_delay[0];
        for (int point = 1; point < GATE_POINTS; point++)
            if (lead < gate_lead[point])
                return gate_delay[point - 1] + (gate_delay[point] - gate_delay[point - 1])
                       * (lead - gate_lead[point - 1]) / (gate_lead[point] - gate_lead[point - 1]);
        return gate_delay[GATE_POINTS - 1];
    endfunction

    // ------------------------------------------------------------------------
    // Counter, retiming and watchdog
    // ------------------------------------------------------------------------

    // Each FREF_DLY rising edge raises arrivals. Every consumer keeps its own
    // copy of the arrivals it has served, so each signal has one driver.
    int   arrivals;
    int   retimed;
    int   stopped;
    int   judged;
    int   watched;
    int   idle_cycles;
    logic [7:0] johnson;
    logic stop_open;
    real  fref_time;
    real  rise_time;
    real  stop_time;

    initial begin
        arrivals    = 0;
        retimed     = 0;
        stopped     = 0;
        judged      = 0;
        watched     = 0;
        idle_cycles = 0;
        johnson     = '0;
        count       = '0;
        early       = 1'b0;
        ck_tdc      = 1'b0;
        ref_ok      = 1'b1;
        stop_open   = 1'b0;
        fref_time   = 0.0;
        rise_time   = -1.0e9;
        stop_time   = 0.0;
    end

    // Johnson register
    always @(posedge ck or negedge rstn) begin
        if (!rstn) johnson <= '0;
        else       johnson <= #(J_DELAY_PS) {johnson[6:0], ~johnson[7]};
    end

    // CKR: first CK falling edge after FREF_DLY
    always @(negedge ck or negedge rstn) begin
        if (!rstn) begin
            count  <= '0;
            retimed = arrivals;
        end else if (retimed != arrivals) begin
            retimed = arrivals;
            count  <= #(COUNT_DELAY_PS) johnson;
        end
    end

    // reference watchdog
    always @(posedge ck or negedge rstn) begin
        if (!rstn || watched != arrivals) begin
            watched     = arrivals;
            idle_cycles = 0;
        end else if (idle_cycles < WATCHDOG) begin
            idle_cycles = idle_cycles + 1;
        end
        ref_ok <= (idle_cycles < WATCHDOG);
    end

    // ------------------------------------------------------------------------
    // Stop gate and EARLY
    // ------------------------------------------------------------------------

    // The passed CK rise is the first whose lead is at or above the boundary.
    // With a negative boundary a rise that came while CK is still high can be
    // passed. It may already be past, so its stop edge is timed from that rise
    // and is never earlier than now. A positive boundary skips rises that come
    // less than that after FREF_DLY. EARLY is judged on the rise nearest
    // FREF_DLY whichever rise is passed.
    task automatic pass_edge(input real lead, input real rise);
        stopped   = arrivals;
        stop_open = 1'b1;
        stop_time = rise + stop_delay(lead);
        if (stop_time < $realtime) stop_time = $realtime;
        ck_tdc <= #(stop_time - $realtime) 1'b1;
    endtask

    task automatic judge(input real lead);
        judged = arrivals;
        early <= #(fref_time + EARLY_DELAY_PS > $realtime ? fref_time + EARLY_DELAY_PS - $realtime : 0.0)
                 (lead >= APERTURE_PS);
    endtask

    // A CK rise at the same instant is let in first, so that it is the watched one.
    always @(posedge fref_dly) begin
        arrivals  = arrivals + 1;
        fref_time = $realtime;
        #0;
        if (ck && judged != arrivals) judge(rise_time - fref_time);
        if (ck && stopped != arrivals && rise_time - fref_time >= BOUNDARY_PS)
            pass_edge(rise_time - fref_time, rise_time);
    end

    always @(posedge ck) begin
        rise_time = $realtime;
        if (judged != arrivals) judge(rise_time - fref_time);
        if (stopped != arrivals && rise_time - fref_time >= BOUNDARY_PS)
            pass_edge(rise_time - fref_time, rise_time);
    end

    // The fall follows CK, but never ahead of the rise it ends.
    always @(negedge ck) begin
        if (stop_open) begin
            stop_open = 1'b0;
            ck_tdc   <= #((stop_time + 1.0 > $realtime + GATE_DELAY_PS ? stop_time + 1.0 - $realtime : GATE_DELAY_PS))
                        1'b0;
        end
    end

endmodule
