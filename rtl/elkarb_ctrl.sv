// elkarb controller

module elkarb_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        query,
    input  logic [15:0] challenge,
    input  logic        resp,
    input  logic        resp_n,
    output logic        launch,
    output logic        en,
    output logic        cal,
    output logic [15:0] c,
    output logic [3:0]  t,
    output logic        cal_done,
    output logic        valid,
    output logic        bit_out,
    output logic        undecided,
    output logic        cal_undecided
);

    localparam logic [15:0] PARKED = 16'h0000;

    logic [1:0] reset_sync;
    logic       armed;
    logic [1:0] round;
    logic [1:0] bit_index;
    logic [1:0] votes;

    logic       running;
    logic       start;
    logic       load;
    logic       cal_sample;
    logic       query_sample;
    logic       decide;
    logic       last_decision;
    logic       majority;
    logic       verdict;
    logic [3:0] next_trim;

    // Decode the current edge
    // en high means this posedge closes an evaluation (P1). armed high means
    // it opens one (P0), with c, cal and t already stable for a clock.
    assign running       = reset_sync[1];
    assign start         = running & ~cal & ~cal_done & ~armed;
    assign load          = cal_done & query & ~armed;
    assign cal_sample    = en & cal;
    assign query_sample  = en & ~cal;
    assign decide        = cal_sample & (round == 2'd2);
    assign last_decision = decide & (bit_index == 2'd0);
    assign majority      = (votes[1] & votes[0]) | (resp & (votes[1] | votes[0]));
    assign verdict       = (bit_index == 2'd3) ? majority : (majority == t[3]);

    // Resolve the trim bit under test and try the next one
    always_comb begin
        next_trim            = t;
        next_trim[bit_index] = verdict;
        if (bit_index != 2'd0)
            next_trim[bit_index - 2'd1] = 1'b1;
    end

    // Release reset on the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // Evaluation sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en    <= 1'b0;
            armed <= 1'b0;
        end else begin
            en    <= armed;
            armed <= start | load | (cal_sample & ~last_decision);
        end

    // Launch on the falling edge
    // The calibration path is only a few hundred picoseconds long, so en must
    // be high half a clock before the racing edge reaches the arbiter.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            launch <= 1'b0;
        else
            launch <= en;

    // Calibration mode
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal      <= 1'b0;
            cal_done <= 1'b0;
        end else if (start) begin
            cal <= 1'b1;
        end else if (last_decision) begin
            cal      <= 1'b0;
            cal_done <= 1'b1;
        end

    // Majority votes per decision
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            round     <= 2'd0;
            bit_index <= 2'd3;
            votes     <= 2'b00;
        end else if (cal_sample) begin
            votes <= {votes[0], resp};
            if (decide) begin
                round     <= 2'd0;
                bit_index <= bit_index - 2'd1;
            end else begin
                round <= round + 2'd1;
            end
        end

    // Trim code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            t <= 4'd0;
        else if (decide)
            t <= next_trim;

    // Challenge, parked between bursts
    // A query that is pending at the sampling edge loads its challenge there, so
    // a burst toggles only the bits that differ, each costing the stage's select
    // buffers their charge. With no query pending, c returns to one fixed word,
    // so the gate bias that the chain holds at rest never depends on past
    // challenges. The rails are at rest at that edge, with both inputs of every
    // mux at one level.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            c <= PARKED;
        else if (load)
            c <= challenge;
        else if (query_sample)
            c <= PARKED;

    // Host results
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            valid         <= 1'b0;
            bit_out       <= 1'b0;
            undecided     <= 1'b0;
            cal_undecided <= 1'b0;
        end else begin
            valid <= query_sample;
            if (query_sample) begin
                bit_out   <= resp;
                undecided <= (resp == resp_n);
            end
            if (cal_sample && resp == resp_n)
                cal_undecided <= 1'b1;
        end

endmodule
