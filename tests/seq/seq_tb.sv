// Self-checking testbench of the test sequencer against a model of its sequence table

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] sel;
    logic       mux_en;
    logic       sample;
    logic       done;

    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;

    seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .sel   (sel),
        .mux_en(mux_en),
        .sample(sample),
        .done  (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // sequence table: lock wait, then the three reads
    int         phase_clocks [4]      = '{10, 4, 4, 4};
    logic [1:0] phase_channel [4]     = '{2'd0, 2'd0, 2'd1, 2'd2};
    logic       phase_sample_last [4] = '{1'b0, 1'b1, 1'b1, 1'b1};

    typedef enum {RESET, IDLE, RUNNING, FINISHED} model_state_t;

    model_state_t model_state = RESET;
    int           edge_index = 0;
    int           take_edge = 0;
    int           sequence_length;
    logic [2:0]   start_history = '0;
    int           reads = 0;
    int           sequences_done = 0;
    int           starts_taken = 0;

    initial begin
        sequence_length = 0;
        foreach (phase_clocks[k]) sequence_length += phase_clocks[k];
    end

    // Icarus returns 1 from $isunknown of a concatenation, so reduce instead
    function automatic bit unknown(input logic [4:0] bits);
        unknown = (^bits) === 1'bx;
    endfunction

    function automatic void check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endfunction

    // expected channel and sample in clock n of a running sequence
    function automatic logic [1:0] expected_channel(input int n);
        int first = 0;
        expected_channel = 2'd0;
        foreach (phase_clocks[k]) begin
            if (n >= first && n < first + phase_clocks[k]) expected_channel = phase_channel[k];
            first += phase_clocks[k];
        end
    endfunction

    function automatic logic expected_sample(input int n);
        int first = 0;
        expected_sample = 1'b0;
        foreach (phase_clocks[k]) begin
            first += phase_clocks[k];
            if (n == first - 1) expected_sample = phase_sample_last[k];
        end
    endfunction

    // model: start is seen two clocks late and taken on its rise while idle or finished
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_state <= RESET;
            start_history <= '0;
        end else begin
            edge_index <= edge_index + 1;
            start_history <= {start_history[1:0], start};
            if (model_state != RUNNING) begin
                if (start_history[1] && !start_history[2]) begin
                    model_state <= RUNNING;
                    take_edge <= edge_index;
                    reads <= 0;
                    starts_taken <= starts_taken + 1;
                end else if (model_state == RESET) begin
                    model_state <= IDLE;
                end
            end else if (edge_index - take_edge == sequence_length) begin
                model_state <= FINISHED;
            end
        end
    end

    // compare in the middle of every clock
    always @(negedge clk) begin
        logic [1:0] channel;
        logic       expect_sample;
        int         n;

        if (unknown({sel, mux_en, sample, done})) begin
            reset_unknowns++;
            $display("UNKNOWN %t: sel=%b mux_en=%b sample=%b done=%b", $time, sel, mux_en, sample,
                     done);
        end

        case (model_state)
            RESET, IDLE: begin
                check(sel === 2'd0 && mux_en === 1'b0 && sample === 1'b0 && done === 1'b0,
                      $sformatf("reset or idle outputs sel=%b mux_en=%b sample=%b done=%b",
                                sel, mux_en, sample, done));
            end
            RUNNING: begin
                n = edge_index - 1 - take_edge;
                channel = expected_channel(n);
                expect_sample = expected_sample(n);
                check(sel === channel, $sformatf("clock %0d: sel %b, expected %b", n, sel, channel));
                check(mux_en === 1'b1, $sformatf("clock %0d: mux_en %b", n, mux_en));
                check(sample === expect_sample, $sformatf("clock %0d: sample %b", n, sample));
                check(done === 1'b0, $sformatf("clock %0d: done %b", n, done));

                if (sample === 1'b1) begin
                    check(sel === 2'(reads), $sformatf("read %0d on channel %0d", reads, sel));
                    check(n == 10 + 4 * reads + 3, $sformatf("read %0d in clock %0d", reads, n));
                    reads++;
                end
            end
            FINISHED: begin
                check(sel === 2'd2 && mux_en === 1'b1 && sample === 1'b0 && done === 1'b1,
                      $sformatf("done outputs sel=%b mux_en=%b sample=%b done=%b",
                                sel, mux_en, sample, done));
            end
        endcase
    end

    always @(posedge done) begin
        if (rst_n === 1'b1) begin
            check(reads == 3, $sformatf("sequence finished after %0d reads", reads));
            sequences_done++;
        end
    end

    // tester: hold start until done falls, then wait for done. Done is already low after reset,
    // so start is held for at least four clocks as well.
    task automatic tester_start();
        @(negedge clk) start = 1'b1;
        fork
            begin
                repeat (4) @(negedge clk);
                wait (done === 1'b0);
                @(negedge clk) start = 1'b0;
                wait (done === 1'b1);
            end
            begin
                repeat (100) @(negedge clk);
                check(1'b0, "tester start timed out");
            end
        join_any
        disable fork;
        start = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    task automatic pulse_start(input int clocks);
        @(negedge clk) start = 1'b1;
        repeat (clocks) @(negedge clk);
        start = 1'b0;
    endtask

    initial begin
        int taken;

        $timeformat(-9, 1, " ns", 10);

        // reset from time zero, without a clock edge
        #0 rst_n = 1'b0;
        #1;
        check(!unknown({sel, mux_en, sample, done}), "outputs unknown 1 ns into reset");
        if (unknown({sel, mux_en, sample, done})) reset_unknowns++;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // three tester starts
        repeat (3) tester_start();
        check(sequences_done == 3, $sformatf("%0d sequences after three starts", sequences_done));

        // a start during the lock wait is ignored, and so is one that rises in the last read
        // and is still high when done rises
        @(negedge clk) start = 1'b1;
        wait (done === 1'b0);
        @(negedge clk) start = 1'b0;
        repeat (3) @(negedge clk);
        pulse_start(3);
        repeat (10) @(negedge clk);
        @(negedge clk) start = 1'b1;
        wait (done === 1'b1);
        taken = starts_taken;
        repeat (5) @(negedge clk);
        start = 1'b0;
        repeat (8) @(negedge clk);
        check(done === 1'b1 && starts_taken == taken, "start during a sequence was taken");
        check(sequences_done == 4, $sformatf("%0d sequences after the ignored starts", sequences_done));

        // a start held for exactly two clocks is taken
        pulse_start(2);
        repeat (4) @(negedge clk);
        check(done === 1'b0, "two-clock start not taken");
        wait (done === 1'b1);
        repeat (3) @(negedge clk);
        check(sequences_done == 5, $sformatf("%0d sequences after the two-clock start", sequences_done));

        // reset in the middle of a read, between clock edges
        @(negedge clk) start = 1'b1;
        wait (done === 1'b0);
        @(negedge clk) start = 1'b0;
        repeat (12) @(negedge clk);
        #3 rst_n = 1'b0;
        #1;
        check(sel === 2'd0 && mux_en === 1'b0 && sample === 1'b0 && done === 1'b0,
              "outputs not reset asynchronously");
        if (unknown({sel, mux_en, sample, done})) reset_unknowns++;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        tester_start();
        check(sequences_done == 6, $sformatf("%0d sequences after the reset", sequences_done));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #200us;
        $display("FAIL: time-out");
        $fatal(1);
    end

endmodule
