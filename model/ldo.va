// Behavioural model of the falloff-ldo regulator, continuous-time with no events.

`include "disciplines.vams"
`include "constants.vams"

module ldo(VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, VFB);
    inout VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, VFB;
    electrical VIN, VCCD, VSS, VREF, EN, CODE4, CODE3, CODE2, CODE1, CODE0, TRIM3, TRIM2, TRIM1, TRIM0, VOUT, VFB;
    electrical FB, X, EAOUT, PGATE, SWITCH, MIRROR, RIPPLE, GM, KICK;

    // LOGIC PINS
    parameter real logic_width = 0.05;            // tanh width of the thresholds, V
    parameter real vccd_on = 1.0;                 // VCCD detector of ldo_enable, 0.84 to 1.11 V over the corners
    parameter real vin_on = 4.0;                  // VIN at which the reference branch carries its current

    // CODE MAP
    parameter real r1 = 49953.9 from (0:inf);
    parameter real r_tap = 119890 from (0:inf);   // at trim 1000
    parameter real map_gain = 0.999854;
    parameter real map_offset = 0.000111522;      // V

    // MIRROR LAG
    parameter real tau_switch = 2.35022e-08 from (0:inf); // steering switches and unit drains
    parameter real tau_mirror = 1.12668e-07 from (0:inf); // mirror gate at i_mirror
    parameter real i_mirror = 4.70385e-05 from (0:inf);
    parameter real mirror_exponent = 0.594086 from [0:1.5];

    // I_R1 RIPPLE FROM VIN
    parameter real c_ripple = 2.04815e-13;             // coupling capacitance below its pole
    parameter real f_ripple = 210528 from (0:inf);     // Hz
    parameter real i_ripple = 1.60146e-05 from (0:inf); // I_R1 it was read at; it scales with the units in use

    // FEEDBACK NODE
    parameter real c_ff = 3.03309e-12 from [0:inf);
    parameter real c_fb = 1.7705e-13 from (0:inf);   // FB to VSS
    parameter real c_gs = 4.08021e-13 from [0:inf);  // FB to the amplifier's tail node

    // CODE DEPENDENCE
    // Parameters with a low and a high value were fitted at these two V_OUT.
    parameter real vout_low = 2;
    parameter real vout_high = 3.55;

    // TAIL NODE
    parameter real tail_follow_low = 0.385116;       // tail node over FB, at fixed current
    parameter real tail_follow_high = 0.383738;
    // The tail node sits a V_SG of the input pair above FB, which grows as the log of the tail
    // current in the pair's weak inversion, so it rises by tail_slope * ln(1 + copy / tail_fixed).
    // The tail's copy of the pass current is copy_sat * tanh((I_pass - copy_shift) / copy_knee),
    // fitted to its slope at 0.5 mA with the knee far above the loads: over a load step the copy
    // follows that slope, and its limiter flattens it only at DC.
    parameter real tail_slope_low = 0.22224;         // tail node rise per neper of tail current, V
    parameter real tail_slope_high = 0.232659;
    parameter real copy_sat_low = 0.0027423 from (0:inf);   // scale of the copy law, A; as fitted, far above the copy
    parameter real copy_sat_high = 0.00327757 from (0:inf);
    parameter real copy_knee_low = 0.260528 from (0:inf);   // pass current where the law bends, A; as fitted, far above the loads
    parameter real copy_knee_high = 0.263094 from (0:inf);
    parameter real copy_shift_low = 2.90844e-05;     // pass current where the copy starts, A
    parameter real copy_shift_high = -8.00898e-05;
    parameter real tail_fixed = 1.2011e-05 from (0:inf); // the tail's fixed source, A

    // ERROR AMPLIFIER
    parameter real gm_per_amp_low = 2.25733 from (0:inf); // gm over tail current, 1/V
    parameter real gm_per_amp_high = 2.14427 from (0:inf);
    parameter real i_tail_low = 1.92812e-05 from (0:inf); // fixed part of the tail
    parameter real i_tail_high = 2.20118e-05 from (0:inf);
    parameter real copy_ratio_low = 0.0022321;       // tail current per ampere of pass current
    parameter real copy_ratio_high = 0.00176746;
    parameter real f_gm_low = 5.72662e+07 from (0:inf); // pole of the transconductance, Hz
    parameter real f_gm_high = 5.69036e+07 from (0:inf);
    parameter real gm_zero_ratio_low = -0.942042;    // pole over zero, -1 for an all-pass
    parameter real gm_zero_ratio_high = -0.91199;
    parameter real r_out_low = 2.05819e+07 from (0:inf);
    parameter real r_out_high = 2.06813e+07 from (0:inf);
    // The folded branches do not take the tail's common mode away exactly: EAOUT takes tail_gain of
    // every ampere of the copy, which with VOUT held closes a loop through PGATE and the pass device.
    parameter real tail_gain_low = -0.000595662;
    parameter real tail_gain_high = -0.000601682;
    parameter real v_rest_low = -1.41608;            // EAOUT at no input, from VIN
    parameter real v_rest_high = -1.38857;
    parameter real c_eaout = 2.13688e-13 from (0:inf);
    parameter real c_c = 8.9498e-13 from (0:inf);
    parameter real gm_cas_low = 0.000814985 from (0:inf);
    parameter real gm_cas_high = 0.000801875 from (0:inf);
    parameter real i_min_low = 0.000100248 from [0:inf); // minimum load inside the amplifier
    parameter real i_min_high = 0.000101176 from [0:inf);

    // BUFFER
    parameter real i_buffer_low = 7.02824e-05 from (0:inf);
    parameter real i_buffer_high = 7.05966e-05 from (0:inf);
    parameter real k_follower_low = 0.00136027 from (0:inf); // A/V^2
    parameter real k_follower_high = 0.00137337 from (0:inf);
    parameter real vt_follower_low = 0.820047;
    parameter real vt_follower_high = 0.822179;
    parameter real c_pgate = 4.26649e-13 from (0:inf);
    parameter real g_source_low = 1.64286e-05 from [0:inf); // output conductance of the buffer's source
    parameter real g_source_high = 1.64386e-05 from [0:inf);
    parameter real v_source_low = 1.31303;                // VIN - PGATE at which the source gives i_buffer
    parameter real v_source_high = 1.37102;
    parameter real v_headroom = 0.15 from (0:inf);        // saturation voltage of the buffer's source
    parameter real g_kick_low = 0.000103005 from [0:inf); // source current lost per volt of PGATE kick
    parameter real g_kick_high = 0.000107046 from [0:inf);
    parameter real tau_kick_low = 2.35209e-09 from (0:inf); // recovery of the source's gate
    parameter real tau_kick_high = 2.35245e-09 from (0:inf);

    // PASS DEVICE
    parameter real k_pass_low = 0.00780585 from (0:inf);  // A/V^2
    parameter real k_pass_high = 0.0101848 from (0:inf);
    parameter real vt_pass_low = 0.86622;
    parameter real vt_pass_high = 0.899057;
    parameter real theta_pass_low = 0.366917 from [0:inf); // mobility reduction, 1/V
    parameter real theta_pass_high = 0.525624 from [0:inf);
    parameter real lambda_pass_low = 0.306509 from [0:inf); // 1/V
    parameter real lambda_pass_high = 0.298253 from [0:inf);
    parameter real c_out = 1.02605e-10 from (0:inf);

    // DISABLED STATE AND SINKS
    parameter real g_off = 1e-3 from (0:inf);        // pull-ups of EAOUT and PGATE, discharge of VOUT
    parameter real v_compliance = 0.2 from (0:inf);  // a sink carries three quarters of its current here

    // Overdrive with a smooth knee, so that a device that turns off has no corner
    parameter real v_knee = 0.02 from (0:inf);

    // Currents of the state nodes are scaled to volts.
    localparam real scale = 1e6;

    real enable, code, trim, r_tap_now, v_target, i_target, i_now, tau_now, i_ripple_now, position;
    real copy_sat, copy_knee, copy_shift, copy_now, tail_rise, tail_gain;
    real tail_follow, tail_slope, gm_per_amp, i_tail, copy_ratio, f_gm, gm_zero_ratio, r_out, v_rest, gm_cas, i_min;
    real i_buffer, k_follower, vt_follower, g_source, v_source, g_kick, tau_kick;
    real k_pass, vt_pass, theta_pass, lambda_pass;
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

    // Share of a sink's current left at drain voltage v; below VSS it falls to nothing.
    analog function real sink;
        input v, compliance;
        real v, compliance;
        sink = tanh(overdrive(v, 0.01 * compliance) / compliance);
    endfunction

    analog function real between;
        input low, high, position;
        real low, high, position;
        between = low + position * (high - low);
    endfunction

    analog begin
        // LOGIC
        // With VCCD absent every pin reads low, and the detector holds the regulator off. On a VIN
        // ramp the bias is not valid until the reference branch conducts, and the amplifier holds
        // the pass device off until then.
        enable = level(V(EN, VSS), V(VCCD, VSS), logic_width)
               * 0.5 * (1 + tanh((V(VCCD, VSS) - vccd_on) / logic_width))
               * 0.5 * (1 + tanh((V(VIN, VSS) - vin_on) / logic_width));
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
        // The mirror gate charges through its own gm, so its time constant falls with the current.
        I(SWITCH, VSS) <+ (V(SWITCH, VSS) - scale * i_target) / tau_switch + ddt(V(SWITCH, VSS));
        i_now = V(MIRROR, VSS) / scale;
        tau_now = tau_mirror * pow(i_mirror / overdrive(i_now, 0.5e-6), mirror_exponent);
        I(MIRROR, VSS) <+ (V(MIRROR, VSS) - V(SWITCH, VSS)) / tau_now + ddt(V(MIRROR, VSS));

        // I_R1 RIPPLE
        // VIN reaches every unit through its own capacitances and PBIAS, so the ripple grows with the
        // units steered into the mirror. RIPPLE holds VIN high-passed at f_ripple, in volts. Written as
        // a current scaled up to volts, it stopped a long burst pattern on a time step too small.
        I(RIPPLE, VSS) <+ ddt(V(RIPPLE, VSS) - V(VIN, VSS)) + 2 * `M_PI * f_ripple * V(RIPPLE, VSS);
        i_ripple_now = i_now / i_ripple * c_ripple * 2 * `M_PI * f_ripple * V(RIPPLE, VSS);

        // CODE DEPENDENCE
        // Taken at the V_OUT that the mirror's current sets, so that a code step moves the
        // parameters with I_R1 and not at the pins' edge; clamped to the fitted span.
        position = (V(VREF, VSS) + i_now * r1 - vout_low) / (vout_high - vout_low);
        position = overdrive(position, 0.01) - overdrive(position - 1, 0.01);
        tail_follow = between(tail_follow_low, tail_follow_high, position);
        tail_slope = between(tail_slope_low, tail_slope_high, position);
        copy_sat = between(copy_sat_low, copy_sat_high, position);
        copy_knee = between(copy_knee_low, copy_knee_high, position);
        copy_shift = between(copy_shift_low, copy_shift_high, position);
        tail_gain = between(tail_gain_low, tail_gain_high, position);
        gm_per_amp = between(gm_per_amp_low, gm_per_amp_high, position);
        i_tail = between(i_tail_low, i_tail_high, position);
        copy_ratio = between(copy_ratio_low, copy_ratio_high, position);
        f_gm = between(f_gm_low, f_gm_high, position);
        gm_zero_ratio = between(gm_zero_ratio_low, gm_zero_ratio_high, position);
        r_out = between(r_out_low, r_out_high, position);
        v_rest = between(v_rest_low, v_rest_high, position);
        gm_cas = between(gm_cas_low, gm_cas_high, position);
        i_min = between(i_min_low, i_min_high, position);
        i_buffer = between(i_buffer_low, i_buffer_high, position);
        k_follower = between(k_follower_low, k_follower_high, position);
        vt_follower = between(vt_follower_low, vt_follower_high, position);
        g_source = between(g_source_low, g_source_high, position);
        v_source = between(v_source_low, v_source_high, position);
        g_kick = between(g_kick_low, g_kick_high, position);
        tau_kick = between(tau_kick_low, tau_kick_high, position);
        k_pass = between(k_pass_low, k_pass_high, position);
        vt_pass = between(vt_pass_low, vt_pass_high, position);
        theta_pass = between(theta_pass_low, theta_pass_high, position);
        lambda_pass = between(lambda_pass_low, lambda_pass_high, position);

        // PASS DEVICE
        vov_pass = overdrive(V(VIN, PGATE) - vt_pass, v_knee);
        i_pass = k_pass * vov_pass * vov_pass / (1 + theta_pass * vov_pass)
               * (1 + lambda_pass * overdrive(V(VIN, VOUT), v_knee)) * tanh(V(VIN, VOUT) / 0.1);
        I(VIN, VOUT) <+ i_pass;
        I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS)) + enable * i_min * sink(V(VOUT, VSS), v_compliance)
                      + (1 - enable) * g_off * V(VOUT, VSS);

        // FEEDBACK NODE
        // R1 and C_ff hang from VFB, which the loop bench opens for its probe. Left unconnected,
        // VFB is VOUT. The input device's gate sits on the tail node, which follows FB by about
        // half and rises with the tail's copy of the pass current, so a load step couples into FB.
        if (!$port_connected(VFB))
            V(VFB, VOUT) <+ 0;
        I(VFB, FB) <+ V(VFB, FB) / r1 + c_ff * ddt(V(VFB, FB));
        I(FB, VSS) <+ (i_now + i_ripple_now) * sink(V(FB, VSS), v_compliance);
        I(FB, VSS) <+ c_fb * ddt(V(FB, VSS));
        copy_now = copy_sat * tanh(overdrive(i_pass - copy_shift, 1e-6) / copy_knee);
        tail_rise = tail_slope * ln(1 + copy_now / tail_fixed);
        I(FB, VSS) <+ c_gs * ddt(V(FB, VSS) - tail_follow * V(FB, VREF) - tail_rise);

        // ERROR AMPLIFIER
        // The tail takes a fixed part and a share of the pass current.
        tail = enable * (i_tail + copy_ratio * i_pass);
        vd = V(FB, VREF);
        i_amp = tail * tanh(gm_per_amp * vd);
        // The pole moves with the code, so it multiplies the conductance. Dividing the ddt by it
        // needs an implicit equation, which stopped a start-up transient on a time step too small.
        I(GM, VSS) <+ 2 * `M_PI * f_gm * (V(GM, VSS) - scale * i_amp) + ddt(V(GM, VSS));
        I(VSS, EAOUT) <+ gm_zero_ratio * i_amp + (1 - gm_zero_ratio) * V(GM, VSS) / scale;

        // CASCODE NODE
        // Cc works into the low impedance of the output cascode, which conveys its current to EAOUT.
        I(VOUT, X) <+ c_c * ddt(V(VOUT, X));
        I(X, VSS) <+ gm_cas * V(X, VSS);
        I(VSS, EAOUT) <+ gm_cas * V(X, VSS);
        I(VSS, EAOUT) <+ enable * tail_gain * copy_now;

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
