// elkarb calibration records

`timescale 1ns/1ps

module elkarb_cal_records_tb;

    localparam realtime PERIOD     = 50.0;
    localparam int      WAIT_LIMIT = 100;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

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
    wire        resp;
    wire        resp_n;

    elkarb_ctrl dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .query         (1'b0),
        .challenge     (16'h0000),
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
        .resp   (resp),
        .resp_n (resp_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    string  path;
    string  corner;
    real    lsb;
    real    offset;
    integer handle;
    integer count;
    integer runs = 0;
    integer clocks;
    integer violations;
    integer evaluations;

    initial begin
        if (!$value$plusargs("offsets=%s", path)) begin
            $display("records: FAIL no +offsets=FILE");
            $finish;
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("records: FAIL cannot open %s", path);
            $finish;
        end
        #1;

        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f %f\n", corner, lsb, offset);
            if (count != 3) begin
                if ($feof(handle))
                    break;
                $display("records: FAIL unreadable line %0d in %s", runs + 1, path);
                $finish;
            end

            // Reset once the last falling launch edge has left the chain
            @(negedge clk);
            #10;
            rst_n        = 1'b0;
            macro.offset = offset;
            macro.lsb_a  = lsb;
            macro.lsb_b  = lsb;
            violations   = macro.violations;
            evaluations  = macro.evaluations;
            @(negedge clk);
            rst_n = 1'b1;

            // Count clocks from release to cal_done
            clocks = 0;
            while (cal_done !== 1'b1 && clocks < WAIT_LIMIT) begin
                @(posedge clk);
                #1;
                clocks++;
            end
            $display("record %s %0.6f %0.6f %b %0d %b %0d %0d", corner, lsb, offset, t, clocks,
                     cal_undecided, macro.evaluations - evaluations, macro.violations - violations);
            runs++;
            if (runs % 500 == 0)
                $display("records: %0d calibrations", runs);
        end
        $fclose(handle);
        $display("records: %0d calibrations done", runs);
        $finish;
    end

endmodule
