`timescale 1ns/1ps

// Gain controller of the receive channel. In automatic mode it moves the LNA
// and the detector reference to the low-gain state after 2 consecutive highs
// of the synchronised comparator and back after 16 consecutive lows, then
// ignores the comparator for 4 cycles while the detector settles. The other
// modes force either state or hold the present one. The mode pins are
// synchronised and a new code is taken only once it has been seen on two
// successive clocks, so the state follows a mode change 3 clocks after the first
// edge that samples both new bits (MODE_LATENCY).
module agc_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       cmp,
    output logic       lna_low,
    output logic       ref_low,
    output logic       gain_state
);

    localparam logic [1:0] MODE_AUTO = 2'b00;
    localparam logic [1:0] MODE_HIGH = 2'b01;
    localparam logic [1:0] MODE_LOW  = 2'b10;

    localparam int ENTER_RUN = 2;
    localparam int LEAVE_RUN = 16;
    localparam int HOLDOFF   = 4;

    localparam int MODE_LATENCY = 3;

    logic [1:0] mode_meta, mode_sync, mode_last, mode_taken, mode_now;
    logic       cmp_meta, cmp_sync;
    logic       low_state, next_state;
    logic [3:0] run_count;
    logic [2:0] holdoff_count;
    logic       toward, run_done;

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // mode synchroniser and filter
    // Two pins that change on either side of a clock edge show an in-between
    // code for one cycle (00 to 11 passes 01 or 10). That code must never act,
    // so a code is taken only when two successive synchronised samples agree.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_meta  <= MODE_AUTO;
            mode_sync  <= MODE_AUTO;
            mode_last  <= MODE_AUTO;
            mode_taken <= MODE_AUTO;
        end else begin
            mode_meta  <= mode;
            mode_sync  <= mode_meta;
            mode_last  <= mode_sync;
            mode_taken <= mode_now;
        end
    end

    assign mode_now = mode_sync == mode_last ? mode_sync : mode_taken;

    // next state
    assign toward   = low_state ? !cmp_sync : cmp_sync;
    assign run_done = toward && run_count == (low_state ? 4'(LEAVE_RUN - 1) : 4'(ENTER_RUN - 1));

    always_comb begin
        case (mode_now)
            MODE_AUTO: next_state = (holdoff_count == 3'd0 && run_done) ? !low_state : low_state;
            MODE_HIGH: next_state = 1'b0;
            MODE_LOW:  next_state = 1'b1;
            default:   next_state = low_state;
        endcase
    end

    // state, hold-off and run counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_state     <= 1'b0;
            holdoff_count <= 3'd0;
            run_count     <= 4'd0;
        end else begin
            low_state <= next_state;
            if (next_state != low_state) begin
                holdoff_count <= 3'(HOLDOFF);
                run_count     <= 4'd0;
            end else if (holdoff_count != 3'd0) begin
                holdoff_count <= holdoff_count - 3'd1;
                run_count     <= 4'd0;
            end else if (mode_now != MODE_AUTO || !toward) begin
                run_count <= 4'd0;
            end else begin
                run_count <= run_count + 4'd1;
            end
        end
    end

    assign lna_low    = low_state;
    assign ref_low    = low_state;
    assign gain_state = low_state;

endmodule
