`timescale 1ns / 1ps

module decim_reset_tb;

    localparam real PERIOD_NS = 3906.25;
    localparam int RATIO = 128;
    localparam int WORDS_BEFORE = 10;
    localparam int WORDS_AFTER = 8;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int LATENCY = 3;
    localparam int HISTORY = ((WORDS_BEFORE > WORDS_AFTER ? WORDS_BEFORE : WORDS_AFTER) + 2) * RATIO;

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

    // Every word after a release, the first and the second, against the direct convolution of the
    // bits taken since that release, as in decim_tb: the decimator starts from zero, as if the
    // bits before the release had been zeros.

    // own copy of the input register
    logic bit_q;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) bit_q <= 1'b0;
        else        bit_q <= bs;

    // bit record, one entry per rising edge since the last release
    bit history [HISTORY];
    int edges = 0;

    // sinc3 taps, and the convolution over history
    `include "sinc3_taps.svh"
    logic armed = 1'b0;
    int releases = 0;

    always @(negedge rst_n) begin
        edges = 0;
        armed = 1'b1;
    end

    always @(posedge rst_n)
        if (armed) releases++;

    always @(posedge clk)
        if (armed && rst_n && edges < HISTORY) begin
            history[edges] = bit_q;
            edges++;
        end

    int reset_failures = 0;
    int shown = 0;
    int checked_before = 0;
    int checked_after = 0;
    bit due;
    longint expected;

    always @(negedge clk)
        if (armed && rst_n && edges > 0) begin
            due = (edges % RATIO == 0);
            expected = due ? convolve(edges - 1 - LATENCY) : 0;

            if (edges >= HISTORY || valid !== due || (due && data !== expected[21:0])) begin
                reset_failures++;
                if (shown < 5) begin
                    $display("release %0d, edge %0d: valid %b data %0d, expected valid %b data %0d",
                             releases, edges, valid, data, due, expected);
                    shown++;
                end
            end

            if (due) begin
                if (releases == 1) checked_before++;
                else checked_after++;
            end
        end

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
        if (releases != 2 || checked_before != WORDS_BEFORE || checked_after != WORDS_AFTER) begin
            $display("%0d releases, %0d and %0d words checked", releases, checked_before, checked_after);
            reset_failures++;
        end
        $display("words checked = %0d (%0d after the first release, %0d after the second reset)",
                 checked_before + checked_after, checked_before, checked_after);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $display("decim_reset_tb finished");
        $finish;
    end

endmodule
