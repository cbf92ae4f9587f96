// ----------------------------------------------------------------------------
// belay_rail_model.sv    timed real-number model of the regulator
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module belay_rail_model #(
    // Reference and string
    parameter real VREF      = 0.6,        // V
    parameter real VOS       = 0.0,        // input-referred offset at 1 mA, V
    parameter real UNITS     = 666.0,      // string units, VOUT to GND
    parameter real TAP_12    = 333.0,      // FB tap of the 1.2 V range at code 0
    parameter real TAP_18    = 222.0,      // FB tap of the 1.8 V range at code 0
    parameter real TAP_FBN   = 332.5,      // trim compare tap
    parameter real R_STRING  = 1.2e6,      // string, VOUT to GND, Ohm

    // Pass device, EKV form
    parameter real PASS_IS   = 5.8e-3,     // specific current, A
    parameter real PASS_VTH  = 0.70,       // V
    parameter real PASS_SLOPE = 0.067,     // 2 n UT, V
    parameter real REPLICA   = 2000.0,     // pass to replica ratio

    // Buffer: transconductance per tail current, gate node, slew
    parameter real GM_PER_A  = 150.0,      // gm / Itail, 1/V
    parameter real GAIN_1    = 30.0,       // FB to gate drive, DC
    parameter real C_GATE    = 10e-12,     // pass gate and wiring, F
    parameter real PULL_DOWN = 10.0,       // largest pull-down / Itail
    parameter real PULL_UP   = 10.0,       // largest pull-up / Itail
    parameter real VSG_REST  = 0.60,       // gate drive at balanced inputs, V

    // Adaptive-bias tail
    parameter real I_TAIL0   = 1.0e-6,     // tail with no load, A
    parameter real BOOST_DIRECT   = 1.5,   // unfiltered mirror fingers, Iv / I55
    parameter real BOOST_FILTERED = 1.0,   // filtered mirror fingers, Iv / I55
    parameter real TAU_FILTER = 240e-9,    // mirror gate filter, s

    // Output capacitor and its ESR
    parameter real C_OUT     = 470e-9,     // F
    parameter real ESR       = 0.02,       // Ohm

    // Time step, and the largest gate move in one sub-step
    parameter real STEP_NS   = 1.0,
    parameter real DV_STEP   = 1e-3        // V
) (
    input  real iload,      // load current, A
    input  real vin,        // input supply, V
    input  real vsel,       // range, 0 for 1.2 V and 1 for 1.8 V
    input  real trim,       // trim code, -16 to +15
    output real vout,       // output, V
    output real fbn         // trim compare node, V
);

    localparam real DT = STEP_NS * 1e-9;

    real vsg;         // pass gate drive, VIN - VG
    real vcap;        // voltage on the output capacitor
    real isense_slow; // replica current seen by the filtered fingers
    real ipass;
    real isense;
    real itail;
    real fb;
    real igate;
    real icap;

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    function automatic real pass_current(input real drive);
        real x;
        x = (drive - PASS_VTH) / PASS_SLOPE;
        if (x > 30.0) return PASS_IS * x * x;
        return PASS_IS * $ln(1.0 + $exp(x)) ** 2;
    endfunction

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real fb_tap();
        return (vsel > 0.5 ? TAP_18 : TAP_12) - trim;
    endfunction

    function automatic real pass_drive(input real current);
        return PASS_VTH + PASS_SLOPE * $ln($exp($sqrt(current / PASS_IS)) - 1.0);
    endfunction

    // Settled state at the start
    initial begin
        #0;
        vcap        = (VREF + VOS) * UNITS / fb_tap();
        vout        = vcap;
        fbn         = vout * TAP_FBN / UNITS;
        vsg         = pass_drive(iload + vout / R_STRING);
        isense_slow = (iload + vout / R_STRING) / REPLICA;
    end

    // ------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------

    // Buffer output current into the gate: gm and the output conductance
    // both follow the tail, and each direction slews at its own limit
    function automatic real gate_current();
        return clamp(GM_PER_A * itail * (VREF + VOS - fb - (vsg - VSG_REST) / GAIN_1),
                     -PULL_UP * itail, PULL_DOWN * itail);
    endfunction

    task automatic advance(input real h);
        // pass device and replica
        ipass  = vin > vout ? pass_current(vsg) : 0.0;
        isense = ipass / REPLICA;

        // adaptive-bias tail, part of the mirror behind its gate filter
        isense_slow += h / TAU_FILTER * (isense - isense_slow);
        itail = I_TAIL0 + BOOST_DIRECT * isense + BOOST_FILTERED * isense_slow;

        // buffer
        fb    = vout * fb_tap() / UNITS;
        igate = gate_current();
        vsg   = clamp(vsg + h * igate / C_GATE, 0.0, vin);

        // output capacitor with its ESR
        icap  = ipass - iload - vout / R_STRING;
        vcap += h * icap / C_OUT;
        vout  = vcap + ESR * icap;
        fbn   = vout * TAP_FBN / UNITS;
    endtask

    // The gate moves exponentially in the pass current, so a fast move is cut
    // into sub-steps of at most DV_STEP to keep the explicit steps stable.
    always #(STEP_NS) begin
        int steps;
        steps = $rtoi($ceil(DT * (igate < 0 ? -igate : igate) / C_GATE / DV_STEP));
        steps = steps < 1 ? 1 : (steps > 1000 ? 1000 : steps);
        repeat (steps) advance(DT / steps);
    end

endmodule
