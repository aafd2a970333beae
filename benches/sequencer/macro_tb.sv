`timescale 1ns / 1ps

// Self-checking sequencer testbench around the macro's event model

module macro_tb;

    localparam realtime PERIOD = 20.0;
    localparam realtime HALF = PERIOD / 2;
    localparam realtime NEAR = 0.05;
    localparam realtime MATCH = 0.001;
    localparam realtime RELEASE_NEAR = 0.1;
    localparam int RUN_EDGES = 8;
    localparam int PATTERN_EDGES = 16;
    localparam real TAU_HOLD = 13e-9;

    logic       trig = 1'b0;
    logic       en;
    logic [1:0] blank = 2'd0;
    logic       data = 1'b1;

    wire released, sq_cmos, data_n, pol, arm_a, arm_b, clamp_a, clamp_b, out, outb;
    int  pulses_a, partial_pulses_a, pulses_b, partial_pulses_b;

    real     t_trigger;
    real     tau_spike;
    real     t_release;
    real     threshold;
    realtime delay;
    realtime spike;

    bit      running = 1'b1;
    bit      checking = 1'b0;
    bit      in_case = 1'b0;
    bit      patterning = 1'b0;
    bit      fall_data = 1'b1;
    realtime last_sq_fall = -1.0;
    int      cases = 0;
    int      misses = 0;
    int      failures = 0;

    realtime trig_rises[$];
    realtime trig_falls[$];
    realtime en_times[$];
    bit      en_values[$];
    realtime data_times[$];
    bit      data_values[$];
    realtime pulse_starts[$];
    byte     pulse_sides[$];
    realtime expected_starts[$];
    byte     expected_sides[$];
    realtime seen_starts[$];
    byte     seen_sides[$];
    realtime window_rises[$];
    realtime window_falls[$];
    int      window_codes[$];

    pomspike_macro #(.TAU_HOLD(TAU_HOLD)) dut (
        .trig            (trig),
        .en              (en),
        .blank           (blank),
        .data            (data),
        .released        (released),
        .sq_cmos         (sq_cmos),
        .data_n          (data_n),
        .pol             (pol),
        .arm_a           (arm_a),
        .arm_b           (arm_b),
        .clamp_a         (clamp_a),
        .clamp_b         (clamp_b),
        .out             (out),
        .outb            (outb),
        .pulses_a        (pulses_a),
        .partial_pulses_a(partial_pulses_a),
        .pulses_b        (pulses_b),
        .partial_pulses_b(partial_pulses_b)
    );

    // 50 MHz trigger, held at its level while stopped
    always #(HALF) if (running) trig = ~trig;

    // records
    always @(posedge trig) trig_rises.push_back($realtime);
    always @(negedge trig) trig_falls.push_back($realtime);

    always @(en) begin
        en_times.push_back($realtime);
        en_values.push_back(en === 1'b1);
    end

    always @(data) begin
        data_times.push_back($realtime);
        data_values.push_back(data === 1'b1);
    end

    always @(posedge out) begin
        pulse_starts.push_back($realtime);
        pulse_sides.push_back("A");
    end

    always @(posedge outb) begin
        pulse_starts.push_back($realtime);
        pulse_sides.push_back("B");
    end

    always @(posedge en)
        if (in_case) begin
            window_rises.push_back($realtime);
            window_codes.push_back(int'(blank));
        end

    always @(negedge en)
        if (in_case) window_falls.push_back($realtime);

    // data as the sequencer registers it
    always @(negedge sq_cmos) begin
        last_sq_fall = $realtime;
        fall_data = data;
    end

    // no pulse while en is low, and none unknown
    task automatic check_pulse(input string name, input logic level);
        if (checking && level !== 1'b0) begin
            if (level !== 1'b1) begin
                failures++;
                $display("%0.3f ns: %s is %b", $realtime, name, level);
            end
            if (en !== 1'b1) begin
                failures++;
                $display("%0.3f ns: pulse at %s while en is %b", $realtime, name, en);
            end
        end
    endtask

    always @(out) check_pulse("out", out);
    always @(outb) check_pulse("outb", outb);

    // each pulse on the side of the data at the falling edge before it
    always @(posedge out)
        if (checking && (last_sq_fall < 0.0 || fall_data !== 1'b1)) begin
            failures++;
            $display("%0.3f ns: pulse at out after data %b at the falling edge", $realtime, fall_data);
        end

    always @(posedge outb)
        if (checking && (last_sq_fall < 0.0 || fall_data !== 1'b0)) begin
            failures++;
            $display("%0.3f ns: pulse at outb after data %b at the falling edge", $realtime, fall_data);
        end

    always @(arm_a or arm_b or sq_cmos or en)
        if (checking && ($isunknown(arm_a) || $isunknown(arm_b))) begin
            failures++;
            $display("%0.3f ns: arm_a is %b, arm_b is %b", $realtime, arm_a, arm_b);
        end

    // The clear is checked a picosecond after every fall of en, because the
    // arms and en change in the same time step.
    always @(negedge en)
        if (checking) begin
            #(MATCH);
            if (arm_a !== 1'b0 || arm_b !== 1'b0) begin
                failures++;
                $display("%0.3f ns: arm_a %b, arm_b %b just after en fell", $realtime, arm_a, arm_b);
            end
        end

    function automatic int blanked_edges(input int code);
        return (code == 0) ? 1 : code;
    endfunction

    // hold level at a time, from the record of en and an empty hold at the start
    function automatic real hold_at(input realtime now);
        real     level = 0.0;
        realtime from = 0.0;
        bit      charging = 1'b0;
        real     decay;
        for (int index = 0; index < en_times.size() && en_times[index] <= now; index++) begin
            decay = $exp(-(en_times[index] - from) * 1e-9 / TAU_HOLD);
            level = charging ? 1.0 - (1.0 - level) * decay : level * decay;
            from = en_times[index];
            charging = en_values[index];
        end
        decay = $exp(-(now - from) * 1e-9 / TAU_HOLD);
        return charging ? 1.0 - (1.0 - level) * decay : level * decay;
    endfunction

    function automatic bit trig_high_at(input realtime now);
        realtime rise = -1.0;
        realtime fall = -1.0;
        foreach (trig_rises[index])
            if (trig_rises[index] <= now)
                rise = trig_rises[index];
        foreach (trig_falls[index])
            if (trig_falls[index] <= now)
                fall = trig_falls[index];
        return rise > fall;
    endfunction

    function automatic bit data_at(input realtime now);
        bit value = 1'b1;
        foreach (data_times[index])
            if (data_times[index] <= now)
                value = data_values[index];
        return value;
    endfunction

    // side of the data at the last falling sq_cmos edge before a rising one
    function automatic byte side_before(input realtime edge_time);
        realtime fall = -1.0;
        foreach (trig_falls[index])
            if (trig_falls[index] + delay < edge_time)
                fall = trig_falls[index] + delay;
        return data_at(fall) ? "A" : "B";
    endfunction

    // Rising sq_cmos edges inside a window. The release takes the first clock
    // edge of its flop (a rising trig edge, or en rising while trig is high)
    // at which the hold has reached the threshold, and sq_cmos follows trig
    // from there. The first max(blank, 1) of these edges are blanked, the
    // synchroniser's own included. A pulse whose spike outlasts the window is
    // a partial pulse.
    task automatic expect_window(input realtime rise, input realtime fall, input int code,
                                 inout int full_a, inout int partial_a, inout int full_b,
                                 inout int partial_b, output realtime first);
        realtime release_time = -1.0;
        realtime edges[$];
        byte     side;

        if (trig_high_at(rise) && hold_at(rise) >= threshold)
            release_time = rise;
        foreach (trig_rises[index])
            if (release_time < 0.0 && trig_rises[index] > rise && trig_rises[index] < fall
                    && hold_at(trig_rises[index]) >= threshold)
                release_time = trig_rises[index];
        if (release_time >= 0.0) begin
            if (release_time + delay < fall)
                edges.push_back(release_time + delay);
            foreach (trig_rises[index])
                if (trig_rises[index] > release_time && trig_rises[index] + delay < fall)
                    edges.push_back(trig_rises[index] + delay);
        end

        first = -1.0;
        foreach (edges[index])
            if (index >= blanked_edges(code)) begin
                side = side_before(edges[index]);
                expected_starts.push_back(edges[index]);
                expected_sides.push_back(side);
                if (first < 0.0)
                    first = edges[index] - rise;
                if (fall - edges[index] < spike) begin
                    if (side == "A")
                        partial_a++;
                    else
                        partial_b++;
                end else begin
                    if (side == "A")
                        full_a++;
                    else
                        full_b++;
                end
            end
    endtask

    // first pulse seen in a window, as time after en, -1 for none
    function automatic realtime seen_first(input realtime rise, input realtime fall);
        realtime first = -1.0;
        foreach (seen_starts[index])
            if (seen_starts[index] > rise && seen_starts[index] < fall + MATCH && first < 0.0)
                first = seen_starts[index] - rise;
        return first;
    endfunction

    // Icarus mishandles queue arguments, so these read the module's own queues.
    function automatic string time_text(input realtime value);
        string text;
        if (value < 0.0)
            text = "none";
        else
            text = $sformatf("%0.3f", value);
        return text;
    endfunction

    function automatic string sides_text(input bit seen);
        string text = "";
        int    count = seen ? seen_sides.size() : expected_sides.size();
        for (int index = 0; index < count; index++)
            text = {text, $sformatf("%c", seen ? seen_sides[index] : expected_sides[index])};
        if (text.len() == 0)
            text = "none";
        return text;
    endfunction

    int begin_a, begin_partial_a, begin_b, begin_partial_b;

    task automatic begin_case(output realtime start);
        start = $realtime;
        begin_a = pulses_a;
        begin_partial_a = partial_pulses_a;
        begin_b = pulses_b;
        begin_partial_b = partial_pulses_b;
        window_rises.delete();
        window_falls.delete();
        window_codes.delete();
        in_case = 1'b1;
    endtask

    task automatic end_case(input string name, input realtime start);
        int      expected_a = 0;
        int      expected_partial_a = 0;
        int      expected_b = 0;
        int      expected_partial_b = 0;
        int      full_a = pulses_a - begin_a;
        int      partial_a = partial_pulses_a - begin_partial_a;
        int      full_b = pulses_b - begin_b;
        int      partial_b = partial_pulses_b - begin_partial_b;
        int      failed = 0;
        realtime first;
        string   firsts = "";
        string   firsts_expected = "";

        in_case = 1'b0;
        if (en !== 1'b0 || window_falls.size() != window_rises.size())
            $fatal(1, "macro_tb: case %s ends with en %b", name, en);

        expected_starts.delete();
        expected_sides.delete();
        seen_starts.delete();
        seen_sides.delete();
        foreach (window_rises[index]) begin
            expect_window(window_rises[index], window_falls[index], window_codes[index],
                          expected_a, expected_partial_a, expected_b, expected_partial_b, first);
            if (index > 0)
                firsts_expected = {firsts_expected, ", "};
            firsts_expected = {firsts_expected, time_text(first)};
        end
        foreach (pulse_starts[index])
            if (pulse_starts[index] >= start) begin
                seen_starts.push_back(pulse_starts[index]);
                seen_sides.push_back(pulse_sides[index]);
            end
        foreach (window_rises[index]) begin
            if (index > 0)
                firsts = {firsts, ", "};
            firsts = {firsts, time_text(seen_first(window_rises[index], window_falls[index]))};
        end

        // pulse times and sides
        if (seen_starts.size() != expected_starts.size()) begin
            failed++;
            $display("case %s: %0d pulses, expected %0d", name, seen_starts.size(),
                     expected_starts.size());
        end else begin
            foreach (seen_starts[index])
                if (seen_starts[index] < expected_starts[index] - MATCH
                        || seen_starts[index] > expected_starts[index] + MATCH
                        || seen_sides[index] != expected_sides[index]) begin
                    failed++;
                    $display("case %s: pulse %0d at %0.3f ns on side %c, expected at %0.3f ns on side %c",
                             name, index + 1, seen_starts[index], seen_sides[index],
                             expected_starts[index], expected_sides[index]);
                    break;
                end
        end

        // full and partial pulses, side by side
        if (full_a != expected_a || full_b != expected_b)
            failed++;
        if (partial_a != expected_partial_a || partial_b != expected_partial_b)
            failed++;

        cases++;
        failures += failed;
        if (failed > 0)
            misses++;
        $display("case %s: first pulse %s ns after en (expected %s), sides %s (expected %s), full %0d+%0d and partial %0d+%0d (expected %0d+%0d and %0d+%0d), %s",
                 name, firsts, firsts_expected, sides_text(1'b1), sides_text(1'b0), full_a, full_b, partial_a, partial_b, expected_a,
                 expected_b, expected_partial_a, expected_partial_b,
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

    function automatic string side_name(input bit value);
        return choose(value, "A", "B");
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

    // Data pattern with every transition and runs of both values, one value a
    // period. Each change comes at its own phase after the rising trig edge,
    // in turn over both halves of the period, and clear of the sq_cmos edges.
    localparam logic [15:0] PATTERN = 16'b1110001010011010;
    realtime data_phases[$];
    int      pattern_start = 0;

    int pattern_index = 0;
    int pattern_phase = 0;

    // Each change comes before the next rising edge, so the loop never misses one.
    initial begin : pattern
        forever begin
            @(posedge trig);
            if (patterning) begin
                #(data_phases[pattern_phase]);
                data = PATTERN[15 - (pattern_start + pattern_index) % 16];
                pattern_index++;
                pattern_phase = (pattern_phase + 1) % data_phases.size();
            end else begin
                pattern_index = 0;
            end
        end
    end

    // data toggling in power-down, which the NAND must stop
    task automatic toggle_data(input int count);
        repeat (count) begin
            #(PERIOD / 4);
            data = !data;
        end
    endtask

    initial begin : watchdog
        #(5ms);
        $fatal(1, "macro_tb: time-out");
    end

    initial begin : run
        realtime start;
        realtime phases[$];
        string   labels[$];
        int      edges;

        if (!$value$plusargs("t_trigger=%f", t_trigger))
            $fatal(1, "macro_tb: +t_trigger is missing");
        if (!$value$plusargs("tau_spike=%f", tau_spike))
            $fatal(1, "macro_tb: +tau_spike is missing");
        if (!$value$plusargs("t_release=%f", t_release))
            $fatal(1, "macro_tb: +t_release is missing");
        delay = t_trigger * 1s;
        spike = tau_spike * 1s;
        threshold = 1.0 - $exp(-t_release / TAU_HOLD);

        // The phases below sit 50 ps and half the trigger delay off the edges,
        // so both delays must leave room for them inside a half period.
        if (delay < 0.004 || spike < 0.004 || delay + spike + 2 * NEAR > HALF - NEAR)
            $fatal(1, "macro_tb: t_trigger %0.3f ns and tau_spike %0.3f ns leave no room for the phases",
                   delay, spike);
        if (t_release * 1s < 2 * RELEASE_NEAR || t_release * 1s > PERIOD - 2 * RELEASE_NEAR)
            $fatal(1, "macro_tb: the wake phases need a release time inside one period, not %0.3f ns",
                   t_release * 1s);
        $display("macro_tb: t_trigger %0.3f ns, tau_spike %0.3f ns, release %0.3f ns after en",
                 delay, spike, t_release * 1s);
        data_phases = '{delay + NEAR, 2.5, 5.0, 7.5, HALF + delay - NEAR, HALF + delay + NEAR,
                        12.5, 15.0, 17.5, PERIOD - NEAR};

        // power-up with en low and the trigger running
        #1;
        en = 1'b0;
        #1;
        checking = 1'b1;
        settle();

        // en phases over one period, from the rising edge of trig
        // The last two put the next rising edge just past the release time and
        // just short of it. The hold, empty to within 0.3 %, then crosses within
        // 0.04 ns of the release time, well inside RELEASE_NEAR.
        phases = '{delay / 2, delay + NEAR, 2.5, 5.0, 7.5, HALF - NEAR, HALF + delay / 2,
                   HALF + delay + NEAR, 12.5, 15.0, 17.5, PERIOD - NEAR,
                   PERIOD - t_release * 1s - RELEASE_NEAR, PERIOD - t_release * 1s + RELEASE_NEAR};
        labels = '{"between trig and sq_cmos rise", "just after sq_cmos rise", "high", "high",
                   "high", "just before trig fall", "between trig and sq_cmos fall",
                   "just after sq_cmos fall", "low", "low", "low", "just before trig rise",
                   "next edge just after the release", "next edge just before the release"};

        // every code at every phase
        for (int code = 0; code < 4; code++)
            foreach (phases[index]) begin
                blank = 2'(code);
                settle();
                begin_case(start);
                wake_at(phases[index]);
                rises(RUN_EDGES);
                #5 en = 1'b0;
                settle();
                end_case($sformatf("wake code %0d en %0.3f ns after trig rise (%s)",
                                   code, phases[index], labels[index]), start);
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
                    begin_case(start);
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
                                       code, edges, choose(long_sleep, "3 periods", "3 ns")), start);
                end

        // sleep while pulsing, trig high or low
        for (int code = 0; code < 4; code++)
            for (int low = 0; low < 2; low++)
                for (int long_sleep = 0; long_sleep < 2; long_sleep++) begin
                    blank = 2'(code);
                    settle();
                    begin_case(start);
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
                             start);
                end

        // en released between the edges after a pulse on either side, data
        // toggling in the sleep that follows
        phases = '{delay + spike / 2, delay + spike + NEAR, 5.0, HALF + delay - NEAR,
                   HALF + delay + NEAR, 15.0, PERIOD - NEAR, PERIOD + delay / 2};
        labels = '{"during a spike", "just after a spike", "sq_cmos high",
                   "just before sq_cmos fall", "just after sq_cmos fall", "sq_cmos low",
                   "just before trig rise", "between trig and sq_cmos rise"};
        for (int code = 0; code < 4; code++)
            for (int side = 1; side >= 0; side--)
                foreach (phases[index]) begin
                    blank = 2'(code);
                    data = side[0];
                    settle();
                    begin_case(start);
                    wake_at(5.0);
                    rises(blanked_edges(code) + 2);
                    sleep_at(phases[index]);
                    toggle_data(12);
                    end_case($sformatf("release code %0d side %s en %0.3f ns after trig rise (%s)",
                                       code, side_name(side[0]), phases[index], labels[index]),
                             start);
                    data = 1'b1;
                end

        // a data pattern through the wake and the pulses, at both ends of the phases
        for (int code = 0; code < 4; code++)
            for (int late = 0; late < 2; late++) begin
                blank = 2'(code);
                settle();
                pattern_start = 4 * code + 2 * late;
                begin_case(start);
                patterning = 1'b1;
                wake_at(late ? PERIOD - NEAR : 5.0);
                rises(blanked_edges(code) + PATTERN_EDGES);
                #5 en = 1'b0;
                patterning = 1'b0;
                settle();
                end_case($sformatf("pattern code %0d en %s", code,
                                   choose(late, "just before trig rise", "5.000 ns after trig rise")),
                         start);
                data = 1'b1;
            end

        // trigger stopped low or high during sleep, woken before or after it restarts
        for (int code = 0; code < 4; code++)
            for (int high = 0; high < 2; high++)
                for (int stopped_wake = 0; stopped_wake < 2; stopped_wake++) begin
                    blank = 2'(code);
                    settle();
                    begin_case(start);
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
                             start);
                end

        checking = 1'b0;
        $display("macro_tb: %0d cases, %0d missed, %0d failed checks", cases, misses, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
