// ==============================================================================
// logic_lockstep_tb.sv : loop logic driven from a vector file
// ==============================================================================

`timescale 1ps/1fs

module logic_lockstep_tb;

    // ------------------------------------------------------------------------
    // Loop parameters, overridden with iverilog -P
    // ------------------------------------------------------------------------

    parameter int D_OFFSET       = 1;
    parameter int START_CYCLES   = 3;
    parameter int ALPHA_TRACK    = 307;
    parameter int RHO_TRACK      = 4;
    parameter int ALPHA_ACQUIRE  = 614;
    parameter int RHO_ACQUIRE    = 16;
    parameter int INTEGRAL_LIMIT = 1 << 26;
    parameter int LOCK_WINDOW    = 3277;
    parameter int GEAR_REVERSALS = 32;
    parameter int GEAR_RUN_CLEAR = 16;
    parameter int G_STEP_COARSE  = 32;
    parameter int G_STEP_FINE    = 2;
    parameter int G_BLOCK        = 4;
    parameter int NEAR_INTEGER   = 2048;
    parameter int LFSR_SEED      = 16'hACE1;

    // ------------------------------------------------------------------------
    // Loop
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [20:0] fcw         = '0;
    logic [4:0]  band_preset = '0;
    logic [7:0]  fine_preset = '0;
    logic [15:0] g_preset    = '0;
    logic        gear_preset = 1'b0;
    logic [15:0] dco_norm    = '0;
    logic [15:0] tdc_norm    = '0;
    logic [7:0]  lock_cycles = '0;
    logic [15:0] tdc_q       = '0;
    logic [7:0]  count       = '0;
    logic        early       = 1'b0;
    logic        ref_ok      = 1'b0;

    wire [19:0]        dtc_ek;
    wire [19:0]        dtc_eb;
    wire [4:0]         band;
    wire [7:0]         fine;
    wire signed [23:0] phase_error;
    wire [15:0]        g_value;
    wire [4:0]         dtc_code;
    wire               tracking;
    wire               lock;
    wire               tdc_saturated;
    wire               running;

    arlinq_loop #(
        .D_OFFSET       (D_OFFSET),
        .START_CYCLES   (START_CYCLES),
        .ALPHA_TRACK    (ALPHA_TRACK),
        .RHO_TRACK      (RHO_TRACK),
        .ALPHA_ACQUIRE  (ALPHA_ACQUIRE),
        .RHO_ACQUIRE    (RHO_ACQUIRE),
        .INTEGRAL_LIMIT (INTEGRAL_LIMIT),
        .LOCK_WINDOW    (LOCK_WINDOW),
        .GEAR_REVERSALS (GEAR_REVERSALS),
        .GEAR_RUN_CLEAR (GEAR_RUN_CLEAR),
        .G_STEP_COARSE  (G_STEP_COARSE),
        .G_STEP_FINE    (G_STEP_FINE),
        .G_BLOCK        (G_BLOCK),
        .NEAR_INTEGER   (NEAR_INTEGER),
        .LFSR_SEED      (16'(LFSR_SEED))
    ) loop (
        .clk           (clk),
        .rst_n         (rst_n),
        .fcw           (fcw),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .g_preset      (g_preset),
        .gear_preset   (gear_preset),
        .dco_norm      (dco_norm),
        .tdc_norm      (tdc_norm),
        .lock_cycles   (lock_cycles),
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

    // ------------------------------------------------------------------------
    // Vectors in, outputs out
    // ------------------------------------------------------------------------

    // outputs, then every register of the loop in declaration order
    task automatic write_outputs(input int file);
        $fwrite(file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                dtc_code, dtc_ek, dtc_eb, band, fine, phase_error, g_value,
                tracking, lock, tdc_saturated, running);
        $fwrite(file, " %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                loop.start_count, loop.running, loop.tracking, loop.phr_now, loop.phr_ahead,
                loop.carry_previous, loop.count_expected, loop.code_ahead, loop.residue_ahead,
                loop.dtc_code);
        $fwrite(file, " %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                loop.dtc_ek, loop.dtc_eb, loop.residue_ui, loop.g_value, loop.g_recip,
                loop.integral, loop.fine, loop.dsm_first, loop.dsm_second, loop.dsm_carry_previous);
        $fwrite(file, " %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                loop.lfsr, loop.phase_error, loop.error_previous, loop.error_previous_valid,
                loop.update_previous, loop.reversals, loop.run_length, loop.lock_count,
                loop.lock, loop.tdc_saturated);
        $fwrite(file, " %0d %0d\n", loop.correlation, loop.block_count);
    endtask

    initial begin
        string vector_name;
        string output_name;
        int    vectors;
        int    outputs;
        int    fields;
        int    cycles;
        int    value [0:7];
        int    stimulus [0:3];

        if (!$value$plusargs("vectors=%s", vector_name) || !$value$plusargs("outputs=%s", output_name))
            $fatal(1, "give +vectors=FILE and +outputs=FILE");
        vectors = $fopen(vector_name, "r");
        if (vectors == 0) $fatal(1, "cannot read %s", vector_name);
        outputs = $fopen(output_name, "w");
        if (outputs == 0) $fatal(1, "cannot write %s", output_name);

        // presets, held through reset
        fields = $fscanf(vectors, "%d %d %d %d %d %d %d %d\n",
                         value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7]);
        if (fields != 8) $fatal(1, "the preset line has %0d fields", fields);
        fcw         = 21'(value[0]);
        band_preset = 5'(value[1]);
        fine_preset = 8'(value[2]);
        g_preset    = 16'(value[3]);
        gear_preset = value[4][0];
        dco_norm    = 16'(value[5]);
        tdc_norm    = 16'(value[6]);
        lock_cycles = 8'(value[7]);

        // A declared low start gives no falling edge, so reset is pulsed.
        #1 rst_n = 1'b0;
        #9 write_outputs(outputs);
        rst_n = 1'b1;

        // one line per rising edge of clk
        cycles = 0;
        while ($fscanf(vectors, "%d %d %d %d\n", stimulus[0], stimulus[1], stimulus[2], stimulus[3]) == 4) begin
            tdc_q  = 16'(stimulus[0]);
            count  = 8'(stimulus[1]);
            early  = stimulus[2][0];
            ref_ok = stimulus[3][0];
            #10 clk = 1'b1;
            #1 write_outputs(outputs);
            #9 clk = 1'b0;
            cycles = cycles + 1;
        end

        $fclose(vectors);
        $fclose(outputs);
        $display("lockstep_cycles = %0d", cycles);
        $finish;
    end

endmodule
