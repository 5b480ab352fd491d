// Cosal loop controller

// The offset is the TDC reading less the coarse code whose path at fine code 8
// lies nearest half a period, 9 or 10 taps from 500 to 800 MHz at every corner
// in the steps bench. The carry value is 16 less the typical coarse step in
// fine LSBs (66 ps over 8.7 ps at tt), not 15 less, so a carry moves the edge
// by about one LSB like any other step instead of repeating the old delay.
module cosal_ctrl #(
    parameter logic [4:0] OFFSET_RESET = 5'd9,
    parameter logic [3:0] CARRY_RESET  = 4'd8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        late,
    input  logic [31:0] tdc_q,
    output logic        tdc_en,
    output logic        code_init,
    output logic [4:0]  cg,
    output logic [14:0] ft,
    output logic        lock_ctl,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        lock
);

    logic        load_request, load_acknowledge;
    logic        load_ovr_en, load_restart;
    logic [4:0]  load_ovr_coarse, load_offset;
    logic [3:0]  load_ovr_fine, load_carry;

    logic        status_request, status_acknowledge;
    logic        status_lock, status_fail, status_echo;
    logic [2:0]  status_state;
    logic [7:0]  status_lost;
    logic [4:0]  status_coarse;
    logic [3:0]  status_fine;
    logic [5:0]  status_tdc;
    logic        activity;

    // Reset both ends of the crossings from either reset. Each domain's
    // handshake then starts from zero toggles, whatever the parity of the loads
    // before, and the port forces a full load.
    logic link_rst_n, core_link_rst_n, port_link_rst_n;
    assign link_rst_n = rst_n && presetn;

    cosal_reset_sync core_reset (
        .clk       (clk),
        .rst_n     (link_rst_n),
        .sync_rst_n(core_link_rst_n)
    );

    cosal_reset_sync port_reset (
        .clk       (pclk),
        .rst_n     (link_rst_n),
        .sync_rst_n(port_link_rst_n)
    );

    // Let the port see the controller's own reset
    logic port_core_rst_n;

    cosal_reset_sync core_reset_to_port (
        .clk       (pclk),
        .rst_n     (rst_n),
        .sync_rst_n(port_core_rst_n)
    );

    cosal_core #(
        .OFFSET_RESET(OFFSET_RESET),
        .CARRY_RESET (CARRY_RESET)
    ) core (
        .clk               (clk),
        .rst_n             (rst_n),
        .link_rst_n        (core_link_rst_n),
        .early             (early),
        .late              (late),
        .tdc_q             (tdc_q),
        .tdc_en            (tdc_en),
        .code_init         (code_init),
        .cg                (cg),
        .ft                (ft),
        .lock              (lock_ctl),
        .load_request      (load_request),
        .load_ovr_en       (load_ovr_en),
        .load_restart      (load_restart),
        .load_ovr_coarse   (load_ovr_coarse),
        .load_ovr_fine     (load_ovr_fine),
        .load_offset       (load_offset),
        .load_carry        (load_carry),
        .load_acknowledge  (load_acknowledge),
        .status_request    (status_request),
        .status_acknowledge(status_acknowledge),
        .status_lock       (status_lock),
        .status_fail       (status_fail),
        .status_state      (status_state),
        .status_lost       (status_lost),
        .status_coarse     (status_coarse),
        .status_fine       (status_fine),
        .status_tdc        (status_tdc),
        .status_echo       (status_echo),
        .activity          (activity)
    );

    cosal_port #(
        .OFFSET_RESET(OFFSET_RESET),
        .CARRY_RESET (CARRY_RESET)
    ) port (
        .pclk              (pclk),
        .presetn           (presetn),
        .link_rst_n        (port_link_rst_n),
        .core_rst_n        (port_core_rst_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .pslverr           (pslverr),
        .lock              (lock),
        .load_request      (load_request),
        .load_ovr_en       (load_ovr_en),
        .load_restart      (load_restart),
        .load_ovr_coarse   (load_ovr_coarse),
        .load_ovr_fine     (load_ovr_fine),
        .load_offset       (load_offset),
        .load_carry        (load_carry),
        .load_acknowledge  (load_acknowledge),
        .status_request    (status_request),
        .status_acknowledge(status_acknowledge),
        .status_lock       (status_lock),
        .status_fail       (status_fail),
        .status_state      (status_state),
        .status_lost       (status_lost),
        .status_coarse     (status_coarse),
        .status_fine       (status_fine),
        .status_tdc        (status_tdc),
        .status_echo       (status_echo),
        .activity          (activity)
    );

endmodule
