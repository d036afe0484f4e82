// ==============================================================================
// arlinq_dco_model.sv : behavioural LC DCO with real phase
// ==============================================================================

`timescale 1ps/1fs

module arlinq_dco_model #(
    parameter real F_BAND0     = 5.75e9,   // Hz, band 0 at fine code 0
    parameter real F_BAND_STEP = 35.5e6,   // Hz per band code
    parameter real K_FINE      = 0.4e6,    // Hz per fine code
    parameter real START_PHASE = 0.0       // CKV cycles, 0 to 1
) (
    input  logic [4:0] band,
    input  logic [7:0] fine,
    output logic       ckv
);

    real phase;        // CKV cycles at time_base, kept within one cycle
    real time_base;    // ps
    real frequency;    // Hz
    real offset;       // Hz, bench tuning only
    real target;       // next half-cycle boundary

    function automatic real code_frequency(input logic [4:0] band_code, input logic [7:0] fine_code);
        return F_BAND0 + F_BAND_STEP * band_code + K_FINE * fine_code + offset;
    endfunction

    function automatic real phase_now();
        return phase + frequency * ($realtime - time_base) * 1.0e-12;
    endfunction

    // an unknown code (before reset) keeps the last frequency
    task automatic retune();
        phase     = phase_now();
        time_base = $realtime;
        if ((^{band, fine}) !== 1'bx) frequency = code_frequency(band, fine);
    endtask

    // bench hook: add a frequency offset from now on
    task automatic set_offset(input real hertz);
        offset = hertz;
        retune();
    endtask

    initial begin
        offset    = 0.0;
        phase     = START_PHASE;
        time_base = 0.0;
        frequency = ((^{band, fine}) !== 1'bx) ? code_frequency(band, fine) : F_BAND0;
        ckv       = (phase < 0.5);
        target    = (phase < 0.5) ? 0.5 : 1.0;
    end

    always @(band, fine) retune();

    // Each wait is recomputed from the phase, so a code change during a wait
    // moves that edge by at most (df/f) of half a period and never accumulates.
    initial begin
        real wait_ps;
        #0;
        forever begin
            wait_ps = (target - phase_now()) / frequency * 1.0e12;
            if (wait_ps < 0.001) wait_ps = 0.001;
            #(wait_ps);
            if (phase_now() >= target - 1.0e-9) begin
                ckv    = ~ckv;
                target = target + 0.5;
                if (target > 1.25) begin
                    phase  = phase - 1.0;
                    target = target - 1.0;
                end
            end
        end
    end

endmodule
