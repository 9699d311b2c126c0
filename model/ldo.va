// Behavioural model of the falloff-ldo regulator, continuous-time with no events.

`include "disciplines.vams"
`include "constants.vams"

module ldo(VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT);
    inout VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT;
    electrical VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT;
    electrical FB, X, EAOUT, PGATE, MIRROR, GM, KICK;

    // LOGIC PINS
    parameter real logic_width = 0.05;            // tanh width of the VCCD/2 threshold, V

    // CODE MAP
    parameter real r1 = 50e3 from (0:inf);
    parameter real r_tap = 120e3 from (0:inf);    // at trim 1000
    parameter real map_gain = 1.0;
    parameter real map_offset = 0.0;              // V

    // MIRROR AND FEEDBACK NODE
    parameter real tau_mirror = 200e-9 from (0:inf);   // gate time constant at i_mirror
    parameter real i_mirror = 47e-6 from (0:inf);
    parameter real c_ff = 3e-12 from [0:inf);
    parameter real c_fb = 0.1e-12 from (0:inf);      // FB to VSS
    parameter real c_gs = 0.4e-12 from [0:inf);      // FB to the amplifier's tail node
    parameter real tail_follow = 0.5;                // tail node over FB, at fixed current
    parameter real tail_slope = 10;                  // tail node rise per ampere of pass current, V/A

    // ERROR AMPLIFIER
    parameter real gm_per_amp = 15 from (0:inf);  // gm over tail current, 1/V
    parameter real i_tail = 12e-6 from (0:inf);   // fixed part of the tail
    parameter real copy_ratio = 0.5e-3;           // tail current per ampere of pass current
    parameter real f_gm = 55e6 from (0:inf);      // pole of the transconductance, Hz
    parameter real gm_zero_ratio = 0;             // pole over zero, -1 for an all-pass
    parameter real r_out = 10e6 from (0:inf);
    parameter real v_rest = -1.5;                 // EAOUT at no input, from VIN
    parameter real c_eaout = 0.25e-12 from (0:inf);
    parameter real c_c = 0.9e-12 from (0:inf);
    parameter real gm_cas = 0.8e-3 from (0:inf);
    parameter real i_min = 140e-6 from [0:inf);   // minimum load inside the amplifier

    // BUFFER
    parameter real i_buffer = 110e-6 from (0:inf);
    parameter real k_follower = 5e-3 from (0:inf);   // A/V^2
    parameter real vt_follower = 0.8;
    parameter real c_pgate = 1e-12 from (0:inf);
    parameter real g_source = 20e-6 from [0:inf);    // output conductance of the buffer's source
    parameter real v_source = 1.3;                   // VIN - PGATE at which the source gives i_buffer
    parameter real v_headroom = 0.15 from (0:inf);   // saturation voltage of the buffer's source
    parameter real g_kick = 0 from [0:inf);          // source current lost per volt of PGATE kick
    parameter real tau_kick = 5e-9 from (0:inf);     // recovery of the source's gate

    // PASS DEVICE
    parameter real k_pass = 20e-3 from (0:inf);      // A/V^2
    parameter real vt_pass = 0.8;
    parameter real theta_pass = 0 from [0:inf);      // mobility reduction, 1/V
    parameter real lambda_pass = 0.05 from [0:inf);  // 1/V
    parameter real c_out = 100e-12 from (0:inf);

    // DISABLED STATE
    parameter real g_off = 1e-3 from (0:inf);        // pull-ups of EAOUT and PGATE, discharge of VOUT

    // Overdrive with a smooth knee, so that a device that turns off has no corner
    parameter real v_knee = 0.02 from (0:inf);

    // Currents of the state nodes are scaled to volts.
    localparam real scale = 1e6;

    real enable, code, trim, r_tap_now, v_target, i_target, i_now, tau_now;
    real vd, i_pass, tail, i_amp, vov_pass, vov_follower;

    analog function real level;
        input v, supply, width;
        real v, supply, width;
        level = 0.5 * (1 + tanh((v - supply / 2) / width));
    endfunction

    analog function real overdrive;
        input v, knee;
        real v, knee;
        overdrive = 0.5 * (v + sqrt(v * v + 4 * knee * knee));
    endfunction

    analog begin
        // LOGIC
        enable = level(V(EN, VSS), V(VCCD, VSS), logic_width);
        code = 16 * level(V(CODE4, VSS), V(VCCD, VSS), logic_width)
             + 8 * level(V(CODE3, VSS), V(VCCD, VSS), logic_width)
             + 4 * level(V(CODE2, VSS), V(VCCD, VSS), logic_width)
             + 2 * level(V(CODE1, VSS), V(VCCD, VSS), logic_width)
             + level(V(CODE0, VSS), V(VCCD, VSS), logic_width);
        trim = 8 * level(V(TRIM3, VSS), V(VCCD, VSS), logic_width)
             + 4 * level(V(TRIM2, VSS), V(VCCD, VSS), logic_width)
             + 2 * level(V(TRIM1, VSS), V(VCCD, VSS), logic_width)
             + level(V(TRIM0, VSS), V(VCCD, VSS), logic_width);

        // CODE MAP
        // Trim taps are 1.25 kOhm apart on 120 kOhm at mid-code.
        r_tap_now = r_tap * (1 + (trim - 8) * 1.25 / 120);
        v_target = V(VREF, VSS) * (1 + map_gain * (16 + code) / 10 * r1 / r_tap_now) + map_offset;
        i_target = enable * (v_target - V(VREF, VSS)) / r1;

        // MIRROR LAG
        // The mirror gate charges through its own square-law gm, so its time constant falls as 1/sqrt(I).
        i_now = V(MIRROR, VSS) / scale;
        tau_now = tau_mirror * sqrt(i_mirror / overdrive(i_now, 0.5e-6));
        I(MIRROR, VSS) <+ (V(MIRROR, VSS) - scale * i_target) / tau_now;
        I(MIRROR, VSS) <+ ddt(V(MIRROR, VSS));

        // PASS DEVICE
        vov_pass = overdrive(V(VIN, PGATE) - vt_pass, v_knee);
        i_pass = k_pass * vov_pass * vov_pass / (1 + theta_pass * vov_pass)
               * (1 + lambda_pass * overdrive(V(VIN, VOUT), v_knee)) * tanh(V(VIN, VOUT) / 0.1);
        I(VIN, VOUT) <+ i_pass;
        I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS)) + enable * i_min + (1 - enable) * g_off * V(VOUT, VSS);

        // FEEDBACK NODE
        // The input device's gate sits on the tail node, which follows FB by half and rises with the
        // tail's copy of the pass current, so a load step couples into FB.
        I(VOUT, FB) <+ V(VOUT, FB) / r1 + c_ff * ddt(V(VOUT, FB));
        I(FB, VSS) <+ c_fb * ddt(V(FB, VSS)) + i_now;
        I(FB, VSS) <+ c_gs * ddt(V(FB, VSS) - tail_follow * V(FB, VREF) - tail_slope * i_pass);

        // ERROR AMPLIFIER
        // The tail takes a fixed part and a share of the pass current.
        tail = enable * (i_tail + copy_ratio * i_pass);
        vd = V(FB, VREF);
        i_amp = tail * tanh(gm_per_amp * vd);
        I(GM, VSS) <+ V(GM, VSS) - scale * i_amp;
        I(GM, VSS) <+ ddt(V(GM, VSS)) / (2 * `M_PI * f_gm);
        I(VSS, EAOUT) <+ gm_zero_ratio * i_amp + (1 - gm_zero_ratio) * V(GM, VSS) / scale;

        // CASCODE NODE
        // Cc works into the low impedance of the output cascode, which conveys its current to EAOUT.
        I(VOUT, X) <+ c_c * ddt(V(VOUT, X));
        I(X, VSS) <+ gm_cas * V(X, VSS);
        I(VSS, EAOUT) <+ gm_cas * V(X, VSS);

        I(EAOUT, VIN) <+ (V(EAOUT, VIN) - v_rest) / r_out + c_eaout * ddt(V(EAOUT, VIN));
        I(EAOUT, VIN) <+ (1 - enable) * g_off * V(EAOUT, VIN);

        // BUFFER
        // PGATE kicks the gate of the source through its drain capacitance, and the bias diode
        // restores it, so the source current lags every move of PGATE for a few ns.
        I(KICK, VSS) <+ ddt(V(KICK, VSS) - V(PGATE, VIN)) + V(KICK, VSS) / tau_kick;
        vov_follower = overdrive(V(PGATE, EAOUT) - vt_follower, v_knee);
        I(VIN, PGATE) <+ enable * overdrive(i_buffer + g_source * (V(VIN, PGATE) - v_source) - g_kick * V(KICK, VSS), 1e-9)
                       * tanh(V(VIN, PGATE) / v_headroom);
        I(PGATE, VSS) <+ k_follower * vov_follower * vov_follower;
        I(PGATE, VIN) <+ c_pgate * ddt(V(PGATE, VIN)) + (1 - enable) * g_off * V(PGATE, VIN);
    end
endmodule
