// ----------------------------------------------------------------------------
// trim_sar_reset_tb.sv    unknown outputs of trim_sar after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_sar_reset_tb;

    localparam real PERIOD   = 25000.0;   // 40 kHz, ns
    localparam int  SEED     = 20261225;
    localparam int  HELD     = 8;         // clock periods in reset with random inputs
    localparam int  RELEASED = 400;       // clock periods after release

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       cmp;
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

    // ------------------------------------------------------------------------
    // Unknown output bits at every clock edge once reset is asserted
    // ------------------------------------------------------------------------

    bit reset_seen = 1'b0;
    int samples    = 0;
    int unknowns   = 0;

    task automatic count();
        logic [7:0] outputs;

        outputs = {sample, cmp_clk, code, done};
        samples++;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(outputs[bit_index])) unknowns++;
    endtask

    // Read 1 ns after each edge, once the flip-flops have taken it
    always @(clk) if (reset_seen) #1 count();

    int searches = 0;

    always @(posedge done) searches++;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed = SEED;

    task automatic random_inputs();
        {start, cmp} = $random(seed);
    endtask

    initial begin
        clk   = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        cmp   = 1'bx;

        // Reset with every other input unknown
        #1000.0 rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 count();
        #(PERIOD) count();

        // Reset with random inputs, clock running
        clk = 1'b0;
        random_inputs();
        repeat (2 * HELD) begin
            #(PERIOD / 2.0) clk = ~clk;
            random_inputs();
        end

        // Release in the low phase, random inputs in both phases
        #(PERIOD / 4.0) rst_n = 1'b1;
        #(PERIOD / 4.0);
        repeat (2 * RELEASED) begin
            #(PERIOD / 4.0) random_inputs();
            #(PERIOD / 4.0) clk = ~clk;
        end

        #1000.0;
        $display("reset test: %0d samples of 8 output bits, %0d searches done, seed %0d", samples, searches, SEED);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
