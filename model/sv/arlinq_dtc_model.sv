// ==============================================================================
// arlinq_dtc_model.sv : feed-in-point DTC, delay per code
// ==============================================================================

`timescale 1ps/1fs

module arlinq_dtc_model #(
    parameter real         T0_PS   = 150.0,   // code 0 delay
    parameter real         STEP_PS = 12.0,
    parameter logic [319:0] INL_FS = '0        // per code, signed 16-bit fs, code 0 in [15:0]
) (
    input  logic        fref,
    input  logic [19:0] ek,
    input  logic [19:0] eb,
    output logic        fref_dly
);

    real step_ps;      // bench may ramp this to model drift
    real delay_ps;
    int  code;

    function automatic real inl_ps(input int index);
        return $itor($signed(INL_FS[index * 16 +: 16])) * 1.0e-3;
    endfunction

    function automatic int decode(input logic [19:0] one_hot);
        int found;
        found = -1;
        for (int i = 0; i < 20; i++) if (one_hot[i]) found = (found < 0) ? i : -2;
        return found;
    endfunction

    initial begin
        step_ps  = STEP_PS;
        fref_dly = 1'b0;
        delay_ps = T0_PS;
    end

    always @(posedge fref) begin
        code = decode(ek);
        if (code < 0) begin
            $display("%m: EK is not one-hot (%h) at %0t", ek, $realtime);
        end else begin
            if (eb != ((20'd2 << code) - 20'd1))
                $display("%m: EB %h does not match EK code %0d at %0t", eb, code, $realtime);
            delay_ps  = T0_PS + code * step_ps + inl_ps(code);
            fref_dly <= #(delay_ps) 1'b1;
        end
    end

    always @(negedge fref) fref_dly <= #(delay_ps) 1'b0;

endmodule
