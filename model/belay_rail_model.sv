// ----------------------------------------------------------------------------
// belay_rail_model.sv    timed real-number model of the regulator
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// Parameter defaults are the typical-corner fit of the model bench, run as
// signoff sim signoff/belay_rail.toml model --corner typ -j 1 --out build/model_typ
// on the extracted core. The block run behind each group is named with it.
module belay_rail_model #(
    // Feedback string, and its feed-forward capacitor (ladder_ac)
    parameter real UNITS          = 666.0,        // string units, VOUT to GND
    parameter real TAP_12         = 331.945,      // FB tap of the 1.2 V range at code 0
    parameter real TAP_18         = 220.96,       // FB tap of the 1.8 V range at code 0
    parameter real TAP_FBN        = 332.5,        // trim compare tap
    parameter real R_STRING       = 1.6e6,        // string, VOUT to GND, Ohm
    parameter real FF_GAIN        = 0.923038,     // FB / VOUT above the feed-forward corner
    parameter real TAU_FF         = 1.01357e-06,  // feed-forward corner, s

    // Pass device in EKV form, diode and replica (pass_dc)
    parameter real PASS_IS        = 0.000578721,  // specific current, A
    parameter real PASS_VTH       = 0.583706,     // V
    parameter real PASS_SLOPE     = 0.0721168,    // 2 n UT, V
    parameter real DIODE_RATIO    = 2064.12,      // Mp / M50 and Mp / M50r
    parameter real REPLICA        = 2021.92,      // Mp / M55

    // Gate and replica nodes over the step's swing (gate_tran)
    parameter real C_GATE         = 5.84752e-12,  // VG, F
    parameter real C_REPLICA      = 2.57441e-13,  // VR, F

    // Buffer gate current against FB error (buffer_dc, buffer_ac)
    parameter real FB_BALANCE     = 0.599943,     // FB at zero gate current, V
    parameter real GM_VOLTS       = 0.0157149,    // tail / gm with no tail, V
    parameter real GM_OHMS        = 438.458,      // growth of tail / gm with the tail, V/A
    parameter real PULL_DOWN      = 1.24099,      // pull-down at 50 mV error / tail
    parameter real PULL_UP        = 1.23308,      // pull-up at 50 mV error / tail
    parameter real I_SHUNT        = 1.11067e-07,  // gate shunt, A
    parameter real POLE_1UA       = 385816,       // first-stage pole at 1 uA of tail, Hz
    parameter real POLE_EXPONENT  = 0.789021,     // growth of that pole, power of the tail

    // Adaptive-bias tail (buffer_dc, mirror_tran)
    parameter real I_FIXED        = 1.58818e-06,  // tail from IBIAS, A
    parameter real BOOST_DIRECT   = 0.791399,     // unfiltered fingers, Iv / I55
    parameter real BOOST_FILTERED = 1.62189,      // filtered fingers, Iv / I55
    parameter real TAU_FILTER     = 6.13174e-07,  // mirror gate filter, s

    // Output capacitor and its ESR
    parameter real C_OUT          = 470e-9,       // F
    parameter real ESR            = 0.02,         // Ohm

    // Time step, and the largest gate move in one sub-step
    parameter real STEP_NS        = 1.0,
    parameter real DV_STEP        = 1e-3          // V
) (
    input  real iload,      // load current, A
    input  real vin,        // input supply, V
    input  real vsel,       // range, 0 for 1.2 V and 1 for 1.8 V
    input  real trim,       // trim code, -16 to +15
    output real vout,       // output, V
    output real fbn         // trim compare node, V
);

    localparam real DT     = STEP_NS * 1e-9;
    localparam real TWO_PI = 6.283185307179586;

    real vsg;         // pass gate drive, VIN - VG
    real vsr;         // replica gate drive, VIN - VR
    real vcap;        // voltage on the output capacitor
    real vout_slow;   // output behind the feed-forward corner
    real idrive;      // buffer current out of VG
    real isense_slow; // replica current seen by the filtered fingers
    real ipass;
    real isense;
    real itail;
    real fb;
    real igate;
    real ireplica;
    real icap;

    // ------------------------------------------------------------------------
    // Equations
    // ------------------------------------------------------------------------

    function automatic real clamp(input real x, input real low, input real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real softplus(input real x);
        return x > 30.0 ? x : $ln(1.0 + $exp(x));
    endfunction

    // Pass current against gate drive, in saturation
    function automatic real pass_current(input real drive);
        real x;
        x = softplus((drive - PASS_VTH) / PASS_SLOPE);
        return PASS_IS * x * x;
    endfunction

    function automatic real pass_drive(input real current);
        return PASS_VTH + PASS_SLOPE * $ln($exp($sqrt(current / PASS_IS)) - 1.0);
    endfunction

    function automatic real fb_ratio();
        return ((vsel > 0.5 ? TAP_18 : TAP_12) - trim) / UNITS;
    endfunction

    // Tail from IBIAS and both mirror parts
    function automatic real tail(input real direct, input real filtered);
        return I_FIXED + BOOST_DIRECT * direct + BOOST_FILTERED * filtered;
    endfunction

    function automatic real transconductance(input real current);
        return current / (GM_VOLTS + GM_OHMS * current);
    endfunction

    // Static gate current against FB error, each side bounded by its own limit
    function automatic real drive_current(input real error, input real current);
        real limit;
        limit = (error > 0.0 ? PULL_DOWN : PULL_UP) * current;
        return limit * $tanh(transconductance(current) * error / limit) - I_SHUNT;
    endfunction

    function automatic real drive_error(input real target, input real current);
        real limit;
        limit = (target + I_SHUNT > 0.0 ? PULL_DOWN : PULL_UP) * current;
        return limit / transconductance(current)
               * $atanh(clamp((target + I_SHUNT) / limit, -0.999999, 0.999999));
    endfunction

    // ------------------------------------------------------------------------
    // Settled state at the start
    // ------------------------------------------------------------------------

    initial begin
        #0;
        vout = FB_BALANCE / fb_ratio();
        repeat (3) begin
            ipass  = iload + vout / R_STRING;
            isense = ipass / REPLICA;
            itail  = tail(isense, isense);
            vout   = (FB_BALANCE - drive_error(ipass / DIODE_RATIO, itail)) / fb_ratio();
        end
        vcap        = vout;
        vout_slow   = vout;
        vsg         = pass_drive(ipass);
        vsr         = vsg;
        idrive      = ipass / DIODE_RATIO;
        igate       = 0.0;
        ireplica    = 0.0;
        isense_slow = isense;
        fbn         = vout * TAP_FBN / UNITS;
    end

    // ------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------

    function automatic real settle(input real h, input real tau);
        return 1.0 - $exp(-h / tau);
    endfunction

    task automatic advance(input real h);
        // Pass device, and the replica on its own gate VR
        ipass  = vin > vout ? pass_current(vsg) : 0.0;
        isense = pass_current(vsr) / REPLICA;

        // Adaptive-bias tail
        isense_slow += (isense - isense_slow) * settle(h, TAU_FILTER);
        itail = tail(isense, isense_slow);

        // Feedback with the feed-forward capacitor
        vout_slow += (vout - vout_slow) * settle(h, TAU_FF);
        fb = fb_ratio() * vout_slow + FF_GAIN * (vout - vout_slow);

        // Buffer behind its first-stage pole. It drives VG and VR alike,
        // and each node has its own diode, M50 and M50r.
        idrive += (drive_current(FB_BALANCE - fb, itail) - idrive)
                  * settle(h, 1.0 / (TWO_PI * POLE_1UA * (itail * 1e6) ** POLE_EXPONENT));
        igate    = idrive - pass_current(vsg) / DIODE_RATIO;
        ireplica = idrive - pass_current(vsr) / DIODE_RATIO;
        vsg      = clamp(vsg + h * igate / C_GATE, 0.0, vin);
        vsr      = clamp(vsr + h * ireplica / C_REPLICA, 0.0, vin);

        // Output capacitor with its ESR
        icap  = ipass - iload - vout / R_STRING;
        vcap += h * icap / C_OUT;
        vout  = vcap + ESR * icap;
        fbn   = vout * TAP_FBN / UNITS;
    endtask

    // The pass current is exponential in the gate drive, so a fast move of
    // VG or VR is cut into sub-steps of at most DV_STEP to keep the explicit
    // steps stable.
    always #(STEP_NS) begin
        int steps;
        real slew;
        slew = magnitude(igate) / C_GATE;
        if (magnitude(ireplica) / C_REPLICA > slew)
            slew = magnitude(ireplica) / C_REPLICA;
        steps = $rtoi($ceil(DT * slew / DV_STEP));
        steps = steps < 1 ? 1 : (steps > 1000 ? 1000 : steps);
        repeat (steps) advance(DT / steps);
    end

endmodule
