// ----------------------------------------------------------------------------
// trim_sar.sv    successive approximation search for the output trim
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic       sample,
    output logic       cmp_clk,
    output logic [4:0] code,
    output logic       done
);

    logic [4:0] r;
    logic [2:0] trial_bit;
    logic [1:0] period;
    logic       busy;
    logic       track;
    logic       eval;
    logic       start_q;
    logic       track_late;
    logic       eval_late;

    // ------------------------------------------------------------------------
    // Search, on the rising edge
    // ------------------------------------------------------------------------
    // A trial lasts three periods (75 us) from its code update: two of
    // tracking and one of evaluation. The third period is there because a
    // stale hold capacitor puts about 0.35 pC into FBN when SAMPLE first
    // rises, and the output needs some 15 us to recover. Tracking for 37.5 us
    // and holding 50 us after the update covers that and the slow downward
    // moves. Two periods left 12.5 us of tracking.
    // The decision of a trial is taken at the first edge of the next one.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r         <= 5'b10000;
            trial_bit <= 3'd4;
            period    <= 2'd0;
            busy      <= 1'b0;
            track     <= 1'b0;
            eval      <= 1'b0;
            done      <= 1'b0;
            start_q   <= 1'b0;
        end else begin
            start_q <= start;

            if (!busy) begin
                if (start && !start_q) begin
                    r         <= 5'b10000;
                    trial_bit <= 3'd4;
                    period    <= 2'd0;
                    busy      <= 1'b1;
                    track     <= 1'b1;
                    done      <= 1'b0;
                end
            end else if (track) begin
                period <= period + 2'd1;
                if (period == 2'd1) begin
                    track <= 1'b0;
                    eval  <= 1'b1;
                end
            end else begin
                // cmp high means the output is too high
                r[trial_bit] <= ~cmp;
                eval         <= 1'b0;
                period       <= 2'd0;

                if (trial_bit == 3'd0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    r[trial_bit - 3'd1] <= 1'b1;
                    trial_bit           <= trial_bit - 3'd1;
                    track               <= 1'b1;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Half-period copies, on the falling edge
    // ------------------------------------------------------------------------
    // sample and cmp_clk each rise on a falling edge and fall on a rising
    // edge, so half a period separates them at both ends. Each output is a
    // phase ANDed with its late copy. Only one input of each AND moves at
    // any edge, so neither output glitches.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_late <= 1'b0;
            eval_late  <= 1'b0;
        end else begin
            track_late <= track;
            eval_late  <= eval;
        end
    end

    assign sample  = track & track_late;
    assign cmp_clk = eval & eval_late;

    // offset binary to two's complement
    assign code = {~r[4], r[3:0]};

endmodule
