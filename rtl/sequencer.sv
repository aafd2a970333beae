`timescale 1ns / 1ps

// Wake sequencer and polarity register of the pulse generator. It counts
// rising edges of sq_cmos after en rises and keeps both arms low, so both
// spike clamps stay shut, until the first max(blank, 1) edges have passed.
// en is synchronised by a rising-edge flop; arm and the polarity pol are
// registered on the falling edge, so a clamp only moves while the trigger is
// low, and pol picks the side that the next rising edge fires (data_n low
// fires side A). A low en clears the synchroniser, the count and arm at once,
// since the clock stops in power-down and each wake must blank from the start.

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] blank,
    input  logic       data_n,
    output logic       arm_a,
    output logic       arm_b
);

    logic       enabled;
    logic [1:0] count;
    logic [1:0] last_blanked;
    logic       arm;
    logic       pol;

    // enable synchroniser, first stage
    always_ff @(posedge clk or negedge en)
        if (!en)
            enabled <= 1'b0;
        else
            enabled <= 1'b1;

    // rising edges after the synchroniser's own, saturating
    always_ff @(posedge clk or negedge en)
        if (!en)
            count <= 2'd0;
        else if (enabled && count != 2'd3)
            count <= count + 2'd1;

    // count at the last blanked edge
    assign last_blanked = (blank == 2'd0) ? 2'd0 : blank - 2'd1;

    // The falling-edge flop is also the synchroniser's second stage, so for
    // blank codes 0 and 1 the clamp opens after the synchroniser's own edge.
    always_ff @(negedge clk or negedge en)
        if (!en)
            arm <= 1'b0;
        else
            arm <= enabled && count >= last_blanked;

    // pol has no clear on purpose. Clearing arm and pol together could let
    // arm_b glitch high for a gate delay while the trigger is high, and a low
    // arm already masks pol.
    always_ff @(negedge clk)
        pol <= !data_n;

    // One pol flop feeds both gates, so a data_n change inside the flop's
    // aperture still arms exactly one side. arm and pol switch on the same
    // falling edge and either gate can glitch for a gate delay after it, but
    // the trigger is low then and a side's steering switch also needs h.
    assign arm_a = arm && pol;
    assign arm_b = arm && !pol;

endmodule
