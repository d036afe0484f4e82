// ==============================================================================
// arlinq_counter_model.sv : Johnson counter, retiming, early flop, watchdog
// ==============================================================================

`timescale 1ps/1fs

module arlinq_counter_model #(
    parameter real J_DELAY_PS     = 25.0,   // CK rise to J
    parameter real COUNT_DELAY_PS = 30.0,   // CKR to COUNT
    parameter real EARLY_DELAY_PS = 30.0,   // FREF_DLY rise to EARLY
    parameter real GATE_DELAY_PS  = 35.0,   // CK to CK_TDC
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

    // Each FREF_DLY rising edge raises arrivals. Every consumer keeps its own
    // copy of the arrivals it has served, so each signal has one driver.
    int   arrivals;
    int   retimed;
    int   stopped;
    int   watched;
    int   idle_cycles;
    logic [7:0] johnson;
    logic stop_open;

    initial begin
        arrivals    = 0;
        retimed     = 0;
        stopped     = 0;
        watched     = 0;
        idle_cycles = 0;
        johnson     = '0;
        count       = '0;
        early       = 1'b0;
        ck_tdc      = 1'b0;
        ref_ok      = 1'b1;
        stop_open   = 1'b0;
    end

    // early flop
    always @(posedge fref_dly) begin
        arrivals = arrivals + 1;
        early   <= #(EARLY_DELAY_PS) ~ck;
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

    // stop gate passes one CK pulse
    always @(ck) begin
        if (ck && stopped != arrivals) begin
            stopped   = arrivals;
            stop_open = 1'b1;
            ck_tdc   <= #(GATE_DELAY_PS) 1'b1;
        end else if (!ck && stop_open) begin
            stop_open = 1'b0;
            ck_tdc   <= #(GATE_DELAY_PS) 1'b0;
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

endmodule
