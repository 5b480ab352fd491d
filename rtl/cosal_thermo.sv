// Thermometer coder

module cosal_thermo (
    input  logic [31:0] q,
    output logic [5:0]  k
);

    // Take the lowest tap that reads 0 just above a tap that reads 1
    always_comb begin
        k = 6'd32;
        for (int i = 31; i >= 1; i--)
            if (q[i - 1] && !q[i])
                k = 6'(i);
    end

endmodule
