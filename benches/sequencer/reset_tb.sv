`timescale 1ns / 1ps

// Reset test of the sequencer from unknown and low input states

// One start state a sequencer, since its flops must start unknown.
// Level codes: 0 and 1, 2 for x, 3 for z.
module reset_case #(
    parameter int CLOCK_START = 0,
    parameter int EN_START = 0,
    parameter int BLANK_HIGH_START = 0,
    parameter int BLANK_LOW_START = 0,
    parameter int DATA_START = 0,
    parameter int CLOCK_MODE = 0,
    parameter int BLANK_MODE = 0,
    parameter int SETTLED_CODE = 0
);

    localparam realtime HALF = 10.0;
    localparam realtime RESET = 40.0;
    localparam realtime BLANK_EARLY = 30.0;
    localparam realtime BLANK_LATE = 60.0;
    localparam realtime CLOCK_KNOWN = 70.0;
    localparam realtime CLOCK_ASLEEP = 85.0;
    localparam realtime CLOCK_AWAKE = 110.0;
    localparam realtime WAKE = 100.0;
    localparam realtime DATA_TOGGLE = 103.0;
    localparam realtime END = 300.0;
    localparam realtime SAMPLE = 0.5;

    function automatic logic level(input int code);
        logic value;
        case (code)
            0: value = 1'b0;
            1: value = 1'b1;
            2: value = 1'bx;
            default: value = 1'bz;
        endcase
        return value;
    endfunction

    function automatic string level_name(input int code);
        string name;
        case (code)
            0: name = "0";
            1: name = "1";
            2: name = "x";
            default: name = "z";
        endcase
        return name;
    endfunction

    // Icarus pads a ?: of two strings to the longer one, hence the functions.
    function automatic string clock_name();
        string name;
        case (CLOCK_MODE)
            0: name = "running";
            1: name = "held, then running from the sleep";
            default: name = "held, then running from the wake";
        endcase
        return name;
    endfunction

    function automatic string blank_name();
        string name;
        case (BLANK_MODE)
            0: name = "settled early";
            1: name = "settled late";
            default: name = "x at en fall";
        endcase
        return name;
    endfunction

    logic       clk = level(CLOCK_START);
    logic       en = level(EN_START);
    logic [1:0] blank = {level(BLANK_HIGH_START), level(BLANK_LOW_START)};
    logic       data_n = level(DATA_START);
    wire        arm_a;
    wire        arm_b;

    bit watching = 1'b0;
    int unknowns = 0;

    sequencer dut (
        .clk   (clk),
        .en    (en),
        .blank (blank),
        .data_n(data_n),
        .arm_a (arm_a),
        .arm_b (arm_b)
    );

    // Clock, running from 5 ns or held until it settles in the sleep. A held x
    // settles low and a held z high, and it starts again before the wake or after it.
    initial begin
        if (CLOCK_MODE == 0) begin
            #5.0;
        end else begin
            #(CLOCK_KNOWN);
            clk = (CLOCK_START == 1 || CLOCK_START == 3) ? 1'b1 : 1'b0;
            if (CLOCK_MODE == 1)
                #(CLOCK_ASLEEP - CLOCK_KNOWN);
            else
                #(CLOCK_AWAKE - CLOCK_KNOWN);
        end
        forever begin
            clk = (clk === 1'b0) ? 1'b1 : 1'b0;
            #(HALF);
        end
    end

    // en through its fall, which is the reset point, and back high. An en low
    // from time zero is no edge in simulation, so it rises first.
    initial begin
        if (EN_START == 0) begin
            #(RESET / 2);
            en = 1'b1;
            #(RESET / 2);
        end else begin
            #(RESET);
        end
        en = 1'b0;
        #(WAKE - RESET);
        en = 1'b1;
    end

    // blank settles before the reset point, after it, or turns x at it first
    initial begin
        case (BLANK_MODE)
            0: #(BLANK_EARLY);
            1: #(BLANK_LATE);
            default: begin
                #(RESET);
                blank = 2'bxx;
                #(BLANK_LATE - RESET);
            end
        endcase
        blank = 2'(SETTLED_CODE);
    end

    // data_n is high from the reset point, as the NAND with en makes it, and
    // from the wake on it toggles every half period, 3 ns off the clock's edges.
    initial begin
        #(RESET);
        data_n = 1'b1;
        #(WAKE - RESET);
        data_n = 1'(SETTLED_CODE);
        #(DATA_TOGGLE - WAKE);
        forever begin
            data_n = !data_n;
            #(HALF);
        end
    end

    // unknown arms after the reset point, on every change and every half nanosecond
    always @(arm_a or arm_b)
        if (watching && ($isunknown(arm_a) || $isunknown(arm_b)))
            unknowns++;

    initial begin
        #(RESET);
        watching = 1'b1;
        #(SAMPLE / 2);
        while ($realtime < END) begin
            if ($isunknown(arm_a) || $isunknown(arm_b))
                unknowns++;
            #(SAMPLE);
        end
        watching = 1'b0;

        reset_tb.combinations++;
        reset_tb.unknown_outputs += unknowns;
        if (unknowns > 0) begin
            reset_tb.missed++;
            $display("reset clk %s en %s blank %s%s data_n %s, clock %s, blank %s: %0d unknown arm samples, MISS",
                     level_name(CLOCK_START), level_name(EN_START), level_name(BLANK_HIGH_START),
                     level_name(BLANK_LOW_START), level_name(DATA_START), clock_name(), blank_name(),
                     unknowns);
        end
    end

endmodule

module reset_tb;

    int combinations = 0;
    int missed = 0;
    int unknown_outputs = 0;

    // data_n reaches only pol, so its start level takes turns over the other
    // combinations instead of multiplying them. Every start of clk, en and
    // data_n together is still among them.
    for (genvar clock = 0; clock < 4; clock++) begin : clocks
        for (genvar enable = 0; enable < 4; enable++) begin : enables
            for (genvar blank_high = 0; blank_high < 4; blank_high++) begin : blank_highs
                for (genvar blank_low = 0; blank_low < 4; blank_low++) begin : blank_lows
                    for (genvar clock_mode = 0; clock_mode < 3; clock_mode++) begin : clock_modes
                        for (genvar mode = 0; mode < 3; mode++) begin : modes
                            reset_case #(
                                .CLOCK_START     (clock),
                                .EN_START        (enable),
                                .BLANK_HIGH_START(blank_high),
                                .BLANK_LOW_START (blank_low),
                                .DATA_START      ((clock + enable + blank_high + 2 * blank_low + clock_mode) % 4),
                                .CLOCK_MODE      (clock_mode),
                                .BLANK_MODE      (mode),
                                .SETTLED_CODE    ((clock + enable + blank_high + blank_low + mode) % 4)
                            ) combination ();
                        end
                    end
                end
            end
        end
    end

    initial begin
        #400;
        if (combinations != 4 * 4 * 4 * 4 * 3 * 3)
            $fatal(1, "reset_tb: %0d combinations finished", combinations);
        $display("reset_tb: %0d combinations, %0d missed", combinations, missed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
