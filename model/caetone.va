// ============================================================================
// caetone.va    Envelope and frequency model of the Caetone core
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module caetone(pd_n, go, code0, code1, code2, code3, code4, tone, osc);
    inout pd_n, go, code0, code1, code2, code3, code4, tone, osc;
    electrical pd_n, go, code0, code1, code2, code3, code4, tone, osc;

    // tone quadrature states, tone DC, rectifier, ripple filter, loop filter, comparator
    electrical x, y, dc, vrect, vflt, vint, vc, square, window;

    // ------------------------------------------------------------ supply and logic
    parameter real vdd            = 1.8      from (0:inf);   // V
    parameter real logic_width    = 0.05     from (0:inf);   // V, width of every logic threshold
    parameter real osc_width      = 1e-3     from (0:inf);   // V, tone swing that switches osc
    parameter real c_logic        = 0.5e-12  from [0:inf);   // F, gate load on every logic input
    parameter real osc_edge       = 1e-9     from (0:inf);   // s, time constant of the osc buffer

    // ------------------------------------------------------------ network
    parameter real r1             = 10e3     from (0:inf);   // Ohm, series branch with the amplifier input
    parameter real r2             = 10e3     from (0:inf);   // Ohm, shunt branch with the 50 kOhm load
    parameter real c1_fixed       = 5.94e-12 from (0:inf);   // F, series capacitance at code 0
    parameter real c1_lsb         = 0.183e-12 from (0:inf);  // F, series bank step
    parameter real c2_fixed       = 5.94e-12 from (0:inf);   // F, shunt capacitance at code 0 with load and wiring
    parameter real c2_lsb         = 0.183e-12 from (0:inf);  // F, shunt bank step
    parameter real c_kick         = 1.1e-12  from [0:inf);   // F, kick capacitor on the tone, driven from go
    parameter real tone_dc        = 0.7      from [0:inf);   // V, target of the DC loop
    parameter real hold_time      = 0.1e-6   from (0:inf);   // s, time constant of the hold's follower
    parameter real dc_loop_hz     = 27e3     from (0:inf);   // Hz, crossover of the DC loop

    // ------------------------------------------------------------ amplifier and divider
    parameter real gain_max       = 3.5      from (0:inf);   // current gain with the divider fully open
    parameter real steer_fraction = 0.2      from [0:1];     // share of the gain that the divider steers
    parameter real vb_div         = 0.614    from (0:inf);   // V, vctl where alpha is one half
    parameter real divider_slope  = 0.035    from (0:inf);   // V, n UT of the divider pair
    parameter real amp_delay      = 1.0e-9   from [0:inf);   // s, phase lag of the amplifier at the tone
    parameter real swing_limit    = 0.8      from (0:inf);   // V, tone amplitude where the gain halves

    // ------------------------------------------------------------ rectifier
    parameter real copy_rect      = 0.25     from (0:inf);   // rectifier copy of the series current
    parameter real r_out          = 270e3    from (0:inf);   // Ohm
    parameter real c_rect         = 0.41e-12 from (0:inf);   // F, filter capacitor with the wiring
    parameter real r_filter       = 100e3    from (0:inf);   // Ohm, ripple filter ahead of the OTA
    parameter real c_filter       = 1.6e-12  from (0:inf);   // F

    // ------------------------------------------------------------ integrator
    parameter real vref           = 0.9      from (0:inf);   // V
    parameter real gm_ota         = 0.18e-6  from (0:inf);   // S
    parameter real i_ota_max      = 90e-9    from (0:inf);   // A, OTA current limit
    parameter real c_p            = 0.5e-12  from (0:inf);   // F, ripple capacitor on vint
    parameter real r_z            = 240e3    from (0:inf);   // Ohm, zero resistor
    parameter real c_int          = 25e-12   from (0:inf);   // F

    // ------------------------------------------------------------ preset, clamp and power-down
    parameter real vpre           = 0.6      from (0:inf);   // V, vctl at go
    parameter real clamp_window   = 0.06     from (0:inf);   // V, either side of vpre
    parameter real clamp_slope    = 0.005    from (0:inf);   // V, clamp current per e-fold
    parameter real r_preset       = 3e3      from (0:inf);   // Ohm, preset buffer and switch
    parameter real r_tie          = 100e3    from (0:inf);   // Ohm, power-down ties of the loop filter
    parameter real r_boost        = 120e3    from (0:inf);   // Ohm, from vctl into C_int just after go
    parameter real boost_window   = 4.9e-6   from (0:inf);   // s, from go to the end of the start boost
    parameter real reset_time     = 10e-9    from (0:inf);   // s, the boost timer's reset while go is low

    // ------------------------------------------------------------ operating point outputs
    (* desc = "tone amplitude", units = "V" *)         real envelope;
    (* desc = "tone frequency", units = "Hz" *)        real frequency;
    (* desc = "amplifier current gain" *)             real gain;
    (* desc = "gain that holds the amplitude" *)      real gain_hold;
    (* desc = "divider gate", units = "V" *)           real vctl;
    (* desc = "code seen by the banks" *)             real code;

    real enabled, released, cap1, cap2, omega0, omega, phase, balance, ratio;
    real power, bend, alpha, growth, theta, z1, series_current, ota_current, clamp_current;
    real clamp_low, clamp_high, boost;
    integer step;

    analog begin

        // logic inputs. The gate load is about that of the bank switches and
        // their drivers. A kit buffer that drove 20 fF here stalled the time
        // step at its edges and ran the search six times slower.
        I(pd_n)  <+ c_logic * ddt(V(pd_n));
        I(go)    <+ c_logic * ddt(V(go));
        I(code0) <+ c_logic * ddt(V(code0));
        I(code1) <+ c_logic * ddt(V(code1));
        I(code2) <+ c_logic * ddt(V(code2));
        I(code3) <+ c_logic * ddt(V(code3));
        I(code4) <+ c_logic * ddt(V(code4));

        enabled  = 0.5 * (1 + tanh((V(pd_n) - vdd / 2) / logic_width));
        released = 0.5 * (1 + tanh((V(go) - vdd / 2) / logic_width));
        code     =      0.5 * (1 + tanh((V(code0) - vdd / 2) / logic_width))
                 +  2 * 0.5 * (1 + tanh((V(code1) - vdd / 2) / logic_width))
                 +  4 * 0.5 * (1 + tanh((V(code2) - vdd / 2) / logic_width))
                 +  8 * 0.5 * (1 + tanh((V(code3) - vdd / 2) / logic_width))
                 + 16 * 0.5 * (1 + tanh((V(code4) - vdd / 2) / logic_width));

        // bank law
        cap1 = c1_fixed + code * c1_lsb;
        cap2 = c2_fixed + code * c2_lsb;

        // Wien frequency with the amplifier's lag. The loop phase is zero
        // where the network leads by the lag, which the quadratic in the
        // normalized frequency solves. The lag follows the frequency, so
        // three passes settle it.
        omega0  = 1 / sqrt(r1 * r2 * cap1 * cap2);
        balance = 1 + r1 / r2 + cap2 / cap1;
        ratio   = sqrt(r1 * cap2 / (r2 * cap1));
        omega   = omega0;
        for (step = 0; step < 3; step = step + 1) begin
            phase = omega * amp_delay;
            bend  = balance * tan(phase) / ratio;
            omega = omega0 * (sqrt(1 + bend * bend / 4) - bend / 2);
        end
        frequency = omega / `M_TWO_PI;
        gain_hold = balance / cos(phase);

        // divider and amplifier. The divider gate follows vint through the
        // hold, so K is at its preset when go comes.
        vctl     = enabled * V(vint);
        alpha    = 0.5 * (1 + tanh((vctl - vb_div) / (2 * divider_slope)));
        power    = (V(x) * V(x) + V(y) * V(y)) / (swing_limit * swing_limit);
        envelope = swing_limit * sqrt(power);
        gain     = enabled * gain_max * (1 - steer_fraction + steer_fraction * alpha)
                   / (1 + power * power * power);

        // envelope law, dA/dt = (K - K_hold) A / (2 R1 C2)
        growth = (gain - gain_hold) / (2 * r1 * cap2);

        // quadrature states, normalized to 1 pF, kicked by the rising edge of go.
        // The kick takes the saturated released, as the core re-buffers go on
        // vdda. A derivative of V(go) itself put the bridge's solver noise
        // into x and ran the search thirty times slower.
        I(x) <+ 1e-12 * (ddt(V(x)) - growth * V(x) + omega * V(y)
                         - c_kick / cap2 * vdd * ddt(released));
        I(y) <+ 1e-12 * (ddt(V(y)) - growth * V(y) - omega * V(x));

        // series-branch current, leading the tone by the angle of Z1
        theta          = atan(1 / (omega * r1 * cap1));
        z1             = sqrt(r1 * r1 + 1 / (omega * cap1 * omega * cap1));
        series_current = (V(x) * cos(theta) - V(y) * sin(theta)) / z1;

        // rectifier into R_out and its filter
        I(vrect) <+ c_rect * ddt(V(vrect)) + V(vrect) / r_out
                    - enabled * abs(copy_rect * series_current);

        // ripple filter
        I(vflt) <+ c_filter * ddt(V(vflt)) + (V(vflt) - V(vrect)) / r_filter;

        // OTA with its current limit
        ota_current = enabled * i_ota_max * tanh(gm_ota * (vref - V(vflt)) / i_ota_max);

        // clamp on vint, at the OTA's full current at the window's edge
        clamp_high    = limexp((V(vint) - vpre - clamp_window) / clamp_slope);
        clamp_low     = limexp((vpre - clamp_window - V(vint)) / clamp_slope);
        clamp_current = enabled * released * i_ota_max * (clamp_high - clamp_low);

        // start boost, vctl into C_int until the timer from go reaches half
        I(window) <+ 1e-12 * (ddt(V(window))
                              + (released * `M_LN2 / boost_window + (1 - released) / reset_time)
                                * (V(window) - released));
        boost = enabled * released * 0.5 * (1 - tanh((V(window) - 0.5) / 0.02));

        // loop filter, preset before go and power-down ties
        I(vint) <+ c_p * ddt(V(vint)) + (V(vint) - V(vc)) / r_z - ota_current + clamp_current
                   + enabled * (1 - released) * (V(vint) - vpre) / r_preset
                   + (1 - enabled) * V(vint) / r_tie;
        I(vc)   <+ c_int * ddt(V(vc)) + (V(vc) - V(vint)) / r_z
                   + enabled * (1 - released) * (V(vc) - vpre) / r_preset
                   + boost * (V(vc) - V(vint)) / r_boost
                   + (1 - enabled) * V(vc) / r_tie;

        // tone DC, clamped by the hold before go and held by the DC loop after
        I(dc) <+ 1e-12 * (ddt(V(dc))
                          + (enabled * ((1 - released) / hold_time + released * `M_TWO_PI * dc_loop_hz)
                             + (1 - enabled) / (r_tie * c_int)) * (V(dc) - enabled * tone_dc));

        // outputs
        V(tone) <+ V(dc) + V(x);
        I(square) <+ 1e-12 * (osc_edge * ddt(V(square)) + V(square)
                              - vdd * enabled * 0.5 * (1 + tanh(V(x) / osc_width)));
        V(osc)    <+ V(square);
    end
endmodule
