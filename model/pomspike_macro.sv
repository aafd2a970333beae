`timescale 1ns / 1ps

// Event model of the pomspike macro around the sequencer RTL

module pomspike_macro (
    input  logic       trig,
    input  logic       en,
    input  logic [1:0] blank,
    output logic       sq_cmos,
    output logic       arm,
    output logic       clamp,
    output logic       out,
    output int         pulses,
    output int         partial_pulses
);

    real t_trigger;
    real tau_spike;

    // Both delays are the Verilog-A model's defaults, so they arrive in seconds.
    initial begin
        if (!$value$plusargs("t_trigger=%f", t_trigger))
            $fatal(1, "pomspike_macro: +t_trigger is missing");
        if (!$value$plusargs("tau_spike=%f", tau_spike))
            $fatal(1, "pomspike_macro: +tau_spike is missing");
    end

    // Schmitt trigger
    initial sq_cmos = 1'b0;
    always @(trig) sq_cmos <= #(t_trigger * 1s) trig;

    sequencer sequencer (
        .clk  (sq_cmos),
        .en   (en),
        .blank(blank),
        .arm  (arm)
    );

    // kit inverter
    assign clamp = !arm;

    // spikes, full or cut short by the clamp or en
    initial begin
        out = 1'b0;
        pulses = 0;
        partial_pulses = 0;
    end

    // An unknown clamp at an edge gives an unknown spike on out, counted in neither total.
    always @(posedge sq_cmos)
        if (clamp !== 1'b1 && out !== 1'b1) begin
            out = (clamp === 1'b0) ? 1'b1 : 1'bx;
            fork
                begin
                    #(tau_spike * 1s);
                    if (out === 1'b1)
                        pulses++;
                end
                begin
                    @(posedge clamp or negedge en);
                    if (out === 1'b1)
                        partial_pulses++;
                end
            join_any
            disable fork;
            out = 1'b0;
        end

endmodule
