// Sequencer step for one decision

// The sequencer's next state, with the detector's decision fixed by DECISION
// (0 hold, 1 step up, 2 step down), in every phase but the load. The core
// evaluates one instance for each decision and lets the late decision select
// among them, so the module keeps its own hierarchy to stop synthesis from
// sharing logic across them.
(* keep_hierarchy *)
module cosal_step #(
    parameter int DECISION = 0
) (
    input  logic [2:0]  phase,
    input  logic [1:0]  count,
    input  logic [1:0]  retries,
    input  logic [4:0]  coarse,
    input  logic [3:0]  fine,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [7:0]  lost_count,
    input  logic [2:0]  streak,
    input  logic [5:0]  run,
    input  logic        last_up,
    input  logic        last_down,
    input  logic        releasing,
    input  logic        ovr_on,
    input  logic        restart,
    input  logic [4:0]  target_coarse,
    input  logic [3:0]  target_fine,
    input  logic [3:0]  carry_now,
    output logic [2:0]  phase_next,
    output logic [1:0]  count_next,
    output logic [1:0]  retries_next,
    output logic        capture,
    output logic [4:0]  coarse_next,
    output logic [3:0]  fine_next,
    output logic        tdc_en_next,
    output logic        init_next,
    output logic        lock_next,
    output logic        fail_next,
    output logic [7:0]  lost_next,
    output logic [2:0]  streak_next,
    output logic [5:0]  run_next,
    output logic        last_up_next,
    output logic        last_down_next,
    output logic        releasing_next,
    output logic [4:0]  gray_next,
    output logic [14:0] thermometer_next
);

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

    localparam logic UP   = DECISION == 1;
    localparam logic DOWN = DECISION == 2;

    // Classify the tracking decision
    logic repeated, runaway, overflow;
    assign repeated = (UP && last_up) || (DOWN && last_down);
    // Apply the run limit only in lock. A release may lie up to four taps off,
    // which can take more than RUN_LIMIT steps to track.
    assign runaway  = lock && repeated && run == 6'(RUN_LIMIT - 1);
    assign overflow = (UP && fine == 4'd15 && coarse == 5'd31) ||
                      (DOWN && fine == 4'd0 && coarse == 5'd0);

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

                // The core takes the load phase's next state itself
                LOAD: ;

                // Keep the trial bit unless late, then try the next one
                SAR: begin
                    if (DOWN)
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
                        if (UP) begin
                            if (fine == 4'd15) begin
                                coarse_next = coarse + 5'd1;
                                fine_next   = carry_now;
                            end else begin
                                fine_next = fine + 4'd1;
                            end
                        end else if (DOWN) begin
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
                        else if (UP || DOWN)
                            run_next = 6'd1;
                        else
                            run_next = 6'd0;
                        if (UP || DOWN) begin
                            last_up_next   = UP;
                            last_down_next = DOWN;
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

    // Open the code register bank until the TDC has run once, so its
    // selects leave any power-up state before the line is used. A release
    // keeps it shut, because the codes must move by single steps.
    assign init_next = phase_next == RESET || (tdc_en_next && !releasing_next);

    // Encode the codes for the outputs
    assign gray_next = coarse_next ^ (coarse_next >> 1);
    always_comb
        for (int i = 0; i < 15; i++)
            thermometer_next[i] = 4'(i) < fine_next;

endmodule
