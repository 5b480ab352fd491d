// Controller smoke testbench

`timescale 1ps/1ps

module ctrl_smoke_tb;

    localparam int HALF_CYCLE = 5000;

    int passed = 0;
    int failed = 0;

    // Clock and reset
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    always #HALF_CYCLE clk = ~clk;

    int cycle = 0;
    always @(posedge clk)
        cycle <= rst_n ? cycle + 1 : 0;

    // Line and detector model (ps)
    real period    = 1250.0;
    real insertion = 300.0;
    real step      = 50.0;
    real lsb       = 5.0;
    real tdc_path  = 50.0;
    real dead_zone = 2.0;

    logic        forced = 1'b0;
    logic [31:0] forced_word = '0;

    logic        early, late;
    logic [31:0] tdc_q = 'x;

    logic        tdc_en, lock, cal_fail;
    logic [4:0]  cg;
    logic [14:0] ft;
    logic [2:0]  state;
    logic [7:0]  lost_count;

    // Pin the offset, which the load checks below assume
    cosal_ctrl #(.OFFSET_RESET(5'd8)) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .early     (early),
        .late      (late),
        .tdc_q     (tdc_q),
        .tdc_en    (tdc_en),
        .cg        (cg),
        .ft        (ft),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .state     (state),
        .lost_count(lost_count)
    );

    // Second controller with a zero offset, for the upper clamp
    logic [4:0]  cg_zero;
    logic [2:0]  state_zero;

    cosal_ctrl #(.OFFSET_RESET(5'd0)) dut_zero (
        .clk       (clk),
        .rst_n     (rst_n),
        .early     (1'b0),
        .late      (1'b0),
        .tdc_q     (tdc_q),
        .tdc_en    (),
        .cg        (cg_zero),
        .ft        (),
        .lock      (),
        .cal_fail  (),
        .state     (state_zero),
        .lost_count()
    );

    localparam logic [2:0] S_SAR   = 3'd3;
    localparam logic [2:0] S_TRACK = 3'd5;
    localparam logic [2:0] S_FAIL  = 3'd6;

    function automatic int gray_to_binary(input logic [4:0] gray);
        logic [4:0] binary;
        binary[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return int'(binary);
    endfunction

    // Count ones by hand, since $countones of an expression is wrong in Icarus
    function automatic int ones(input logic [14:0] word);
        int n = 0;
        for (int i = 0; i < 15; i++)
            n += int'(word[i]);
        return n;
    endfunction

    function automatic int coarse_code();
        return gray_to_binary(cg);
    endfunction

    function automatic int fine_code();
        return ones(ft);
    endfunction

    function automatic real line_delay();
        return insertion + step * coarse_code() + lsb * fine_code();
    endfunction

    // Sample the taps half a period plus the clock path after an edge enters
    function automatic logic [31:0] tdc_word();
        logic [31:0] word;
        real t, phase;
        for (int i = 0; i < 32; i++) begin
            t = period / 2.0 + tdc_path - step * i;
            phase = t - period * $floor(t / period);
            word[i] = phase < period / 2.0;
        end
        return forced ? forced_word : word;
    endfunction

    // Decide between controller edges, so edge n+1 sees the code of edge n
    always @(negedge clk) begin
        real error;
        error = period / 2.0 - line_delay();
        early <= error > dead_zone;
        late  <= error < -dead_zone;
    end

    // Hold the TDC word unknown until one reference cycle after en falls
    always @(posedge tdc_en)
        tdc_q <= 'x;
    always @(negedge tdc_en)
        tdc_q <= #(period) tdc_word();

    // Check single steps while locked
    logic [4:0]  cg_last;
    logic [14:0] ft_last;
    logic        lock_last = 1'b0;
    int          step_errors = 0;
    always @(posedge clk) begin
        #1;
        if (lock_last && lock) begin
            if (ones(15'(cg ^ cg_last)) > 1)
                step_errors++;
            if (cg == cg_last && ones(ft ^ ft_last) > 1)
                step_errors++;
        end
        cg_last   = cg;
        ft_last   = ft;
        lock_last = lock;
    end

    // Count the run of up steps the controller has taken in tracking
    int up_run = 0;
    always @(posedge clk)
        up_run <= state == S_TRACK && early && !late ? up_run + 1 : 0;

    task automatic check(input bit ok, input string name, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic restart();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(HALF_CYCLE / 2) rst_n = 1'b1;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk);
            #1;
            if (lock) begin
                cycles = cycle;
                return;
            end
        end
    endtask

    task automatic wait_state(input logic [2:0] target, input int limit);
        for (int i = 0; i < limit && state != target; i++)
            @(posedge clk) #1;
    endtask

    task automatic set_line(input real new_period, input real new_tdc_path);
        period   = new_period;
        tdc_path = new_tdc_path;
        forced   = 1'b0;
    endtask

    int cycles_alternate, cycles_hold, cycles;
    int load_coarse, up_steps, last_coarse;
    bit lost, carry_end;

    initial begin
        // Check every output is known under reset. The word is reduced by XOR
        // because $isunknown misreads arguments wider than 32 bits in Icarus.
        $display("reset test");
        repeat (2) @(posedge clk);
        #1;
        check((^{tdc_en, cg, ft, lock, cal_fail, state, lost_count}) !== 1'bx,
              "reset_known", $sformatf("outputs %b", {tdc_en, cg, ft, lock, cal_fail, state, lost_count}));

        // Lock by alternation, target halfway between two fine codes
        $display("lock by alternation");
        set_line(1255.0, 50.0);
        restart();
        wait_lock(40, cycles_alternate);
        check(cycles_alternate > 0 && cycles_alternate <= 14, "lock_alternate",
              $sformatf("lock at cycle %0d, codes %0d/%0d", cycles_alternate, coarse_code(), fine_code()));
        repeat (40) @(posedge clk);
        check(lock && state == S_TRACK && step_errors == 0, "hold_alternate",
              $sformatf("lock %b after 40 cycles, %0d step errors", lock, step_errors));

        // Lock by holds, target exactly on a fine code
        $display("lock by holds");
        set_line(1250.0, 50.0);
        restart();
        wait_lock(40, cycles_hold);
        check(cycles_hold > 0 && cycles_hold == cycles_alternate, "lock_hold",
              $sformatf("lock at cycle %0d against %0d by alternation, codes %0d/%0d",
                        cycles_hold, cycles_alternate, coarse_code(), fine_code()));

        // Lock after two SAR retries, TDC reading two taps long
        $display("lock after two retries");
        set_line(1255.0, 150.0);
        restart();
        wait_state(S_SAR, 20);
        load_coarse = coarse_code();
        wait_lock(40, cycles);
        check(cycles > 0 && cycles <= 24 && load_coarse - coarse_code() == 2, "lock_two_retries",
              $sformatf("loaded coarse %0d, locked %0d/%0d at cycle %0d", load_coarse,
                        coarse_code(), fine_code(), cycles));

        // Clamp the load at coarse 0
        $display("coarse clamp at 0");
        forced_word = 32'h0000_0007;
        forced = 1'b1;
        restart();
        wait_state(S_SAR, 20);
        check(coarse_code() == 0 && fine_code() == 8, "clamp_low",
              $sformatf("k = 3, offset 8, load %0d/%0d", coarse_code(), fine_code()));

        // Skip leading zeros in the TDC word
        $display("leading zeros");
        forced_word = 32'h0000_fff0;
        restart();
        wait_state(S_SAR, 20);
        check(coarse_code() == 8, "leading_zeros",
              $sformatf("k = 16, offset 8, load %0d", coarse_code()));

        // Read no transition as 32, with and without the upper clamp
        for (int j = 0; j < 2; j++) begin
            forced_word = j == 0 ? 32'hffff_ffff : 32'h0000_0000;
            $display("TDC word %h", forced_word);
            restart();
            wait_state(S_SAR, 20);
            check(coarse_code() == 24 && gray_to_binary(cg_zero) == 31 && state_zero == S_SAR,
                  $sformatf("tdc_%h", forced_word),
                  $sformatf("k = 32, load %0d at offset 8, %0d at offset 0",
                            coarse_code(), gray_to_binary(cg_zero)));
        end

        // Fail calibration when the line cannot reach half a period
        $display("calibration failure");
        set_line(5000.0, 50.0);
        restart();
        wait_state(S_FAIL, 60);
        cycles = cycle;
        last_coarse = coarse_code();
        repeat (20) @(posedge clk);
        #1;
        check(cal_fail && !lock && state == S_FAIL && coarse_code() == last_coarse && fine_code() == 15,
              "cal_fail", $sformatf("cal_fail %b at cycle %0d, codes %0d/%0d held", cal_fail,
                                    cycles, coarse_code(), fine_code()));

        // Lose lock after 32 same-sign steps, then relock
        $display("loss by same-sign steps");
        set_line(1255.0, 50.0);
        restart();
        wait_lock(40, cycles);
        period = 2055.0;
        lost = 1'b0;
        for (int i = 0; i < 60 && !lost; i++) begin
            @(posedge clk);
            #1;
            up_steps = up_run;
            lost = lost_count != 0;
        end
        check(lost && !lock && up_steps == 32 && lost_count == 1, "loss_run",
              $sformatf("lost after %0d up steps, lost_count %0d", up_steps, lost_count));
        wait_lock(60, cycles);
        check(cycles > 0 && lost_count == 1, "relock_run",
              $sformatf("relocked %0d/%0d", coarse_code(), fine_code()));

        // Lose lock when a carry would pass coarse 31
        $display("loss at coarse 31");
        set_line(2855.0, 50.0);
        restart();
        wait_lock(40, cycles);
        carry_end = 1'b0;
        for (int i = 0; i < 400 && lost_count == 0; i++) begin
            @(posedge clk);
            carry_end = state == S_TRACK && coarse_code() == 31 && fine_code() == 15 && early;
            #1;
            period = period + 4.0;
        end
        check(lost_count == 1 && carry_end && !lock, "loss_carry",
              $sformatf("lost_count %0d, last codes 31/15 %b", lost_count, carry_end));

        check(step_errors == 0, "single_steps", $sformatf("%0d multi-wire changes in lock", step_errors));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
