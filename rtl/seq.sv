// Production-test sequencer for the Ebesync test mux, clocked by the tester at 50 MHz.
// A rising edge of start, seen through a two-flop synchronizer while idle or done, clears
// done, enables the mux on PD12 for a 10-clock lock wait and then reads PD12, PD23 and PD34
// for 4 clocks each, with sample high in the last clock of every read. It then raises done and
// holds the mux on PD34 until the next start, and a start that rises during a sequence is ignored.

`timescale 1ns / 1ps

module seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [1:0] sel,
    output logic       mux_en,
    output logic       sample,
    output logic       done
);

    localparam int LOCK_CLOCKS = 10;
    localparam int READ_CLOCKS = 4;
    localparam int LAST_CLOCK  = LOCK_CLOCKS + 3 * READ_CLOCKS - 1;

    localparam logic [1:0] PD12 = 2'd0;
    localparam logic [1:0] PD23 = 2'd1;
    localparam logic [1:0] PD34 = 2'd2;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] start_sync;
    logic       start_last;
    logic       start_rise;
    logic       busy;
    logic [4:0] count;
    logic [4:0] count_next;

    // reset: asynchronous assert, synchronous release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // start synchronizer and edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
        end
    end
    assign start_rise = start_sync[1] & ~start_last;

    // sequence; count is the clock within the sequence, 0 being the first lock clock
    assign count_next = count + 5'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy   <= 1'b0;
            count  <= '0;
            sel    <= PD12;
            mux_en <= 1'b0;
            sample <= 1'b0;
            done   <= 1'b0;
        end else if (!busy) begin
            if (start_rise) begin
                busy   <= 1'b1;
                count  <= '0;
                sel    <= PD12;
                mux_en <= 1'b1;
                done   <= 1'b0;
            end
        end else if (count == 5'(LAST_CLOCK)) begin
            busy   <= 1'b0;
            sample <= 1'b0;
            done   <= 1'b1;
        end else begin
            count <= count_next;

            if (count_next >= 5'(LOCK_CLOCKS + 2 * READ_CLOCKS))  sel <= PD34;
            else if (count_next >= 5'(LOCK_CLOCKS + READ_CLOCKS)) sel <= PD23;
            else                                                  sel <= PD12;

            sample <= count_next == 5'(LOCK_CLOCKS + READ_CLOCKS - 1)
                   || count_next == 5'(LOCK_CLOCKS + 2 * READ_CLOCKS - 1)
                   || count_next == 5'(LOCK_CLOCKS + 3 * READ_CLOCKS - 1);
        end
    end

endmodule

`ifndef SYNTHESIS

// Co-simulation wrapper: d_cosim maps one input and one output vector, most significant bit first.
// An input between the bridge thresholds arrives as x. We keep its last known level instead, as a
// Schmitt trigger would, because 0 to x and x to 1 are two rising edges to the flops.
module seq_cosim (
    input  logic [2:0] in_vector,
    output logic [4:0] out_vector
);

    logic [2:0] held;
    logic [1:0] sel;
    logic       mux_en;
    logic       sample;
    logic       done;

    always @(in_vector) begin
        for (int k = 0; k < 3; k++)
            if (in_vector[k] === 1'b0 || in_vector[k] === 1'b1) held[k] = in_vector[k];
    end

    seq sequencer (
        .clk   (held[2]),
        .rst_n (held[1]),
        .start (held[0]),
        .sel   (sel),
        .mux_en(mux_en),
        .sample(sample),
        .done  (done)
    );

    assign out_vector = {sel[0], sel[1], mux_en, sample, done};

endmodule

`endif
