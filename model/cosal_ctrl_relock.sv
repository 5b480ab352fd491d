// Controller wrapper for the relock run

`timescale 1ps/1ps

module cosal_ctrl_relock #(
    parameter logic [4:0] START_COARSE = 5'd0,
    parameter logic [3:0] START_FINE   = 4'd8
) (
    input  wire [4:0]  din,
    input  wire [31:0] tdc_q,
    output wire [26:0] dout
);

    // Inputs run clk, rst_n, early, late, pclk; outputs run code_init, tdc_en,
    // lock_ctl, cg, ft, then the applied override flag and the state for the
    // bench's record of the path.
    wire clk   = din[4];
    wire rst_n = din[3];
    wire pclk  = din[0];

    logic       presetn;
    logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = 8'h00;
    logic [4:0] cg;
    logic [14:0] ft;
    logic       code_init;

    /* verilator lint_off PINCONNECTEMPTY */
    cosal_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .early     (din[2]),
        .late      (din[1]),
        .tdc_q     (tdc_q),
        .code_init (code_init),
        .tdc_en    (dout[25]),
        .lock_ctl  (dout[24]),
        .cg        (cg),
        .ft        (ft),
        .pclk      (pclk),
        .presetn   (presetn),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (32'h0),
        .prdata    (),
        .pready    (),
        .pslverr   (),
        .lock      ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Hold the start codes in the code register through init during reset
    localparam logic [4:0]  start_gray        = START_COARSE ^ (START_COARSE >> 1);
    localparam logic [14:0] start_thermometer = 15'h7fff >> (5'd15 - 5'(START_FINE));

    // The shim passes an output to the deck only when it changes after the
    // start, so a value set at time 0 never reaches the deck. Raise init at
    // the first controller clock edge in reset, which the deck sees.
    logic init_seen;

    initial init_seen = 1'b0;

    always @(posedge clk)
        if (rst_n === 1'b0)
            init_seen <= 1'b1;

    assign dout[26]    = rst_n ? code_init : init_seen;
    assign dout[23:19] = rst_n ? cg : start_gray;
    assign dout[18:4]  = rst_n ? ft : start_thermometer;
    assign dout[3]     = ctrl.core.ovr_en;
    assign dout[2:0]   = ctrl.core.phase;

    // Release the port reset, preset its fields to the override in force,
    // then write ovr_en = 0 before the controller leaves reset, so the port's
    // first load after reset carries the release.
    initial begin
        presetn = 1'b0;
        @(posedge pclk);
        presetn = 1'b1;
        @(negedge pclk);
        ctrl.port.ovr_en     = 1'b1;
        ctrl.port.ovr_coarse = START_COARSE;
        ctrl.port.ovr_fine   = START_FINE;
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = 8'h00;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    end

    // Preset the controller in override at the start codes, lock low. A run
    // from a supply ramp brings rst_n in as 0 and then 1 at its first step, so
    // wait for reset to be held at a pclk edge before taking its release.
    initial begin
        @(posedge pclk);
        wait (rst_n === 1'b0);
        @(posedge rst_n);
        ctrl.core.phase      = 3'd7;
        ctrl.core.ovr_en     = 1'b1;
        ctrl.core.ovr_coarse = START_COARSE;
        ctrl.core.ovr_fine   = START_FINE;
        ctrl.core.coarse     = START_COARSE;
        ctrl.core.fine       = START_FINE;
        ctrl.core.cg         = start_gray;
        ctrl.core.ft         = start_thermometer;
        ctrl.core.bank_shut  = 1'b1;
        ctrl.core.lock       = 1'b0;
    end

endmodule
