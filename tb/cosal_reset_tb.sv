// Cosal controller reset test

`timescale 1ps/1fs

module cosal_reset_tb;

    localparam real CLK_PS  = 10000.0;
    localparam real PCLK_PS = 7000.0;

    logic        clk, rst_n, early, late;
    logic [31:0] tdc_q;
    logic        pclk, presetn, psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;

    logic        tdc_en, code_init, lock_ctl;
    logic [4:0]  cg;
    logic [14:0] ft;
    logic [31:0] prdata;
    logic        pready, pslverr, lock;

    cosal_ctrl dut (
        .clk      (clk),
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

    // Every output bit, in one word
    localparam int WIDTH = 1 + 1 + 5 + 15 + 1 + 32 + 1 + 1 + 1;
    logic [WIDTH-1:0] outputs, unknown;
    assign outputs = {tdc_en, code_init, cg, ft, lock_ctl, prdata, pready, pslverr, lock};

    function automatic string bit_name(input int index);
        int i;
        i = WIDTH - 1 - index;
        if (i == 0)  return "tdc_en";
        if (i == 1)  return "code_init";
        if (i < 7)   return $sformatf("cg[%0d]", 6 - i);
        if (i < 22)  return $sformatf("ft[%0d]", 21 - i);
        if (i == 22) return "lock_ctl";
        if (i < 55)  return $sformatf("prdata[%0d]", 54 - i);
        if (i == 55) return "pready";
        if (i == 56) return "pslverr";
        return "lock";
    endfunction

    // Mark every bit that is X or Z at a sample
    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    bit sampling = 1'b0;

    always @(posedge clk or negedge clk or posedge pclk or negedge pclk)
        if (sampling)
            sample();

    // Alternate the decisions once the inputs are known, so the SAR ends
    // inside the fine range and tracking locks
    bit alternate = 1'b0;

    always @(posedge clk)
        if (alternate) begin
            early <= #(CLK_PS / 4.0) !early;
            late  <= #(CLK_PS / 4.0) early;
        end

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge pclk);
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = data;
        @(negedge pclk);
        penable = 1'b1;
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // Wait for a controller state within a count of controller cycles
    task automatic wait_state(input logic [2:0] state, input string what);
        for (int i = 0; i < 200 && dut.core.phase !== state; i++)
            @(posedge clk);
        if (dut.core.phase !== state) begin
            $display("ERROR: reset test never reached %s", what);
            $fatal(1);
        end
        $display("reset test: %s reached", what);
    endtask

    int count;

    initial begin
        unknown = '0;

        // Hold both resets with every other input unknown
        rst_n   = 1'b0;
        presetn = 1'b0;
        {clk, early, late, tdc_q} = 'x;
        {pclk, psel, penable, pwrite, paddr, pwdata} = 'x;
        #(5.0 * CLK_PS);
        $display("reset test: inputs unknown in reset");

        // Make the inputs known, still in reset
        clk     = 1'b0;
        pclk    = 1'b0;
        early   = 1'b0;
        late    = 1'b1;
        tdc_q   = 32'h0000_0fff;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 8'h0;
        pwdata  = 32'h0;
        fork
            forever #(CLK_PS / 2.0) clk = ~clk;
            forever #(PCLK_PS / 2.0) pclk = ~pclk;
        join_none
        #(4.0 * CLK_PS);

        // Release both resets, run a few cycles, then sample both clocks' edges
        presetn = 1'b1;
        #(1.3 * PCLK_PS);
        rst_n = 1'b1;
        $display("reset test: resets released");
        #(2.0 * CLK_PS);
        sampling  = 1'b1;
        alternate = 1'b1;

        // Reach tracking and lock, then override, then release
        wait_state(3'd5, "tracking");
        for (int i = 0; i < 40 && lock_ctl !== 1'b1; i++)
            @(posedge clk);
        if (lock_ctl !== 1'b1) begin
            $display("ERROR: reset test: tracking did not lock, lock_ctl %b", lock_ctl);
            $fatal(1);
        end
        apb_write(8'h04, 32'(3) << 5 | 32'(2));
        apb_write(8'h00, 32'd1);
        wait_state(3'd7, "override");
        #(8.0 * CLK_PS);
        apb_write(8'h00, 32'd0);
        #(8.0 * CLK_PS);

        // Read every register, so that prdata carries each field
        for (int address = 0; address <= 8'h10; address += 4) begin
            @(negedge pclk);
            psel  = 1'b1;
            paddr = 8'(address);
            @(negedge pclk);
            penable = 1'b1;
            @(negedge pclk);
            psel    = 1'b0;
            penable = 1'b0;
        end
        #(24.0 * CLK_PS);
        sampling = 1'b0;

        count = 0;
        for (int i = WIDTH - 1; i >= 0; i--)
            if (unknown[i]) begin
                $display("reset test: %s unknown", bit_name(i));
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
