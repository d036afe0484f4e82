// ==============================================================================
// arlinq_lead_pacer.sv : FREF_DLY placed at set leads before CK
// ==============================================================================

`timescale 1ps/1fs

module arlinq_lead_pacer #(
    parameter real FIRST_PS     = 3400.0,   // first pulse, after the oscillator start-up
    parameter int  TESTS        = 10,
    parameter real DELAY_PS     = 120.0,    // first guess of the drive to FREF_DLY delay
    parameter real HIGH_CYCLES  = 2.0,
    parameter int  SPACING      = 4,        // CK periods from one test to the next
    parameter      LEADS        = ""        // file of leads in ps, one a test in run order
) (
    input  logic [1:0] in_vec,    // ck fref_dly, at the counter pins
    output logic [1:0] out_vec    // fref_dly drive, start drive
);

    wire ck       = in_vec[1];
    wire fref_dly = in_vec[0];

    logic drive = 1'b1;
    logic start = 1'b0;
    assign out_vec = {drive, start};

    // The adc_bridge places an edge up to one time step late, so the period
    // is taken over four cycles.
    real period    = 0.0;
    real earlier [0:3];
    int  rises     = 0;

    always @(posedge ck) begin
        if (rises >= 4) period = ($realtime - earlier[rises % 4]) / 4.0;
        earlier[rises % 4] = $realtime;
        rises = rises + 1;
    end

    // lead grid, ps, dense where the gate moves from passing to skipping and
    // where EARLY flips
    function automatic real lead_of(input int index);
        case (index)
            0:       return -40.0;
            1:       return -20.0;
            2:       return -16.0;
            3:       return -13.0;
            4:       return -10.0;
            5:       return -6.0;
            6:       return -2.0;
            7:       return 6.0;
            8:       return 24.0;
            default: return 60.0;
        endcase
    endfunction

    // Tests run from the ends of the grid inwards, so EARLY changes at most
    // tests and the ends, which need the least precision, come first.
    function automatic int order_of(input int test);
        return (test % 2 == 0) ? TESTS - 1 - test / 2 : (test - 1) / 2;
    endfunction

    // leads from the file, when one is given
    real listed [0:TESTS-1];

    task automatic read_leads;
        int file;
        int found;
        file = $fopen(LEADS, "r");
        if (file == 0) $fatal(1, "lead pacer: cannot open %s", LEADS);
        for (int test = 0; test < TESTS; test++) begin
            found = $fscanf(file, "%f", listed[test]);
            if (found != 1) $fatal(1, "lead pacer: %s holds fewer than %0d leads", LEADS, TESTS);
        end
        $fclose(file);
    endtask

    function automatic real lead_at(input int test);
        return (LEADS == "") ? lead_of(order_of(test)) : listed[test];
    endfunction

    // FREF_DLY rises at a lead before a CK rise that is predicted from the
    // last rise and the period. A first pulse, a quarter period ahead of a CK
    // rise, measures the drive to FREF_DLY delay, and every test measures it
    // again for the next. The watched rises lie SPACING CK periods apart.
    // The first pulse must stay clear of the CK fall: one that rose with it
    // held CKR high through the next test at slow.
    task automatic raise(input real lead, inout real target, inout real delay);
        real rise;
        real commanded;
        if ($realtime < target - lead - delay - 2.0 * period) #(target - lead - delay - 2.0 * period - $realtime);
        @(posedge ck);
        rise      = $realtime;
        target    = rise + period * $floor((target - rise) / period + 0.5);
        commanded = target - lead - delay;
        if (commanded > $realtime) #(commanded - $realtime);
        drive = 1'b1;
        start = 1'b1;
        @(posedge fref_dly);
        delay = $realtime - commanded;
        #(commanded + HIGH_CYCLES * period - $realtime);
        drive = 1'b0;
        start = 1'b0;
    endtask

    // The drive to FREF_DLY delay is a few ps shorter when FREF_DLY rises
    // with CK high, so tests from a file keep one estimate for each CK level.
    function automatic int side_of(input real lead);
        return (LEADS != "" && lead < 0.0) ? 1 : 0;
    endfunction

    initial begin : pace
        real delay [0:1];
        real target;
        real lead;
        delay[0] = DELAY_PS;
        if (LEADS != "") read_leads();
        #(FIRST_PS - 4.0 * 320.0);
        drive = 1'b0;
        start = 1'b0;
        wait (rises >= 5);
        target = FIRST_PS + 0.5 * period + delay[0];
        raise(0.25 * period, target, delay[0]);
        delay[1] = delay[0];
        for (int test = 0; test < TESTS; test++) begin
            lead   = lead_at(test);
            target = target + SPACING * period;
            raise(lead, target, delay[side_of(lead)]);
        end
    end

endmodule
