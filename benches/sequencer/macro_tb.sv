`timescale 1ns / 1ps

// Self-checking sequencer testbench around the macro's event model

module macro_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime HALF = PERIOD / 2;
    localparam realtime NEAR = 0.05;
    localparam realtime MATCH = 0.001;
    localparam int RUN_EDGES = 8;

    logic       trig = 1'b0;
    logic       en;
    logic [1:0] blank = 2'd0;

    wire sq_cmos, arm, clamp, out;
    int  pulses, partial_pulses;

    real     t_trigger;
    real     tau_spike;
    realtime delay;
    realtime spike;

    bit running = 1'b1;
    bit checking = 1'b0;
    bit in_case = 1'b0;
    int cases = 0;
    int misses = 0;
    int failures = 0;

    realtime trig_rises[$];
    realtime pulse_starts[$];
    realtime expected_starts[$];
    realtime seen_starts[$];
    realtime window_rises[$];
    realtime window_falls[$];
    int      window_codes[$];

    pomspike_macro dut (
        .trig          (trig),
        .en            (en),
        .blank         (blank),
        .sq_cmos       (sq_cmos),
        .arm           (arm),
        .clamp         (clamp),
        .out           (out),
        .pulses        (pulses),
        .partial_pulses(partial_pulses)
    );

    // 50 MHz trigger, held at its level while stopped
    always #(HALF) if (running) trig = ~trig;

    // records
    always @(posedge trig) trig_rises.push_back($realtime);

    always @(posedge out) pulse_starts.push_back($realtime);

    always @(posedge en)
        if (in_case) begin
            window_rises.push_back($realtime);
            window_codes.push_back(int'(blank));
        end

    always @(negedge en)
        if (in_case) window_falls.push_back($realtime);

    // no pulse while en is low, and none unknown
    always @(out)
        if (checking && out !== 1'b0) begin
            if (out !== 1'b1) begin
                failures++;
                $display("%0.3f ns: out is %b", $realtime, out);
            end
            if (en !== 1'b1) begin
                failures++;
                $display("%0.3f ns: pulse while en is %b", $realtime, en);
            end
        end

    always @(arm or sq_cmos or en)
        if (checking && $isunknown(arm)) begin
            failures++;
            $display("%0.3f ns: arm is %b", $realtime, arm);
        end

    // The clear is checked a picosecond after every fall of en, because arm
    // and en change in the same time step.
    always @(negedge en)
        if (checking) begin
            #(MATCH);
            if (arm !== 1'b0) begin
                failures++;
                $display("%0.3f ns: arm is %b just after en fell", $realtime, arm);
            end
        end

    function automatic int blanked_edges(input int code);
        return (code == 0) ? 1 : code;
    endfunction

    // Rising sq_cmos edges inside a window, found from the trigger's own record.
    // The first max(blank, 1) of them are blanked, the synchroniser's own edge
    // included. A pulse whose spike outlasts the window is a partial pulse.
    task automatic expect_window(input realtime rise, input realtime fall, input int code,
                                 inout int full, inout int partial, output int first);
        realtime edge_time;
        int      edges = 0;
        first = 0;
        for (int index = 0; index < trig_rises.size(); index++) begin
            edge_time = trig_rises[index] + delay;
            if (edge_time > rise && edge_time < fall) begin
                edges++;
                if (edges > blanked_edges(code)) begin
                    expected_starts.push_back(edge_time);
                    if (first == 0)
                        first = edges;
                    if (fall - edge_time < spike)
                        partial++;
                    else
                        full++;
                end
            end
        end
    endtask

    // edge number of a window's first pulse seen, 0 for none and -1 off the edges
    function automatic int seen_first(input realtime rise, input realtime fall);
        realtime first = -1.0;
        realtime edge_time;
        int      edges = 0;
        int      number = 0;
        for (int index = 0; index < seen_starts.size(); index++)
            if (seen_starts[index] > rise && seen_starts[index] < fall + MATCH && first < 0.0)
                first = seen_starts[index];
        if (first >= 0.0)
            number = -1;
        for (int index = 0; index < trig_rises.size(); index++) begin
            edge_time = trig_rises[index] + delay;
            if (edge_time > rise && edge_time < fall) begin
                edges++;
                if (number < 0 && edge_time > first - MATCH && edge_time < first + MATCH)
                    number = edges;
            end
        end
        return number;
    endfunction

    task automatic begin_case(output realtime start, output int full, output int partial);
        start = $realtime;
        full = pulses;
        partial = partial_pulses;
        window_rises.delete();
        window_falls.delete();
        window_codes.delete();
        in_case = 1'b1;
    endtask

    task automatic end_case(input string name, input realtime start, input int full_before,
                            input int partial_before);
        int    expected_full = 0;
        int    expected_partial = 0;
        int    full = pulses - full_before;
        int    partial = partial_pulses - partial_before;
        int    failed = 0;
        int    first;
        string firsts = "";
        string firsts_expected = "";

        in_case = 1'b0;
        if (en !== 1'b0 || window_falls.size() != window_rises.size())
            $fatal(1, "macro_tb: case %s ends with en %b", name, en);

        expected_starts.delete();
        seen_starts.delete();
        for (int index = 0; index < window_rises.size(); index++) begin
            expect_window(window_rises[index], window_falls[index], window_codes[index],
                          expected_full, expected_partial, first);
            if (index > 0)
                firsts_expected = {firsts_expected, ", "};
            firsts_expected = {firsts_expected, $sformatf("%0d", first)};
        end
        for (int index = 0; index < pulse_starts.size(); index++)
            if (pulse_starts[index] >= start)
                seen_starts.push_back(pulse_starts[index]);
        for (int index = 0; index < window_rises.size(); index++) begin
            if (index > 0)
                firsts = {firsts, ", "};
            firsts = {firsts, $sformatf("%0d", seen_first(window_rises[index], window_falls[index]))};
        end

        // pulse times
        if (seen_starts.size() != expected_starts.size()) begin
            failed++;
            $display("case %s: %0d pulses, expected %0d", name, seen_starts.size(),
                     expected_starts.size());
        end else begin
            for (int index = 0; index < seen_starts.size(); index++)
                if (seen_starts[index] < expected_starts[index] - MATCH
                        || seen_starts[index] > expected_starts[index] + MATCH) begin
                    failed++;
                    $display("case %s: pulse %0d at %0.3f ns, expected at %0.3f ns", name,
                             index + 1, seen_starts[index], expected_starts[index]);
                    break;
                end
        end

        // full and partial pulses
        if (full != expected_full)
            failed++;
        if (partial != expected_partial)
            failed++;

        cases++;
        failures += failed;
        if (failed > 0)
            misses++;
        $display("case %s: first pulse at edge %s (expected %s), %0d full and %0d partial (expected %0d and %0d), %s",
                 name, firsts, firsts_expected, full, partial, expected_full, expected_partial,
                 choose(failed == 0, "ok", "MISS"));
    endtask

    // Icarus pads a ?: of two strings to the longer one.
    function automatic string choose(input bit first, input string if_true, input string if_false);
        string chosen;
        if (first)
            chosen = if_true;
        else
            chosen = if_false;
        return chosen;
    endfunction

    task automatic rises(input int count);
        repeat (count) @(posedge trig);
    endtask

    // en rises a given time after a rising edge of trig
    task automatic wake_at(input realtime phase);
        @(posedge trig);
        #(phase);
        en = 1'b1;
    endtask

    task automatic sleep_at(input realtime phase);
        @(posedge trig);
        #(phase);
        en = 1'b0;
    endtask

    task automatic settle();
        #(2 * PERIOD);
    endtask

    initial begin : watchdog
        #(2ms);
        $fatal(1, "macro_tb: time-out");
    end

    initial begin : run
        realtime start;
        int      full;
        int      partial;
        realtime phases[$];
        string   labels[$];
        int      edges;

        if (!$value$plusargs("t_trigger=%f", t_trigger))
            $fatal(1, "macro_tb: +t_trigger is missing");
        if (!$value$plusargs("tau_spike=%f", tau_spike))
            $fatal(1, "macro_tb: +tau_spike is missing");
        delay = t_trigger * 1s;
        spike = tau_spike * 1s;

        // The phases below sit 50 ps and half the trigger delay off the edges,
        // so both delays must leave room for them inside a half period.
        if (delay < 0.004 || spike < 0.004 || delay + spike + 2 * NEAR > HALF - NEAR)
            $fatal(1, "macro_tb: t_trigger %0.3f ns and tau_spike %0.3f ns leave no room for the phases",
                   delay, spike);
        $display("macro_tb: t_trigger %0.3f ns, tau_spike %0.3f ns", delay, spike);

        // power-up with en low and the trigger running
        #1;
        en = 1'b0;
        #1;
        checking = 1'b1;
        settle();

        // en phases over one period, from the rising edge of trig
        phases = '{delay / 2, delay + NEAR, 2.5, 5.0, 7.5, HALF - NEAR, HALF + delay / 2,
                   HALF + delay + NEAR, 12.5, 15.0, 17.5, PERIOD - NEAR};
        labels = '{"between trig and sq_cmos rise", "just after sq_cmos rise", "high", "high",
                   "high", "just before trig fall", "between trig and sq_cmos fall",
                   "just after sq_cmos fall", "low", "low", "low", "just before trig rise"};

        // every code at every phase
        for (int code = 0; code < 4; code++)
            foreach (phases[index]) begin
                blank = 2'(code);
                settle();
                begin_case(start, full, partial);
                wake_at(phases[index]);
                rises(RUN_EDGES);
                #5 en = 1'b0;
                settle();
                end_case($sformatf("wake code %0d en %0.3f ns after trig rise (%s)",
                                   code, phases[index], labels[index]), start, full, partial);
            end

        // sleep during blanking, after the first edge and after the last blanked one
        for (int code = 0; code < 4; code++)
            for (int late = 0; late < 2; late++)
                for (int long_sleep = 0; long_sleep < 2; long_sleep++) begin
                    edges = late ? blanked_edges(code) : 1;
                    if (late && edges == 1)
                        continue;
                    blank = 2'(code);
                    settle();
                    begin_case(start, full, partial);
                    wake_at(5.0);
                    rises(edges);
                    #5 en = 1'b0;
                    if (long_sleep)
                        #(3 * PERIOD + 5.0);
                    else
                        #3;
                    en = 1'b1;
                    rises(RUN_EDGES);
                    #5 en = 1'b0;
                    settle();
                    end_case($sformatf("sleep code %0d during blanking after edge %0d for %s",
                                       code, edges, choose(long_sleep, "3 periods", "3 ns")),
                             start, full, partial);
                end

        // sleep while pulsing, trig high or low
        for (int code = 0; code < 4; code++)
            for (int low = 0; low < 2; low++)
                for (int long_sleep = 0; long_sleep < 2; long_sleep++) begin
                    blank = 2'(code);
                    settle();
                    begin_case(start, full, partial);
                    wake_at(5.0);
                    rises(blanked_edges(code) + 2);
                    #(low ? 15.0 : 5.0) en = 1'b0;
                    if (long_sleep)
                        #(3 * PERIOD);
                    else
                        #3;
                    en = 1'b1;
                    rises(RUN_EDGES);
                    #5 en = 1'b0;
                    settle();
                    end_case($sformatf("sleep code %0d while pulsing, trig %s, for %s", code,
                                       choose(low, "low", "high"), choose(long_sleep, "3 periods", "3 ns")),
                             start, full, partial);
                end

        // en released between the edges
        phases = '{delay + spike / 2, delay + spike + NEAR, 5.0, HALF + delay - NEAR,
                   HALF + delay + NEAR, 15.0, PERIOD - NEAR, PERIOD + delay / 2};
        labels = '{"during a spike", "just after a spike", "sq_cmos high",
                   "just before sq_cmos fall", "just after sq_cmos fall", "sq_cmos low",
                   "just before trig rise", "between trig and sq_cmos rise"};
        for (int code = 0; code < 4; code++)
            foreach (phases[index]) begin
                blank = 2'(code);
                settle();
                begin_case(start, full, partial);
                wake_at(5.0);
                rises(blanked_edges(code) + 2);
                sleep_at(phases[index]);
                #(3 * PERIOD);
                end_case($sformatf("release code %0d en %0.3f ns after trig rise (%s)",
                                   code, phases[index], labels[index]), start, full, partial);
            end

        // trigger stopped low or high during sleep, woken before or after it restarts
        for (int code = 0; code < 4; code++)
            for (int high = 0; high < 2; high++)
                for (int stopped_wake = 0; stopped_wake < 2; stopped_wake++) begin
                    blank = 2'(code);
                    settle();
                    begin_case(start, full, partial);
                    wake_at(5.0);
                    rises(blanked_edges(code) + 2);
                    if (high)
                        @(posedge trig);
                    else
                        @(negedge trig);
                    #3;
                    en = 1'b0;
                    running = 1'b0;
                    #(3 * PERIOD);
                    if (stopped_wake) begin
                        en = 1'b1;
                        #(2 * PERIOD);
                        running = 1'b1;
                        rises(RUN_EDGES);
                        #5 en = 1'b0;
                    end else begin
                        running = 1'b1;
                        #(2 * PERIOD);
                        wake_at(5.0);
                        rises(RUN_EDGES);
                        #5 en = 1'b0;
                    end
                    settle();
                    end_case($sformatf("stop code %0d trig held %s, en rises %s", code,
                                       choose(high, "high", "low"),
                                       choose(stopped_wake, "while stopped", "after restart")),
                             start, full, partial);
                end

        checking = 1'b0;
        $display("macro_tb: %0d cases, %0d missed", cases, misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
