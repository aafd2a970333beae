// pomspike pulse generator, behavioural model without events
`include "disciplines.vams"
`include "constants.vams"

module pomspike(vcc, vss, trig, en, clamp, out);
    inout vcc, vss, trig, en, clamp, out;
    electrical vcc, vss, trig, en, clamp, out;
    electrical lag1, lag2, lag3, lag4, state, edge1, edge2, edge3, lc, tap;
    branch (tap, lc) coil;

    // Schmitt trigger
    parameter real v_high = 0.74;          // trig level that sets the trigger
    parameter real v_low = 0.54;           // trig level that resets it
    parameter real t_trigger = 400p;       // trig crossing to the steered edge, 0.42 ns at tt
    parameter real c_trig = 60f;           // pin capacitance

    // spike mirror
    parameter real tau_spike = 75p;        // spike FWHM
    parameter real i_peak = 1.4m;          // peak output-device current
    parameter real i_hold = 0.1m;          // held current after the spike

    // shaper
    parameter real l_coil = 4.9n;
    parameter real r_coil = 18.5;
    parameter real c_series = 132f;
    parameter real c_node = 10f;           // output-device collector and wiring
    parameter real r_tap = 3.6k;           // tap feed from the supply
    parameter real c_tap = 4p;             // tap decoupling

    // Regeneration of 2 gives two stable states at +-0.71. The input gain puts
    // the thresholds at v_high and v_low: a state at -0.71 flips when
    // gain*(v - v_mid) exceeds 2*0.71 - atanh(0.71) = 0.533.
    localparam real regeneration = 2.0;
    localparam real flip = 0.5328;
    // The state flips in a few of its own time constants, and a lag line of
    // four equal poles ahead of it makes up the rest of t_trigger.
    localparam real tau_state = 5p;
    localparam real flip_time = 20p;
    // FWHM of the spike u^2 exp(-u)/2 (u = t/tau) is 3.395 tau, its peak 2 exp(-2).
    localparam real fwhm_per_tau = 3.3947;
    localparam real spike_top = 0.27067;
    localparam real logic_slope = 0.02;    // V, smoothing of en and clamp

    real v_mid, gain, tau_lag, tau_edge;
    real enabled, blanked, target, steered, spike, held, current;

    analog begin
        v_mid = (v_high + v_low) / 2;
        gain = flip / ((v_high - v_low) / 2);
        tau_lag = (t_trigger - flip_time) / 4;
        tau_edge = tau_spike / fwhm_per_tau;

        // pin
        I(trig, vss) <+ c_trig * ddt(V(trig, vss));

        // lag line
        I(lag1) <+ V(lag1) - V(trig, vss);
        I(lag1) <+ ddt(tau_lag * V(lag1));
        I(lag2) <+ V(lag2) - V(lag1);
        I(lag2) <+ ddt(tau_lag * V(lag2));
        I(lag3) <+ V(lag3) - V(lag2);
        I(lag3) <+ ddt(tau_lag * V(lag3));
        I(lag4) <+ V(lag4) - V(lag3);
        I(lag4) <+ ddt(tau_lag * V(lag4));

        // bistable trigger state, pulled to its low state by a low en
        enabled = 0.5 * (1 + tanh((V(en, vss) - V(vcc, vss) / 2) / logic_slope));
        target = enabled * tanh(gain * (V(lag4) - v_mid) + regeneration * V(state))
                 + enabled - 1;
        I(state) <+ V(state) - target;
        I(state) <+ ddt(tau_state * V(state));

        // steered current: on once the state crosses zero
        steered = 0.5 * (1 + tanh(8 * V(state)));

        // three equal poles, then a differentiator: a spike of FWHM tau_spike
        I(edge1) <+ V(edge1) - steered;
        I(edge1) <+ ddt(tau_edge * V(edge1));
        I(edge2) <+ V(edge2) - V(edge1);
        I(edge2) <+ ddt(tau_edge * V(edge2));
        I(edge3) <+ V(edge3) - V(edge2);
        I(edge3) <+ ddt(tau_edge * V(edge3));
        spike = (V(edge2) - V(edge3)) / spike_top;

        // The falling edge gives a negative spike, which the mirror can't
        // carry: the spike is clipped at zero, softly.
        spike = 0.5 * (spike + sqrt(spike * spike + 1e-4));

        // mirror: the spike's peak, then the held current
        held = i_hold * V(edge3);
        current = i_peak * spike + held * (1 - min(spike, 1));

        // clamp sinks the steered current while blanking
        blanked = 0.5 * (1 + tanh((V(clamp, vss) - V(vcc, vss) / 2) / logic_slope));
        I(lc, vss) <+ (1 - blanked) * current;

        // shaper: coil with its loss to the tap, series capacitor into the load
        V(coil) <+ r_coil * I(coil) + ddt(l_coil * I(coil));
        I(lc, out) <+ c_series * ddt(V(lc, out));
        I(lc, vss) <+ c_node * ddt(V(lc, vss));

        // tap: fed from the supply, decoupled to ground
        I(vcc, tap) <+ V(vcc, tap) / r_tap;
        I(tap, vss) <+ c_tap * ddt(V(tap, vss));
    end
endmodule
