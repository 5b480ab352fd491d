// Cosal APB register port

module cosal_port #(
    parameter logic [4:0] OFFSET_RESET = 5'd9,
    parameter logic [3:0] CARRY_RESET  = 4'd8
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        link_rst_n,
    input  logic        core_rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        lock,

    // Register load to the core
    output logic        load_request,
    output logic        load_ovr_en,
    output logic        load_restart,
    output logic [4:0]  load_ovr_coarse,
    output logic [3:0]  load_ovr_fine,
    output logic [4:0]  load_offset,
    output logic [3:0]  load_carry,
    input  logic        load_acknowledge,

    // Status snapshot from the core
    input  logic        status_request,
    output logic        status_acknowledge,
    input  logic        status_lock,
    input  logic        status_fail,
    input  logic [2:0]  status_state,
    input  logic [7:0]  status_lost,
    input  logic [4:0]  status_coarse,
    input  logic [3:0]  status_fine,
    input  logic [5:0]  status_tdc,
    input  logic        status_echo,
    input  logic        activity
);

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] CODES    = 8'h04;
    localparam logic [7:0] SETUP    = 8'h08;
    localparam logic [7:0] STATUS   = 8'h0C;
    localparam logic [7:0] READBACK = 8'h10;

    assign pready = 1'b1;

    // Register fields
    logic       ovr_en;
    logic [4:0] ovr_coarse;
    logic [3:0] ovr_fine;
    logic [4:0] offset;
    logic [3:0] carry;
    logic       restart, dirty;

    // Received status snapshot
    logic       rx_lock, rx_fail;
    logic [2:0] rx_state;
    logic [7:0] rx_lost;
    logic [4:0] rx_coarse;
    logic [3:0] rx_fine;
    logic [5:0] rx_tdc;

    // Handshake and masking state
    logic force_load, masked, stop_restart, clock_ok, capture, fresh;
    logic acknowledge_sync, in_flight, busy, launch;
    logic lock_next, override_write;

    // Decode the access
    logic setup, mapped, writable, error, write;
    assign setup    = psel && !penable;
    assign mapped   = paddr == CONTROL || paddr == CODES || paddr == SETUP ||
                      paddr == STATUS || paddr == READBACK;
    assign writable = paddr == CONTROL || paddr == CODES || paddr == SETUP;
    assign error    = !mapped || (pwrite && !writable);
    assign write    = psel && penable && pwrite && writable;

    assign override_write = write && paddr == CONTROL && pwdata[0];

    // Ignore the upper write data
    logic unused_pwdata;
    assign unused_pwdata = ^pwdata[31:9];

    // Read multiplexer
    logic [31:0] read_data;
    always_comb begin
        read_data = 32'd0;
        case (paddr)
            CONTROL:  read_data[0]    = ovr_en;
            CODES:    read_data[8:0]  = {ovr_fine, ovr_coarse};
            SETUP:    read_data[8:0]  = {carry, offset};
            STATUS:   read_data[14:0] = {rx_lost, rx_state, busy, clock_ok, rx_fail, lock_next};
            READBACK: read_data[14:0] = {rx_tdc, rx_fine, rx_coarse};
            default:  ;
        endcase
    end

    // Answer in the access phase from registers set up in the setup phase
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            prdata  <= 32'd0;
            pslverr <= 1'b0;
        end else begin
            prdata  <= setup && !pwrite ? read_data : 32'd0;
            pslverr <= setup && error;
        end

    // Write the fields, marking them for the next load
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            ovr_en     <= 1'b0;
            ovr_coarse <= 5'd0;
            ovr_fine   <= 4'd0;
            offset     <= OFFSET_RESET;
            carry      <= CARRY_RESET;
            restart    <= 1'b0;
            dirty      <= 1'b0;
        end else begin
            if (launch) begin
                restart <= 1'b0;
                dirty   <= 1'b0;
            end
            if (write) begin
                dirty <= 1'b1;
                case (paddr)
                    CONTROL: begin
                        ovr_en <= pwdata[0];
                        if (pwdata[1])
                            restart <= 1'b1;
                    end
                    CODES:   {ovr_fine, ovr_coarse} <= pwdata[8:0];
                    SETUP:   {carry, offset}        <= pwdata[8:0];
                    default:  ;
                endcase
            end
        end

    // Watch bit 3 of the core's cycle counter for a stopped clock
    logic       activity_sync, activity_last, change, timeout, clock_ran;
    logic [4:0] idle;

    cosal_sync activity_sync_flops (
        .clk  (pclk),
        .rst_n(presetn),
        .d    (activity),
        .q    (activity_sync)
    );

    assign change  = activity_sync != activity_last;
    assign timeout = !change && idle == 5'd31;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            activity_last <= 1'b0;
            idle          <= 5'd0;
            clock_ok      <= 1'b0;
            stop_restart  <= 1'b0;
        end else begin
            activity_last <= activity_sync;
            if (change) begin
                idle     <= 5'd0;
                clock_ok <= 1'b1;
            end else if (!timeout) begin
                idle <= idle + 5'd1;
            end else begin
                clock_ok <= 1'b0;
            end

            // Hold a restart from a stop until the clock is back
            if (timeout && clock_ran)
                stop_restart <= 1'b1;
            else if (launch)
                stop_restart <= 1'b0;
        end

    // Note whether the clock has run since the controller's reset. The counter
    // restarts from 0 in that reset, so a rise of bit 3 proves eight edges. A
    // clock that has not run needs no restart, because the controller searches
    // after its reset anyway. A port reset alone keeps the flag, so a stop that
    // spans a port reset still queues a restart.
    always_ff @(posedge pclk or negedge core_rst_n)
        if (!core_rst_n)
            clock_ran <= 1'b0;
        else if (activity_sync && !activity_last)
            clock_ran <= 1'b1;

    // Launch a load of every field when none is in flight. A restart from a
    // stop waits for the clock, so that fields written meanwhile go with it.
    cosal_sync acknowledge_sync_flops (
        .clk  (pclk),
        .rst_n(link_rst_n),
        .d    (load_acknowledge),
        .q    (acknowledge_sync)
    );

    assign in_flight = load_request != acknowledge_sync;
    assign busy      = in_flight || dirty || force_load || stop_restart;
    assign launch    = !in_flight && (dirty || force_load || stop_restart) &&
                       !(stop_restart && !clock_ok);

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            load_ovr_en     <= 1'b0;
            load_restart    <= 1'b0;
            load_ovr_coarse <= 5'd0;
            load_ovr_fine   <= 4'd0;
            load_offset     <= OFFSET_RESET;
            load_carry      <= CARRY_RESET;
        end else if (launch) begin
            load_ovr_en     <= ovr_en;
            load_restart    <= restart || stop_restart;
            load_ovr_coarse <= ovr_coarse;
            load_ovr_fine   <= ovr_fine;
            load_offset     <= offset;
            load_carry      <= carry;
        end

    // Force a load after either reset, and mask lock from a forced or restart
    // load until a status snapshot echoes its acknowledge. The first snapshot
    // taken after a launch may predate the load before, whose toggle has the
    // same parity, so only a later one may clear the mask. An override write
    // masks lock at once, and the mask holds while any write waits for its
    // load, so a quick on-then-off override stays masked until a snapshot
    // shows the controller's answer to the release.
    always_ff @(posedge pclk or negedge link_rst_n)
        if (!link_rst_n) begin
            load_request <= 1'b0;
            force_load   <= 1'b1;
            masked       <= 1'b0;
            fresh        <= 1'b0;
        end else begin
            if (launch) begin
                load_request <= !load_request;
                force_load   <= 1'b0;
                fresh        <= 1'b0;
            end else if (capture) begin
                fresh <= 1'b1;
            end
            if (override_write || (launch && (force_load || restart || stop_restart)))
                masked <= 1'b1;
            else if (capture && fresh && status_echo == load_request && !dirty)
                masked <= 1'b0;
        end

    // Take a status snapshot when its request toggle has crossed
    logic status_sync;

    cosal_sync status_sync_flops (
        .clk  (pclk),
        .rst_n(link_rst_n),
        .d    (status_request),
        .q    (status_sync)
    );

    assign capture = status_sync != status_acknowledge;

    always_ff @(posedge pclk or negedge link_rst_n)
        if (!link_rst_n) begin
            status_acknowledge <= 1'b0;
            rx_lock            <= 1'b0;
            rx_fail            <= 1'b0;
            rx_state           <= 3'd0;
            rx_lost            <= 8'd0;
            rx_coarse          <= 5'd0;
            rx_fine            <= 4'd0;
            rx_tdc             <= 6'd0;
        end else if (capture) begin
            status_acknowledge <= status_sync;
            rx_lock            <= status_lock;
            rx_fail            <= status_fail;
            rx_state           <= status_state;
            rx_lost            <= status_lost;
            rx_coarse          <= status_coarse;
            rx_fine            <= status_fine;
            rx_tdc             <= status_tdc;
        end

    // Report lock as read at the status register
    assign lock_next = rx_lock && clock_ok && !masked && !force_load && !stop_restart;

    always_ff @(posedge pclk or negedge link_rst_n)
        if (!link_rst_n)
            lock <= 1'b0;
        else
            lock <= lock_next && !override_write;

endmodule
