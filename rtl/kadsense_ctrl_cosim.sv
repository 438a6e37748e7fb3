// kadsense_ctrl_cosim: kadsense_ctrl with one input and one output vector for ngspice d_cosim.
//
// d_cosim hands a port's nodes over MSB first: the first node of its input list is
// din[3], the first of its output list dout[10]. Verilator's port generator reorders
// separate ports, hence the vectors.

`timescale 1ns / 1ps

module kadsense_ctrl_cosim (
    input  wire [3:0] din,   // {clk, rst_n, car, cmp}: din[3] clk .. din[0] cmp
    output wire [10:0] dout  // {trim[5:0], search, rst_sense, hold, cmp_clk, done}: dout[10] trim[5] .. dout[5] trim[0], dout[0] done
);

    kadsense_ctrl u_ctrl (
        .clk       (din[3]),
        .rst_n     (din[2]),
        .car       (din[1]),
        .cmp       (din[0]),
        .trim      (dout[10:5]),
        .search    (dout[4]),
        .rst_sense (dout[3]),
        .hold      (dout[2]),
        .cmp_clk   (dout[1]),
        .done      (dout[0])
    );

endmodule
