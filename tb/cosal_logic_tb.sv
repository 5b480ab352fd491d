// Cosal controller logic bench

`timescale 1ps/1fs

`ifndef CORE
`define CORE dut.core
`endif

module cosal_logic_tb;

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] TDC      = 3'd1;
    localparam logic [2:0] LOAD     = 3'd2;
    localparam logic [2:0] SAR      = 3'd3;
    localparam logic [2:0] RETRY    = 3'd4;
    localparam logic [2:0] TRACK    = 3'd5;
    localparam logic [2:0] FAIL     = 3'd6;
    localparam logic [2:0] OVERRIDE = 3'd7;

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] CODES    = 8'h04;
    localparam logic [7:0] SETUP    = 8'h08;
    localparam logic [7:0] STATUS   = 8'h0C;
    localparam logic [7:0] READBACK = 8'h10;

    localparam int  OFFSET_RESET = 9;
    localparam int  CARRY_RESET  = 8;
    localparam int  LOCK_LIMIT   = 256;
    localparam real LOCK_ERROR   = 25.0;

    // Slack for a crossing of the register port, and the most wait states
    // taken before a transfer is given up, both in pclk cycles
    localparam int  CROSSING_PCLK  = 8;
    localparam int  APB_WAIT_LIMIT = 64;

    // Start orders
    localparam int  IN_ORDER      = 0;
    localparam int  PRESETN_FIRST = 1;
    localparam int  CLOCK_LATE    = 2;

    // Reference clock
    real  ref_period = 1250.0;
    bit   ref_run = 1'b0;
    logic ref_clk = 1'b0;
    int   ref_count = 0;

    always begin
        if (ref_run) begin
            ref_clk = 1'b1;
            #(ref_period / 2.0);
            ref_clk = 1'b0;
            #(ref_period / 2.0);
        end else begin
            @(posedge ref_run);
        end
    end

    always @(posedge ref_clk)
        ref_count++;

    // APB clock, free or divided from the reference. Each pass of the bench
    // sets its own base period, and the case names carry it.
    real   pclk_base = 10000.0;
    string suffix = "";
    real   pclk_period = 10000.0;
    bit    pclk_from_ref = 1'b0;
    int    pclk_div = 8;
    int    pclk_phase = 0;
    logic  pclk = 1'b0;

    always #(pclk_period / 2.0)
        if (!pclk_from_ref)
            pclk = ~pclk;

    always @(posedge ref_clk)
        if (pclk_from_ref) begin
            pclk_phase++;
            if (pclk_phase >= pclk_div) begin
                pclk_phase = 0;
                pclk = ~pclk;
            end
        end

    // Controller and plant
    logic        rst_n = 1'b0;
    logic        presetn = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr, lock;

    logic        clk_ctl, early, late, tdc_en, code_init, lock_ctl;
    logic [31:0] tdc_q;
    logic [4:0]  cg;
    logic [14:0] ft;

    cosal_ctrl dut (
        .clk      (clk_ctl),
        .rst_n    (rst_n),
        .early    (early),
        .late     (late),
        .tdc_q    (tdc_q),
        .tdc_en   (tdc_en),
        .code_init(code_init),
        .cg       (cg),
        .ft       (ft),
        .lock_ctl (lock_ctl),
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
        .lock     (lock)
    );

    cosal_plant plant (
        .ref_clk  (ref_clk),
        .cg       (cg),
        .ft       (ft),
        .tdc_en   (tdc_en),
        .code_init(code_init),
        .clk_ctl  (clk_ctl),
        .early    (early),
        .late     (late),
        .tdc_q    (tdc_q)
    );

    logic [2:0] phase;
    assign phase = `CORE.phase;

    // Case bookkeeping
    int    failures = 0;
    int    cases = 0;
    bit    case_ok;
    string case_note;
    int    step_errors;
    int    unknown_errors;
    int    apb_errors;
    string check_note;

    task automatic fail(input string why);
        if (case_ok)
            case_note = why;
        case_ok = 1'b0;
    endtask

    task automatic report(input string base, input string detail);
        string name;
        string line;
        if (step_errors != 0)
            fail($sformatf("%0d multi-step code changes, first %s", step_errors, check_note));
        else if (unknown_errors != 0)
            fail($sformatf("%0d unknown or invalid outputs, first %s", unknown_errors, check_note));
        else if (apb_errors != 0)
            fail($sformatf("%0d APB transfers without pready", apb_errors));
        cases++;
        name = {base, suffix};
        if (case_ok) begin
            line = $sformatf("CASE %s PASS", name);
            if (detail != "")
                line = {line, ": ", detail};
        end else begin
            failures++;
            line = $sformatf("CASE %s FAIL: %s", name, case_note);
        end
        $display("%s", line);
    endtask

    // Code decoding
    function automatic int coarse_of(input logic [4:0] gray);
        logic [4:0] value;
        value[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return int'(value);
    endfunction

    function automatic int fine_of(input logic [14:0] word);
        int n = 0;
        for (int i = 0; i < 15; i++)
            n += int'(word[i] === 1'b1);
        return n;
    endfunction

    function automatic bit thermometer(input logic [14:0] word);
        for (int i = 1; i < 15; i++)
            if (word[i] === 1'b1 && word[i - 1] !== 1'b1)
                return 1'b0;
        return (^word) !== 1'bx;
    endfunction

    function automatic bit single_step(input int c0, input int f0, input int c1, input int f1);
        if (c1 == c0)
            return f1 == f0 + 1 || f1 == f0 - 1;
        if (f1 == f0)
            return c1 == c0 + 1 || c1 == c0 - 1;
        if (c1 == c0 + 1)
            return f0 == 15 && f1 == CARRY_RESET;
        if (c1 == c0 - 1)
            return f0 == 0 && f1 == 15 - CARRY_RESET;
        return 1'b0;
    endfunction

    // Watch every code change and every output of the controller domain
    logic [4:0]  cg_prev;
    logic [14:0] ft_prev;
    bit          guarded_prev = 1'b0;
    bit          prev_valid = 1'b0;
    int          search_count = 0;
    int          search_coarse = -1;
    int          search_reading = -1;
    int          fail_entries = 0;
    int          release_distance = 0;
    logic [2:0]  phase_prev = RESET;
    int          up_run = 0;
    int          down_run = 0;

    always @(negedge rst_n)
        prev_valid = 1'b0;

    always @(negedge clk_ctl) begin
        if (rst_n === 1'b1) begin
            if ((^{cg, ft, tdc_en, code_init, lock_ctl}) === 1'bx || !thermometer(ft)) begin
                if (unknown_errors == 0)
                    check_note = $sformatf("cg %b ft %b tdc_en %b code_init %b lock_ctl %b at %0d ns",
                                           cg, ft, tdc_en, code_init, lock_ctl, $time / 1000);
                unknown_errors++;
            end else if (prev_valid && (cg !== cg_prev || ft !== ft_prev)) begin
                if (guarded_prev && !single_step(coarse_of(cg_prev), fine_of(ft_prev),
                                                 coarse_of(cg), fine_of(ft))) begin
                    if (step_errors == 0)
                        check_note = $sformatf("(%0d, %0d) to (%0d, %0d) at %0d ns",
                                               coarse_of(cg_prev), fine_of(ft_prev),
                                               coarse_of(cg), fine_of(ft), $time / 1000);
                    step_errors++;
                end
                if (32 * coarse_of(cg) + fine_of(ft) > 32 * coarse_of(cg_prev) + fine_of(ft_prev)) begin
                    up_run++;
                    down_run = 0;
                end else begin
                    down_run++;
                    up_run = 0;
                end
            end else if (prev_valid && phase === TRACK) begin
                up_run   = 0;
                down_run = 0;
            end
            if (phase === SAR && phase_prev === LOAD) begin
                search_count++;
                search_coarse  = coarse_of(cg);
                search_reading = plant.last_k;
            end
            if (phase === FAIL && phase_prev !== FAIL)
                fail_entries++;
            // Take the estimate's distance from the held codes in eighths of a tap
            if (phase === LOAD && `CORE.releasing === 1'b1)
                release_distance = 8 * int'(`CORE.start_code) - 8 * int'(`CORE.coarse) -
                                   int'(`CORE.fine) + 8;
            phase_prev   = phase;
            cg_prev      = cg;
            ft_prev      = ft;
            guarded_prev = lock_ctl === 1'b1 || phase === OVERRIDE;
            prev_valid   = 1'b1;
        end
    end

    // Reference cycle of the latest clk_ctl edge
    int ctl_edge_ref = 0;
    always @(posedge clk_ctl)
        ctl_edge_ref = ref_count;

    // Reference cycle at which the first load after a controller reset applies
    int load_ref = -1;
    always @(negedge rst_n)
        load_ref = -1;
    always @(posedge clk_ctl)
        if (rst_n === 1'b1 && load_ref < 0 && `CORE.load === 1'b1)
            load_ref = ref_count;

    // Rises of both lock flags
    int lock_ctl_rises = 0;
    int lock_rises = 0;
    always @(posedge lock_ctl)
        lock_ctl_rises++;
    always @(posedge lock)
        lock_rises++;

    // APB transfers, waiting on pready within a bound
    logic pslverr_seen;
    int   apb_cycles;
    real  apb_time;

    task automatic apb_access();
        int  waits;
        real setup_edge;
        @(posedge pclk);
        setup_edge = $realtime;
        @(negedge pclk);
        penable = 1'b1;
        @(posedge pclk);
        waits = 0;
        while (pready !== 1'b1 && waits < APB_WAIT_LIMIT) begin
            waits++;
            @(posedge pclk);
        end
        if (waits != 0 || pready !== 1'b1)
            apb_errors++;
        apb_cycles   = 2 + waits;
        apb_time     = $realtime - setup_edge;
        pslverr_seen = pslverr;
    endtask

    task automatic apb_write(input logic [7:0] addr, input logic [31:0] data);
        @(negedge pclk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = addr;
        pwdata  = data;
        apb_access();
        #1;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] addr, output logic [31:0] data);
        @(negedge pclk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = addr;
        apb_access();
        data = prdata;
        #1;
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write_override(input int coarse, input int fine);
        apb_write(CODES, 32'(fine) << 5 | 32'(coarse));
        apb_write(CONTROL, 32'd1);
    endtask

    task automatic write_setup(input int offset, input int carry);
        apb_write(SETUP, 32'(carry) << 5 | 32'(offset));
    endtask

    // Status fields
    logic [31:0] status;
    function automatic bit st_lock();     return status[0];       endfunction
    function automatic bit st_cal_fail(); return status[1];       endfunction
    function automatic bit st_clock_ok(); return status[2];       endfunction
    function automatic bit st_busy();     return status[3];       endfunction
    function automatic int st_state();    return int'(status[6:4]);  endfunction
    function automatic int st_lost();     return int'(status[14:7]); endfunction

    task automatic read_status();
        apb_read(STATUS, status);
    endtask

    // Reference cycles that cover n pclk cycles
    function automatic int pclk_ref(input int n);
        return int'($ceil(real'(n) * pclk_period / ref_period));
    endfunction

    // Waits, each bounded by a count of reference or APB cycles. A bound in
    // reference cycles also gets the time of a port crossing at the current pclk.
    task automatic wait_ref(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    // Wait n reference cycles and a status round trip through the port
    task automatic wait_port(input int n);
        wait_ref(n + pclk_ref(2 * CROSSING_PCLK));
    endtask

    task automatic wait_pclk(input int n);
        repeat (n) @(posedge pclk);
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        int start, bound;
        start  = ref_count;
        bound  = limit + pclk_ref(CROSSING_PCLK);
        cycles = -1;
        fork begin
            fork
                begin
                    wait (lock_ctl === 1'b1);
                    cycles = ctl_edge_ref > start ? ctl_edge_ref - start : 0;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic wait_phase(input logic [2:0] target, input int limit, output bit seen);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        seen  = 1'b0;
        fork begin
            fork
                begin
                    wait (phase === target);
                    seen = 1'b1;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic wait_codes(input int coarse, input int fine, input int limit, output bit seen);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        seen  = 1'b0;
        fork begin
            fork
                begin
                    wait (coarse_of(cg) == coarse && fine_of(ft) == fine && phase === OVERRIDE);
                    seen = 1'b1;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic wait_unlock(input int limit, output bit seen);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        seen  = 1'b0;
        fork begin
            fork
                begin
                    wait (lock_ctl === 1'b0);
                    seen = 1'b1;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic wait_release(input int limit, output bit seen);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        seen  = 1'b0;
        fork begin
            fork
                begin
                    wait (phase !== OVERRIDE);
                    seen = 1'b1;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic wait_port_lock(input int limit, output bit seen);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        seen  = 1'b0;
        fork begin
            fork
                begin
                    wait (lock === 1'b1);
                    seen = 1'b1;
                end
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    // Wait until the register port reports busy clear, by reads
    task automatic wait_idle(input int limit, output bit idle);
        idle = 1'b0;
        for (int i = 0; i < limit && !idle; i++) begin
            read_status();
            idle = !st_busy();
        end
    endtask

    // Lock error against half a period, not wrapped
    function automatic real lock_error();
        return plant.delay_ps() - plant.period_ps / 2.0;
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Start a case from both resets at a corner and frequency. Lock is counted
    // from the later of the rst_n release and the first reference edge.
    int release_ref;
    int searches_at_start;

    task automatic start(input string corner, input real mhz, input int order = IN_ORDER);
        int edges;
        ref_run = 1'b0;
        #(20000);
        rst_n   = 1'b0;
        presetn = 1'b0;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        plant.use_corner(corner);
        plant.scripted     = 1'b0;
        plant.force_tdc    = 1'b0;
        plant.tdc_extra_ps = 0.0;
        plant.seed         = 1000 + cases;
        pclk_from_ref      = 1'b0;
        pclk_period        = pclk_base;
        ref_period = 1.0e6 / mhz;
        case_ok        = 1'b1;
        case_note      = "";
        step_errors    = 0;
        unknown_errors = 0;
        apb_errors     = 0;
        lock_ctl_rises = 0;
        lock_rises     = 0;
        searches_at_start = search_count;

        // Release both resets, then start the clock 2 us later
        if (order == CLOCK_LATE) begin
            #(20000);
            presetn = 1'b1;
            wait_pclk(2);
            rst_n = 1'b1;
            #(2_000_000);
            edges   = ref_count;
            ref_run = 1'b1;
            wait (ref_count != edges);
            release_ref = ref_count;
            return;
        end

        // Release presetn, then rst_n a quarter period after an edge
        ref_run = 1'b1;
        wait_ref(32);
        presetn = 1'b1;

        // Hold rst_n 1 us past presetn, or past the port's time-out at a slow pclk
        if (order == PRESETN_FIRST)
            #(40.0 * pclk_period > 1.0e6 ? 40.0 * pclk_period : 1.0e6);
        else
            wait_pclk(2);
        @(posedge ref_clk);
        #(ref_period / 4.0);
        rst_n = 1'b1;
        release_ref = ref_count;
    endtask

    // Wait for lock from reset release, then hold it, at half a period
    task automatic lock_and_hold(input int hold, output int cycles, input int limit = LOCK_LIMIT);
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0) begin
            fail("no lock");
            return;
        end
        cycles = ctl_edge_ref - release_ref;
        if (cycles > limit)
            fail($sformatf("lock after %0d reference cycles", cycles));
        for (int i = 0; i < hold; i++) begin
            @(negedge clk_ctl);
            if (lock_ctl !== 1'b1) begin
                fail($sformatf("lock fell %0d controller cycles after it rose", i));
                return;
            end
            if (magnitude(lock_error()) > LOCK_ERROR) begin
                fail($sformatf("locked %.1f ps from half a period", lock_error()));
                return;
            end
        end
    endtask

    // Cold lock
    task automatic case_cold_lock(input string corner, input int mhz);
        int cycles;
        start(corner, mhz);
        lock_and_hold(64, cycles);
        report($sformatf("cold_lock_%s_%0dmhz", corner, mhz),
               $sformatf("lock after %0d reference cycles at (%0d, %0d), %.1f ps",
                         cycles, plant.coarse, plant.fine, lock_error()));
    endtask

    // Relock after an override 8 LSB off lock is released
    task automatic case_override_release(input string corner, input int mhz);
        int cycles, coarse, fine, target, release_at, lock_at, searches, lost;
        bit seen;
        start(corner, mhz);
        lock_and_hold(16, cycles);
        coarse = plant.coarse;
        fine   = plant.fine;
        target = fine >= 8 ? fine - 8 : fine + 8;
        read_status();
        lost = st_lost();
        write_override(coarse, target);
        wait_phase(OVERRIDE, 64, seen);
        if (!seen)
            fail("override not entered");
        @(negedge clk_ctl);
        if (lock_ctl !== 1'b0)
            fail("lock set in override");

        // Hold override for 100 controller cycles
        searches = search_count;
        for (int i = 0; i < 100; i++) begin
            @(negedge clk_ctl);
            if (phase !== OVERRIDE || lock_ctl !== 1'b0)
                fail($sformatf("override left or lock set after %0d cycles", i));
        end
        if (coarse_of(cg) != coarse || fine_of(ft) != target)
            fail($sformatf("override codes (%0d, %0d), written (%0d, %0d)",
                           coarse_of(cg), fine_of(ft), coarse, target));
        read_status();
        if (st_lost() != lost)
            fail("lost count moved in override");

        // Release and count from the edge that applies it
        apb_write(CONTROL, 32'd0);
        wait_release(8 * 16, seen);
        release_at = ctl_edge_ref;
        if (!seen)
            fail("release not applied");
        if (lock_ctl !== 1'b0)
            fail("lock high at release");
        wait_lock(4 * LOCK_LIMIT, cycles);
        lock_at = ctl_edge_ref;
        if (cycles < 0)
            fail("no relock after release");
        else if (search_count != searches)
            fail($sformatf("%0d searches after release", search_count - searches));
        else if (magnitude(lock_error()) > LOCK_ERROR)
            fail($sformatf("relocked %.1f ps from half a period", lock_error()));
        report($sformatf("override_release_%s_%0dmhz", corner, mhz),
               $sformatf("relock %0d reference cycles from (%0d, %0d) to (%0d, %0d), no search",
                         lock_at - release_at, coarse, target, plant.coarse, plant.fine));
    endtask

    // Release near a harmonic, half a period plus one period
    task automatic case_harmonic_release();
        int cycles, best_c, best_f, searches;
        real best, err;
        bit seen;
        start("ss", 800);
        lock_and_hold(16, cycles);
        best = 1.0e9;
        for (int c = 0; c < 32; c++)
            for (int f = 0; f < 16; f++) begin
                err = magnitude(plant.path_delay(c, f) - 1.5 * plant.period_ps);
                if (err < best) begin
                    best   = err;
                    best_c = c;
                    best_f = f;
                end
            end
        write_override(best_c, best_f);
        wait_codes(best_c, best_f, 8 * 64, seen);
        if (!seen)
            fail("override codes not reached");
        wait_ref(8 * 16);
        searches = search_count;
        apb_write(CONTROL, 32'd0);
        wait_release(8 * 16, seen);
        if (!seen)
            fail("release not applied");
        if (lock_ctl !== 1'b0)
            fail("lock high at release");
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no relock after release");
        else if (search_count == searches)
            fail("no search after a release at the harmonic");
        else if (magnitude(lock_error()) > LOCK_ERROR)
            fail($sformatf("relocked %.1f ps from half a period", lock_error()));
        report("harmonic_release_ss_800mhz",
               $sformatf("released at (%0d, %0d), %.0f ps, relocked at (%0d, %0d), %.1f ps",
                         best_c, best_f, plant.path_delay(best_c, best_f),
                         plant.coarse, plant.fine, lock_error()));
    endtask

    // Calibration that can't succeed, then a restart at a reachable frequency
    task automatic case_cal_fail(input string name, input string corner, input int mhz,
                                 input int good_mhz);
        int cycles, start_ref;
        bit seen;
        start(corner, mhz);
        wait_phase(FAIL, 4 * LOCK_LIMIT, seen);
        if (!seen)
            fail($sformatf("no calibration failure, phase %0d at (%0d, %0d)",
                           phase, coarse_of(cg), fine_of(ft)));
        for (int i = 0; i < 64; i++) begin
            @(negedge clk_ctl);
            if (lock_ctl !== 1'b0 || (seen && phase !== FAIL))
                fail("lock set or failure left before a restart");
        end
        read_status();
        if (!st_cal_fail() || st_lock() || lock !== 1'b0)
            fail($sformatf("status %h after the failure", status[14:0]));

        // Restart at a reachable frequency
        ref_period = 1.0e6 / good_mhz;
        wait_ref(16);
        apb_write(CONTROL, 32'd2);
        start_ref = ref_count;
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no lock after the restart");
        wait_port(8 * 8);
        read_status();
        if (st_cal_fail())
            fail("cal_fail still set after the restart and lock");
        report(name, $sformatf("failed at (%0d, %0d) until restart, relock %0d cycles at %0d MHz",
                               coarse_of(cg), fine_of(ft), ref_count - start_ref, good_mhz));
    endtask

    // Step the frequency by less than lock can follow, and keep lock
    task automatic track_to(input int mhz);
        if (mhz == 0)
            return;
        ref_period = 1.0e6 / mhz;
        wait_ref(8 * 48);
        if (lock_ctl !== 1'b1)
            fail($sformatf("lock lost tracking to %0d MHz", mhz));
    endtask

    // Loss of lock after a step in frequency, with tracked steps before it
    task automatic case_lost_lock(input string name, input string corner, input int mhz,
                                  input int first_mhz, input int second_mhz, input int new_mhz,
                                  input bit by_carry, input bit relock);
        int cycles, steps, lost_coarse, lost_fine;
        bit seen;
        start(corner, mhz);
        lock_and_hold(16, cycles, mhz < 500 ? 4 * LOCK_LIMIT : LOCK_LIMIT);
        track_to(first_mhz);
        track_to(second_mhz);
        ref_period = 1.0e6 / new_mhz;
        wait_unlock(8 * 128, seen);
        steps       = up_run > down_run ? up_run : down_run;
        lost_coarse = coarse_of(cg);
        lost_fine   = fine_of(ft);
        if (!seen)
            fail("lock held after the step");
        else if (by_carry && !(lost_coarse == 0 && lost_fine == 0) &&
                 !(lost_coarse == 31 && lost_fine == 15))
            fail($sformatf("lock lost at (%0d, %0d), not at the end of the range", lost_coarse, lost_fine));
        else if (by_carry && steps >= 31)
            fail($sformatf("lock lost after %0d same-sign steps, not by the carry", steps));
        else if (!by_carry && (steps < 31 || steps > 32))
            fail($sformatf("lock lost after %0d same-sign steps", steps));
        wait_phase(SAR, 8 * 16, seen);
        if (!seen)
            fail("no search after the loss");
        if (relock) begin
            wait_lock(4 * LOCK_LIMIT, cycles);
            if (cycles < 0)
                fail("no relock");
            else if (magnitude(lock_error()) > LOCK_ERROR)
                fail($sformatf("relocked %.1f ps from half a period", lock_error()));
        end
        wait_port(8 * 16);
        read_status();
        if (st_lost() != 1)
            fail($sformatf("lost count %0d", st_lost()));
        report(name, $sformatf("lost at (%0d, %0d) after %0d same-sign steps, then a search",
                               lost_coarse, lost_fine, steps));
    endtask

    // Clock stopped and resumed at another frequency
    bit   watch_lock = 1'b0;
    bit   lock_must_be_low = 1'b0;
    int   lock_reads_high = 0;
    int   lock_bad = 0;
    int   search_marker = 0;

    always @(posedge pclk)
        if (watch_lock && lock === 1'b1) begin
            lock_reads_high++;
            if (lock_must_be_low || search_count == search_marker ||
                magnitude(lock_error()) > LOCK_ERROR)
                lock_bad++;
        end

    task automatic case_clock_stop(input bit override_in_stop);
        int cycles, ovr_coarse, ovr_fine, searches;
        bit seen, reached;
        string name;
        start("tt", 800);
        lock_and_hold(16, cycles);

        // Stop the reference and let the port see it
        ref_run = 1'b0;
        wait_pclk(40);
        lock_reads_high = 0;
        lock_bad = 0;
        search_marker = search_count;
        lock_must_be_low = override_in_stop;
        watch_lock = 1'b1;
        read_status();
        if (st_clock_ok() || st_lock())
            fail($sformatf("status %h with the clock stopped", status[14:0]));
        ovr_coarse = 5;
        ovr_fine   = 3;
        if (override_in_stop)
            write_override(ovr_coarse, ovr_fine);
        wait_pclk(100);

        // Resume at 500 MHz, reading lock every pclk cycle
        ref_period = 2000.0;
        searches = search_count;
        ref_run = 1'b1;
        if (override_in_stop) begin
            wait_codes(ovr_coarse, ovr_fine, 8 * 96, reached);
            if (!reached)
                fail($sformatf("override codes not reached, phase %0d at (%0d, %0d)",
                               phase, coarse_of(cg), fine_of(ft)));
            else if (search_count != searches)
                fail("a search ran before the override written in the stop");
            wait_port(8 * 32);
        end else begin
            wait_unlock(8 * 16, seen);
            if (!seen)
                fail("no restart after the clock returned");
            wait_lock(4 * LOCK_LIMIT, cycles);
            if (cycles < 0)
                fail("no lock after the clock returned");
            wait_port(8 * 32);
            if (lock !== 1'b1)
                fail("lock not reported after the relock");
        end
        watch_lock = 1'b0;
        if (lock_bad != 0)
            fail($sformatf("lock read high %0d pclk cycles at the old delay or in override", lock_bad));
        read_status();
        if (!st_clock_ok())
            fail("clock_ok low after the clock returned");
        name = override_in_stop ? "clock_stop_override_written" : "clock_stop_800_to_500mhz";
        report(name, $sformatf("lock read high %0d pclk cycles after the return, all at the new delay",
                               lock_reads_high));
    endtask

    // pclk from the reference source, no false clock loss
    task automatic case_pclk_same_source(input int pclk_mhz);
        int cycles, searches;
        start("tt", 800);
        pclk_div = 400 / pclk_mhz;
        pclk_phase = 0;
        pclk_from_ref = 1'b1;
        lock_and_hold(64, cycles);
        wait_ref(8 * 32);
        searches = search_count;
        for (int i = 0; i < 40; i++) begin
            read_status();
            if (!st_clock_ok() || !st_lock() || lock !== 1'b1)
                fail($sformatf("status %h, lock %b at read %0d", status[14:0], lock, i));
            wait_pclk(8);
            if (lock_ctl !== 1'b1 || phase !== TRACK)
                fail("lock lost or search restarted");
        end
        if (search_count != searches || st_lost() != 0)
            fail("restart or loss of lock");
        pclk_from_ref = 1'b0;
        report($sformatf("pclk_%0dmhz_same_source", pclk_mhz),
               $sformatf("clock_ok held over %0d pclk cycles at clk_ctl 100 MHz", 40 * 10));
    endtask

    // Restart once locked and check the start code against the offset
    task automatic check_search_offset(input int offset);
        int cycles, start_code;
        bit seen, idle;
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no lock before the restart");
        wait_idle(64, idle);
        apb_write(CONTROL, 32'd2);
        wait_phase(SAR, 8 * 16, seen);
        @(negedge clk_ctl);
        start_code = plant.last_k - offset;
        start_code = start_code < 0 ? 0 : start_code > 31 ? 31 : start_code;
        if (!seen)
            fail("no search after the restart");
        else if (coarse_of(cg) != start_code)
            fail($sformatf("search from %0d, reading %0d less offset %0d is %0d",
                           coarse_of(cg), plant.last_k, offset, start_code));
    endtask

    // One domain's reset alone after an odd or even number of writes
    task automatic case_domain_reset(input bit apb_side, input bit odd, input bit override_on);
        int cycles, target_c, target_f;
        bit seen, idle;
        logic [31:0] value;
        string name;
        start("tt", 800);
        lock_and_hold(16, cycles);
        target_c = plant.coarse > 3 ? plant.coarse - 2 : plant.coarse + 2;
        target_f = 4;

        // Odd or even number of writes
        if (override_on) begin
            if (odd)
                write_setup(OFFSET_RESET, CARRY_RESET);
            write_override(target_c, target_f);
            wait_codes(target_c, target_f, 8 * 64, seen);
            if (!seen)
                fail("override codes not reached before the reset");
        end else begin
            if (!odd)
                apb_write(CODES, 32'h0000_0123);
            write_setup(OFFSET_RESET + 1, CARRY_RESET);
            wait_idle(64, idle);
        end

        // Pulse one reset
        if (apb_side) begin
            @(negedge pclk);
            presetn = 1'b0;
            wait_pclk(3);
            presetn = 1'b1;
        end else begin
            @(posedge ref_clk);
            rst_n = 1'b0;
            wait_ref(24);
            rst_n = 1'b1;
        end
        wait_idle(256, idle);
        if (!idle)
            fail("busy held after the reset");

        if (apb_side) begin
            // Reset fields reach the controller, and later writes still do
            apb_read(CONTROL, value);
            if (value[0] !== 1'b0)
                fail("ovr_en not reset");
            apb_read(SETUP, value);
            if (value[8:0] !== {4'(CARRY_RESET), 5'(OFFSET_RESET)})
                fail($sformatf("setup register %h after the reset", value[8:0]));
            wait_port(8 * 16);
            if (phase === OVERRIDE)
                fail("controller held in override after the port reset");
            else if (!override_on && lock !== 1'b1)
                fail("lock not reported after the port reset");
            check_search_offset(OFFSET_RESET);
            write_override(target_c, target_f);
            wait_codes(target_c, target_f, 8 * 96, seen);
            if (!seen)
                fail("override written after the reset not applied");
        end else if (override_on) begin
            // Controller comes back in the written override
            wait_codes(target_c, target_f, 8 * 96, seen);
            if (!seen)
                fail($sformatf("written override lost, phase %0d at (%0d, %0d)",
                               phase, coarse_of(cg), fine_of(ft)));
            else if (lock_ctl !== 1'b0 || lock !== 1'b0)
                fail("lock set in override");
        end else begin
            check_search_offset(OFFSET_RESET + 1);
        end
        name = apb_side ? "presetn_reset" : "rst_n_reset";
        name = {name, odd ? "_odd_writes" : "_even_writes"};
        name = {name, override_on ? "_override" : "_tracking"};
        report(name, "");
    endtask

    // Two writes with clk_ctl stopped
    task automatic case_writes_clock_stopped();
        int cycles;
        bit seen;
        start("tt", 800);
        lock_and_hold(16, cycles);
        ref_run = 1'b0;
        wait_pclk(100);
        apb_write(CODES, 32'(6) << 5 | 32'(7));
        apb_write(CONTROL, 32'd1);
        wait_pclk(100);
        ref_run = 1'b1;
        wait_codes(7, 6, 8 * 96, seen);
        if (!seen)
            fail($sformatf("writes lost, phase %0d at (%0d, %0d)", phase, coarse_of(cg), fine_of(ft)));
        report("two_writes_clock_stopped", "");
    endtask

    // Two writes 10 ns apart, clk_ctl 62.5 MHz, pclk 200 MHz
    task automatic case_writes_10ns();
        int cycles;
        bit seen;
        start("tt", 500);
        pclk_period = 5000.0;
        lock_and_hold(16, cycles);
        apb_write(CONTROL, 32'd1);
        apb_write(CODES, 32'(5) << 5 | 32'(4));
        wait_codes(4, 5, 8 * 96, seen);
        if (!seen)
            fail($sformatf("first pair lost, phase %0d at (%0d, %0d)", phase, coarse_of(cg), fine_of(ft)));
        apb_write(CODES, 32'(9) << 5 | 32'(6));
        apb_write(CODES, 32'(11) << 5 | 32'(7));
        wait_codes(7, 11, 8 * 96, seen);
        if (!seen)
            fail($sformatf("second pair lost, phase %0d at (%0d, %0d)", phase, coarse_of(cg), fine_of(ft)));
        pclk_period = pclk_base;
        report("two_writes_10ns_apart", "");
    endtask

    // Restarts across pclk four times faster or slower than clk_ctl
    task automatic case_restarts(input string name, input int mhz, input real pclk_ps);
        int cycles, searches;
        bit seen;
        start("tt", mhz);
        pclk_period = pclk_ps;
        lock_and_hold(16, cycles);
        for (int i = 0; i < 2; i++) begin
            searches = search_count;
            apb_write(CONTROL, 32'd2);
            wait_unlock(8 * 16, seen);
            wait_lock(4 * LOCK_LIMIT, cycles);
            wait_ref(8 * 8);
            if (!seen)
                fail($sformatf("restart %0d not applied", i + 1));
            else if (cycles < 0)
                fail($sformatf("no relock after restart %0d", i + 1));
            else if (search_count - searches != 1)
                fail($sformatf("restart %0d ran %0d searches", i + 1, search_count - searches));
        end
        pclk_period = pclk_base;
        report(name, "two restarts, one search each");
    endtask

    // Status read with the clock absent, timed from its setup edge
    task automatic case_status_clock_absent();
        int cycles;
        start("tt", 800);
        lock_and_hold(16, cycles);
        ref_run = 1'b0;
        wait_pclk(100);
        read_status();
        if (apb_cycles != 2 || apb_time > 1.01 * pclk_period)
            fail($sformatf("status read took %0d pclk cycles, %.1f ns from setup to access",
                           apb_cycles, apb_time / 1000.0));
        if (st_lock() || st_clock_ok() || lock !== 1'b0)
            fail($sformatf("status %h, lock %b with the clock stopped", status[14:0], lock));
        ref_run = 1'b1;
        wait_lock(4 * LOCK_LIMIT, cycles);
        wait_port(8 * 32);
        read_status();
        if (!st_clock_ok() || !st_lock())
            fail($sformatf("status %h after the clock returned", status[14:0]));
        report("status_clock_absent", "read returned in one transfer, lock 0, clock_ok 0");
    endtask

    // Controller reset in the middle of the SAR
    task automatic case_reset_mid_sar();
        int cycles;
        bit seen;
        start("tt", 650);
        wait_phase(SAR, 8 * 32, seen);
        if (!seen)
            fail("no SAR");
        repeat (2) @(negedge clk_ctl);
        rst_n = 1'b0;
        wait_ref(12);
        if (phase !== RESET || cg !== 5'd0 || ft !== 15'd0 || lock_ctl !== 1'b0)
            fail("reset state not held");
        rst_n = 1'b1;
        release_ref = ref_count;
        lock_and_hold(64, cycles);
        report("reset_mid_sar", $sformatf("lock %0d reference cycles after the second release", cycles));
    endtask

    // All-ones TDC word
    task automatic case_tdc_all_ones();
        int cycles;
        bit seen;
        logic [31:0] value;
        plant.forced_word = '1;
        start("tt", 800);
        plant.force_tdc = 1'b1;
        wait_phase(SAR, 8 * 32, seen);
        @(negedge clk_ctl);
        plant.force_tdc = 1'b0;
        if (!seen)
            fail("no SAR");
        else if (coarse_of(cg) != 32 - OFFSET_RESET)
            fail($sformatf("search from %0d after an all-ones word", coarse_of(cg)));
        wait_port(8 * 8);
        apb_read(READBACK, value);
        if (value[14:9] !== 6'd32)
            fail($sformatf("readback tdc %0d", value[14:9]));

        // Clamp at the top with a zero offset
        wait_ref(8 * 64);
        write_setup(0, CARRY_RESET);
        plant.force_tdc = 1'b1;
        apb_write(CONTROL, 32'd2);
        wait_phase(TDC, 8 * 32, seen);
        wait_phase(SAR, 8 * 32, seen);
        @(negedge clk_ctl);
        plant.force_tdc = 1'b0;
        if (!seen)
            fail("no search with a zero offset");
        else if (coarse_of(cg) != 31)
            fail($sformatf("search from %0d after an all-ones word and a zero offset", coarse_of(cg)));

        // Search again from a real reading
        wait_ref(8 * 64);
        write_setup(OFFSET_RESET, CARRY_RESET);
        apb_write(CONTROL, 32'd2);
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no lock after the restart");
        report("tdc_all_ones", $sformatf("k 32, search from %0d, and from 31 with a zero offset",
                                         32 - OFFSET_RESET));
    endtask

    // Scripted decisions from the first tracking cycle: alternation, holds,
    // both flags, up up down up down then holds, and ups alone
    localparam int ALTERNATION = 0;
    localparam int HOLDS       = 1;
    localparam int BOTH_FLAGS  = 2;
    localparam int ONE_REPEAT  = 3;
    localparam int SAME_SIGN   = 4;

    task automatic script_up();
        plant.script_early = 1'b1;
        plant.script_late  = 1'b0;
    endtask

    task automatic script_down();
        plant.script_early = 1'b0;
        plant.script_late  = 1'b1;
    endtask

    task automatic script_hold();
        plant.script_early = 1'b0;
        plant.script_late  = 1'b0;
    endtask

    // Count decisions to lock, or -1 if none within the limit
    task automatic lock_count(input int pattern, input int limit, output int count);
        bit seen;
        int cycle;
        start("tt", 800);
        wait_phase(TRACK, 8 * 64, seen);
        if (!seen) begin
            fail("no tracking");
            count = -1;
            return;
        end
        @(negedge clk_ctl);
        count = -1;
        plant.scripted = 1'b1;
        for (cycle = 1; cycle <= limit && count < 0; cycle++) begin
            case (pattern)
                ALTERNATION: begin
                    plant.script_early = cycle % 2;
                    plant.script_late  = !(cycle % 2);
                end
                HOLDS:
                    script_hold();
                BOTH_FLAGS: begin
                    plant.script_early = 1'b1;
                    plant.script_late  = 1'b1;
                end
                ONE_REPEAT:
                    case (cycle)
                        1, 2, 4: script_up();
                        3, 5:    script_down();
                        default: script_hold();
                    endcase
                default:
                    script_up();
            endcase
            @(negedge clk_ctl);
            if (lock_ctl === 1'b1)
                count = cycle;
        end
        plant.scripted = 1'b0;
    endtask

    task automatic case_lock_rule();
        int alternating, holds, both;
        lock_count(ALTERNATION, 16, alternating);
        lock_count(HOLDS, 16, holds);
        lock_count(BOTH_FLAGS, 16, both);
        if (alternating < 0 || holds < 0 || both < 0)
            fail($sformatf("no lock, counts %0d %0d %0d", alternating, holds, both));
        else if (alternating != holds || holds != both)
            fail($sformatf("alternation %0d cycles, holds %0d, both flags %0d", alternating, holds, both));
        report("lock_by_alternation_and_holds",
               $sformatf("%0d controller cycles each", alternating));
    endtask

    // One repeated step, then four alternating decisions
    task automatic case_lock_after_repeat();
        int count;
        lock_count(ONE_REPEAT, 16, count);
        if (count != 5)
            fail($sformatf("lock at decision %0d of up, up, down, up, down", count));
        report("lock_at_fifth_decision", "up, up, down, up, down");
    endtask

    // Eight steps of one sign never lock
    task automatic case_no_lock_same_sign();
        int count;
        lock_count(SAME_SIGN, 8, count);
        if (count >= 0)
            fail($sformatf("lock at up step %0d", count));
        report("no_lock_same_sign", "eight up steps, no lock");
    endtask

    // Offset above the TDC reading, so the start code clamps at 0
    task automatic case_offset_above_reading();
        int cycles, reading;
        bit seen;
        start("ss", 800);
        lock_and_hold(16, cycles);
        write_setup(OFFSET_RESET + 3, CARRY_RESET);
        apb_write(CONTROL, 32'd2);
        wait_phase(SAR, 8 * 32, seen);
        @(negedge clk_ctl);
        reading = plant.last_k;
        if (!seen)
            fail("no search after the restart");
        else if (reading >= OFFSET_RESET + 3)
            fail($sformatf("reading %0d not below the offset", reading));
        else if (coarse_of(cg) != 0)
            fail($sformatf("search from %0d, reading %0d less offset %0d", coarse_of(cg),
                           reading, OFFSET_RESET + 3));
        release_ref = ref_count;
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no lock");
        else if (magnitude(lock_error()) > LOCK_ERROR)
            fail($sformatf("locked %.1f ps from half a period", lock_error()));
        report("offset_above_reading_ss_800mhz",
               $sformatf("reading %0d, offset %0d, search from 0", reading, OFFSET_RESET + 3));
    endtask

    string corners [3] = '{"tt", "ss", "ff"};
    int    frequencies [3] = '{500, 650, 800};

    // Register access, error responses and read-only registers
    task automatic access(input bit write, input logic [7:0] addr, input logic [31:0] data,
                          input bit error, output logic [31:0] value);
        if (write)
            apb_write(addr, data);
        else
            apb_read(addr, value);
        if (pslverr_seen !== error)
            fail($sformatf("pslverr %b at %s of %h", pslverr_seen, write ? "write" : "read", addr));
    endtask

    task automatic case_register_access();
        int cycles;
        logic [31:0] value, status_before, codes_before;
        start("tt", 800);
        lock_and_hold(16, cycles);
        access(1'b1, CODES, 32'hffff_fe00 | 32'(11) << 5 | 32'(21), 1'b0, value);
        access(1'b0, CODES, 0, 1'b0, value);
        if (value !== (32'(11) << 5 | 32'(21)))
            fail($sformatf("override codes read %h", value));
        access(1'b1, SETUP, 32'(8) << 5 | 32'(10), 1'b0, value);
        access(1'b0, SETUP, 0, 1'b0, value);
        if (value !== (32'(8) << 5 | 32'(10)))
            fail($sformatf("setup read %h", value));
        write_setup(OFFSET_RESET, CARRY_RESET);
        access(1'b0, CONTROL, 0, 1'b0, value);
        if (value !== 32'd0)
            fail($sformatf("control read %h", value));

        // Errors change nothing
        access(1'b0, STATUS, 0, 1'b0, status_before);
        access(1'b0, READBACK, 0, 1'b0, codes_before);
        access(1'b1, STATUS, 32'hffff_ffff, 1'b1, value);
        access(1'b1, READBACK, 32'hffff_ffff, 1'b1, value);
        access(1'b1, 8'h14, 32'h1, 1'b1, value);
        access(1'b0, 8'h14, 0, 1'b1, value);
        access(1'b1, 8'h02, 32'h1, 1'b1, value);
        access(1'b0, 8'h01, 0, 1'b1, value);
        access(1'b0, CONTROL, 0, 1'b0, value);
        if (value !== 32'd0)
            fail("an error response changed the control register");
        wait_ref(8 * 16);
        if (phase !== TRACK || lock_ctl !== 1'b1)
            fail("an error response moved the controller");
        access(1'b0, STATUS, 0, 1'b0, value);
        if (value[2:0] !== 3'b101 || value[6:4] !== TRACK)
            fail($sformatf("status %h after the error responses", value[14:0]));
        access(1'b0, READBACK, 0, 1'b0, value);
        if (value[4:0] !== 5'(plant.coarse) && value[4:0] !== 5'(coarse_of(cg)))
            fail($sformatf("readback coarse %0d, line at %0d", value[4:0], plant.coarse));
        report("register_access", "read and write, pslverr on unmapped, unaligned and read-only");
    endtask

    // Resets released apart, or the clock started after both, search once
    task automatic case_late_start(input string corner, input int mhz, input int order);
        int cycles, searches;
        bit seen;
        string name;
        start(corner, mhz, order);
        lock_and_hold(64, cycles);
        wait_port_lock(8 * 64, seen);
        if (!seen)
            fail("lock never read 1 at the port");
        for (int i = 0; i < 8; i++) begin
            read_status();
            if (!st_clock_ok())
                fail($sformatf("clock_ok 0 at read %0d after lock, status %h", i, status[14:0]));
            wait_pclk(4);
        end
        wait_port(8 * 32);
        searches = search_count - searches_at_start;
        if (searches != 1)
            fail($sformatf("%0d searches", searches));
        else if (lock_ctl_rises != 1 || lock_rises != 1)
            fail($sformatf("lock_ctl rose %0d times, lock %0d times", lock_ctl_rises, lock_rises));
        else if (lock_ctl !== 1'b1 || lock !== 1'b1)
            fail($sformatf("lock_ctl %b, lock %b at the end", lock_ctl, lock));
        name = order == CLOCK_LATE ? "clock_late" : "presetn_first";
        report($sformatf("%s_%s_%0dmhz", name, corner, mhz),
               $sformatf("lock after %0d reference cycles, one search", cycles));
    endtask

    // Written offset after a controller reset alone, TDC reading 5 taps long
    task automatic case_written_offset();
        int cycles, offset, expected, lock_at, fails, searches;
        bit seen, idle;
        offset = OFFSET_RESET + 5;
        start("tt", 800);
        plant.tdc_extra_ps = plant.tap_ps[5];
        write_setup(offset, CARRY_RESET);
        apb_write(CONTROL, 32'd2);
        wait_phase(SAR, 8 * 16, seen);
        wait_lock(4 * LOCK_LIMIT, cycles);
        if (cycles < 0)
            fail("no lock with the written offset before the reset");
        wait_idle(64, idle);

        // Pulse rst_n alone
        @(posedge ref_clk);
        rst_n = 1'b0;
        wait_ref(24);
        fails    = fail_entries;
        searches = search_count;
        rst_n = 1'b1;
        release_ref = ref_count;
        lock_and_hold(32, cycles, 4 * LOCK_LIMIT);
        lock_at  = release_ref + cycles;
        expected = search_reading - offset;
        expected = expected < 0 ? 0 : expected > 31 ? 31 : expected;
        if (load_ref < 0)
            fail("no load after the reset");
        else if (fail_entries != fails)
            fail("calibration failed after the reset");
        else if (lock_at - load_ref > LOCK_LIMIT)
            fail($sformatf("lock %0d reference cycles after the load", lock_at - load_ref));
        else if (search_coarse != expected)
            fail($sformatf("search from %0d, reading %0d less offset %0d is %0d",
                           search_coarse, search_reading, offset, expected));
        read_status();
        if (st_cal_fail())
            fail("cal_fail set after the reset");
        report("written_offset_rst_n_reset_tt_800mhz",
               $sformatf("reading %0d, search from %0d, lock %0d reference cycles after the load, searches %0d",
                         search_reading, search_coarse, lock_at - load_ref, search_count - searches));
    endtask

    // Lock read every pclk cycle after an override write, until a relock
    bit mask_watch = 1'b0;
    bit override_seen, released, relocked;
    int mask_bad;

    always @(posedge pclk)
        if (mask_watch && lock === 1'b1 && !relocked)
            mask_bad++;

    always @(negedge clk_ctl)
        if (mask_watch) begin
            if (phase === OVERRIDE)
                override_seen = 1'b1;
            else if (override_seen)
                released = 1'b1;
            if (released && lock_ctl === 1'b1)
                relocked = 1'b1;
        end

    task automatic wait_lock_ctl_relock(input int limit);
        int start, bound;
        start = ref_count;
        bound = limit + pclk_ref(CROSSING_PCLK);
        fork begin
            fork
                wait (relocked);
                wait (ref_count - start >= bound);
            join_any
            disable fork;
        end join
    endtask

    task automatic case_override_mask(input bit quick);
        int cycles, target;
        bit seen, idle;
        start("tt", 500);
        lock_and_hold(16, cycles);
        target = plant.coarse > 3 ? plant.coarse - 2 : plant.coarse + 2;
        apb_write(CODES, 32'(8) << 5 | 32'(target));
        wait_idle(64, idle);
        wait_port_lock(8 * 64, seen);
        if (!seen)
            fail("lock not read 1 before the override");
        override_seen = 1'b0;
        released      = 1'b0;
        relocked      = 1'b0;
        mask_bad      = 0;
        apb_write(CONTROL, 32'd1);
        mask_watch = 1'b1;
        if (quick) begin
            apb_write(CONTROL, 32'd0);
            wait_lock_ctl_relock(4 * LOCK_LIMIT);
            wait_port_lock(8 * 64, seen);
            if (!override_seen)
                fail("override never applied");
            else if (!relocked)
                fail("no relock after the release");
            else if (!seen)
                fail("lock never read 1 after the relock");
        end else begin
            wait_codes(target, 8, 8 * 64, seen);
            if (!seen)
                fail("override codes not reached");
            wait_pclk(32);
        end
        mask_watch = 1'b0;
        if (mask_bad != 0)
            fail($sformatf("lock read 1 in %0d pclk cycles after the override write", mask_bad));
        report(quick ? "override_on_off_lock_masked_tt_500mhz" : "override_lock_masked_tt_500mhz",
               quick ? "lock 0 until the relock" : "lock 0 from the pclk cycle after the write");
    endtask

    // Release a given distance from the TDC's estimate, in eighths of a tap
    task automatic case_release_distance(input string corner, input int mhz, input int eighths);
        int cycles, reading, estimate, coarse, fine, distance, lost, searches;
        int release_at, lock_at;
        bit seen;
        start(corner, mhz);
        lock_and_hold(16, cycles);
        reading  = plant.last_k;
        estimate = reading - OFFSET_RESET;
        estimate = estimate < 0 ? 0 : estimate > 31 ? 31 : estimate;

        // Hold the codes above the estimate, or below it near the top. Above
        // it, the lock code's fine part adds to the steps that tracking needs.
        if (estimate <= 27) begin
            coarse   = estimate + 4;
            fine     = eighths - 24;
            distance = -eighths;
        end else begin
            coarse   = estimate - 4;
            fine     = 40 - eighths;
            distance = eighths;
        end
        read_status();
        lost = st_lost();
        write_override(coarse, fine);
        wait_codes(coarse, fine, 8 * 64, seen);
        if (!seen)
            fail("override codes not reached");
        wait_ref(8 * 16);
        searches = search_count;
        release_distance = 0;
        apb_write(CONTROL, 32'd0);
        wait_release(8 * 16, seen);
        release_at = ctl_edge_ref;
        if (!seen)
            fail("release not applied");
        wait_lock(8 * LOCK_LIMIT, cycles);
        lock_at = ctl_edge_ref;
        if (release_distance != distance)
            fail($sformatf("controller computed %0d eighths, reading %0d at the release",
                           release_distance, plant.last_k));
        else if (cycles < 0)
            fail("no relock after the release");
        else if (eighths <= 32 && search_count != searches)
            fail($sformatf("search count %0d after a release %0d eighths away", search_count - searches,
                           distance));
        else if (eighths > 32 && search_count == searches)
            fail($sformatf("no search after a release %0d eighths away", distance));
        else if (magnitude(lock_error()) > LOCK_ERROR)
            fail($sformatf("relocked %.1f ps from half a period", lock_error()));
        wait_port(8 * 8);
        read_status();
        if (st_lost() != lost)
            fail($sformatf("lost count %0d after the release, %0d before", st_lost(), lost));
        report($sformatf("release_%0d_eighths_%s_%0dmhz", eighths, corner, mhz),
               $sformatf("held (%0d, %0d), %0d eighths, relock %0d reference cycles, searches %0d",
                         coarse, fine, distance, lock_at - release_at, search_count - searches));
    endtask

    // Bound the whole run in simulated time
    initial begin
        #(20_000_000_000.0);
        $display("ERROR: logic bench ran out of simulated time");
        $fatal(1);
    end

    int pclk_frequencies [3] = '{25, 100, 200};

    initial begin
        $display("logic bench: plant corners tt ss ff");
        foreach (pclk_frequencies[p]) begin
            pclk_base = 1.0e6 / pclk_frequencies[p];
            suffix    = $sformatf("_pclk%0dmhz", pclk_frequencies[p]);
            $display("logic bench: pclk %0d MHz", pclk_frequencies[p]);
            foreach (corners[i])
                foreach (frequencies[j])
                    case_cold_lock(corners[i], frequencies[j]);
            case_late_start("ff", 580, PRESETN_FIRST);
            case_late_start("tt", 800, PRESETN_FIRST);
            foreach (corners[i])
                case_late_start(corners[i], 800, CLOCK_LATE);
            case_late_start("ff", 580, CLOCK_LATE);
            case_written_offset();
            case_override_mask(1'b0);
            case_override_mask(1'b1);
            foreach (corners[i]) begin
                case_release_distance(corners[i], 500, 32);
                case_release_distance(corners[i], 500, 33);
            end
            case_override_release("tt", 800);
            case_harmonic_release();
            case_cal_fail("cal_fail_below_reach_ss_1100mhz", "ss", 1100, 800);
            // Below a 400 MHz reference a level of the activity bit outlasts
            // 32 cycles of a 200 MHz pclk, so the port reads the clock as stopped.
            // The two cases with such a reference run at the slower pclk only.
            if (pclk_frequencies[p] <= 100)
                case_cal_fail("cal_fail_beyond_reach_ff_240mhz", "ff", 240, 500);
            case_offset_above_reading();
            case_lost_lock("lost_lock_same_sign_tt_800_to_500mhz", "tt", 800, 0, 0, 500, 1'b0, 1'b1);
            case_lost_lock("lost_lock_carry_past_0_ss_800_to_1050mhz", "ss", 800, 0, 0, 1050, 1'b1, 1'b0);
            if (pclk_frequencies[p] <= 100)
                case_lost_lock("lost_lock_carry_past_31_ff_265_to_240mhz", "ff", 300, 280, 265, 240,
                               1'b1, 1'b0);
            case_clock_stop(1'b0);
            case_clock_stop(1'b1);
            for (int side = 0; side < 2; side++)
                for (int odd = 0; odd < 2; odd++)
                    for (int ovr = 0; ovr < 2; ovr++)
                        case_domain_reset(side[0], odd[0], ovr[0]);
            case_writes_clock_stopped();
            case_status_clock_absent();
            case_reset_mid_sar();
            case_tdc_all_ones();
            case_lock_rule();
            case_lock_after_repeat();
            case_no_lock_same_sign();
            case_register_access();
        end

        // Cases that set their own pclk run once
        pclk_base = 10000.0;
        suffix    = "";
        $display("logic bench: cases with their own pclk");
        case_pclk_same_source(25);
        case_pclk_same_source(50);
        case_writes_10ns();
        case_restarts("restarts_pclk_4x_faster", 400, 5000.0);
        case_restarts("restarts_pclk_4x_slower", 800, 40000.0);
        $display("cases run %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
