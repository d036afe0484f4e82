// ==============================================================================
// arlinq_cosim.sv : loop logic for ngspice d_cosim
// ==============================================================================
//
// Node order of the d_cosim instance. Each vector is listed MSB first, and the
// output vectors follow one another, so the SPICE side sees one input list and
// one output list.
//
//   list     vector           bits  nodes, in order
//   -------  ---------------  ----  ------------------------------------------
//   input    in_vec[27:0]       28  clk rst_n tdc_q[15:0] count[7:0] early ref_ok
//   output   out_vec_0[19:0]    20  dtc_ek[19:0]
//   output   out_vec_1[19:0]    20  dtc_eb[19:0]
//   output   out_vec_2[16:0]    17  band[4:0] fine[7:0] lock tracking
//                                   tdc_saturated running
//
// The Icarus and Verilator shims of d_cosim pack each port into one 32-bit
// word, so no port may be wider than 32 bits. Every output vector is kept
// between 17 and 32 bits because vlnggen groups ports by word size and keeps
// declaration order only within a group.
//
// Preset formats: FCW unsigned 5.16, G unsigned 6.10, DCO_NORM unsigned 10.6
// (fine codes per unit of reference-normalised frequency), TDC_NORM unsigned
// 0.16 (UI per TDC code), GEAR 1 for tracking, LOCK the in-window cycles
// that declare lock (LOCK_CYCLES).

`timescale 1ps/1fs

module arlinq_cosim #(
    parameter int FCW      = 1646592,   // 25.125
    parameter int BAND     = 14,
    parameter int FINE     = 86,
    parameter int G        = 9485,      // 9.26
    parameter int GEAR     = 1,
    parameter int DCO_NORM = 40000,     // 625
    parameter int TDC_NORM = 823,       // 1/79.6
    parameter int LOCK     = 64         // LOCK_CYCLES, 16 to 255
) (
    input  logic [27:0] in_vec,
    output logic [19:0] out_vec_0,
    output logic [19:0] out_vec_1,
    output logic [16:0] out_vec_2
);

    logic [19:0] dtc_ek;
    logic [19:0] dtc_eb;
    logic [4:0]  band;
    logic [7:0]  fine;
    logic        lock;
    logic        tracking;
    logic        tdc_saturated;
    logic        running;

    arlinq_loop loop (
        .clk           (in_vec[27]),
        .rst_n         (in_vec[26]),
        .fcw           (21'(FCW)),
        .band_preset   (5'(BAND)),
        .fine_preset   (8'(FINE)),
        .g_preset      (16'(G)),
        .gear_preset   (GEAR != 0),
        .dco_norm      (16'(DCO_NORM)),
        .tdc_norm      (16'(TDC_NORM)),
        .lock_cycles   (8'(LOCK)),
        .tdc_q         (in_vec[25:10]),
        .count         (in_vec[9:2]),
        .early         (in_vec[1]),
        .ref_ok        (in_vec[0]),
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
        .running       (running)
    );

    assign out_vec_0 = dtc_ek;
    assign out_vec_1 = dtc_eb;
    assign out_vec_2 = {band, fine, lock, tracking, tdc_saturated, running};

endmodule
