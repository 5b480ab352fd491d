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

    // Phases that the core itself tests or sets, as numbered in cosal_step
    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] LOAD  = 3'd2;
    localparam logic [2:0] SAR   = 3'd3;
    localparam logic [2:0] RETRY = 3'd4;
    localparam logic [2:0] TRACK = 3'd5;
    localparam logic [2:0] FAIL  = 3'd6;

    logic [2:0]  phase;
    logic [1:0]  count;
    logic [1:0]  retries;
    logic [5:0]  tdc_code;
    logic [4:0]  coarse;
    logic [3:0]  fine;
    logic        cal_fail;
    logic [7:0]  lost_count;
    logic [2:0]  streak;
    logic [5:0]  run;
    logic        last_up, last_down;
    logic        releasing;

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
    logic [4:0] target_coarse;
    logic [3:0] target_fine, carry_now;

    assign ovr_on        = load ? load_ovr_en     : ovr_en;
    assign target_coarse = load ? load_ovr_coarse : ovr_coarse;
    assign target_fine   = load ? load_ovr_fine   : ovr_fine;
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

    // Clamp a TDC reading minus an offset to the coarse range
    function automatic logic [4:0] clamp_start(input logic [5:0] reading, input logic [4:0] shift);
        logic signed [6:0] start;
        start = $signed({1'b0, reading}) - $signed({2'b00, shift});
        return start < 7'sd0 ? 5'd0 : start > 7'sd31 ? 5'd31 : start[4:0];
    endfunction

    // Subtract both offsets from the registered reading and let the load
    // toggle pick one, which keeps the subtraction off the toggle's path
    logic [4:0] start_code;
    assign start_code = load ? clamp_start(tdc_code, load_offset) : clamp_start(tdc_code, offset);

    // Compare the estimate with the held codes. The estimate lies more than
    // 32 eighths of a tap from 8 * coarse + fine - 8 exactly when it reaches
    // coarse + 4, or coarse + 5 from fine 8 up, or falls to coarse - 6 at fine
    // 0, coarse - 5 at fine 1 to 8 or coarse - 4 above. Both bounds come from
    // registers, so only the two comparisons follow the estimate.
    logic [6:0]        far_above;
    logic signed [6:0] far_below;
    logic              far;
    assign far_above = {2'b00, coarse} + 7'd4 + {6'b0, fine[3]};
    assign far_below = $signed({2'b00, coarse}) +
                       (fine == 4'd0 ? -7'sd6 : fine <= 4'd8 ? -7'sd5 : -7'sd4);
    assign far       = {2'b00, start_code} >= far_above || $signed({2'b00, start_code}) <= far_below;

    // Decode the decision, both flags count as a hold
    logic up, down;
    assign up   = early && !late;
    assign down = late && !early;

    // Next state for each decision
    // The divider's decision arrives two reference periods before clk_ctl, so
    // the sequencer is evaluated once for a hold, once for a step up and once
    // for a step down, and the decision only selects among them.
    localparam int STATE_WIDTH = 3 + 2 + 2 + 1 + 5 + 4 + 1 + 1 + 1 + 1 + 8 + 3 + 6 + 1 + 1 + 1 + 5 + 15;

    for (genvar option = 0; option < 3; option++) begin : decide
        logic [2:0]  phase_next;
        logic [1:0]  count_next;
        logic [1:0]  retries_next;
        logic        capture;
        logic [4:0]  coarse_next;
        logic [3:0]  fine_next;
        logic        tdc_en_next, init_next, lock_next, fail_next;
        logic [7:0]  lost_next;
        logic [2:0]  streak_next;
        logic [5:0]  run_next;
        logic        last_up_next, last_down_next, releasing_next;
        logic [4:0]  gray_next;
        logic [14:0] thermometer_next;
        logic [STATE_WIDTH-1:0] state;

        cosal_step #(.DECISION(option)) step (
            .phase           (phase),
            .count           (count),
            .retries         (retries),
            .coarse          (coarse),
            .fine            (fine),
            .lock            (lock),
            .cal_fail        (cal_fail),
            .lost_count      (lost_count),
            .streak          (streak),
            .run             (run),
            .last_up         (last_up),
            .last_down       (last_down),
            .releasing       (releasing),
            .ovr_on          (ovr_on),
            .restart         (restart),
            .target_coarse   (target_coarse),
            .target_fine     (target_fine),
            .carry_now       (carry_now),
            .phase_next      (phase_next),
            .count_next      (count_next),
            .retries_next    (retries_next),
            .capture         (capture),
            .coarse_next     (coarse_next),
            .fine_next       (fine_next),
            .tdc_en_next     (tdc_en_next),
            .init_next       (init_next),
            .lock_next       (lock_next),
            .fail_next       (fail_next),
            .lost_next       (lost_next),
            .streak_next     (streak_next),
            .run_next        (run_next),
            .last_up_next    (last_up_next),
            .last_down_next  (last_down_next),
            .releasing_next  (releasing_next),
            .gray_next       (gray_next),
            .thermometer_next(thermometer_next)
        );

        assign state = {phase_next, count_next, retries_next, capture, coarse_next, fine_next,
                        tdc_en_next, init_next, lock_next, fail_next, lost_next, streak_next,
                        run_next, last_up_next, last_down_next, releasing_next, gray_next,
                        thermometer_next};
    end

    // Load phase
    // The estimate and its distance from the held codes settle late in the
    // cycle, so the load phase's next state is built here from them alone.
    logic        loading, resume;
    logic [4:0]  load_coarse;
    logic [14:0] held_thermometer;
    logic [STATE_WIDTH-1:0] load_state;

    assign loading     = phase == LOAD && !ovr_on && !restart;
    assign resume      = releasing && !far;
    assign load_coarse = resume ? coarse : start_code;

    always_comb
        for (int i = 0; i < 15; i++)
            held_thermometer[i] = 4'(i) < fine;

    assign load_state = {resume ? TRACK : SAR, resume ? count : 2'd3, resume ? retries : 2'd0,
                         1'b0, load_coarse, resume ? fine : 4'd8, 1'b0, 1'b0, lock, cal_fail,
                         lost_count, resume ? 3'd0 : streak, resume ? 6'd0 : run,
                         resume ? 1'b0 : last_up, resume ? 1'b0 : last_down, 1'b0,
                         load_coarse ^ (load_coarse >> 1), resume ? held_thermometer : 15'h00ff};

    // Select the next state by the decision, which comes last
    logic [STATE_WIDTH-1:0] state_hold, state_up, state_down, state_next;
    assign state_hold = loading ? load_state : decide[0].state;
    assign state_up   = loading ? load_state : decide[1].state;
    assign state_down = loading ? load_state : decide[2].state;
    assign state_next = up ? state_up : down ? state_down : state_hold;

    logic [2:0]  phase_next;
    logic [1:0]  count_next;
    logic [1:0]  retries_next;
    logic        capture;
    logic [4:0]  coarse_next;
    logic [3:0]  fine_next;
    logic        tdc_en_next, init_next, lock_next, fail_next;
    logic [7:0]  lost_next;
    logic [2:0]  streak_next;
    logic [5:0]  run_next;
    logic        last_up_next, last_down_next, releasing_next;
    logic [4:0]  gray_next;
    logic [14:0] thermometer_next;

    assign {phase_next, count_next, retries_next, capture, coarse_next, fine_next,
            tdc_en_next, init_next, lock_next, fail_next, lost_next, streak_next,
            run_next, last_up_next, last_down_next, releasing_next, gray_next,
            thermometer_next} = state_next;

    // Hold the bank opening inverted, in a register that resets to 0. A
    // set flop's clock-to-output is 0.4 ns longer at the slow corner, and
    // code_init must settle before ld.
    logic bank_shut;
    assign code_init = !bank_shut;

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
            bank_shut  <= 1'b0;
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
                tdc_code   <= k;
            coarse     <= coarse_next;
            fine       <= fine_next;
            tdc_en     <= tdc_en_next;
            bank_shut  <= !init_next;
            lock       <= lock_next;
            cal_fail   <= fail_next;
            lost_count <= lost_next;
            streak     <= streak_next;
            run        <= run_next;
            last_up    <= last_up_next;
            last_down  <= last_down_next;
            releasing  <= releasing_next;
            cg         <= gray_next;
            ft         <= thermometer_next;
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
