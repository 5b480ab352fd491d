// Controller register fields

module cosal_regs #(
    parameter logic [4:0] OFFSET_RESET = 5'd9,
    parameter logic [3:0] CARRY_RESET  = 4'd8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [8:0] wdata,
    output logic [4:0] offset,
    output logic [3:0] carry
);

    // Offset and carry at 0x0
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            offset <= OFFSET_RESET;
            carry  <= CARRY_RESET;
        end else if (we && addr == 5'h0) begin
            offset <= wdata[4:0];
            carry  <= wdata[8:5];
        end

endmodule
