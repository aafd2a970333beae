`timescale 1ns / 1ps

// Self-checking testbench of the wake sequencer

module sequencer_tb;

    localparam realtime HALF = 10.0;
    localparam realtime LEAD = 0.5;
    localparam realtime SHUT_DELAY = 3.0;
    localparam int RUN_EDGES = 8;
    localparam int SLEEP_PERIODS = 5;

    logic       clk = 1'b0;
    logic       en;
    logic [1:0] blank = 2'd0;
    wire        arm;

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
        .clk  (clk),
        .en   (en),
        .blank(blank),
        .arm  (arm)
    );

    // 50 MHz trigger copy, held at its level while stopped
    always #(HALF) if (running) clk = ~clk;

    always @(negedge clk) last_fall = $realtime;

    // unknown outputs
    always @(clk or arm)
        if (checking && $isunknown(arm)) begin
            unknown_outputs++;
            $display("%0t ns: arm is %b", $realtime, arm);
        end

    // arm moves on falling edges only, apart from the clear by en
    always @(arm)
        if (checking && !$isunknown(arm)) begin
            if (en !== 1'b1 && arm === 1'b1) begin
                failures++;
                $display("%0t ns: arm rose while en is low", $realtime);
            end else if (en === 1'b1 && $realtime != last_fall) begin
                failures++;
                $display("%0t ns: arm changed away from a falling edge of clk", $realtime);
            end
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
        #(0.001);
        if (arm !== 1'b0) begin
            failures++;
            $display("%0t ns: arm is %b just after en fell", $realtime, arm);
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

    initial begin : watchdog
        #(100us);
        $fatal(1, "sequencer_tb: time-out");
    end

    initial begin : run
        int fired;
        int second;
        string name;

        // power-up with en low and the clock running
        #1;
        en = 1'b0;
        #1;
        checking = 1'b1;
        if (arm !== 1'b0) begin
            failures++;
            $display("%0t ns: arm is %b after reset", $realtime, arm);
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
