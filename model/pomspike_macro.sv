`timescale 1ns / 1ps

// Event model of the pomspike macro around the sequencer RTL

// one side's spike mirror and output device
module pomspike_side (
    input  logic sq_cmos,
    input  logic clamp,
    input  logic en,
    output logic out,
    output int   pulses,
    output int   partial_pulses
);

    real tau_spike;

    initial begin
        if (!$value$plusargs("tau_spike=%f", tau_spike))
            $fatal(1, "pomspike_macro: +tau_spike is missing");
        out = 1'b0;
        pulses = 0;
        partial_pulses = 0;
    end

    // Spikes, full or cut short by the clamp or en. An unknown clamp at an
    // edge gives an unknown spike, counted in neither total.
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

module pomspike_macro #(
    parameter real TAU_HOLD = 13e-9    // 25 kohm and 520 fF
) (
    input  logic       trig,
    input  logic       en,
    input  logic [1:0] blank,
    input  logic       data,
    output logic       released,
    output logic       sq_cmos,
    output logic       data_n,
    output logic       pol,
    output logic       arm_a,
    output logic       arm_b,
    output logic       clamp_a,
    output logic       clamp_b,
    output logic       out,
    output logic       outb,
    output int         pulses_a,
    output int         partial_pulses_a,
    output int         pulses_b,
    output int         partial_pulses_b
);

    real t_trigger;
    real t_release;
    real threshold;

    // Delays arrive in seconds, as the Verilog-A model's defaults do. The
    // release time is the wait from en to the first trigger edge the release
    // takes when the hold starts empty.
    initial begin
        if (!$value$plusargs("t_trigger=%f", t_trigger))
            $fatal(1, "pomspike_macro: +t_trigger is missing");
        if (!$value$plusargs("t_release=%f", t_release))
            $fatal(1, "pomspike_macro: +t_release is missing");
        threshold = 1.0 - $exp(-t_release / TAU_HOLD);
    end

    // Hold node, as a fraction of vcc. It charges from en and discharges into
    // it through the same resistor, so a short sleep leaves it above the
    // threshold and the next wake is released at its first clock edge.
    real     hold_start = 0.0;
    realtime hold_time = 0.0;
    bit      charging = 1'b0;

    function automatic real hold_level(input realtime now);
        real decay = $exp(-(now - hold_time) * 1e-9 / TAU_HOLD);
        return charging ? 1.0 - (1.0 - hold_start) * decay : hold_start * decay;
    endfunction

    always @(en) begin
        hold_start = hold_level($realtime);
        hold_time = $realtime;
        charging = en === 1'b1;
    end

    // Wake release: a kit flop clocked by trig and en through a kit gate, so
    // en rising while trig is high is a clock edge too, and cleared by en.
    wire rel_clk = trig && en;

    always @(posedge rel_clk or negedge en)
        if (!en)
            released <= 1'b0;
        else
            released <= hold_level($realtime) >= threshold;

    // Schmitt trigger, its output held low until the release
    initial sq_cmos = 1'b0;
    always @(trig or released) sq_cmos <= #(t_trigger * 1s) (trig === 1'b1 && released === 1'b1);

    // kit NAND, so data_n is high in power-down whatever data does
    assign data_n = !(data && en);

    sequencer sequencer (
        .clk   (sq_cmos),
        .en    (en),
        .blank (blank),
        .data_n(data_n),
        .arm_a (arm_a),
        .arm_b (arm_b)
    );

    assign pol = sequencer.pol;

    // kit inverters
    assign clamp_a = !arm_a;
    assign clamp_b = !arm_b;

    pomspike_side side_a (
        .sq_cmos       (sq_cmos),
        .clamp         (clamp_a),
        .en            (en),
        .out           (out),
        .pulses        (pulses_a),
        .partial_pulses(partial_pulses_a)
    );

    pomspike_side side_b (
        .sq_cmos       (sq_cmos),
        .clamp         (clamp_b),
        .en            (en),
        .out           (outb),
        .pulses        (pulses_b),
        .partial_pulses(partial_pulses_b)
    );

endmodule
