// Controller smoke testbench

`timescale 1ps/1ps

module ctrl_smoke_tb;

    localparam int HALF_CYCLE = 5000;

    int passed = 0;
    int failed = 0;

    localparam int PCLK_HALF_CYCLE = 3650;

    // Clocks and resets
    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic rst_n = 1'b0;
    always #HALF_CYCLE clk = clk_run ? ~clk : clk;

    logic pclk = 1'b0;
    logic presetn = 1'b0;
    always #PCLK_HALF_CYCLE pclk = ~pclk;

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

    logic        tdc_en, code_init, lock;
    logic [4:0]  cg;
    logic [14:0] ft;

    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, lock_apb;

    // Pin the offset, which the load checks below assume
    cosal_ctrl #(.OFFSET_RESET(5'd8)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .early    (early),
        .late     (late),
        .tdc_q    (tdc_q),
        .tdc_en   (tdc_en),
        .code_init(code_init),
        .cg       (cg),
        .ft       (ft),
        .lock_ctl (lock),
        .pclk     (pclk),
        .presetn  (presetn),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr),
        .lock     (lock_apb)
    );

    // Read the core's status directly
    wire       cal_fail   = dut.core.cal_fail;
    wire [2:0] state      = dut.core.phase;
    wire [7:0] lost_count = dut.core.lost_count;

    // Second controller with a zero offset, for the upper clamp
    logic [4:0]  cg_zero;

    cosal_ctrl #(.OFFSET_RESET(5'd0)) dut_zero (
        .clk      (clk),
        .rst_n    (rst_n),
        .early    (1'b0),
        .late     (1'b0),
        .tdc_q    (tdc_q),
        .tdc_en   (),
        .code_init(),
        .cg       (cg_zero),
        .ft       (),
        .lock_ctl (),
        .pclk     (pclk),
        .presetn  (1'b0),
        .psel     (1'b0),
        .penable  (1'b0),
        .pwrite   (1'b0),
        .paddr    (8'h00),
        .pwdata   (32'h0),
        .prdata   (),
        .pready   (),
        .pslverr  (),
        .lock     ()
    );

    wire [2:0] state_zero = dut_zero.core.phase;

    localparam logic [2:0] S_TDC      = 3'd1;
    localparam logic [2:0] S_LOAD     = 3'd2;
    localparam logic [2:0] S_SAR      = 3'd3;
    localparam logic [2:0] S_TRACK    = 3'd5;
    localparam logic [2:0] S_FAIL     = 3'd6;
    localparam logic [2:0] S_OVERRIDE = 3'd7;

    localparam logic [7:0] R_CONTROL  = 8'h00;
    localparam logic [7:0] R_CODES    = 8'h04;
    localparam logic [7:0] R_SETUP    = 8'h08;
    localparam logic [7:0] R_STATUS   = 8'h0C;
    localparam logic [7:0] R_READBACK = 8'h10;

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

    // Check single steps in override and after release, and lock low in override
    bit          watch = 1'b0;
    int          walk_errors = 0;
    bit          saw_tdc, saw_sar, saw_override;
    logic [4:0]  cg_before;
    logic [14:0] ft_before;
    always @(posedge clk) begin
        #1;
        if (watch) begin
            if (ones(15'(cg ^ cg_before)) > 1 || (cg == cg_before && ones(ft ^ ft_before) > 1))
                walk_errors++;
            if (state == S_OVERRIDE && (lock || (cg != cg_before && ft != ft_before)))
                walk_errors++;
            saw_tdc      |= state == S_TDC;
            saw_sar      |= state == S_SAR;
            saw_override |= state == S_OVERRIDE;
        end
        cg_before = cg;
        ft_before = ft;
    end

    // Count loads applied by the core
    int loads = 0;
    always @(posedge clk)
        if (dut.core.load)
            loads++;

    // Check that the port never reports lock while the core has none
    bit watch_mask = 1'b0;
    int mask_errors = 0;
    always @(posedge pclk)
        if (watch_mask && lock_apb && !lock)
            mask_errors++;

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

    // One APB transfer, sampling the answer at the edge that ends it
    task automatic apb(input logic write, input logic [7:0] addr, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(posedge pclk);
        #1;
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = addr;
        pwdata  = data;
        @(posedge pclk);
        #1;
        penable = 1'b1;
        @(posedge pclk);
        read  = prdata;
        error = pslverr || !pready;
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
        logic [31:0] read;
        logic        error;
        apb(1'b1, addr, data, read, error);
    endtask

    task automatic read_reg(input logic [7:0] addr, output logic [31:0] read);
        logic error;
        apb(1'b0, addr, 32'd0, read, error);
    endtask

    // Poll the status until busy is clear, and lock too if asked
    task automatic wait_ready(input int limit, input bit need_lock, output bit ready);
        logic [31:0] status;
        ready = 1'b0;
        for (int i = 0; i < limit && !ready; i++) begin
            read_reg(R_STATUS, status);
            ready = !status[3] && (status[0] || !need_lock);
        end
    endtask

    task automatic reset_both();
        presetn = 1'b0;
        rst_n   = 1'b0;
        repeat (2) @(posedge clk);
        #(HALF_CYCLE / 2);
        presetn = 1'b1;
        rst_n   = 1'b1;
    endtask

    task automatic reset_port();
        presetn = 1'b0;
        repeat (2) @(posedge pclk);
        #1 presetn = 1'b1;
    endtask

    int cycles_alternate, cycles_hold, cycles;
    int load_coarse, up_steps, last_coarse;
    bit lost, carry_end;
    bit ok, ready, busy_seen;
    logic [31:0] data;
    logic        error;
    int start_coarse, start_fine, target_coarse, target_fine, held_coarse, held_fine;
    int lost_before;
    logic [1:0] parity_seen [4];
    string domain, mode;

    initial begin
        // Check every output is known under reset. The word is reduced by XOR
        // because $isunknown misreads arguments wider than 32 bits in Icarus.
        $display("reset test");
        repeat (2) @(posedge clk);
        #1;
        check((^{tdc_en, code_init, cg, ft, lock, cal_fail, state, lost_count}) !== 1'bx &&
              (^prdata) !== 1'bx && (^{pready, pslverr, lock_apb}) !== 1'bx,
              "reset_known", $sformatf("outputs %b, port %h %b", {tdc_en, code_init, cg, ft, lock,
                                       cal_fail, state, lost_count}, prdata, {pready, pslverr, lock_apb}));
        presetn = 1'b1;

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

        // Answer errors on the register port and change nothing
        $display("register port errors");
        set_line(1255.0, 50.0);
        reset_both();
        wait_lock(40, cycles);
        wait_ready(100, 1'b1, ready);
        ok = ready;
        apb(1'b0, 8'h14, 32'd0, data, error);
        ok &= error;
        apb(1'b0, 8'h02, 32'd0, data, error);
        ok &= error;
        apb(1'b1, R_STATUS, 32'h7fff, data, error);
        ok &= error;
        apb(1'b1, R_READBACK, 32'h7fff, data, error);
        ok &= error;
        apb(1'b0, R_STATUS, 32'd0, data, error);
        ok &= !error && data[3:0] == 4'b0101 && data[6:4] == S_TRACK;
        apb(1'b0, R_SETUP, 32'd0, data, error);
        ok &= !error && data == 32'h108;
        check(ok, "port_errors", $sformatf("ready %b, status %h after writes to 0x0C and 0x10, trim %h",
                                           ready, dut.port.rx_state, data));

        // Cross two writes in a row, the second in a load of its own
        $display("write crossing");
        loads = 0;
        apb_write(R_SETUP, 32'h106);
        apb_write(R_SETUP, 32'h107);
        read_reg(R_STATUS, data);
        busy_seen = data[3];
        wait_ready(100, 1'b1, ready);
        read_reg(R_SETUP, data);
        check(busy_seen && ready && loads == 2 && dut.core.offset == 5'd7 && data == 32'h107,
              "write_crossing", $sformatf("busy %b, %0d loads, core offset %0d, trim %h", busy_seen,
                                          loads, dut.core.offset, data));
        apb_write(R_SETUP, 32'h108);
        wait_ready(100, 1'b1, ready);

        // Walk to the override codes one step a cycle
        $display("override walk");
        start_coarse  = coarse_code();
        start_fine    = fine_code();
        target_coarse = start_coarse + 1;
        target_fine   = start_fine >= 8 ? start_fine - 4 : start_fine + 4;
        watch        = 1'b1;
        saw_override = 1'b0;
        apb_write(R_CODES, 32'(target_fine * 32 + target_coarse));
        apb_write(R_CONTROL, 32'h1);
        wait_state(S_OVERRIDE, 20);
        for (int i = 0; i < 20 && (coarse_code() != target_coarse || fine_code() != target_fine); i++)
            @(posedge clk) #1;
        repeat (4) @(posedge pclk);
        read_reg(R_STATUS, data);
        check(saw_override && coarse_code() == target_coarse && fine_code() == target_fine &&
              walk_errors == 0 && !lock && !lock_apb && data[6:4] == S_OVERRIDE && !data[0],
              "override_walk", $sformatf("%0d/%0d to %0d/%0d, %0d step errors, status %h",
                                         start_coarse, start_fine, coarse_code(), fine_code(),
                                         walk_errors, data[14:0]));

        // Release near the lock code and resume tracking without a search
        $display("release and track");
        saw_tdc     = 1'b0;
        saw_sar     = 1'b0;
        held_coarse = coarse_code();
        held_fine   = fine_code();
        apb_write(R_CONTROL, 32'h0);
        wait_lock(60, cycles);
        wait_ready(100, 1'b1, ready);
        check(cycles > 0 && saw_tdc && !saw_sar && ready && lock_apb && walk_errors == 0,
              "release_track", $sformatf("held %0d/%0d, locked %0d/%0d, TDC %b, SAR %b, %0d step errors",
                                         held_coarse, held_fine, coarse_code(), fine_code(), saw_tdc,
                                         saw_sar, walk_errors));

        // Release six taps away and search again
        $display("release and search");
        target_coarse = coarse_code() + 6;
        target_fine   = fine_code();
        apb_write(R_CODES, 32'(target_fine * 32 + target_coarse));
        apb_write(R_CONTROL, 32'h1);
        for (int i = 0; i < 20 && coarse_code() != target_coarse; i++)
            @(posedge clk) #1;
        watch   = 1'b0;
        saw_sar = 1'b0;
        apb_write(R_CONTROL, 32'h0);
        wait_state(S_SAR, 20);
        ok = state == S_SAR && walk_errors == 0;
        wait_lock(60, cycles);
        check(ok && cycles > 0, "release_search", $sformatf("released at %0d/%0d, relocked %0d/%0d",
                                                             target_coarse, target_fine,
                                                             coarse_code(), fine_code()));

        // Restart by register, with lock masked until the answer returns
        $display("restart");
        wait_ready(100, 1'b1, ready);
        watch_mask = 1'b1;
        mask_errors = 0;
        lost_before = lost_count;
        apb_write(R_CONTROL, 32'h2);
        repeat (2) @(posedge pclk);
        #1;
        ok = !lock_apb;
        wait_state(S_SAR, 20);
        ok &= state == S_SAR && !lock;
        wait_lock(60, cycles);
        wait_ready(100, 1'b1, ready);
        read_reg(R_CONTROL, data);
        check(ok && ready && mask_errors == 0 && lost_count == lost_before && data == 32'h0,
              "restart", $sformatf("lock masked %b, %0d masking errors, control reads %h", ok,
                                   mask_errors, data));

        // Stop the controller clock, write the trim meanwhile, and restart on return
        $display("clock stop");
        clk_run = 1'b0;
        repeat (60) @(posedge pclk);
        read_reg(R_STATUS, data);
        ok = !data[2] && !data[0] && data[3] && !lock_apb;
        apb_write(R_SETUP, 32'h107);
        repeat (10) @(posedge pclk);
        ok &= dut.core.offset == 5'd8;
        saw_tdc = 1'b0;
        watch   = 1'b1;
        clk_run = 1'b1;
        wait_state(S_SAR, 40);
        ok &= state == S_SAR && dut.core.offset == 5'd7;
        wait_lock(60, cycles);
        wait_ready(100, 1'b1, ready);
        check(ok && ready && saw_tdc && mask_errors == 0, "clock_stop",
              $sformatf("stop seen and held %b, relocked at %0d/%0d, %0d masking errors", ok,
                        coarse_code(), fine_code(), mask_errors));

        // Reset the port during a stop, which must still restart on return
        $display("port reset during a stop");
        clk_run = 1'b0;
        repeat (60) @(posedge pclk);
        reset_port();
        repeat (60) @(posedge pclk);
        saw_sar = 1'b0;
        clk_run = 1'b1;
        wait_state(S_SAR, 40);
        ok = state == S_SAR && dut.core.offset == 5'd8;
        wait_lock(60, cycles);
        wait_ready(100, 1'b1, ready);
        check(ok && ready && mask_errors == 0, "stop_port_reset",
              $sformatf("search on return %b, relocked at %0d/%0d, %0d masking errors", ok,
                        coarse_code(), fine_code(), mask_errors));
        watch      = 1'b0;
        watch_mask = 1'b0;

        // Reset one domain alone after odd and even numbers of loads
        for (int port_alone = 0; port_alone < 2; port_alone++)
            for (int in_override = 0; in_override < 2; in_override++) begin
                parity_seen[port_alone * 2 + in_override] = 2'b00;
                for (int writes = 1; writes <= 2; writes++) begin
                    domain = port_alone ? "port" : "ctrl";
                    mode   = in_override ? "override" : "track";
                    $display("%s reset alone, %s, %0d writes", domain, mode, writes);
                    reset_both();
                    wait_lock(40, cycles);
                    wait_ready(100, 1'b1, ready);
                    if (in_override) begin
                        apb_write(R_CODES, 32'(fine_code() * 32 + coarse_code()));
                        wait_ready(100, 1'b0, ready);
                    end
                    for (int i = 0; i < writes; i++) begin
                        apb_write(in_override ? R_CONTROL : R_SETUP, in_override ? 32'h1 : 32'h107);
                        wait_ready(100, 1'b0, ready);
                    end
                    parity_seen[port_alone * 2 + in_override][port_alone ? dut.core.load_acknowledge :
                                                              dut.port.load_request] = 1'b1;
                    if (port_alone)
                        reset_port();
                    else
                        restart();
                    read_reg(R_STATUS, data);
                    busy_seen = data[3];
                    wait_ready(100, 1'b0, ready);
                    repeat (4) @(posedge clk);
                    #1;
                    if (port_alone) begin
                        // Fields return to reset values and the controller follows
                        ok = dut.core.offset == 5'd8 && !dut.core.ovr_en;
                        wait_lock(60, cycles);
                        ok &= cycles >= 0 || lock;
                    end else if (in_override) begin
                        ok = dut.core.ovr_en && state == S_OVERRIDE && !lock;
                    end else begin
                        ok = dut.core.offset == 5'd7 && !dut.core.ovr_en;
                        wait_lock(60, cycles);
                        ok &= cycles >= 0 || lock;
                    end
                    if (!in_override || port_alone) begin
                        wait_ready(100, 1'b1, ready);
                        ok &= lock_apb;
                    end else begin
                        repeat (8) @(posedge pclk);
                        ok &= !lock_apb;
                    end
                    check(ok && busy_seen && ready, $sformatf("reset_%s_%s_%0d", domain, mode, writes),
                          $sformatf("busy after reset %b, core offset %0d, override %b, state %0d, lock %b/%b",
                                    busy_seen, dut.core.offset, dut.core.ovr_en, state, lock, lock_apb));
                end
            end
        check(parity_seen[0] == 2'b11 && parity_seen[1] == 2'b11 && parity_seen[2] == 2'b11 &&
              parity_seen[3] == 2'b11, "reset_parity",
              $sformatf("toggle parities seen %b %b %b %b", parity_seen[0], parity_seen[1],
                        parity_seen[2], parity_seen[3]));

        check(step_errors == 0, "single_steps", $sformatf("%0d multi-wire changes in lock", step_errors));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
