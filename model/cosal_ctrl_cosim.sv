// Controller wrapper for d_cosim

`timescale 1ps/1ps

module cosal_ctrl_cosim (
    input  wire [3:0]  din,
    input  wire [31:0] tdc_q,
    output wire [22:0] dout
);

    // The Icarus shim keeps each port in one 32-bit word, so the 36 inputs
    // are split in two ports. The node list still runs clk, rst_n, early,
    // late, q31 down to q0, each port most significant bit first.
    // Status outputs have no node on the analog side, so they stay open.
    /* verilator lint_off PINCONNECTEMPTY */
    cosal_ctrl ctrl (
        .clk       (din[3]),
        .rst_n     (din[2]),
        .early     (din[1]),
        .late      (din[0]),
        .tdc_q     (tdc_q),
        .code_init (dout[22]),
        .tdc_en    (dout[21]),
        .lock      (dout[20]),
        .cg        (dout[19:15]),
        .ft        (dout[14:0]),
        .cal_fail  (),
        .state     (),
        .lost_count()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
