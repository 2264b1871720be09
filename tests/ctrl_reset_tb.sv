`timescale 1ns/1ps

// Controller outputs that are X or Z at any sample once reset has been asserted
module ctrl_reset_tb;

    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES   = 40;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       brief_rst_n;
    logic [1:0] quiet_mode = 2'b00;
    logic       quiet_cmp = 1'b0;
    logic [1:0] busy_mode = 2'b00;
    logic       busy_cmp = 1'b0;
    logic [2:0] quiet_outputs, busy_outputs, brief_outputs;

    // One controller sees steady inputs, the others inputs that toggle from time 0
    agc_ctrl quiet (
        .clk(clk), .rst_n(rst_n), .mode(quiet_mode), .cmp(quiet_cmp),
        .lna_low(quiet_outputs[0]), .ref_low(quiet_outputs[1]), .gain_state(quiet_outputs[2])
    );

    agc_ctrl busy (
        .clk(clk), .rst_n(rst_n), .mode(busy_mode), .cmp(busy_cmp),
        .lna_low(busy_outputs[0]), .ref_low(busy_outputs[1]), .gain_state(busy_outputs[2])
    );

    // Its reset ends before the first clock edge, so a flip-flop left out of the reset
    // can't be flushed by the clock while reset is held.
    agc_ctrl brief (
        .clk(clk), .rst_n(brief_rst_n), .mode(busy_mode), .cmp(busy_cmp),
        .lna_low(brief_outputs[0]), .ref_low(brief_outputs[1]), .gain_state(brief_outputs[2])
    );

    always #5 clk = !clk;

    // busy inputs
    // Periods of 3.141 and 23.71 ns keep both off the rising edges for the whole run.
    always #3.141 busy_cmp = !busy_cmp;
    always #23.71 busy_mode = busy_mode + 2'd1;

    // sampling
    int unknown_outputs = 0;
    int samples = 0;

    task automatic sample();
        samples++;
        for (int index = 0; index < 3; index++) begin
            if ($isunknown(quiet_outputs[index]))
                unknown_outputs++;
            if ($isunknown(busy_outputs[index]))
                unknown_outputs++;
            if ($isunknown(brief_outputs[index]))
                unknown_outputs++;
        end
    endtask

    task automatic sample_cycles(input int count);
        repeat (count) begin
            @(negedge clk);
            sample();
        end
    endtask

    initial begin
        // Reset falls in the inactive region of time 0, after the controllers' processes
        // have started to wait on it, so its edge reaches them.
        #0 rst_n = 1'b0;
        brief_rst_n = 1'b0;
        #1 sample();
        #1 brief_rst_n = 1'b1;
        sample_cycles(RESET_CYCLES);
        #2 rst_n = 1'b1;
        sample_cycles(RUN_CYCLES);

        // again in the middle of a run, asserted between clock edges
        quiet_mode = 2'b10;
        quiet_cmp  = 1'b1;
        sample_cycles(RUN_CYCLES);
        #3 rst_n = 1'b0;
        #0.5 sample();
        sample_cycles(RESET_CYCLES);
        #7 rst_n = 1'b1;
        sample_cycles(RUN_CYCLES);

        $display("samples %0d of 9 output bits each", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
