// elkarb controller for d_cosim

`timescale 1ns/1ps

// ngspice maps the first node of each d_cosim bracket to the vector's MSB
module elkarb_ctrl_cosim (
    input  wire [20:0] din,
    output wire [27:0] dout
);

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

    elkarb_ctrl controller (
        .clk           (din[0]),
        .rst_n         (din[1]),
        .resp          (din[2]),
        .resp_n        (din[3]),
        .query         (din[4]),
        .challenge     (din[20:5]),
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

    assign dout = {cal_undecided, undecided, bit_out, valid, cal_done, t, c, cal, en, launch};

endmodule
