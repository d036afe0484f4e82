// ==============================================================================
// arlinq_settle_cosim.sv : loop logic with behavioural DCO, divider, counter
// ==============================================================================
//
// Node order of the d_cosim instance. Each vector is listed MSB first, and the
// output vectors follow one another, so the SPICE side sees one input list and
// one output list.
//
//   list     vector           bits  nodes, in order
//   -------  ---------------  ----  ------------------------------------------
//   input    in_vec[18:0]       19  fref rst_n fref_dly tdc_q[15:0]
//   output   out_vec_0[19:0]    20  dtc_ek[19:0]
//   output   out_vec_1[19:0]    20  dtc_eb[19:0]
//   output   out_vec_2[17:0]    18  ck_tdc band[4:0] fine[7:0] lock tracking
//                                   tdc_saturated ref_ok
//
// The settling-run top arlinq_settle_bench widens out_vec_2 to 19 bits and
// appends its stop flag done as the last node.
//
// The Icarus and Verilator shims of d_cosim pack each port into one 32-bit
// word, so no port may be wider than 32 bits. Every output vector is kept
// between 17 and 32 bits because vlnggen groups ports by word size and keeps
// declaration order only within a group.
//
// The logic clock is fref inverted here. rst_n also resets the counter. The
// CKFB buffer is folded into the divider delay. Presets use the formats of
// arlinq_cosim.sv, and every parameter can be set with
// iverilog -P arlinq_settle_cosim.NAME=value.
//
// The d_cosim output delay and the dac_bridge edge add to the stop path of the
// transistor TDC exactly as the stop-gate delay does. Subtract them from the
// fitted gate delays, and take the adc_bridge delay on FREF_DLY out of the
// leads of the table, the boundary and the aperture. The TDC offset must cover
// the whole stop path, or the lock point moves FREF_DLY onto the CKFB edge.

`timescale 1ps/1fs

module arlinq_settle_cosim #(
    // presets
    parameter int  FCW            = 1646592,   // 25.125
    parameter int  BAND           = 14,
    parameter int  FINE           = 86,
    parameter int  G              = 9485,      // 9.26
    parameter int  GEAR           = 1,
    parameter int  DCO_NORM       = 40000,     // 625
    parameter int  TDC_NORM       = 823,       // 1/79.6
    parameter int  LOCK           = 64,        // LOCK_CYCLES

    // fitted at the corner
    parameter real F_BAND0        = 5.75e9,
    parameter real F_BAND_STEP    = 35.5e6,
    parameter real K_FINE         = 0.4e6,
    parameter real START_PHASE    = 0.0,
    parameter real DIV_DELAY_PS   = 45.0,
    parameter bit  DIV_INIT       = 1'b0,
    parameter real J_DELAY_PS     = 25.0,
    parameter real COUNT_DELAY_PS = 30.0,
    parameter real EARLY_DELAY_PS = 30.0,
    parameter real GATE_DELAY_PS  = 35.0,
    parameter real BOUNDARY_PS    = 0.0,
    parameter real APERTURE_PS    = 0.0
) (
    input  logic [18:0] in_vec,
    output logic [19:0] out_vec_0,
    output logic [19:0] out_vec_1,
    output logic [17:0] out_vec_2
);

    wire        fref     = in_vec[18];
    wire        rst_n    = in_vec[17];
    wire        fref_dly = in_vec[16];
    wire [15:0] tdc_q    = in_vec[15:0];

    logic [19:0] dtc_ek;
    logic [19:0] dtc_eb;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        ckv;
    logic        ckfb;
    logic [7:0]  count;
    logic        early;
    logic        ck_tdc;
    logic        ref_ok;
    logic        lock;
    logic        tracking;
    logic        tdc_saturated;

    arlinq_loop loop (
        .clk           (~fref),
        .rst_n         (rst_n),
        .fcw           (21'(FCW)),
        .band_preset   (5'(BAND)),
        .fine_preset   (8'(FINE)),
        .g_preset      (16'(G)),
        .gear_preset   (GEAR != 0),
        .dco_norm      (16'(DCO_NORM)),
        .tdc_norm      (16'(TDC_NORM)),
        .lock_cycles   (8'(LOCK)),
        .tdc_q         (tdc_q),
        .count         (count),
        .early         (early),
        .ref_ok        (ref_ok),
        .dtc_ek        (dtc_ek),
        .dtc_eb        (dtc_eb),
        .band          (band),
        .fine          (fine),
        .phase_error   (),
        .g_value       (),
        .dtc_code      (),
        .tracking      (tracking),
        .lock          (lock),
        .tdc_saturated (tdc_saturated),
        .running       ()
    );

    arlinq_dco_model #(
        .F_BAND0     (F_BAND0),
        .F_BAND_STEP (F_BAND_STEP),
        .K_FINE      (K_FINE),
        .START_PHASE (START_PHASE)
    ) dco (
        .band (band),
        .fine (fine),
        .ckv  (ckv)
    );

    arlinq_div2_model #(
        .DELAY_PS (DIV_DELAY_PS),
        .INIT     (DIV_INIT)
    ) divider (
        .ckv  (ckv),
        .ckfb (ckfb)
    );

    arlinq_counter_model #(
        .J_DELAY_PS     (J_DELAY_PS),
        .COUNT_DELAY_PS (COUNT_DELAY_PS),
        .EARLY_DELAY_PS (EARLY_DELAY_PS),
        .GATE_DELAY_PS  (GATE_DELAY_PS),
        .BOUNDARY_PS    (BOUNDARY_PS),
        .APERTURE_PS    (APERTURE_PS)
    ) counter (
        .ck       (ckfb),
        .fref_dly (fref_dly),
        .rstn     (rst_n),
        .count    (count),
        .early    (early),
        .ck_tdc   (ck_tdc),
        .ref_ok   (ref_ok)
    );

    assign out_vec_0 = dtc_ek;
    assign out_vec_1 = dtc_eb;
    assign out_vec_2 = {ck_tdc, band, fine, lock, tracking, tdc_saturated, ref_ok};

endmodule
