`timescale 1ns/1ps

// Gain controller against a cycle-level model of its specified behaviour
module ctrl_bench_tb;

    typedef enum logic [1:0] {AUTO, HIGH, LOW, HOLD} mode_code;

    // specified behaviour
    localparam int ENTER_HIGHS = 2, LEAVE_LOWS = 16, SETTLE_CYCLES = 4, MODE_LATENCY = 3;

    localparam int RANDOM_CYCLES = 20000, CYCLE_LIMIT = 50000, LISTED_FAILURES = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = AUTO;
    logic       cmp = 1'b0;
    logic       lna_low, ref_low, gain_state;

    agc_ctrl dut (.*);

    always #5 clk = !clk;

    // reference model
    logic [1:0] mode_seen [1:3];
    logic       cmp_seen [1:2];
    logic [1:0] model_mode;
    logic       model_low;
    int         quiet_left;
    int         streak;
    int         auto_entries = 0;
    int         auto_releases = 0;

    always @(posedge clk or negedge rst_n) begin : model
        logic change;
        if (!rst_n) begin
            mode_seen[1] = AUTO;
            mode_seen[2] = AUTO;
            mode_seen[3] = AUTO;
            cmp_seen[1]  = 1'b0;
            cmp_seen[2]  = 1'b0;
            model_mode   = AUTO;
            model_low    = 1'b0;
            quiet_left   = 0;
            streak       = 0;
        end else begin
            // Index n holds the pins as sampled n edges ago, so index 2 is the synchronised value.
            if (mode_seen[2] == mode_seen[3])
                model_mode = mode_seen[2];

            if (model_mode == AUTO && quiet_left == 0 && cmp_seen[2] != model_low)
                streak++;
            else
                streak = 0;

            case (model_mode)
                AUTO:    change = streak == (model_low ? LEAVE_LOWS : ENTER_HIGHS);
                HIGH:    change = model_low;
                LOW:     change = !model_low;
                default: change = 1'b0;
            endcase

            if (quiet_left > 0)
                quiet_left--;
            if (change) begin
                if (model_mode == AUTO && model_low)
                    auto_releases++;
                else if (model_mode == AUTO)
                    auto_entries++;
                model_low  = !model_low;
                quiet_left = SETTLE_CYCLES;
                streak     = 0;
            end

            mode_seen[3] = mode_seen[2];
            mode_seen[2] = mode_seen[1];
            mode_seen[1] = mode;
            cmp_seen[2]  = cmp_seen[1];
            cmp_seen[1]  = cmp;
        end
    end

    // comparison and watchdog
    int    cycle = 0;
    bit    checking = 1'b0;
    int    failures = 0;
    int    compared_cycles = 0;
    string case_name = "start";

    task automatic fail(input string what);
        failures++;
        if (failures <= LISTED_FAILURES)
            $display("failure in cycle %0d, %s: %s", cycle, case_name, what);
        else if (failures == LISTED_FAILURES + 1)
            $display("further failures not listed");
    endtask

    always @(negedge clk) begin
        cycle++;
        if (checking) begin
            compared_cycles++;
            if (lna_low !== model_low || ref_low !== model_low || gain_state !== model_low)
                fail($sformatf("lna_low %b ref_low %b gain_state %b, model %b",
                               lna_low, ref_low, gain_state, model_low));
        end
        if (cycle >= CYCLE_LIMIT) begin
            fail($sformatf("watchdog, stimulus unfinished after %0d cycles", CYCLE_LIMIT));
            finish_run();
        end
    end

    // stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic hold_cmp(input logic level, input int count);
        cmp = level;
        cycles(count);
    endtask

    task automatic expect_state(input logic low, input string what);
        if (gain_state !== low)
            fail($sformatf("%s, gain_state %b where %b is specified", what, gain_state, low));
    endtask

    // Rising edges up to and including the one that changes the state, 0 if none within the limit
    task automatic edges_to_change(input int limit, output int edges);
        logic start;
        start = gain_state;
        edges = 0;
        for (int edge_count = 1; edge_count <= limit && edges == 0; edge_count++) begin
            @(posedge clk);
            #0.1;
            if (gain_state !== start)
                edges = edge_count;
        end
    endtask

    // Two synchroniser edges come before the run of samples that changes the state.
    task automatic time_step(input logic level, input int specified, input string since);
        int edges;
        cmp = level;
        edges_to_change(specified + 8, edges);
        if (edges != specified)
            fail($sformatf("state changed on rising edge %0d after %s, %0d specified",
                           edges, since, specified));
        @(negedge clk);
        $display("%s: state changes on rising edge %0d after %s", case_name, edges, since);
    endtask

    task automatic go_high();
        hold_cmp(1'b0, 24);
        expect_state(1'b0, "steady low comparator");
    endtask

    task automatic go_low();
        hold_cmp(1'b1, 12);
        expect_state(1'b1, "steady high comparator");
    endtask

    task automatic restart();
        mode = AUTO;
        cmp  = 1'b0;
        #2 rst_n = 1'b0;
        cycles(3);
        #2 rst_n = 1'b1;
        cycles(2);
    endtask

    // mode changes
    int latency_low = 1000;
    int latency_high = 0;
    int timed_changes = 0;

    task automatic settle_in(input logic [1:0] start_mode, input logic level);
        mode = AUTO;
        cmp  = level;
        cycles(26);
        mode = start_mode;
        cycles(8);
    endtask

    // Order 0 moves both pins at a falling edge. Orders 1 and 2 move bit 0 or bit 1
    // 1 ns before a rising edge and the other bit 1 ns after it. Where only the early
    // bit differs, the straddled edge is the first to sample the new code.
    task automatic change_mode(input logic [1:0] next_mode, input int order);
        int   edges, latency;
        logic forced_change, straddled;
        forced_change = (next_mode == HIGH && model_low) || (next_mode == LOW && !model_low);
        straddled     = order != 0 && mode[2 - order] == next_mode[2 - order];
        if (order == 0) begin
            mode = next_mode;
        end else begin
            @(posedge clk);
            #9 mode[order - 1] = next_mode[order - 1];
            @(posedge clk);
            #1 mode[2 - order] = next_mode[2 - order];
        end

        edges_to_change(12, edges);
        latency = straddled ? edges : edges - 1;
        if (forced_change) begin
            timed_changes++;
            if (latency < latency_low)
                latency_low = latency;
            if (latency > latency_high)
                latency_high = latency;
            if (edges == 0 || latency != MODE_LATENCY)
                fail($sformatf("forced state %0d clocks after the sampling edge, %0d specified",
                               latency, MODE_LATENCY));
        end
        @(negedge clk);
        cycles(30);
    endtask

    // seeded random stimulus
    int unsigned random_state = 32'h1234_5678;
    int          cmp_left = 0;
    int          mode_left = 0;
    logic [1:0]  mode_before = AUTO;
    logic [1:0]  next_mode;
    logic        next_cmp;

    // xorshift32 with a fixed seed, so every run draws the same stimulus
    function automatic int draw(input int low, input int high);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return low + int'(random_state % (high - low + 1));
    endfunction

    function automatic int run_length();
        int pick;
        pick = draw(0, 9);
        if (pick < 5)
            return draw(1, 4);
        else if (pick < 8)
            return draw(12, 20);
        else
            return draw(20, 60);
    endfunction

    function automatic logic [1:0] random_mode();
        int pick;
        pick = draw(0, 9);
        return pick < 4 ? AUTO : pick < 6 ? HIGH : pick < 8 ? LOW : HOLD;
    endfunction

    // An offset into the cycle that keeps 0.5 ns clear of the rising edge, at 5 ns
    function automatic real offset_ns();
        int picoseconds;
        picoseconds = draw(0, 7999);
        if (picoseconds >= 4500)
            picoseconds += 1000;
        return picoseconds / 1000.0;
    endfunction

    task automatic random_reset();
        int held;
        held = draw(0, 3);
        #(draw(500, 2000) / 1000.0) rst_n = 1'b0;
        if (held == 0) begin
            #(draw(500, 2000) / 1000.0) rst_n = 1'b1;
        end else begin
            cycles(held);
            #(draw(5500, 8900) / 1000.0) rst_n = 1'b1;
        end
        @(negedge clk);
    endtask

    task automatic random_cycle();
        real cmp_at, bit0_at, bit1_at;

        if (cmp_left == 0) begin
            next_cmp = !cmp;
            cmp_left = run_length();
        end
        cmp_left--;

        // One new code in ten lasts about a cycle, so the code filter sees short codes too.
        next_mode = mode;
        if (mode_left > 0) begin
            mode_left--;
            if (mode_left == 0)
                next_mode = mode_before;
        end else if (draw(0, 99) == 0) begin
            mode_before = mode;
            next_mode   = random_mode();
            mode_left   = draw(0, 9) == 0 ? 1 : 0;
        end

        cmp_at  = offset_ns();
        bit0_at = offset_ns();
        bit1_at = offset_ns();
        fork
            #(cmp_at) cmp = next_cmp;
            #(bit0_at) mode[0] = next_mode[0];
            #(bit1_at) mode[1] = next_mode[1];
        join
        @(negedge clk);

        if (draw(0, 1499) == 0)
            random_reset();
    endtask

    task automatic finish_run();
        $display("automatic entries %0d, automatic releases %0d", auto_entries, auto_releases);
        $display("mode to state latency %0d to %0d clocks over %0d forced changes, %0d specified",
                 latency_low, latency_high, timed_changes, MODE_LATENCY);
        $display("failures = %0d", failures);
        $display("compared_cycles = %0d", compared_cycles);
        $finish;
    endtask

    initial begin
        cycles(3);
        #2 rst_n = 1'b1;
        checking = 1'b1;
        cycles(4);

        // attack
        case_name = "attack";
        hold_cmp(1'b1, 1);
        hold_cmp(1'b0, 20);
        expect_state(1'b0, "one high");
        hold_cmp(1'b1, 2);
        hold_cmp(1'b0, 2);
        expect_state(1'b1, "two highs");
        go_high();
        time_step(1'b1, ENTER_HIGHS + 2, "the comparator rises");

        // release
        case_name = "release";
        go_low();
        hold_cmp(1'b0, 15);
        hold_cmp(1'b1, 4);
        expect_state(1'b1, "15 lows");
        time_step(1'b0, LEAVE_LOWS + 2, "the comparator falls");

        // Each release below lands on rising edge 17 of its run of lows, so the highs that
        // follow at once reach the state logic during the hold-off.
        case_name = "hold-off";
        for (int highs = 4; highs <= 6; highs++) begin
            go_low();
            hold_cmp(1'b0, 16);
            hold_cmp(1'b1, highs);
            hold_cmp(1'b0, 3);
            expect_state(highs == 6, $sformatf("%0d highs straight after a release", highs));
        end
        // The lows reach the state logic from the entry on, so the hold-off takes the first four.
        go_high();
        hold_cmp(1'b1, 2);
        hold_cmp(1'b0, 2);
        expect_state(1'b1, "two highs before a run of lows");
        time_step(1'b0, LEAVE_LOWS + SETTLE_CYCLES, "the entry");
        go_low();

        case_name = "mode changes";
        for (int level = 0; level < 2; level++)
            for (int from_mode = 0; from_mode < 4; from_mode++)
                for (int to_mode = 0; to_mode < 4; to_mode++)
                    for (int order = 0; order < 3; order++)
                        if (to_mode != from_mode) begin
                            settle_in(from_mode, level);
                            change_mode(to_mode, order);
                        end
        if (timed_changes == 0)
            fail("no forced change was timed");

        case_name = "reset in a run";
        restart();
        go_low();
        #3 rst_n = 1'b0;
        #0.5 expect_state(1'b0, "reset asserted between clock edges");
        cycles(3);
        #2 rst_n = 1'b1;
        cycles(10);
        go_high();
        hold_cmp(1'b1, 1);
        #2 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        hold_cmp(1'b1, 1);
        hold_cmp(1'b0, 10);
        expect_state(1'b0, "one high either side of a reset pulse");
        mode = LOW;
        cycles(2);
        #7 rst_n = 1'b0;
        cycles(2);
        #7 rst_n = 1'b1;
        cycles(12);
        mode = HIGH;
        cycles(1);
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        cycles(12);
        restart();

        case_name = "chattering comparator";
        go_high();
        for (int toggle = 0; toggle < 100; toggle++)
            hold_cmp(toggle % 2 == 0, 1);
        hold_cmp(1'b0, 3);
        expect_state(1'b0, "comparator toggling every cycle");
        for (int toggle = 0; toggle < 40; toggle++)
            hold_cmp(toggle % 2 == 0, 2);
        expect_state(1'b1, "comparator toggling every two cycles");
        hold_cmp(1'b1, 2);
        for (int burst = 0; burst < 8; burst++) begin
            hold_cmp(1'b0, 15);
            hold_cmp(1'b1, 1);
        end
        expect_state(1'b1, "15 lows between single highs");
        // A 3.141 ns period meets no rising edge for thousands of toggles.
        for (int state = 0; state < 2; state++) begin
            if (state == 0)
                go_high();
            else
                go_low();
            for (int toggle = 0; toggle < 600; toggle++)
                #3.141 cmp = !cmp;
            @(negedge clk);
        end

        case_name = "random";
        restart();
        for (int count = 0; count < RANDOM_CYCLES; count++)
            random_cycle();
        cycles(2);

        if (auto_entries == 0 || auto_releases == 0)
            fail("the stimulus never changed the state in automatic mode");
        finish_run();
    end

endmodule
