`timescale 1ns / 1ps

// Wake sequencer of the pulse generator. It counts rising edges of sq_cmos
// after en rises and keeps arm low, so the spike clamp stays shut, until the
// first max(blank, 1) edges have passed. en is synchronised by a rising-edge
// flop, and arm is registered on the falling edge so that the clamp only moves
// while the trigger is low. A low en clears every flop at once, since the clock
// stops in power-down and each wake must blank from the start.

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] blank,
    output logic       arm
);

    logic       enabled;
    logic [1:0] count;
    logic [1:0] last_blanked;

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

endmodule
