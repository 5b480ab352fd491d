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
    // The register port is held in reset in this wrapper.
    logic code_init;

    /* verilator lint_off PINCONNECTEMPTY */
    cosal_ctrl ctrl (
        .clk       (din[3]),
        .rst_n     (din[2]),
        .early     (din[1]),
        .late      (din[0]),
        .tdc_q     (tdc_q),
        .code_init (code_init),
        .tdc_en    (dout[21]),
        .lock_ctl  (dout[20]),
        .cg        (dout[19:15]),
        .ft        (dout[14:0]),
        .pclk      (1'b0),
        .presetn   (1'b0),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (8'h00),
        .pwdata    (32'h0),
        .prdata    (),
        .pready    (),
        .pslverr   (),
        .lock      ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // The shim passes an output to the deck only when it changes after the
    // start, so init, which reset sets at time 0, would never reach the code
    // register. Raise it at the first controller clock edge in reset instead.
    logic init_seen;

    initial init_seen = 1'b0;

    always @(posedge din[3])
        if (din[2] === 1'b0)
            init_seen <= 1'b1;
    assign dout[22] = din[2] ? code_init : init_seen;

endmodule
