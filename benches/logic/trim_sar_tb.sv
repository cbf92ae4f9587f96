// ----------------------------------------------------------------------------
// trim_sar_tb.sv    trim search against the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_sar_tb;

    localparam real PERIOD      = 25000.0;   // 40 kHz, ns
    localparam real SETTLE_STEP = 5000.0;    // ns
    localparam real SETTLE_TOL  = 2e-6;      // V at FBN
    localparam int  SETTLE_MAX  = 200;       // checks, 1 ms
    localparam int  SEARCH_MAX  = 40;        // clock periods from start to done

    // ------------------------------------------------------------------------
    // Trim logic
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cmp   = 1'b0;
    wire        sample;
    wire        cmp_clk;
    wire  [4:0] code;
    wire        done;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .code    (code),
        .done    (done)
    );

    // First rising edge at 5 us, as in the trim bench
    initial begin
        #(PERIOD / 5.0);
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Regulator model at 1 mA, 1.2 V range, 3.3 V input
    // ------------------------------------------------------------------------

    real iload = 1e-3;
    real vin   = 3.3;
    real vsel  = 0.0;
    real trim;
    real vout;
    real fbn;

    // The model follows the code pins, or a fixed code while the targets are
    // taken from it
    logic calibrating = 1'b1;
    real  trim_set    = 0.0;

    always @(calibrating or trim_set or code)
        trim = calibrating ? trim_set : $itor($signed(code));

    belay_rail_model model (
        .iload (iload),
        .vin   (vin),
        .vsel  (vsel),
        .trim  (trim),
        .vout  (vout),
        .fbn   (fbn)
    );

    // ------------------------------------------------------------------------
    // Trim comparator
    // ------------------------------------------------------------------------

    real target = 0.0;
    real fbn_held;
    real target_held;

    always @(negedge sample) begin
        fbn_held    = fbn;
        target_held = target;
    end

    // The decision holds until the next strobe, as the SR latch does
    always @(posedge cmp_clk) begin
        if (sample) begin
            fbn_held    = fbn;
            target_held = target;
        end
        #10 cmp = fbn_held > target_held;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures     = 0;
    int reset_checks = 0;
    int reset_misses = 0;

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic check_reset();
        reset_checks++;
        if (code !== 5'b00000 || done !== 1'b0 || sample !== 1'b0 || cmp_clk !== 1'b0) begin
            reset_misses++;
            $display("reset at %0.1f us: code %b done %b sample %b cmp_clk %b", $realtime / 1000.0,
                     code, done, sample, cmp_clk);
        end
    endtask

    // FBN once it moves less than SETTLE_TOL in three checks running
    task automatic settle(output real value, output bit settled);
        real last;
        int  quiet;

        last    = fbn;
        quiet   = 0;
        settled = 1'b0;
        for (int check = 0; check < SETTLE_MAX && !settled; check++) begin
            #(SETTLE_STEP);
            quiet   = magnitude(fbn - last) < SETTLE_TOL ? quiet + 1 : 0;
            last    = fbn;
            settled = quiet >= 3;
        end
        value = fbn;
    endtask

    task automatic fbn_at(input int trim_code, output real value, output bit settled);
        calibrating = 1'b1;
        trim_set    = trim_code;
        settle(value, settled);
    endtask

    // The target lies at low + position steps of FBN, taken from the model at
    // the codes low and low + 1, so a position of 0.5 puts it half a step from
    // both decision boundaries. The reset is held through the calibration.
    task automatic run_case(input string name, input int expected, input int low, input real position);
        real low_fbn;
        real high_fbn;
        real start_fbn;
        bit  low_settled;
        bit  high_settled;
        bit  settled;
        bit  finished;
        int  periods;

        fbn_at(low, low_fbn, low_settled);
        fbn_at(low + 1, high_fbn, high_settled);
        target = low_fbn + position * (high_fbn - low_fbn);

        calibrating = 1'b0;
        settle(start_fbn, settled);
        check_reset();

        // Reset and start change in the clock's low phase
        @(negedge clk) #(PERIOD / 4.0) rst_n = 1'b1;
        @(negedge clk) #(PERIOD / 4.0) start = 1'b1;
        #(30000.0) start = 1'b0;

        finished = 1'b0;
        for (periods = 0; periods < SEARCH_MAX && !finished; periods++) begin
            @(posedge clk);
            finished = done === 1'b1;
        end
        #(PERIOD / 4.0);

        if (!(low_settled && high_settled && settled)) begin
            failures++;
            $display("case %-8s target %8.6f V  expected %3d  FBN did not settle  FAIL", name, target, expected);
        end else if (!finished) begin
            failures++;
            $display("case %-8s target %8.6f V  expected %3d  no done in %0d periods  FAIL", name, target,
                     expected, SEARCH_MAX);
        end else begin
            if ($signed(code) !== expected) failures++;
            $display("case %-8s target %8.6f V  expected %3d  found %3d  %s", name, target, expected,
                     $signed(code), $signed(code) === expected ? "pass" : "FAIL");
        end

        @(negedge clk) #(PERIOD / 4.0) rst_n = 1'b0;
        #1 check_reset();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        #1000.0 rst_n = 1'b0;
        #1 check_reset();

        run_case("code_m16", -16, -16, -0.5);
        run_case("code_m5",   -5,  -5,  0.5);
        run_case("code_m1",   -1,  -1,  0.5);
        run_case("code_0",     0,   0,  0.5);
        run_case("code_p5",    5,   5,  0.5);
        run_case("code_p15",  15,  14,  1.5);

        if (reset_misses != 0) failures++;
        $display("case %-8s %0d checks during reset, %0d with code, done, sample or cmp_clk not low  %s",
                 "reset", reset_checks, reset_misses, reset_misses == 0 ? "pass" : "FAIL");
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
