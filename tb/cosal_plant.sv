// Cosal analog plant for the logic bench

`timescale 1ps/1fs

module cosal_plant (
    input  logic        ref_clk,
    input  logic [4:0]  cg,
    input  logic [14:0] ft,
    input  logic        tdc_en,
    input  logic        code_init,
    output logic        clk_ctl,
    output logic        early,
    output logic        late,
    output logic [31:0] tdc_q
);

    // Divider timing in reference cycles and ps
    localparam int  LOAD_EDGE    = 3;
    localparam int  CAPTURE_EDGE = 6;
    localparam real CLK_CTL_PS   = 300.0;
    localparam real DECISION_PS  = 80.0;
    localparam real RESUME_PS    = 10000.0;

    // Corner figures
    string corner_name;
    real   insertion_ps;
    real   tap_ps [0:31];
    real   fine_ps [0:15];
    real   tdc_delay_ps;
    real   pd_offset_ps;
    real   pd_deadzone_ps;
    real   pd_noise_ps;

    task automatic load_tt;
`include "plant_tt.svh"
    endtask

    task automatic load_ss;
`include "plant_ss.svh"
    endtask

    task automatic load_ff;
`include "plant_ff.svh"
    endtask

    task automatic use_corner(input string name);
        if (name == "tt")
            load_tt();
        else if (name == "ss")
            load_ss();
        else if (name == "ff")
            load_ff();
        else
            $fatal(1, "plant: no corner %s", name);
    endtask

    initial load_tt();

    // Line state and bench controls
    real  period_ps = 0.0;
    real  last_edge_ps = -1.0;
    int   coarse = 0;
    int   fine = 0;
    int   count = 0;
    int   seed = 20240611;
    int   last_k = -1;
    bit   force_tdc = 1'b0;
    logic [31:0] forced_word = '1;
    bit   scripted = 1'b0;
    logic script_early = 1'b0;
    logic script_late = 1'b0;
    real  error_ps = 0.0;
    real  tdc_extra_ps = 0.0;

    initial begin
        clk_ctl = 1'b0;
        early   = 1'b0;
        late    = 1'b0;
        tdc_q   = 'x;
    end

    function automatic int gray_to_binary(input logic [4:0] gray);
        logic [4:0] value;
        value[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return int'(value);
    endfunction

    function automatic int ones(input logic [14:0] word);
        int n = 0;
        for (int i = 0; i < 15; i++)
            n += int'(word[i] === 1'b1);
        return n;
    endfunction

    // Path delay from clk to clk_smp at the held codes
    function automatic real delay_ps();
        return insertion_ps + tap_ps[coarse] + fine_ps[fine];
    endfunction

    function automatic real path_delay(input int c, input int f);
        return insertion_ps + tap_ps[c] + fine_ps[f];
    endfunction

    // Phase of clk_smp against the rise of clkb, wrapped to one period
    function automatic real wrapped_error(input real delay);
        real e;
        e = delay - period_ps / 2.0;
        while (e > period_ps / 2.0)
            e -= period_ps;
        while (e <= -period_ps / 2.0)
            e += period_ps;
        return e;
    endfunction

    // Draw a unit gaussian from twelve uniforms
    function automatic real gaussian();
        real sum = 0.0;
        for (int i = 0; i < 12; i++)
            sum += real'($urandom(seed)) / 4294967296.0;
        return sum - 6.0;
    endfunction

    // Read the taps half a period plus the sampling delay after the edge
    function automatic logic [31:0] tdc_word();
        logic [31:0] word;
        real phase;
        for (int i = 0; i < 32; i++) begin
            phase = period_ps / 2.0 + tdc_delay_ps + tdc_extra_ps - tap_ps[i];
            while (phase < 0.0)
                phase += period_ps;
            while (phase >= period_ps)
                phase -= period_ps;
            word[i] = phase < period_ps / 2.0;
        end
        return word;
    endfunction

    // Reading of the sampled bits, the tap just past the lowest 1 that has a 0
    // above it, or 32 without one. It is found from a bit mask rather than by
    // a scan like the controller's coder.
    function automatic int first_transition(input logic [31:0] word);
        logic [31:0] falls;
        falls = word & ~(word >> 1);
        falls[31] = 1'b0;
        if (falls == 32'd0)
            return 32;
        return $clog2(falls & (~falls + 32'd1)) + 1;
    endfunction

    // Reference edge
    always @(posedge ref_clk) begin : edge_step
        real now, gap, decision;
        logic [31:0] word;
        now = $realtime;
        gap = now - last_edge_ps;
        last_edge_ps = now;

        // Measure the period, skipping the first edge after a stop
        if (gap > 0.0 && gap < RESUME_PS)
            period_ps = gap;

        count = (count + 1) % 8;
        if (count == 0)
            clk_ctl <= #(CLK_CTL_PS) 1'b1;
        else if (count == 4)
            clk_ctl <= #(CLK_CTL_PS) 1'b0;

        // Retime the codes in the ld cycle, or at once while init holds the bank open
        if (count == LOAD_EDGE || code_init === 1'b1) begin
            coarse = gray_to_binary(cg);
            fine   = ones(ft);
        end

        // Sample the taps while the TDC clock is enabled
        if (tdc_en === 1'b1 && period_ps > 0.0) begin
            word = force_tdc ? forced_word : tdc_word();
            last_k = first_transition(word);
            tdc_q <= #(period_ps / 2.0 + tdc_delay_ps) word;
        end

        // Capture the detector decision two cycles before clk_ctl rises
        if (period_ps > 0.0) begin
            error_ps = wrapped_error(delay_ps());
            if (count == CAPTURE_EDGE) begin
                if (scripted) begin
                    early <= #(DECISION_PS) script_early;
                    late  <= #(DECISION_PS) script_late;
                end else begin
                    decision = error_ps - pd_offset_ps + pd_noise_ps * gaussian();
                    early <= #(DECISION_PS) decision < -pd_deadzone_ps / 2.0;
                    late  <= #(DECISION_PS) decision > pd_deadzone_ps / 2.0;
                end
            end
        end
    end

endmodule
