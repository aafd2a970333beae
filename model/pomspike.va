// pomspike pulse generator, behavioural model without events
`include "disciplines.vams"
`include "constants.vams"

module pomspike(vcc, vss, trig, en, clamp, data, out, outb);
    inout vcc, vss, trig, en, clamp, data, out, outb;
    electrical vcc, vss, trig, en, clamp, data, out, outb;
    electrical lag1, lag2, lag3, lag4, state, edge1, edge2, edge3, master, slave, lca, lcb, tap;
    branch (tap, lca) coil_a;
    branch (tap, lcb) coil_b;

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
    localparam real logic_slope = 0.02;    // V, smoothing of en, clamp and data
    // Polarity register of two gated followers. A leak of 1e-6 of the gate
    // sets each one's operating point and droops it 0.1 % in a 10 ns hold.
    localparam real tau_latch = 10p;
    localparam real latch_leak = 1e-6;

    real v_mid, gain, tau_lag, tau_edge;
    real enabled, blanked, target, steered, spike, held, current;
    real level, clock_high, held_on, master_open, slave_open, polarity;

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

        // polarity, data registered at the falling edge of the trigger state
        level = 0.5 * (1 + tanh((V(data, vss) - V(vcc, vss) / 2) / logic_slope));
        clock_high = 0.5 * (1 + tanh(V(state) / 0.05));
        held_on = 0.5 * (1 + tanh((V(edge3) - 0.5) / 0.05));

        // The master opens only once edge3 is up and the slave only once it
        // is down again, so the two are never open together, and a change of
        // side never moves a held current that is still flowing.
        master_open = clock_high * held_on;
        slave_open = 0.5 * (1 - tanh((V(edge3) - 0.05) / 0.01)) * (1 - clock_high);
        I(master) <+ (master_open + latch_leak) * (V(master) - level);
        I(master) <+ ddt(tau_latch * V(master));
        I(slave) <+ (slave_open + latch_leak) * (V(slave) - V(master));
        I(slave) <+ ddt(tau_latch * V(slave));
        polarity = 0.5 * (1 + tanh((V(slave) - 0.5) / 0.05));

        // clamp sinks the steered current while blanking; polarity 1 fires side A
        blanked = 0.5 * (1 + tanh((V(clamp, vss) - V(vcc, vss) / 2) / logic_slope));
        I(lca, vss) <+ (1 - blanked) * polarity * current;
        I(lcb, vss) <+ (1 - blanked) * (1 - polarity) * current;

        // shapers: coil with its loss to the tap, series capacitor into the load
        V(coil_a) <+ r_coil * I(coil_a) + ddt(l_coil * I(coil_a));
        I(lca, out) <+ c_series * ddt(V(lca, out));
        I(lca, vss) <+ c_node * ddt(V(lca, vss));
        V(coil_b) <+ r_coil * I(coil_b) + ddt(l_coil * I(coil_b));
        I(lcb, outb) <+ c_series * ddt(V(lcb, outb));
        I(lcb, vss) <+ c_node * ddt(V(lcb, vss));

        // tap: one feed and decoupling for both sides
        I(vcc, tap) <+ V(vcc, tap) / r_tap;
        I(tap, vss) <+ c_tap * ddt(V(tap, vss));
    end
endmodule
