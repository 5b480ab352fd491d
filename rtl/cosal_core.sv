// Cosal controller core

module cosal_core #(
    parameter logic [4:0] OFFSET_RESET = 5'd9,
    parameter logic [3:0] CARRY_RESET  = 4'd8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        link_rst_n,
    input  logic        early,
    input  logic        late,
    input  logic [31:0] tdc_q,
    output logic        tdc_en,
    output logic        code_init,
    output logic [4:0]  cg,
    output logic [14:0] ft,
    output logic        lock,

    // Register load from the port
    input  logic        load_request,
    input  logic        load_ovr_en,
    input  logic        load_restart,
    input  logic [4:0]  load_ovr_coarse,
    input  logic [3:0]  load_ovr_fine,
    input  logic [4:0]  load_offset,
    input  logic [3:0]  load_carry,
    output logic        load_acknowledge,

    // Status snapshot to the port
    output logic        status_request,
    input  logic        status_acknowledge,
    output logic        status_lock,
    output logic        status_fail,
    output logic [2:0]  status_state,
    output logic [7:0]  status_lost,
    output logic [4:0]  status_coarse,
    output logic [3:0]  status_fine,
    output logic [5:0]  status_tdc,
    output logic        status_echo,
    output logic        activity
);

    // Phases, as read in the status register
    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] TDC      = 3'd1;
    localparam logic [2:0] LOAD     = 3'd2;
    localparam logic [2:0] SAR      = 3'd3;
    localparam logic [2:0] RETRY    = 3'd4;
    localparam logic [2:0] TRACK    = 3'd5;
    localparam logic [2:0] FAIL     = 3'd6;
    localparam logic [2:0] OVERRIDE = 3'd7;

    localparam int LOCK_COUNT = 4;
    localparam int RUN_LIMIT  = 32;

    logic [2:0]  phase, phase_next;
    logic [1:0]  count, count_next;
    logic [1:0]  retries, retries_next;
    logic [5:0]  tdc_code;
    logic        capture;
    logic [4:0]  coarse, coarse_next;
    logic [3:0]  fine, fine_next;
    logic        tdc_en_next, lock_next;
    logic        cal_fail, fail_next;
    logic [7:0]  lost_count, lost_next;
    logic [2:0]  streak, streak_next;
    logic [5:0]  run, run_next;
    logic        last_up, last_down, last_up_next, last_down_next;
    logic        releasing, releasing_next;

    logic [5:0]  k;

    // Applied register fields
    logic        ovr_en;
    logic [4:0]  ovr_coarse;
    logic [3:0]  ovr_fine;
    logic [4:0]  offset;
    logic [3:0]  carry;

    cosal_thermo thermo (
        .q(tdc_q),
        .k(k)
    );

    // Take a load once its request toggle has crossed
    logic request_sync, load;

    cosal_sync request_sync_flops (
        .clk  (clk),
        .rst_n(link_rst_n),
        .d    (load_request),
        .q    (request_sync)
    );

    assign load = request_sync != load_acknowledge;

    // Use the fields of a load in the cycle that applies it
    logic       ovr_on, restart;
    logic [4:0] target_coarse, offset_now;
    logic [3:0] target_fine, carry_now;

    assign ovr_on        = load ? load_ovr_en     : ovr_en;
    assign target_coarse = load ? load_ovr_coarse : ovr_coarse;
    assign target_fine   = load ? load_ovr_fine   : ovr_fine;
    assign offset_now    = load ? load_offset     : offset;
    assign carry_now     = load ? load_carry      : carry;

    // The search starts at once after reset, with the reset offset and carry.
    // When the port's first load after reset brings others once the TDC
    // reading has been used, search again with them, so that written fields
    // survive a controller reset without waiting on pclk.
    logic first_load, reload;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            first_load <= 1'b1;
        else if (load)
            first_load <= 1'b0;

    assign reload  = first_load && (load_offset != offset || load_carry != carry) &&
                     (phase == SAR || phase == RETRY || phase == TRACK || phase == FAIL);
    assign restart = load && (load_restart || reload) && !load_ovr_en;

    // Decode the decision, both flags count as a hold
    logic up, down;
    assign up   = early && !late;
    assign down = late && !early;

    // Clamp the TDC reading minus the offset to the coarse range
    logic signed [6:0] start;
    logic [4:0]        start_code;
    assign start      = $signed({1'b0, tdc_code}) - $signed({2'b00, offset_now});
    assign start_code = start < 7'sd0  ? 5'd0  :
                        start > 7'sd31 ? 5'd31 : start[4:0];

    // Compare the estimate with the held codes in eighths of a tap
    logic signed [9:0] distance;
    logic              far;
    assign distance = $signed({2'b00, start_code, 3'b000}) - $signed({2'b00, coarse, 3'b000})
                      - $signed({6'b0, fine}) + 10'sd8;
    assign far      = distance > 10'sd32 || distance < -10'sd32;

    // Classify the tracking decision
    logic repeated, runaway, overflow;
    assign repeated = (up && last_up) || (down && last_down);
    // Apply the run limit only in lock. A release may lie up to four taps off,
    // which can take more than RUN_LIMIT steps to track.
    assign runaway  = lock && repeated && run == 6'(RUN_LIMIT - 1);
    assign overflow = (up && fine == 4'd15 && coarse == 5'd31) ||
                      (down && fine == 4'd0 && coarse == 5'd0);

    // Sequencer
    always_comb begin
        phase_next     = phase;
        count_next     = count;
        retries_next   = retries;
        capture        = 1'b0;
        coarse_next    = coarse;
        fine_next      = fine;
        tdc_en_next    = 1'b0;
        lock_next      = lock;
        fail_next      = cal_fail;
        lost_next      = lost_count;
        streak_next    = streak;
        run_next       = run;
        last_up_next   = last_up;
        last_down_next = last_down;
        releasing_next = releasing;

        if (ovr_on && phase != OVERRIDE) begin
            // Enter override with the codes held, freezing both counters
            phase_next     = OVERRIDE;
            lock_next      = 1'b0;
            releasing_next = 1'b0;
        end else if (restart) begin
            phase_next     = TDC;
            count_next     = 2'd0;
            tdc_en_next    = 1'b1;
            lock_next      = 1'b0;
            fail_next      = 1'b0;
            releasing_next = 1'b0;
        end else begin
            case (phase)
                RESET: begin
                    count_next = count + 2'd1;
                    if (count == 2'd1) begin
                        phase_next  = TDC;
                        count_next  = 2'd0;
                        tdc_en_next = 1'b1;
                    end
                end

                // Read the TDC one edge after the enable has fallen
                TDC: begin
                    count_next = count + 2'd1;
                    if (count == 2'd1) begin
                        phase_next = LOAD;
                        capture    = 1'b1;
                    end
                end

                LOAD: begin
                    releasing_next = 1'b0;
                    if (releasing && !far) begin
                        // Resume tracking from the held codes
                        phase_next     = TRACK;
                        streak_next    = 3'd0;
                        run_next       = 6'd0;
                        last_up_next   = 1'b0;
                        last_down_next = 1'b0;
                    end else begin
                        coarse_next  = start_code;
                        fine_next    = 4'd8;
                        count_next   = 2'd3;
                        retries_next = 2'd0;
                        phase_next   = SAR;
                    end
                end

                // Keep the trial bit unless late, then try the next one
                SAR: begin
                    if (down)
                        fine_next[count] = 1'b0;
                    if (count != 2'd0) begin
                        fine_next[count - 2'd1] = 1'b1;
                        count_next              = count - 2'd1;
                    end else if (fine_next == 4'd0 || fine_next == 4'd15) begin
                        if (retries == 2'd3) begin
                            phase_next = FAIL;
                            fail_next  = 1'b1;
                        end else begin
                            phase_next   = RETRY;
                            retries_next = retries + 2'd1;
                        end
                    end else begin
                        phase_next     = TRACK;
                        streak_next    = 3'd0;
                        run_next       = 6'd0;
                        last_up_next   = 1'b0;
                        last_down_next = 1'b0;
                    end
                end

                // Step coarse toward the rail the SAR ended on
                RETRY: begin
                    if (fine == 4'd15 && coarse != 5'd31)
                        coarse_next = coarse + 5'd1;
                    else if (fine == 4'd0 && coarse != 5'd0)
                        coarse_next = coarse - 5'd1;
                    fine_next  = 4'd8;
                    count_next = 2'd3;
                    phase_next = SAR;
                end

                TRACK: begin
                    if (runaway || overflow) begin
                        // Drop lock and search again from the TDC
                        phase_next  = TDC;
                        count_next  = 2'd0;
                        tdc_en_next = 1'b1;
                        lock_next   = 1'b0;
                        if (lock && lost_count != 8'hff)
                            lost_next = lost_count + 8'd1;
                    end else begin
                        // Step fine, carrying into coarse at either end
                        if (up) begin
                            if (fine == 4'd15) begin
                                coarse_next = coarse + 5'd1;
                                fine_next   = carry_now;
                            end else begin
                                fine_next = fine + 4'd1;
                            end
                        end else if (down) begin
                            if (fine == 4'd0) begin
                                coarse_next = coarse - 5'd1;
                                fine_next   = 4'd15 - carry_now;
                            end else begin
                                fine_next = fine - 4'd1;
                            end
                        end

                        // Count alternating decisions, a repeated step being
                        // the first of a new run
                        if (repeated)
                            streak_next = 3'd1;
                        else if (streak != 3'(LOCK_COUNT))
                            streak_next = streak + 3'd1;
                        if (streak_next == 3'(LOCK_COUNT))
                            lock_next = 1'b1;

                        // Track the same-sign run and the last step
                        if (repeated)
                            run_next = run + 6'd1;
                        else if (up || down)
                            run_next = 6'd1;
                        else
                            run_next = 6'd0;
                        if (up || down) begin
                            last_up_next   = up;
                            last_down_next = down;
                        end
                    end
                end

                FAIL: ;

                OVERRIDE: begin
                    if (!ovr_on) begin
                        // Release, measuring once before the codes may move
                        phase_next     = TDC;
                        count_next     = 2'd0;
                        tdc_en_next    = 1'b1;
                        fail_next      = 1'b0;
                        releasing_next = 1'b1;
                    end else if (coarse != target_coarse) begin
                        // Walk coarse first, then fine, one step a cycle
                        if (coarse < target_coarse)
                            coarse_next = coarse + 5'd1;
                        else
                            coarse_next = coarse - 5'd1;
                    end else if (fine != target_fine) begin
                        if (fine < target_fine)
                            fine_next = fine + 4'd1;
                        else
                            fine_next = fine - 4'd1;
                    end
                end

                default: phase_next = RESET;
            endcase
        end
    end

    // Sequencer registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= RESET;
            count      <= 2'd0;
            retries    <= 2'd0;
            tdc_code   <= 6'd0;
            coarse     <= 5'd0;
            fine       <= 4'd0;
            tdc_en     <= 1'b0;
            code_init  <= 1'b1;
            lock       <= 1'b0;
            cal_fail   <= 1'b0;
            lost_count <= 8'd0;
            streak     <= 3'd0;
            run        <= 6'd0;
            last_up    <= 1'b0;
            last_down  <= 1'b0;
            releasing  <= 1'b0;
            cg         <= 5'd0;
            ft         <= 15'd0;
        end else begin
            phase      <= phase_next;
            count      <= count_next;
            retries    <= retries_next;
            if (capture)
                tdc_code <= k;
            coarse     <= coarse_next;
            fine       <= fine_next;
            tdc_en     <= tdc_en_next;
            // Open the code register bank until the TDC has run once, so its
            // selects leave any power-up state before the line is used. A
            // release keeps it shut, because the codes must move by single steps.
            code_init  <= phase_next == RESET || (tdc_en_next && !releasing_next);
            lock       <= lock_next;
            cal_fail   <= fail_next;
            lost_count <= lost_next;
            streak     <= streak_next;
            run        <= run_next;
            last_up    <= last_up_next;
            last_down  <= last_down_next;
            releasing  <= releasing_next;
            cg         <= coarse_next ^ (coarse_next >> 1);
            for (int i = 0; i < 15; i++)
                ft[i] <= 4'(i) < fine_next;
        end

    // Apply a load
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ovr_en     <= 1'b0;
            ovr_coarse <= 5'd0;
            ovr_fine   <= 4'd0;
            offset     <= OFFSET_RESET;
            carry      <= CARRY_RESET;
        end else if (load) begin
            ovr_en     <= load_ovr_en;
            ovr_coarse <= load_ovr_coarse;
            ovr_fine   <= load_ovr_fine;
            offset     <= load_offset;
            carry      <= load_carry;
        end

    // Acknowledge in the cycle that applies the load, so any status snapshot
    // that echoes it also shows the sequencer's answer to it.
    always_ff @(posedge clk or negedge link_rst_n)
        if (!link_rst_n)
            load_acknowledge <= 1'b0;
        else if (load)
            load_acknowledge <= request_sync;

    // Offer a new status snapshot once the last one is taken
    logic status_taken;

    cosal_sync status_sync_flops (
        .clk  (clk),
        .rst_n(link_rst_n),
        .d    (status_acknowledge),
        .q    (status_taken)
    );

    always_ff @(posedge clk or negedge link_rst_n)
        if (!link_rst_n) begin
            status_request <= 1'b0;
            status_lock    <= 1'b0;
            status_fail    <= 1'b0;
            status_state   <= 3'd0;
            status_lost    <= 8'd0;
            status_coarse  <= 5'd0;
            status_fine    <= 4'd0;
            status_tdc     <= 6'd0;
            status_echo    <= 1'b0;
        end else if (status_taken == status_request) begin
            status_request <= !status_request;
            status_lock    <= lock;
            status_fail    <= cal_fail;
            status_state   <= phase;
            status_lost    <= lost_count;
            status_coarse  <= coarse;
            status_fine    <= fine;
            status_tdc     <= tdc_code;
            status_echo    <= load_acknowledge;
        end

    // Count cycles for the port's clock-activity detector
    logic [3:0] cycles;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycles <= 4'd0;
        else
            cycles <= cycles + 4'd1;

    assign activity = cycles[3];

endmodule
