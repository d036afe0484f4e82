// ==============================================================================
// arlinq_loop.sv : ADPLL loop logic at the reference rate
// ==============================================================================

`timescale 1ps/1fs

module arlinq_loop #(
    parameter int D_OFFSET       = 1,
    parameter int START_CYCLES   = 3,
    parameter int ALPHA_TRACK    = 307,    // x 2^-12, 0.075
    parameter int RHO_TRACK      = 4,      // x 2^-12, 2^-10
    parameter int ALPHA_ACQUIRE  = 614,
    parameter int RHO_ACQUIRE    = 16,
    parameter int INTEGRAL_LIMIT = 1 << 26,  // 0.25 of the reference, 2^-28
    parameter int LOCK_WINDOW    = 3277,   // 0.05 UI, 2^-16
    parameter int GEAR_REVERSALS = 32,     // of G updates, G_BLOCK cycles each
    parameter int GEAR_RUN_CLEAR = 16,
    parameter int G_STEP_COARSE  = 32,     // 2^-5, G is 6.10
    parameter int G_STEP_FINE    = 2,      // 2^-9
    parameter int G_BLOCK        = 4,      // cycles a G update, 2 to 16
    parameter int NEAR_INTEGER   = 2048,   // 1/32, FCW is 5.16
    parameter logic [15:0] LFSR_SEED = 16'hACE1
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [20:0]        fcw,
    input  logic [4:0]         band_preset,
    input  logic [7:0]         fine_preset,
    input  logic [15:0]        g_preset,
    input  logic               gear_preset,
    input  logic [15:0]        dco_norm,
    input  logic [15:0]        tdc_norm,
    input  logic [7:0]         lock_cycles,   // 16 to 255

    input  logic [15:0]        tdc_q,
    input  logic [7:0]         count,
    input  logic               early,
    input  logic               ref_ok,

    output logic [19:0]        dtc_ek,
    output logic [19:0]        dtc_eb,
    output logic [4:0]         band,
    output logic [7:0]         fine,

    output logic signed [23:0] phase_error,
    output logic [15:0]        g_value,
    output logic [4:0]         dtc_code,
    output logic               tracking,
    output logic               lock,
    output logic               tdc_saturated,
    output logic               running
);

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic logic [4:0] ones16(input logic [15:0] value);
        logic [4:0] sum;
        sum = '0;
        for (int i = 0; i < 16; i++) sum = sum + {4'd0, value[i]};
        return sum;
    endfunction

    function automatic logic [3:0] ones8(input logic [7:0] value);
        logic [3:0] sum;
        sum = '0;
        for (int i = 0; i < 8; i++) sum = sum + {3'd0, value[i]};
        return sum;
    endfunction

    function automatic logic [2:0] top_bit(input logic [5:0] value);
        logic [2:0] position;
        position = '0;
        for (int i = 0; i < 6; i++) if (value[i]) position = 3'(i);
        return position;
    endfunction

    function automatic logic signed [1:0] sign_of(input logic signed [24:0] value);
        if (value > 0)      return 2'sd1;
        else if (value < 0) return -2'sd1;
        else                return 2'sd0;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic [2:0]         start_count;
    logic [15:0]        phr_now;          // PHR_F of the edge being measured
    logic [15:0]        phr_ahead;        // PHR_F of the next edge
    logic               carry_previous;
    logic [3:0]         count_expected;
    logic [4:0]         code_ahead;
    logic signed [23:0] residue_ahead;    // DTC codes, 2^-16
    logic signed [19:0] residue_ui;       // UI, 2^-16
    logic [15:0]        g_recip;          // 1/G, 0.16
    logic signed [35:0] integral;         // reference-normalised frequency, 2^-28
    logic [11:0]        dsm_first;
    logic [11:0]        dsm_second;
    logic               dsm_carry_previous;
    logic [15:0]        lfsr;
    logic signed [23:0] error_previous;
    logic               error_previous_valid;
    logic signed [1:0]  update_previous;
    logic [6:0]         reversals;
    logic [4:0]         run_length;
    logic [7:0]         lock_count;
    logic signed [5:0]  correlation;
    logic [3:0]         block_count;

    wire [15:0] fcw_fraction = fcw[15:0];
    wire [4:0]  fcw_integer  = fcw[20:16];

    // The counter and PHR start from unrelated states, so the first edge
    // measured with a valid DTC code sets the expected count.
    wire loading  = (start_count == 3'd0);
    wire aligning = (start_count == 3'(START_CYCLES)) && !running && ref_ok;
    wire active   = (running || aligning) && ref_ok;

    assign band = band_preset;

    // ------------------------------------------------------------------------
    // Phase detector
    // ------------------------------------------------------------------------

    // A full-scale TDC reading with EARLY low means the watched CKFB edge had
    // already passed FREF_DLY, so it is a lead and is taken as zero. A reading
    // of zero is always a lead and keeps its sign.
    wire [4:0] tdc_ones   = ones16(tdc_q);
    wire       saturated  = (tdc_ones == 5'd0) || (tdc_ones == 5'd16);
    wire [4:0] tdc_signed = (tdc_ones == 5'd16 && !early) ? 5'd0 : tdc_ones;

    wire signed [5:0]  tdc_centred = $signed({1'b0, tdc_signed}) - 6'sd8;
    wire signed [22:0] tdc_term    = tdc_centred * $signed({1'b0, tdc_norm});

    // count unwrap
    wire [3:0] count_ones     = ones8(count);
    wire [4:0] count_decoded  = count[7] ? (5'd16 - {1'b0, count_ones}) : {1'b0, count_ones};
    wire [3:0] count_measured = count_decoded[3:0];
    wire signed [3:0] count_error = $signed(count_expected - count_measured);

    // UI of CKV/2, positive when the DCO lags
    wire signed [23:0] integer_term    = aligning ? 24'sd0 : {{4{count_error[3]}}, count_error, 16'd0};
    wire signed [23:0] phase_error_now = integer_term + tdc_term + residue_ui;

    // ------------------------------------------------------------------------
    // Loop filter
    // ------------------------------------------------------------------------

    wire signed [13:0] alpha = tracking ? 14'(ALPHA_TRACK) : 14'(ALPHA_ACQUIRE);
    wire signed [13:0] rho   = tracking ? 14'(RHO_TRACK)   : 14'(RHO_ACQUIRE);

    wire signed [37:0] proportional = active ? phase_error_now * alpha : 38'sd0;
    wire signed [37:0] integral_sum = integral + (active ? phase_error_now * rho : 38'sd0);

    wire signed [35:0] integral_next = (integral_sum >  INTEGRAL_LIMIT) ?  36'(INTEGRAL_LIMIT) :
                                       (integral_sum < -INTEGRAL_LIMIT) ? -36'(INTEGRAL_LIMIT) :
                                       integral_sum[35:0];

    // normalised frequency to fine code, 2^-12 code units
    wire signed [37:0] frequency       = proportional + integral_next;
    wire signed [23:0] frequency_short = frequency[31:8];
    wire signed [40:0] fine_offset     = frequency_short * $signed({1'b0, dco_norm});
    wire signed [27:0] fine_sum        = $signed({8'd0, fine_preset, 12'd0}) + $signed(fine_offset[40:14]);

    wire [19:0] fine_value = (fine_sum < 0)              ? 20'd0 :
                             (fine_sum > 28'sh00FFFFF)   ? 20'hFFFFF :
                             fine_sum[19:0];

    // ------------------------------------------------------------------------
    // Delta-sigma modulator (MASH 1-1, LSB dither)
    // ------------------------------------------------------------------------

    wire [12:0] dsm_first_sum  = {1'b0, dsm_first} + {1'b0, fine_value[11:0]} + {12'd0, lfsr[0]};
    wire [12:0] dsm_second_sum = {1'b0, dsm_second} + {1'b0, dsm_first_sum[11:0]};
    wire signed [10:0] dsm_out = $signed({3'd0, fine_value[19:12]})
                               + $signed({10'd0, dsm_first_sum[12]})
                               + $signed({10'd0, dsm_second_sum[12]})
                               - $signed({10'd0, dsm_carry_previous});

    wire [7:0] fine_next = (dsm_out < 0)   ? 8'd0 :
                           (dsm_out > 255) ? 8'd255 :
                           dsm_out[7:0];

    // ------------------------------------------------------------------------
    // Reference phase and DTC code
    // ------------------------------------------------------------------------

    wire [16:0] phr_sum       = {1'b0, phr_now} + {1'b0, fcw_fraction};
    wire        carry_now     = phr_sum[16];
    wire [15:0] phr_following = phr_ahead + fcw_fraction;

    // code for the edge after next, so each multiplier has a cycle to itself
    wire [16:0] dtc_span    = 17'h10000 - {1'b0, phr_following};
    wire [32:0] dtc_product = dtc_span * g_value;
    wire [33:0] dtc_exact   = {1'b0, dtc_product} + (34'(D_OFFSET) << 26);
    wire [33:0] dtc_round   = dtc_exact + (34'd1 << 25);
    wire [7:0]  dtc_whole   = dtc_round[33:26];
    wire [4:0]  dtc_clamped = (dtc_whole > 8'd19) ? 5'd19 : dtc_whole[4:0];

    wire signed [35:0] dtc_residue = $signed({5'd0, dtc_clamped, 26'd0}) - $signed({2'b00, dtc_exact});
    wire signed [23:0] residue_codes = dtc_residue[33:10];

    wire signed [40:0] residue_product = residue_ahead * $signed({1'b0, g_recip});

    // ------------------------------------------------------------------------
    // Reciprocal of G
    // ------------------------------------------------------------------------

    // Tracked by r += 2^-(m+1) (1 - G r) with 2^m <= G < 2^(m+1), which at
    // least halves the error every cycle. G moves slowly, so no divider is needed.
    wire [2:0]  g_top        = top_bit(g_value[15:10]);
    wire [31:0] g_times      = g_value * g_recip;
    wire signed [33:0] recip_error = $signed(34'd1 << 26) - $signed({2'b00, g_times});
    wire signed [33:0] recip_step  = recip_error >>> (5'd11 + {2'd0, g_top});
    wire signed [18:0] recip_sum   = $signed({3'b000, g_recip}) + recip_step[18:0];
    wire [15:0] recip_next = (recip_sum < 0) ? 16'd0 :
                             (recip_sum > 19'sd65535) ? 16'hFFFF : recip_sum[15:0];

    wire [15:0] g_loaded  = (g_preset < 16'd1024) ? 16'd1024 : g_preset;
    wire [2:0]  g_top_set = top_bit(g_loaded[15:10]);
    wire [15:0] recip_set = 16'h8000 >> g_top_set;

    // ------------------------------------------------------------------------
    // G calibration (sign-sign LMS)
    // ------------------------------------------------------------------------

    // At FCW_F = 0 the DTC code never moves, so G is frozen. Within 1/32 of an
    // integer the loop tracks the slow PHR_F pattern out and the correlation is
    // blind. There the code jumps by about G at each PHR_F wrap, and a G error
    // shows as a phase step the loop cannot follow at once, so the sign of that
    // step steers G instead.
    wire lms_frozen = (fcw_fraction == 16'd0);
    wire near_low   = !lms_frozen && (fcw_fraction < 16'(NEAR_INTEGER));
    wire near_high  = (fcw_fraction > 16'(65536 - NEAR_INTEGER));

    wire wrap_event = (near_low && carry_previous) || (near_high && !carry_previous);
    wire signed [24:0] error_jump = phase_error_now - error_previous;

    wire signed [1:0] error_sign     = sign_of({phase_error_now[23], phase_error_now});
    wire signed [1:0] reference_sign = (phr_now < 16'h8000) ? 2'sd1 :
                                       (phr_now > 16'h8000) ? -2'sd1 : 2'sd0;

    // The correlation is summed over G_BLOCK cycles and G moves by its sign.
    // A single-cycle sign follows the PHR_F pattern whenever the phase error
    // keeps one sign (pull-in, or a G error inside the TDC range), so its
    // reversals came before G had settled and shifted the gear early.
    wire lms_block = running && ref_ok && !lms_frozen && !near_low && !near_high;
    wire block_end = (block_count == 4'(G_BLOCK - 1));
    wire signed [5:0] correlation_sum = correlation + 6'(error_sign * reference_sign);

    logic signed [1:0] update;
    always_comb begin
        update = 2'sd0;
        if (running && ref_ok && !lms_frozen) begin
            if (near_low || near_high) begin
                if (wrap_event && error_previous_valid)
                    update = near_low ? sign_of(error_jump) : -sign_of(error_jump);
            end else if (block_end) begin
                update = sign_of({{19{correlation_sum[5]}}, correlation_sum});
            end
        end
    end

    // Wrap updates come at most once in 32 cycles, so they keep the coarse step.
    wire [15:0] g_step = (near_low || near_high || !tracking) ? 16'(G_STEP_COARSE) : 16'(G_STEP_FINE);

    wire [16:0] g_raised  = {1'b0, g_value} + {1'b0, g_step};
    wire [16:0] g_lowered = {1'b0, g_value} - {1'b0, g_step};
    wire [15:0] g_next    = (update > 0) ? (g_raised[16] ? 16'hFFFF : g_raised[15:0]) :
                            (update < 0) ? ((g_lowered[16] || g_lowered[15:0] < 16'd1024) ? 16'd1024 : g_lowered[15:0]) :
                            g_value;

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_count          <= '0;
            running              <= 1'b0;
            tracking             <= 1'b0;
            phr_now              <= '0;
            phr_ahead            <= '0;
            carry_previous       <= 1'b0;
            count_expected       <= '0;
            code_ahead           <= '0;
            residue_ahead        <= '0;
            dtc_code             <= '0;
            dtc_ek               <= 20'd1;
            dtc_eb               <= 20'd1;
            residue_ui           <= '0;
            g_value              <= 16'd1024;
            g_recip              <= 16'h8000;
            integral             <= '0;
            fine                 <= 8'd128;
            dsm_first            <= '0;
            dsm_second           <= '0;
            dsm_carry_previous   <= 1'b0;
            lfsr                 <= LFSR_SEED;
            phase_error          <= '0;
            error_previous       <= '0;
            error_previous_valid <= 1'b0;
            update_previous      <= '0;
            reversals            <= '0;
            run_length           <= '0;
            lock_count           <= '0;
            lock                 <= 1'b0;
            tdc_saturated        <= 1'b0;
            correlation          <= '0;
            block_count          <= '0;
        end else begin

            // start-up
            if (!running && start_count != 3'(START_CYCLES)) start_count <= start_count + 3'd1;
            if (aligning) running <= 1'b1;

            // reference phase and DTC
            phr_now        <= phr_ahead;
            phr_ahead      <= phr_following;
            carry_previous <= carry_now;
            code_ahead     <= dtc_clamped;
            residue_ahead  <= residue_codes;
            dtc_code       <= code_ahead;
            residue_ui     <= residue_product[35:16];
            for (int j = 0; j < 20; j++) begin
                dtc_ek[j] <= (5'(j) == code_ahead);
                dtc_eb[j] <= (5'(j) <= code_ahead);
            end

            if (aligning)
                count_expected <= count_measured + fcw_integer[3:0] + {3'd0, carry_now};
            else
                count_expected <= count_expected + fcw_integer[3:0] + {3'd0, carry_now};

            // G and its reciprocal
            if (loading) begin
                g_value  <= g_loaded;
                g_recip  <= recip_set;
                tracking <= gear_preset;
            end else begin
                g_value <= g_next;
                g_recip <= recip_next;
            end

            if (lms_block) begin
                correlation <= block_end ? 6'sd0 : correlation_sum;
                block_count <= block_end ? 4'd0 : block_count + 4'd1;
            end

            // filter and modulator
            if (active) integral <= integral_next;

            if (running || aligning) begin
                fine               <= fine_next;
                dsm_first          <= dsm_first_sum[11:0];
                dsm_second         <= dsm_second_sum[11:0];
                dsm_carry_previous <= dsm_second_sum[12];
                lfsr               <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            end else begin
                fine <= fine_preset;
            end

            // detector history
            if (active) begin
                phase_error          <= phase_error_now;
                tdc_saturated        <= saturated;
                error_previous       <= phase_error_now;
                error_previous_valid <= 1'b1;
            end else begin
                error_previous_valid <= 1'b0;
            end

            // Gear shift after GEAR_REVERSALS reversals of the G update. A run of
            // GEAR_RUN_CLEAR equal signs means G is still slewing and restarts the
            // count. At integer FCW there is nothing to calibrate, so every cycle
            // counts.
            if (running && ref_ok) begin
                if (lms_frozen) begin
                    if (reversals != 7'(GEAR_REVERSALS)) reversals <= reversals + 7'd1;
                end else if (update != 2'sd0) begin
                    update_previous <= update;
                    if (update != update_previous) begin
                        run_length <= '0;
                        if (reversals != 7'(GEAR_REVERSALS)) reversals <= reversals + 7'd1;
                    end else if (run_length == 5'(GEAR_RUN_CLEAR - 1)) begin
                        reversals <= '0;
                    end else begin
                        run_length <= run_length + 5'd1;
                    end
                end
                if (reversals == 7'(GEAR_REVERSALS)) tracking <= 1'b1;
            end

            // lock
            if (running && ref_ok && tracking && !saturated &&
                phase_error_now < LOCK_WINDOW && phase_error_now > -LOCK_WINDOW) begin
                if (lock_count != lock_cycles) lock_count <= lock_count + 8'd1;
                lock <= (lock_count >= lock_cycles - 8'd1);
            end else begin
                lock_count <= '0;
                lock       <= 1'b0;
            end
        end
    end

endmodule
