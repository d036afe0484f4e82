// ==============================================================================
// arlinq_tdc_model.sv : 16-level TDC with thermometer output
// ==============================================================================

`timescale 1ps/1fs

module arlinq_tdc_model #(
    parameter real LSB_PS    = 4.0,
    parameter real OFFSET_PS = 35.0,     // matches the counter stop-gate delay
    parameter real OUT_PS    = 300.0,    // STOP to Q
    parameter real REARM_PS  = 6000.0    // START to Q cleared
) (
    input  logic        start,
    input  logic        stop,
    output logic [15:0] q
);

    real start_time;
    bit  armed;
    int  level;

    initial begin
        q     = '0;
        armed = 1'b0;
    end

    always @(posedge start) begin
        start_time = $realtime;
        armed      = 1'b1;
        q         <= #(REARM_PS) '0;
    end

    always @(posedge stop) begin
        if (armed) begin
            armed = 1'b0;
            level = $rtoi($floor(($realtime - start_time - OFFSET_PS) / LSB_PS));
            if (level < 0)  level = 0;
            if (level > 16) level = 16;
            q <= #(OUT_PS) 16'((32'd1 << level) - 32'd1);
        end
    end

endmodule
