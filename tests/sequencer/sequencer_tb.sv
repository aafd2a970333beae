`timescale 1ns / 1ps

// Self-checking testbench of the wake sequencer and its polarity register

module sequencer_tb;

    localparam realtime HALF = 10.0;
    localparam realtime LEAD = 0.5;
    localparam realtime SHUT_DELAY = 3.0;
    localparam realtime MATCH = 0.001;
    localparam int RUN_EDGES = 8;
    localparam int SLEEP_PERIODS = 5;

    logic       clk = 1'b0;
    logic       en;
    logic [1:0] blank = 2'd0;
    logic       data_n = 1'b0;
    wire        arm_a;
    wire        arm_b;
    wire        arm = arm_a || arm_b;

    bit      running = 1'b1;
    bit      checking = 1'b0;
    bit      counting = 1'b0;
    int      edge_index;
    int      first_fire;
    realtime last_fall = -1.0;
    int      cases = 0;
    int      failures = 0;
    int      unknown_outputs = 0;

    sequencer dut (
        .clk   (clk),
        .en    (en),
        .blank (blank),
        .data_n(data_n),
        .arm_a (arm_a),
        .arm_b (arm_b)
    );

    // 50 MHz trigger copy, held at its level while stopped
    always #(HALF) if (running) clk = ~clk;

    always @(negedge clk) last_fall = $realtime;

    // unknown outputs
    always @(clk or arm_a or arm_b)
        if (checking && ($isunknown(arm_a) || $isunknown(arm_b))) begin
            unknown_outputs++;
            $display("%0t ns: arm_a is %b, arm_b is %b", $realtime, arm_a, arm_b);
        end

    // Each arm moves on falling edges only, apart from the clear by en. Both
    // may change within one time step when pol flips, so they are compared
    // with each other a picosecond later.
    task automatic check_move(input string name, input logic value);
        if (checking && !$isunknown(value)) begin
            if (en !== 1'b1 && value === 1'b1) begin
                failures++;
                $display("%0t ns: %s rose while en is low", $realtime, name);
            end else if (en === 1'b1 && $realtime != last_fall) begin
                failures++;
                $display("%0t ns: %s changed away from a falling edge of clk", $realtime, name);
            end
        end
    endtask

    always @(arm_a) check_move("arm_a", arm_a);
    always @(arm_b) check_move("arm_b", arm_b);

    always @(arm_a or arm_b)
        if (checking) begin
            #(MATCH);
            if (arm_a === 1'b1 && arm_b === 1'b1) begin
                failures++;
                $display("%0t ns: both sides armed", $realtime);
            end
        end

    // nothing armed while en is low, at every rising edge
    always @(posedge clk)
        if (checking && en !== 1'b1 && (arm_a !== 1'b0 || arm_b !== 1'b0)) begin
            failures++;
            $display("%0t ns: arm_a %b, arm_b %b at a rising edge with en low", $realtime,
                     arm_a, arm_b);
        end

    // first firing edge, and no drop after it
    always @(posedge clk)
        if (counting) begin
            edge_index++;
            if (first_fire == 0 && arm === 1'b1) begin
                first_fire = edge_index;
            end else if (first_fire != 0 && arm !== 1'b1) begin
                failures++;
                $display("%0t ns: arm dropped at edge %0d", $realtime, edge_index);
            end
        end

    function automatic int expected_edge(input logic [1:0] code);
        return (code == 2'd0 ? 1 : int'(code)) + 1;
    endfunction

    // Icarus pads a ?: of two strings to the longer one, hence the functions.
    function automatic string phase_name(input bit latest);
        string name;
        if (latest)
            name = "latest";
        else
            name = "earliest";
        return name;
    endfunction

    function automatic string level_name(input bit high);
        string name;
        if (high)
            name = "high";
        else
            name = "low";
        return name;
    endfunction

    // side letter of a data value, and of the arms at an edge
    function automatic string side_name(input bit data);
        string name;
        if (data)
            name = "A";
        else
            name = "B";
        return name;
    endfunction

    function automatic string armed_side();
        string name;
        if (arm_a === 1'b1 && arm_b === 1'b0)
            name = "A";
        else if (arm_a === 1'b0 && arm_b === 1'b1)
            name = "B";
        else if (arm_a === 1'b0 && arm_b === 1'b0)
            name = "-";
        else
            name = "X";
        return name;
    endfunction

    // Raise en 0.5 ns before a rising edge (earliest) or 0.5 ns after one
    // (latest), then watch the following rising edges.
    task automatic wake(input bit latest, output int fired);
        if (latest) begin
            @(posedge clk);
            #(LEAD);
        end else begin
            @(negedge clk);
            #(HALF - LEAD);
        end
        edge_index = 0;
        first_fire = 0;
        counting = 1'b1;
        en = 1'b1;
        repeat (RUN_EDGES) @(posedge clk);
        #(LEAD);
        counting = 1'b0;
        fired = first_fire;
    endtask

    // en low while clk is low or high, then the clock stops at that level
    task automatic shut(input bit high, input bit stop_clock);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        #(SHUT_DELAY);
        en = 1'b0;
        if (stop_clock)
            running = 1'b0;
        #(MATCH);
        if (arm_a !== 1'b0 || arm_b !== 1'b0) begin
            failures++;
            $display("%0t ns: arm_a %b, arm_b %b just after en fell", $realtime, arm_a, arm_b);
        end
    endtask

    task automatic report(input string name, input int fired, input int expected);
        string verdict;
        cases++;
        if (fired == expected) begin
            verdict = "ok";
        end else begin
            verdict = "MISS";
            failures++;
        end
        $display("case %s: first firing edge %0d, expected %0d, %s",
                 name, fired, expected, verdict);
    endtask

    task automatic report_sides(input string name, input string sides, input string expected);
        string verdict;
        bit    matched = sides.len() == expected.len();
        cases++;
        for (int index = 0; matched && index < sides.len(); index++)
            if (expected[index] == "*")
                matched = sides[index] == "A" || sides[index] == "B";
            else
                matched = sides[index] == expected[index];
        if (matched) begin
            verdict = "ok";
        end else begin
            verdict = "MISS";
            failures++;
        end
        $display("polarity %s: sides %s, expected %s, %s", name, sides, expected, verdict);
    endtask

    // awake at code 0, so that every rising edge fires
    task automatic fire_every_edge();
        blank = 2'd0;
        #(2 * HALF);
        @(negedge clk);
        #(HALF - LEAD);
        en = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    task automatic sleep();
        @(negedge clk);
        #(SHUT_DELAY);
        en = 1'b0;
        #(4 * HALF);
    endtask

    // Change data from one value to another at an offset from a falling edge
    // (negative before it, zero in the same time step) and read the side armed
    // at the next three rising edges. A change at the edge may take either side
    // at the first of them.
    task automatic data_step(input bit from, input bit to, input realtime offset,
                             input string label);
        string sides = "";
        string expected;
        data_n = !from;
        repeat (2) @(posedge clk);
        #(HALF + offset);
        data_n = !to;
        if (offset < 0.0)
            expected = {side_name(to), side_name(to), side_name(to)};
        else if (offset == 0.0)
            expected = {"*", side_name(to), side_name(to)};
        else
            expected = {side_name(from), side_name(to), side_name(to)};
        repeat (3) begin
            @(posedge clk);
            sides = {sides, armed_side()};
        end
        report_sides($sformatf("%0d-%0d data %s", from, to, label), sides, expected);
    endtask

    // One data value a pulse, first value leftmost, changed in the high phase
    // after each pulse. Icarus crashed on a queue argument here.
    task automatic data_pattern(input string name, input logic [31:0] pattern, input int length);
        string sides = "";
        string expected = "";
        bit    data;
        @(posedge clk);
        for (int index = length - 1; index >= 0; index--) begin
            data = pattern[index];
            #(HALF / 2);
            data_n = !data;
            expected = {expected, side_name(data)};
            @(posedge clk);
            sides = {sides, armed_side()};
        end
        report_sides($sformatf("pattern %s", name), sides, expected);
    endtask

    // en falls in the high phase after a pulse of the given side
    task automatic high_phase_clear(input bit data, input realtime phase, input string label);
        string sides;
        string expected = side_name(data);
        data_n = !data;
        repeat (2) @(posedge clk);
        sides = armed_side();
        #(phase);
        en = 1'b0;
        #(MATCH);
        sides = {sides, armed_side()};
        expected = {expected, "-"};

        // data keeps moving in the sleep
        repeat (3) begin
            @(negedge clk);
            data_n = !data_n;
            @(posedge clk);
            sides = {sides, armed_side()};
            expected = {expected, "-"};
        end
        report_sides($sformatf("clear after side %s, en %0.3f ns after the edge (%s)",
                               side_name(data), phase, label), sides, expected);
    endtask

    initial begin : watchdog
        #(100us);
        $fatal(1, "sequencer_tb: time-out");
    end

    initial begin : run
        int       fired;
        int       second;
        string    name;
        realtime  offsets[$];
        string    offset_labels[$];
        realtime  phases[$];
        string    phase_labels[$];

        // power-up with en low and the clock running
        #1;
        en = 1'b0;
        #1;
        checking = 1'b1;
        if (arm_a !== 1'b0 || arm_b !== 1'b0) begin
            failures++;
            $display("%0t ns: arm_a %b, arm_b %b after reset", $realtime, arm_a, arm_b);
        end
        #(6 * HALF);

        // every code at both enable phases
        for (int code = 0; code < 4; code++) begin
            for (int latest = 0; latest < 2; latest++) begin
                blank = 2'(code);
                #(2 * HALF);
                wake(latest[0], fired);
                report($sformatf("c=%0d phase=%s", code, phase_name(latest[0])),
                       fired, expected_edge(2'(code)));
                shut(1'b0, 1'b0);
                #(4 * HALF);
            end
        end

        // enable, run, sleep with the clock stopped low or high, enable again
        for (int code = 0; code < 4; code++) begin
            for (int stop_high = 0; stop_high < 2; stop_high++) begin
                for (int latest = 0; latest < 2; latest++) begin
                    blank = 2'(code);
                    data_n = 1'(code + stop_high);
                    #(2 * HALF);
                    name = $sformatf("sleep c=%0d stop=%s phase=%s", code,
                                     level_name(stop_high[0]), phase_name(latest[0]));
                    wake(latest[0], fired);
                    report({name, " wake=1"}, fired, expected_edge(2'(code)));
                    shut(stop_high[0], 1'b1);
                    #(SLEEP_PERIODS * 2 * HALF);
                    running = 1'b1;
                    wake(latest[0], second);
                    report({name, " wake=2"}, second, expected_edge(2'(code)));
                    if (second != fired) begin
                        failures++;
                        $display("%s: the second wake blanks %0d edges, the first %0d",
                                 name, second - 1, fired - 1);
                    end
                    shut(1'b0, 1'b0);
                    #(4 * HALF);
                end
            end
        end
        data_n = 1'b0;

        // data changes around the falling edge, every transition
        offsets = '{-(HALF - LEAD), -5.0, -LEAD, 0.0, LEAD, 5.0, HALF - LEAD};
        offset_labels = '{"just after the rising edge", "5 ns before the falling edge",
                          "0.5 ns before the falling edge", "at the falling edge",
                          "0.5 ns after the falling edge", "5 ns after the falling edge",
                          "just before the next rising edge"};
        fire_every_edge();
        for (int from = 0; from < 2; from++)
            for (int to = 0; to < 2; to++)
                foreach (offsets[index])
                    data_step(from[0], to[0], offsets[index], offset_labels[index]);
        data_pattern("runs and alternations", 32'b111000101001101, 15);
        sleep();

        // en falling in the high phase after each side's pulse
        phases = '{MATCH, LEAD, 5.0, HALF - LEAD};
        phase_labels = '{"with the edge", "just after the edge", "mid-phase", "just before the fall"};
        for (int data = 0; data < 2; data++)
            foreach (phases[index]) begin
                fire_every_edge();
                high_phase_clear(data[0], phases[index], phase_labels[index]);
                #(2 * HALF);
            end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0) begin
            $display("sequencer_tb: %0d cases, PASS", cases);
            $finish;
        end else begin
            $fatal(1, "sequencer_tb: %0d cases, FAIL", cases);
        end
    end

endmodule
