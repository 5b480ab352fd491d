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
    output logic        lock,
    output logic        cal_fail,
    output logic [2:0]  state,
    output logic [7:0]  lost_count
);

    typedef enum logic [2:0] {
        RESET = 3'd0,
        TDC   = 3'd1,
        LOAD  = 3'd2,
        SAR   = 3'd3,
        RETRY = 3'd4,
        TRACK = 3'd5,
        FAIL  = 3'd6
    } phase_t;

    localparam int LOCK_COUNT = 4;
    localparam int RUN_LIMIT  = 32;

    phase_t      phase, phase_next;
    logic [1:0]  count, count_next;
    logic [1:0]  retries, retries_next;
    logic [5:0]  tdc_code;
    logic        capture;
    logic [4:0]  coarse, coarse_next;
    logic [3:0]  fine, fine_next;
    logic        tdc_en_next, lock_next, fail_next;
    logic [7:0]  lost_next;
    logic [2:0]  streak, streak_next;
    logic [5:0]  run, run_next;
    logic        last_up, last_down, last_up_next, last_down_next;

    logic [5:0]  k;
    logic [4:0]  offset;
    logic [3:0]  carry;

    // Register fields, write port tied off
    cosal_regs #(
        .OFFSET_RESET(OFFSET_RESET),
        .CARRY_RESET (CARRY_RESET)
    ) regs (
        .clk   (clk),
        .rst_n (rst_n),
        .we    (1'b0),
        .addr  (5'h0),
        .wdata (9'h0),
        .offset(offset),
        .carry (carry)
    );

    cosal_thermo thermo (
        .q(tdc_q),
        .k(k)
    );

    // Decode the decision, both flags count as a hold
    logic up, down;
    assign up   = early && !late;
    assign down = late && !early;

    // Clamp the TDC reading minus the offset to the coarse range
    logic signed [6:0] start;
    logic [4:0]        start_code;
    assign start      = $signed({1'b0, tdc_code}) - $signed({2'b00, offset});
    assign start_code = start < 7'sd0  ? 5'd0  :
                        start > 7'sd31 ? 5'd31 : start[4:0];

    // Classify the tracking decision
    logic repeated, runaway, overflow;
    assign repeated = (up && last_up) || (down && last_down);
    assign runaway  = repeated && run == 6'(RUN_LIMIT - 1);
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
                coarse_next  = start_code;
                fine_next    = 4'd8;
                count_next   = 2'd3;
                retries_next = 2'd0;
                phase_next   = SAR;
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
                    if (lost_count != 8'hff)
                        lost_next = lost_count + 8'd1;
                end else begin
                    // Step fine, carrying into coarse at either end
                    if (up) begin
                        if (fine == 4'd15) begin
                            coarse_next = coarse + 5'd1;
                            fine_next   = carry;
                        end else begin
                            fine_next = fine + 4'd1;
                        end
                    end else if (down) begin
                        if (fine == 4'd0) begin
                            coarse_next = coarse - 5'd1;
                            fine_next   = 4'd15 - carry;
                        end else begin
                            fine_next = fine - 4'd1;
                        end
                    end

                    // Count decisions that do not repeat the last step
                    if (repeated)
                        streak_next = 3'd0;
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

            default: phase_next = RESET;
        endcase
    end

    // Registers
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
            // selects leave any power-up state before the line is used.
            code_init  <= phase_next == RESET || tdc_en_next;
            lock       <= lock_next;
            cal_fail   <= fail_next;
            lost_count <= lost_next;
            streak     <= streak_next;
            run        <= run_next;
            last_up    <= last_up_next;
            last_down  <= last_down_next;
            cg         <= coarse_next ^ (coarse_next >> 1);
            for (int i = 0; i < 15; i++)
                ft[i] <= 4'(i) < fine_next;
        end

    assign state = phase;

endmodule
