// elkarb controller reset test

`timescale 1ns/1ps

module elkarb_ctrl_reset_tb;

    localparam realtime PERIOD  = 50.0;
    localparam int      OUTPUTS = 28;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'bx;
    logic        query     = 1'bx;
    logic [15:0] challenge = 16'hxxxx;
    logic        resp      = 1'bx;
    logic        resp_n    = 1'bx;

    wire        launch;
    wire        en;
    wire        cal;
    wire [15:0] c;
    wire [3:0]  t;
    wire        cal_done;
    wire        valid;
    wire        bit_out;
    wire        undecided;
    wire        cal_undecided;

    elkarb_ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .query         (query),
        .challenge     (challenge),
        .resp          (resp),
        .resp_n        (resp_n),
        .launch        (launch),
        .en            (en),
        .cal           (cal),
        .c             (c),
        .t             (t),
        .cal_done      (cal_done),
        .valid         (valid),
        .bit_out       (bit_out),
        .undecided     (undecided),
        .cal_undecided (cal_undecided)
    );

    always #(PERIOD / 2) clk = ~clk;

    wire [OUTPUTS-1:0] outputs = {cal_undecided, undecided, bit_out, valid, cal_done, t, c, cal, en, launch};

    string names [OUTPUTS];
    logic  unknown [OUTPUTS];
    int    samples = 0;
    logic  answering = 1'b0;
    int    answers = 0;

    initial begin
        names[0] = "launch";
        names[1] = "en";
        names[2] = "cal";
        for (int b = 0; b < 16; b++)
            names[3 + b] = $sformatf("c[%0d]", b);
        for (int b = 0; b < 4; b++)
            names[19 + b] = $sformatf("t[%0d]", b);
        names[23] = "cal_done";
        names[24] = "valid";
        names[25] = "bit_out";
        names[26] = "undecided";
        names[27] = "cal_undecided";
        for (int i = 0; i < OUTPUTS; i++)
            unknown[i] = 1'b0;
    end

    // Answer each launch as the arbiter would, alternating the winning rail
    always @(posedge launch) if (answering) begin
        #1;
        resp   = answers[0];
        resp_n = ~answers[0];
        answers++;
    end

    always @(negedge en) if (answering) begin
        resp   = 1'b0;
        resp_n = 1'b0;
    end

    // Record every output bit that is X or Z
    task automatic sample(input string when);
        samples++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("reset: %s is %b %s (at %0.3f ns)", names[i], outputs[i], when, $realtime);
            end
        end
    endtask

    // Sample a few ns after both edges of every clock
    task automatic watch(input int clocks, input string when);
        repeat (clocks) begin
            @(posedge clk);
            #5;
            sample(when);
            @(negedge clk);
            #5;
            sample(when);
        end
    endtask

    // Drive unknown inputs during a reset of a few clocks
    task automatic reset_with_unknown_inputs(input int clocks);
        answering = 1'b0;
        rst_n     = 1'b0;
        query     = 1'bx;
        challenge = 16'hxxxx;
        resp      = 1'bx;
        resp_n    = 1'bx;
        #1;
        sample("just after reset was asserted");
        watch(clocks, "in reset");
        @(negedge clk);
        query     = 1'b0;
        challenge = 16'h0000;
        resp      = 1'b0;
        resp_n    = 1'b0;
        answering = 1'b1;
        rst_n     = 1'b1;
    endtask

    // Run a few queries back to back
    task automatic queries(input logic [15:0] first, input int count);
        @(negedge clk);
        query     = 1'b1;
        challenge = first;
        repeat (2 * count - 1) begin
            @(negedge clk);
            challenge = ~challenge ^ 16'h1234;
        end
        query = 1'b0;
    endtask

    int total;

    initial begin
        // Power up with rst_n unknown, then assert it between clock edges
        $display("reset: power-up reset with unknown inputs");
        #2;
        reset_with_unknown_inputs(4);
        fork
            watch(40, "after release");
            begin
                repeat (30) @(negedge clk);
                queries(16'hA5C3, 4);
            end
        join
        if (cal_done !== 1'b1)
            $display("reset: FAIL calibration did not finish after release");

        // Reset again in the middle of a query
        $display("reset: reset during a query with unknown inputs");
        queries(16'h3C5A, 1);
        @(posedge en);
        #10;
        reset_with_unknown_inputs(3);
        fork
            watch(40, "after the second release");
            begin
                repeat (30) @(negedge clk);
                queries(16'h0F0F, 3);
            end
        join
        if (cal_done !== 1'b1)
            $display("reset: FAIL calibration did not finish after the second release");

        total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += unknown[i];
        $display("reset: %0d samples, %0d answered launches", samples, answers);
        $display("reset: %0d of %0d output bits unknown", total, OUTPUTS);
        $finish;
    end

endmodule
