// The tester's three starts applied to the sequencer, printing every output change for the array benches.
// The sequencer's inputs come from the tester alone and nothing analog feeds back into it, so its outputs are
// found here once and replayed into the analog benches as sources ahead of the kit's output buffers.

`timescale 1ns / 1ps

module seq_replay;

    real clock_first, reset_release, first_start, state_length, start_hold, stop_time;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] sel;
    logic       mux_en, sample, done;

    seq sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .sel   (sel),
        .mux_en(mux_en),
        .sample(sample),
        .done  (done)
    );

    // times in ns, each at the tester edge's crossing of the input threshold
    initial begin
        if (!$value$plusargs("clock_first=%f", clock_first) || !$value$plusargs("reset_release=%f", reset_release)
            || !$value$plusargs("first_start=%f", first_start) || !$value$plusargs("state_length=%f", state_length)
            || !$value$plusargs("start_hold=%f", start_hold) || !$value$plusargs("stop_time=%f", stop_time)) begin
            $display("ERROR missing timing plusarg");
            $finish;
        end
    end

    initial begin
        #0.001;
        #(clock_first - 0.001);
        forever begin
            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
        end
    end

    // reset asserted just after time zero, so the flops see its falling edge
    initial begin
        #0.001 rst_n = 1'b0;
        #(reset_release - 0.001) rst_n = 1'b1;
    end

    initial begin
        #0.001;
        #(first_start - 0.001);
        repeat (3) begin
            start = 1'b1;
            #(start_hold) start = 1'b0;
            #(state_length - start_hold);
        end
    end

    always @(sel or mux_en or sample or done)
        $display("%0.3f %b %b %b %b %b", $realtime, sel[0], sel[1], mux_en, sample, done);

    initial begin
        #0.001;
        #(stop_time - 0.001);
        $display("END");
        $finish;
    end

endmodule
