module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bs,
    output logic [21:0] data,
    output logic        valid
);

    // the comparator decides after the rising edge, so the bit is taken half a cycle later
    logic bs_q;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) bs_q <= 1'b0;
        else        bs_q <= bs;

    // integrators at the modulator rate, modulo 2^22
    logic [21:0] integ1, integ2, integ3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + {21'd0, bs_q};
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end

    // decimation by 128
    logic [6:0] phase;
    logic       dump;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= '0;
        else        phase <= phase + 7'd1;

    assign dump = (phase == 7'd127);

    // combs at the output rate
    logic [21:0] delay1, delay2, delay3;
    logic [21:0] comb1, comb2, comb3;

    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= dump;
            if (dump) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end

endmodule
