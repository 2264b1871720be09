`timescale 1ns/1ps

// Mode changes with the two pins skewed across a clock edge, and one-edge glitches
module ctrl_modes_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [1:0] mode = 2'b00;
    logic       lna_low, ref_low, gain_state;

    agc_ctrl dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .cmp(cmp),
        .lna_low(lna_low), .ref_low(ref_low), .gain_state(gain_state)
    );

    always #5 clk = !clk;

    // Automatic mode first, so that the comparator level sets the state that a later hold keeps
    task automatic settle(input logic [1:0] start_mode, input logic level);
        rst_n = 1'b0;
        mode  = 2'b00;
        cmp   = level;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        mode = start_mode;
        repeat (40) @(negedge clk);
    endtask

    // State changes over 40 edges. Edge 0 is the first edge after both pins have
    // changed, and edge -1 the one that the skew or glitch straddles.
    task automatic watch(input logic start, output int changes, output int first_change);
        logic state;
        state        = start;
        changes      = gain_state != state;
        first_change = changes ? -1 : 1000;
        state        = gain_state;
        for (int edge_index = 0; edge_index < 40; edge_index++) begin
            @(posedge clk);
            #1;
            if (gain_state != state) begin
                if (changes == 0)
                    first_change = edge_index;
                changes++;
                state = gain_state;
            end
        end
    endtask

    task automatic report(input string kind, input logic [1:0] from_mode, input logic [1:0] to_mode,
                          input int first_bit, input logic level, input logic start,
                          input int changes, input int first_change);
        $display("%s from=%b to=%b first_bit=%0d cmp=%b start=%b end=%b changes=%0d first_change=%0d",
                 kind, from_mode, to_mode, first_bit, level, start, gain_state, changes, first_change);
    endtask

    // Pins set to first_code before one edge and to second_code after it, then the state watched
    task automatic across_edge(input string kind, input logic [1:0] from_mode, input logic [1:0] to_mode,
                               input int first_bit, input logic level,
                               input logic [1:0] first_code, input int first_delay,
                               input logic [1:0] second_code, input int second_delay);
        logic start;
        int   changes, first_change;
        settle(from_mode, level);
        start = gain_state;
        @(posedge clk);
        #(first_delay) mode = first_code;
        @(posedge clk);
        #(second_delay) mode = second_code;
        watch(start, changes, first_change);
        report(kind, from_mode, to_mode, first_bit, level, start, changes, first_change);
    endtask

    logic start;
    int   changes, first_change;

    initial begin
        // every change, bit 0 or bit 1 first, 1 ns either side of an edge
        for (int level = 0; level < 2; level++)
            for (int from_mode = 0; from_mode < 4; from_mode++)
                for (int to_mode = 0; to_mode < 4; to_mode++)
                    for (int first_bit = 0; first_bit < 2; first_bit++) begin
                        logic [1:0] halfway;
                        if (to_mode == from_mode)
                            continue;
                        halfway            = from_mode;
                        halfway[first_bit] = to_mode[first_bit];
                        across_edge("change", from_mode, to_mode, first_bit, level, halfway, 9, to_mode, 1);
                    end

        // a code held across one edge only
        for (int level = 0; level < 2; level++)
            for (int from_mode = 0; from_mode < 4; from_mode++)
                for (int glitch = 0; glitch < 4; glitch++)
                    if (glitch != from_mode)
                        across_edge("glitch", from_mode, glitch, 0, level, glitch, 7, from_mode, 3);

        // reset with the pins already set
        for (int level = 0; level < 2; level++)
            for (int reset_mode = 0; reset_mode < 4; reset_mode++) begin
                rst_n = 1'b0;
                mode  = reset_mode;
                cmp   = level;
                repeat (2) @(negedge clk);
                start = gain_state;
                rst_n = 1'b1;
                watch(start, changes, first_change);
                report("reset", reset_mode, reset_mode, 0, level, start, changes, first_change);
            end

        $display("done");
        $finish;
    end

endmodule
