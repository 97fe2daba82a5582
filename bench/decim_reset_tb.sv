`timescale 1ns / 1ps

module decim_reset_tb;

    localparam real PERIOD_NS = 3906.25;
    localparam int RATIO = 128;
    localparam int WORDS_BEFORE = 10;
    localparam int WORDS_AFTER = 8;

    logic clk = 1'b0;
    logic modulator_rst_n;
    logic rst_n;
    logic bs;
    logic [21:0] data;
    logic valid;
    real vin = 0.1;

    always #(PERIOD_NS / 2) clk = ~clk;

    // The modulator keeps running through the second reset, so bits keep arriving while the
    // decimator is held and as it is released.
    rufsdm_model #(.SEED(1)) modulator (.clk(clk), .rst_n(modulator_rst_n), .vin(vin), .bs(bs));
    sinc3 decimator (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    // outputs at every edge from the first assertion
    logic watching = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    always @(posedge clk or negedge clk)
        if (watching) begin
            samples++;
            // each output on its own: Icarus 13 misreads $isunknown of a concatenation
            if ($isunknown(data) || $isunknown(valid)) begin
                if (unknown_outputs < 5) $display("%t: data %b valid %b", $realtime, data, valid);
                unknown_outputs++;
            end
        end

    // words after the second release
    logic released = 1'b0;
    int words_after = 0;

    always @(negedge clk)
        if (released && valid === 1'b1) words_after++;

    // run
    initial begin
        modulator_rst_n = 1'b1;
        rst_n = 1'b1;
        #(PERIOD_NS / 4);
        modulator_rst_n = 1'b0;
        rst_n = 1'b0;
        watching = 1'b1;
        #(3 * PERIOD_NS);
        modulator_rst_n = 1'b1;
        rst_n = 1'b1;

        // second reset, off the clock edges and within a word
        #((WORDS_BEFORE * RATIO + 37) * PERIOD_NS + 0.37 * PERIOD_NS);
        rst_n = 1'b0;
        #(2.6 * PERIOD_NS);
        rst_n = 1'b1;
        released = 1'b1;

        #((WORDS_AFTER * RATIO + RATIO / 2) * PERIOD_NS);

        $display("samples = %0d, words after the second reset = %0d", samples, words_after);
        if (words_after != WORDS_AFTER) $fatal(1, "expected %0d words after the second reset", WORDS_AFTER);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("decim_reset_tb finished");
        $finish;
    end

endmodule
