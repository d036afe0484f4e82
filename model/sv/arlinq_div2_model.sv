// ==============================================================================
// arlinq_div2_model.sv : divide-by-two and CKFB buffer
// ==============================================================================

`timescale 1ps/1fs

module arlinq_div2_model #(
    parameter real DELAY_PS = 45.0,   // CKV rising edge to CKFB edge
    parameter bit  INIT     = 1'b0
) (
    input  logic ckv,
    output logic ckfb
);

    logic state;

    initial begin
        state = INIT;
        ckfb  = INIT;
    end

    always @(posedge ckv) begin
        state = ~state;
        ckfb <= #(DELAY_PS) state;
    end

endmodule
