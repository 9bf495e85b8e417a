// elkarb controller testbench

`timescale 1ns/1ps

module elkarb_ctrl_tb;

    localparam realtime     PERIOD          = 50.0;
    localparam realtime     SLACK           = 0.001;
    localparam logic [15:0] PARKED          = 16'h0000;
    localparam int          CAL_EVALUATIONS = 12;
    localparam int          CAL_LIMIT       = 64;
    localparam int          WAIT_LIMIT      = 100;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        query     = 1'b0;
    logic [15:0] challenge = 16'h0000;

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
    wire        macro_resp;
    wire        macro_resp_n;

    // Swap the macro's outputs during chosen calibration evaluations
    // A swapped evaluation is a wrong but decided vote, so only the majority can hide it.
    logic       swap = 1'b0;
    logic [CAL_EVALUATIONS-1:0] swap_mask = '0;
    wire        resp   = swap ? macro_resp_n : macro_resp;
    wire        resp_n = swap ? macro_resp : macro_resp_n;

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

    elkarb_model macro (
        .launch (launch),
        .en     (en),
        .cal    (cal),
        .c      (c),
        .t      (t),
        .resp   (macro_resp),
        .resp_n (macro_resp_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Check bookkeeping
    int    failures = 0;
    int    checks = 0;
    int    case_failures = 0;
    int    case_violations = 0;
    string case_name = "setup";

    task automatic check(input logic ok, input string what);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            case_failures++;
            $display("%s: FAIL %s (at %0.3f ns)", case_name, what, $realtime);
        end
    endtask

    function automatic logic near(input realtime a, input realtime b);
        return (a - b < SLACK) && (b - a < SLACK);
    endfunction

    // Protocol monitor state
    realtime    last_posedge = 0.0;
    realtime    last_negedge = 0.0;
    realtime    control_change_at = 0.0;
    realtime    en_rise_at = 0.0;
    realtime    launch_rise_at = 0.0;
    realtime    previous_rise_at = 0.0;
    logic       have_previous = 1'b0;
    logic       previous_cal = 1'b0;
    logic       host_busy = 1'b0;
    int         cal_evaluations = 0;
    int         valid_pulses = 0;
    logic       seen_cal_undecided = 1'b0;
    int         wrong_votes = 0;

    // Reference search, driven by the votes the controller sees
    logic [3:0] reference_t = 4'b0000;
    logic [2:0] reference_votes = 3'b000;
    int         reference_round = 0;
    int         reference_bit = 3;

    always @(posedge clk) last_posedge = $realtime;
    always @(negedge clk) last_negedge = $realtime;

    // Watch the macro's controls
    always @(c or t or cal) begin
        if (rst_n && en && $realtime - en_rise_at < PERIOD - SLACK)
            check(1'b0, "c, t or cal changed while en was high");
        control_change_at = $realtime;
    end

    // Check the opening of every evaluation
    always @(posedge en) if (rst_n) begin
        check(clk === 1'b1 && near($realtime, last_posedge), "en rose away from a rising clock edge");
        check($realtime - control_change_at > PERIOD - SLACK,
              $sformatf("c, t or cal changed %0.3f ns before en rose", $realtime - control_change_at));
        if (have_previous) begin
            check($realtime - previous_rise_at > 2 * PERIOD - SLACK, "two evaluations less than two clocks apart");
            if (cal && previous_cal)
                check(near($realtime - previous_rise_at, 2 * PERIOD),
                      $sformatf("calibration evaluations %0.3f ns apart", $realtime - previous_rise_at));
        end
        if (cal) begin
            check(c === PARKED, $sformatf("c = %h during calibration", c));
            check(t === reference_t, $sformatf("trial code %b, search expects %b", t, reference_t));
            if (cal_evaluations < CAL_EVALUATIONS)
                swap = swap_mask[cal_evaluations];
            cal_evaluations++;
        end
        en_rise_at       = $realtime;
        previous_rise_at = $realtime;
        previous_cal     = cal;
        have_previous    = 1'b1;
    end

    always @(posedge launch) if (rst_n) begin
        check(en === 1'b1 && clk === 1'b0 && near($realtime, last_negedge) && near($realtime - en_rise_at, PERIOD / 2),
              "launch did not rise on the falling edge half a clock after en");
        launch_rise_at = $realtime;
    end

    always @(negedge en) begin
        swap = 1'b0;
        if (rst_n)
            check(near($realtime - en_rise_at, PERIOD), $sformatf("en high for %0.3f ns", $realtime - en_rise_at));
    end

    always @(negedge launch) if (rst_n)
        check(near($realtime - launch_rise_at, PERIOD), $sformatf("launch high for %0.3f ns", $realtime - launch_rise_at));

    always @(posedge valid) valid_pulses++;

    // Count challenge bits that toggle, for the burst case
    // Bits are counted in a loop, because Icarus 13 miscounts $countones of an expression.
    function automatic int differing(input logic [15:0] a, input logic [15:0] b);
        int count;
        count = 0;
        for (int j = 0; j < 16; j++)
            count += (a[j] != b[j]);
        return count;
    endfunction

    int          c_toggles = 0;
    logic [15:0] c_last = PARKED;
    always @(c) begin
        if (!$isunknown(c) && !$isunknown(c_last))
            c_toggles += differing(c, c_last);
        c_last = c;
    end

    // Follow every calibration vote at its sampling edge
    always @(posedge clk) if (rst_n && en && cal) begin : vote
        logic majority;
        logic noiseless;
        if (resp === resp_n)
            seen_cal_undecided = 1'b1;
        noiseless = macro.trim(t) - macro.offset > macro.window;
        if (resp !== resp_n && resp !== noiseless)
            wrong_votes++;
        reference_votes[reference_round] = resp;
        reference_round++;
        if (reference_round == 3) begin
            majority = (reference_votes[0] & reference_votes[1]) | (reference_votes[0] & reference_votes[2])
                     | (reference_votes[1] & reference_votes[2]);
            if (reference_bit == 3) begin
                reference_t = {majority, 3'b100};
            end else begin
                reference_t[reference_bit] = majority == reference_t[3];
                if (reference_bit > 0)
                    reference_t[reference_bit - 1] = 1'b1;
            end
            reference_bit--;
            reference_round = 0;
        end
    end

    // Check the parked challenge and the idle host outputs
    always @(negedge clk) if (rst_n && !host_busy) begin
        check(c === PARKED, $sformatf("c = %h while no query runs", c));
        check(valid === 1'b0, "valid high while no query runs");
    end

    // Code next to the flip for one loaded rail
    // An undecided evaluation leaves resp low, which the search reads as a win for rail B.
    function automatic logic [3:0] code_next_to_flip(input logic rail_a, input real offset, input real lsb_a,
                                                     input real lsb_b, input real window);
        logic [2:0] magnitude;
        magnitude = 3'd0;
        for (int k = 1; k <= 7; k++) begin
            if (rail_a && -lsb_a * k - offset > window)
                magnitude = k;
            if (!rail_a && lsb_b * k - offset <= window)
                magnitude = k;
        end
        return {rail_a, magnitude};
    endfunction

    function automatic logic [3:0] expected_code();
        logic rail_a;
        rail_a = -macro.offset > macro.window;
        return code_next_to_flip(rail_a, macro.offset, macro.lsb_a, macro.lsb_b, macro.window);
    endfunction

    // Check every output against its reset value
    task automatic check_reset_outputs(input string when);
        check(launch === 1'b0 && en === 1'b0 && cal === 1'b0, {"launch, en and cal not low ", when});
        check(c === PARKED, $sformatf("c = %h %s", c, when));
        check(t === 4'b0000, $sformatf("t = %b %s", t, when));
        check(cal_done === 1'b0 && valid === 1'b0 && bit_out === 1'b0, {"cal_done, valid and bit_out not low ", when});
        check(undecided === 1'b0 && cal_undecided === 1'b0, {"undecided flags not low ", when});
    endtask

    task automatic begin_case(input string name);
        case_name       = name;
        case_failures   = 0;
        case_violations = macro.violations;
        $display("%s: start", name);
    endtask

    task automatic end_case();
        check(macro.violations == case_violations,
              $sformatf("%0d protocol violations counted by the model", macro.violations - case_violations));
        if (case_failures == 0)
            $display("%s: passed", case_name);
        else
            $display("%s: %0d failed checks", case_name, case_failures);
    endtask

    // Assert reset between clock edges and clear the monitor
    task automatic assert_reset();
        rst_n = 1'b0;
        swap  = 1'b0;
        host_busy = 1'b0;
        query = 1'b0;
        have_previous = 1'b0;
        #1;
        check_reset_outputs("in reset");
        control_change_at = $realtime;
    endtask

    // Assert reset once the last falling launch edge has left the chain
    // The falling edge races for a few ns after the negedge, and the model counts any move
    // of c, t or cal during it as a violation.
    task automatic reset_when_idle();
        @(negedge clk);
        #10;
        assert_reset();
    endtask

    int evaluations_at_release = 0;

    // Release reset on a falling edge
    task automatic release_reset();
        @(negedge clk);
        reference_t        = 4'b0000;
        reference_round    = 0;
        reference_bit      = 3;
        cal_evaluations    = 0;
        seen_cal_undecided = 1'b0;
        wrong_votes        = 0;
        evaluations_at_release = macro.evaluations;
        rst_n = 1'b1;
    endtask

    task automatic set_macro(input real offset, input real lsb_a, input real lsb_b, input real noise,
                             input real window, input integer seed);
        macro.offset = offset;
        macro.lsb_a  = lsb_a;
        macro.lsb_b  = lsb_b;
        macro.noise  = noise;
        macro.window = window;
        macro.seed   = seed;
    endtask

    // Wait for cal_done and check the search against the expected code
    task automatic finish_calibration(input logic [3:0] expected, input logic expect_undecided,
                                      input logic check_residual);
        int  clocks;
        real residual;
        real step;
        clocks = 0;
        while (cal_done !== 1'b1 && clocks < WAIT_LIMIT) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        residual = macro.trim(t) - macro.offset;
        step     = t[3] ? macro.lsb_a : macro.lsb_b;
        $display("%s: offset %0.3f ps, code %b, expected %b, residual %0.3f ps, %0d clocks, %0d wrong votes",
                 case_name, macro.offset, t, expected, residual, clocks, wrong_votes);
        check(cal_done === 1'b1, "cal_done never rose");
        check(clocks <= CAL_LIMIT, $sformatf("cal_done after %0d clocks", clocks));
        check(cal === 1'b0, "cal still high after cal_done");
        check(cal_evaluations == CAL_EVALUATIONS, $sformatf("%0d calibration evaluations", cal_evaluations));
        check(macro.evaluations - evaluations_at_release == CAL_EVALUATIONS,
              $sformatf("model counted %0d evaluations", macro.evaluations - evaluations_at_release));
        if (expected !== 4'bxxxx)
            check(t === expected, $sformatf("code %b, expected %b", t, expected));
        check(t === reference_t, $sformatf("code %b, majority of the seen votes gives %b", t, reference_t));
        check(cal_undecided === expect_undecided && cal_undecided === seen_cal_undecided,
              $sformatf("cal_undecided %b, expected %b, seen %b", cal_undecided, expect_undecided, seen_cal_undecided));
        if (check_residual)
            check(residual <= step + SLACK && residual >= -step - SLACK,
                  $sformatf("residual %0.3f ps over one step of %0.3f ps", residual, step));
    endtask

    // Calibrate once from reset against one offset
    task automatic calibration_case(input string name, input real offset, input real lsb_a, input real lsb_b,
                                    input logic expect_undecided);
        logic in_range;
        begin_case(name);
        reset_when_idle();
        set_macro(offset, lsb_a, lsb_b, 0.0, 0.0, 1);
        swap_mask = '0;
        repeat (2) @(negedge clk);
        release_reset();
        // The last code still leaves at most one step for offsets up to a step beyond it
        in_range = offset >= -8 * lsb_a && offset <= 8 * lsb_b;
        finish_calibration(expected_code(), expect_undecided, in_range);
        end_case();
    endtask

    // Queries, checked clock by clock
    logic [15:0] words [0:255];

    task automatic run_queries(input int first, input int count, input logic expect_undecided);
        logic expected;
        int   pulses;
        pulses = valid_pulses;
        @(negedge clk);
        host_busy = 1'b1;
        query     = 1'b1;
        challenge = words[first];
        @(posedge clk);
        @(negedge clk);
        check(c === words[first], $sformatf("c = %h a clock after the query, expected %h", c, words[first]));
        check(en === 1'b0, "en high at the loading edge");
        if (count == 1)
            query = 1'b0;
        else
            challenge = words[first + 1];
        for (int i = 0; i < count; i++) begin
            @(posedge clk);
            @(negedge clk);
            check(en === 1'b1 && valid === 1'b0, "query evaluation not open at its falling edge");
            check(c === words[first + i], $sformatf("c = %h during the race, expected %h", c, words[first + i]));
            expected = macro.bit_of(words[first + i], t);
            @(posedge clk);
            @(negedge clk);
            check(valid === 1'b1 && en === 1'b0, "valid not raised at the sampling edge");
            if (expect_undecided)
                check(undecided === 1'b1 && bit_out === 1'b0,
                      $sformatf("challenge %h: undecided %b, bit_out %b, expected undecided", words[first + i], undecided, bit_out));
            else
                check(undecided === 1'b0 && bit_out === expected,
                      $sformatf("challenge %h: bit_out %b, undecided %b, model gives %b", words[first + i], bit_out, undecided, expected));
            if (i + 1 < count) begin
                check(c === words[first + i + 1], $sformatf("c = %h after the sample, expected the next challenge", c));
                if (i + 2 < count)
                    challenge = words[first + i + 2];
                else
                    query = 1'b0;
            end else begin
                check(c === PARKED, $sformatf("c = %h after the last query", c));
            end
        end
        @(negedge clk);
        host_busy = 1'b0;
        check(valid_pulses - pulses == count, $sformatf("%0d valid pulses for %0d queries", valid_pulses - pulses, count));
    endtask

    // Set a chain of random stage differences
    integer chain_seed = 20260101;

    task automatic random_chain();
        macro.d0    = $dist_uniform(chain_seed, -4000, 4000) / 1000.0;
        macro.d_cal = $dist_uniform(chain_seed, -1000, 1000) / 1000.0;
        for (int k = 0; k < 16; k++) begin
            macro.delta0[k] = $dist_uniform(chain_seed, -5000, 5000) / 1000.0;
            macro.delta1[k] = $dist_uniform(chain_seed, -5000, 5000) / 1000.0;
        end
    endtask

    task automatic random_words(input int count);
        for (int i = 0; i < count; i++)
            words[i] = $random(chain_seed);
    endtask

    // Count the challenges of a list that give each bit
    task automatic report_bits(input int count, input logic [3:0] code);
        int ones;
        ones = 0;
        for (int i = 0; i < count; i++)
            ones += macro.bit_of(words[i], code);
        $display("%s: %0d of %0d challenges give bit 1", case_name, ones, count);
    endtask

    int gap;
    int burst_toggles;
    int toggles_before;

    initial begin
        $display("tb: elkarb_ctrl with elkarb_model, %0.0f ns clock", PERIOD);
        #1;

        // Calibration across the trim range
        calibration_case("cal_code0_rail_b", 0.1, 0.45, 0.45, 1'b0);
        calibration_case("cal_code0_rail_a", -0.1, 0.45, 0.45, 1'b0);
        calibration_case("cal_between_rail_a", -1.1, 0.45, 0.45, 1'b0);
        calibration_case("cal_between_rail_b", 2.0, 0.45, 0.45, 1'b0);
        calibration_case("cal_saturated_rail_a", -5.0, 0.45, 0.45, 1'b0);
        calibration_case("cal_saturated_rail_b", 5.0, 0.45, 0.45, 1'b0);
        calibration_case("cal_last_code_rail_a", -3.2, 0.45, 0.45, 1'b0);
        calibration_case("cal_last_code_rail_b", 3.2, 0.45, 0.45, 1'b0);

        // Offsets exactly on a code leave that evaluation undecided
        calibration_case("cal_on_code_rail_b", 1.5, 0.5, 0.5, 1'b1);
        calibration_case("cal_on_code_rail_a", -1.5, 0.5, 0.5, 1'b1);
        calibration_case("cal_on_code0", 0.0, 0.5, 0.5, 1'b1);

        // Unequal steps on the two rails
        calibration_case("cal_unequal_rail_a", -1.0, 0.3, 0.7, 1'b0);
        calibration_case("cal_unequal_rail_b", 2.5, 0.3, 0.7, 1'b0);
        calibration_case("cal_unequal_rail_a_end", -2.5, 0.3, 0.7, 1'b0);
        calibration_case("cal_unequal_rail_b_far", 4.0, 0.3, 0.7, 1'b0);

        // One wrong vote in every decision
        begin_case("cal_majority_one_wrong");
        reset_when_idle();
        set_macro(-1.1, 0.45, 0.45, 0.0, 0.0, 1);
        swap_mask = 12'b1000_0101_0001;
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        check(wrong_votes == 4, $sformatf("%0d wrong votes, 4 swapped", wrong_votes));
        swap_mask = '0;
        end_case();

        // Two wrong votes in the sign decision load the wrong rail
        begin_case("cal_majority_two_wrong");
        reset_when_idle();
        set_macro(-1.1, 0.45, 0.45, 0.0, 0.0, 1);
        swap_mask = 12'b0000_0000_0101;
        release_reset();
        finish_calibration(code_next_to_flip(1'b0, -1.1, 0.45, 0.45, 0.0), 1'b0, 1'b0);
        swap_mask = '0;
        end_case();

        // Timing noise comparable to a step, so single votes go wrong
        begin_case("cal_noise_rail_a");
        reset_when_idle();
        set_macro(-1.3, 0.45, 0.45, 0.4, 0.0, 7);
        release_reset();
        finish_calibration(4'bxxxx, 1'b0, 1'b0);
        check(wrong_votes > 0, "noise changed no vote");
        end_case();

        begin_case("cal_noise_rail_b");
        reset_when_idle();
        set_macro(0.9, 0.45, 0.45, 0.4, 0.0, 11);
        release_reset();
        finish_calibration(4'bxxxx, 1'b0, 1'b0);
        check(wrong_votes > 0, "noise changed no vote");
        end_case();

        // Single queries with idle gaps, then back-to-back runs
        begin_case("queries");
        reset_when_idle();
        set_macro(-0.8, 0.41, 0.41, 0.0, 0.0, 1);
        random_chain();
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        random_words(200);
        report_bits(200, t);
        for (int i = 0; i < 100; i++) begin
            run_queries(i, 1, 1'b0);
            gap = $dist_uniform(chain_seed, 0, 3);
            repeat (gap) @(negedge clk);
        end
        run_queries(100, 40, 1'b0);
        repeat (2) @(negedge clk);
        run_queries(140, 60, 1'b0);
        words[0] = 16'h0000;
        words[1] = 16'hFFFF;
        words[2] = 16'hAAAA;
        words[3] = 16'h5555;
        run_queries(0, 4, 1'b0);
        end_case();

        // Undecided queries after a decided calibration
        begin_case("query_undecided");
        macro.window = 1000.0;
        random_words(8);
        run_queries(0, 3, 1'b1);
        run_queries(3, 1, 1'b1);
        check(cal_undecided === 1'b0, "cal_undecided set by an undecided query");
        macro.window = 0.0;
        run_queries(4, 4, 1'b0);
        end_case();

        // Undecided calibration, then undecided queries
        begin_case("cal_undecided");
        reset_when_idle();
        set_macro(-1.1, 0.45, 0.45, 0.0, 50.0, 1);
        release_reset();
        finish_calibration(expected_code(), 1'b1, 1'b0);
        random_words(4);
        run_queries(0, 4, 1'b1);
        end_case();

        // Reset in the middle of a calibration, then calibrate against a new offset
        // Reset is asserted while launch is low. An asynchronous reset during a race drops
        // launch and moves cal, t and c in the same instant, which the model counts as a violation.
        begin_case("reset_in_calibration");
        reset_when_idle();
        set_macro(-2.0, 0.45, 0.45, 0.0, 0.0, 1);
        release_reset();
        wait (cal_evaluations == 5);
        #10;
        check(en === 1'b1 && cal === 1'b1 && launch === 1'b0, "fifth calibration evaluation not open");
        assert_reset();
        macro.offset = 1.2;
        repeat (3) @(negedge clk);
        check_reset_outputs("after three clocks of reset");
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);

        // and again between two evaluations of the sign decision
        wait (cal_done === 1'b1);
        reset_when_idle();
        macro.offset = -0.6;
        release_reset();
        wait (cal_evaluations == 2);
        @(negedge en);
        #40;
        assert_reset();
        macro.offset = 2.9;
        repeat (2) @(negedge clk);
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        end_case();

        // Reset in the middle of a query, then calibrate and query again
        begin_case("reset_in_query");
        set_macro(0.7, 0.41, 0.41, 0.0, 0.0, 1);
        reset_when_idle();
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        random_words(16);
        run_queries(0, 6, 1'b0);
        @(negedge clk);
        query     = 1'b1;
        challenge = words[6];
        host_busy = 1'b1;
        @(negedge clk);
        query = 1'b0;
        @(posedge en);
        #10;
        check(c === words[6] && launch === 1'b0, "query evaluation not open before the reset");
        assert_reset();
        repeat (3) @(negedge clk);
        check_reset_outputs("after three clocks of reset");
        macro.offset = -1.9;
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        run_queries(8, 8, 1'b0);
        end_case();

        // A burst toggles only the bits that differ between its challenges, and parks at its end
        begin_case("query_burst_toggles");
        set_macro(0.3, 0.41, 0.41, 0.0, 0.0, 1);
        reset_when_idle();
        release_reset();
        finish_calibration(expected_code(), 1'b0, 1'b1);
        random_words(12);
        burst_toggles = differing(words[0], PARKED) + differing(words[11], PARKED);
        for (int i = 1; i < 12; i++)
            burst_toggles += differing(words[i], words[i - 1]);
        toggles_before = c_toggles;
        run_queries(0, 12, 1'b0);
        check(c_toggles - toggles_before == burst_toggles,
              $sformatf("%0d challenge bits toggled in a burst of 12, expected %0d", c_toggles - toggles_before, burst_toggles));
        toggles_before = c_toggles;
        run_queries(0, 1, 1'b0);
        run_queries(1, 1, 1'b0);
        burst_toggles = 2 * differing(words[0], PARKED) + 2 * differing(words[1], PARKED);
        check(c_toggles - toggles_before == burst_toggles,
              $sformatf("%0d challenge bits toggled in two single queries, expected %0d", c_toggles - toggles_before, burst_toggles));
        end_case();

        repeat (4) @(negedge clk);
        case_name = "tb";
        $display("tb: %0d checks, model counted %0d evaluations and %0d protocol violations",
                 checks, macro.evaluations, macro.violations);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run as a failure
    initial begin
        #(2000 * PERIOD * 20);
        $display("tb: FAIL time-out in %s", case_name);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
