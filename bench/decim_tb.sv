`timescale 1ns / 1ps

module decim_tb;

    localparam real PERIOD_NS = 3906.25;
    localparam real PI = 3.141592653589793;
    localparam int RATIO = 128;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int DC_WORDS = 48;
    localparam int TONE_WORDS = 64;
    localparam int WORDS = DC_WORDS + TONE_WORDS;
    localparam int EDGES = WORDS * RATIO;
    localparam real DC_V = 0.2;
    localparam real TONE_V = 0.25;
    localparam real TONE_HZ = 300.0;

    // The word registered on rising edge n holds the bits taken before edge n - 3: the second
    // and third integrators each add a cycle, and the combs read the third one before the edge.
    localparam int LATENCY = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic bs;
    logic [21:0] data;
    logic valid;
    real vin = DC_V;

    always #(PERIOD_NS / 2) clk = ~clk;

    rufsdm_model #(.SEED(1)) modulator (.clk(clk), .rst_n(rst_n), .vin(vin), .bs(bs));
    sinc3 decimator (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    // sinc3 taps
    longint taps [TAPS];

    initial begin
        longint box [RATIO];
        longint twice [2 * RATIO - 1];

        foreach (box[i]) box[i] = 1;
        foreach (twice[i]) twice[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        foreach (box[i]) foreach (box[j]) twice[i + j] += box[i] * box[j];
        foreach (twice[i]) foreach (box[j]) taps[i + j] += twice[i] * box[j];
    end

    // own copy of the input register
    logic bit_q;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) bit_q <= 1'b0;
        else        bit_q <= bs;

    // bit record, one entry per rising edge after release, and the input
    bit history [EDGES + 1];
    int edges = 0;

    // the model samples vin on the falling edge, so it changes on the rising one
    always @(posedge clk)
        if (rst_n && edges <= EDGES) begin
            history[edges] = bit_q;
            edges++;
            if (edges < DC_WORDS * RATIO) vin = DC_V;
            else vin = TONE_V * $sin(2.0 * PI * TONE_HZ * (edges - DC_WORDS * RATIO) * PERIOD_NS * 1e-9);
        end

    function automatic longint convolve(int last);
        longint sum = 0;
        for (int k = 0; k < TAPS && k <= last; k++)
            sum += taps[k] * history[last - k];
        return sum;
    endfunction

    // word check
    int words = 0;
    int failures = 0;
    int shown = 0;
    real dc_sum = 0.0;
    int dc_count = 0;

    bit due;
    longint expected;

    always @(negedge clk)
        if (rst_n && edges > 0 && edges <= EDGES) begin
            due = (edges % RATIO == 0);
            expected = due ? convolve(edges - 1 - LATENCY) : 0;

            if (valid !== due || (due && data !== expected[21:0])) begin
                failures++;
                if (shown < 5) begin
                    $display("edge %0d: valid %b data %0d, expected valid %b data %0d",
                             edges, valid, data, due, expected);
                    shown++;
                end
            end

            if (due) begin
                words++;
                // skip the words the filter is still filling
                if (words > 3 && words <= DC_WORDS) begin
                    dc_sum += data;
                    dc_count++;
                end
            end
        end

    // run, with a reset off the clock edges
    initial begin
        rst_n = 1'b1;
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #(3 * PERIOD_NS) rst_n = 1'b1;

        wait (edges > EDGES);
        @(negedge clk);

        if (words == 0) failures++;
        $display("words checked = %0d (dc %0d at %.3f V, tone %0d at %.3f V %.0f Hz)",
                 words, DC_WORDS, DC_V, TONE_WORDS, TONE_V, TONE_HZ);
        if (dc_count > 0)
            $display("dc reading = %.4f V", 0.5 * (dc_sum / dc_count / 2.0 ** 20 - 1.0));
        $display("failures = %0d", failures);
        $display("decim_tb finished");
        $finish;
    end

endmodule
