`timescale 1ns / 1ps

module decim_tb;

    localparam real PERIOD_NS = 3906.25;
    localparam real PI = 3.141592653589793;
    localparam int RATIO = 128;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int DC_WORDS = 48;
    localparam int TONE_WORDS = 64;
    // Then the bench drives the bitstream itself: all ones, all zeros and alternating bits (1, 0,
    // 1, 0 ...), so that the words reach 2^21, 0 and 2^20 exactly. Eight words give five whose
    // 382 taps see that segment alone.
    localparam int ONES_WORDS = 8;
    localparam int ZEROS_WORDS = 8;
    localparam int ALTERNATING_WORDS = 8;
    localparam int SETTLED_MIN = 4;
    localparam int WORDS = DC_WORDS + TONE_WORDS + ONES_WORDS + ZEROS_WORDS + ALTERNATING_WORDS;
    localparam int EDGES = WORDS * RATIO;
    localparam real DC_V = 0.2;
    localparam real TONE_V = 0.25;
    localparam real TONE_HZ = 300.0;

    // segments, in order; the first two come from the model
    localparam int DC = 0, TONE = 1, ONES = 2, ZEROS = 3, ALTERNATING = 4, SEGMENTS = 5;
    localparam int ONES_START = (DC_WORDS + TONE_WORDS) * RATIO;
    localparam int ZEROS_START = ONES_START + ONES_WORDS * RATIO;
    localparam int ALTERNATING_START = ZEROS_START + ZEROS_WORDS * RATIO;

    // The word registered on rising edge n holds the bits taken before edge n - 3: the second
    // and third integrators each add a cycle, and the combs read the third one before the edge.
    localparam int LATENCY = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic model_bs;
    logic bs;
    logic [21:0] data;
    logic valid;
    real vin = DC_V;

    always #(PERIOD_NS / 2) clk = ~clk;

    // the segment whose bit the decimator takes at the next falling edge, and the bench's own bit
    int segment = DC;
    logic driven_bit = 1'b0;

    assign bs = (segment >= ONES) ? driven_bit : model_bs;

    rufsdm_model #(.SEED(1)) modulator (.clk(clk), .rst_n(rst_n), .vin(vin), .bs(model_bs));
    sinc3 decimator (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    // own copy of the input register, and the segment of the bit that it holds
    logic bit_q;
    int segment_q;

    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            bit_q <= 1'b0;
            segment_q <= DC;
        end else begin
            bit_q <= bs;
            segment_q <= segment;
        end

    // bit record, one entry per rising edge after release, with its segment, and the input
    bit history [EDGES + 1];
    int segment_history [EDGES + 1];
    int edges = 0;

    // sinc3 taps, and the convolution over history
    `include "sinc3_taps.svh"

    // the model samples vin on the falling edge, so it changes on the rising one
    always @(posedge clk)
        if (rst_n && edges <= EDGES) begin
            history[edges] = bit_q;
            segment_history[edges] = segment_q;
            edges++;
            if (edges < DC_WORDS * RATIO) vin = DC_V;
            else vin = TONE_V * $sin(2.0 * PI * TONE_HZ * (edges - DC_WORDS * RATIO) * PERIOD_NS * 1e-9);

            // The bit driven now is taken at the next falling edge and recorded as history[edges]
            // at the next rising one. Up to ONES_START - 1 the record is the model's, as before.
            if (edges < DC_WORDS * RATIO) segment = DC;
            else if (edges < ONES_START) segment = TONE;
            else if (edges < ZEROS_START) segment = ONES;
            else if (edges < ALTERNATING_START) segment = ZEROS;
            else segment = ALTERNATING;
            case (segment)
                ONES: driven_bit = 1'b1;
                ZEROS: driven_bit = 1'b0;
                ALTERNATING: driven_bit = ((edges - ALTERNATING_START) % 2 == 0);
                default: driven_bit = 1'b0;
            endcase
        end

    // The segment that every one of the 382 bits under a word belongs to, or -1 while the filter
    // fills from the reset or when the bits come from two segments.
    function automatic int window_segment(int last);
        if (last < TAPS - 1) return -1;
        for (int k = 1; k < TAPS; k++)
            if (segment_history[last - k] != segment_history[last]) return -1;
        return segment_history[last];
    endfunction

    // the exact word of a settled driven segment: the taps sum to 2^21, and those at even and at
    // odd positions to 2^20 each (the sinc3 response is zero at half the rate)
    function automatic longint settled_value(int segment_of_word);
        case (segment_of_word)
            ONES: return 64'd1 << 21;
            ZEROS: return 0;
            default: return 64'd1 << 20;
        endcase
    endfunction

    // word check
    int words = 0;
    int failures = 0;
    int shown = 0;
    real dc_sum = 0.0;
    int dc_count = 0;

    int segment_words [SEGMENTS];
    int settled [SEGMENTS];
    int filling_words = 0;
    int boundary_words = 0;
    int window;
    longint exact;

    initial foreach (settled[i]) begin
        settled[i] = 0;
        segment_words[i] = 0;
    end

    bit due;
    bit mismatch;
    longint expected;

    always @(negedge clk)
        if (rst_n && edges > 0 && edges <= EDGES) begin
            due = (edges % RATIO == 0);
            expected = due ? convolve(edges - 1 - LATENCY) : 0;

            mismatch = (valid !== due || (due && data !== expected[21:0]));
            if (mismatch) begin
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

                // Words whose taps span two segments are checked against the convolution above
                // like every other word, and counted. Settled words of the driven segments must
                // also be the exact value, and so must the convolution.
                segment_words[segment_history[edges - 1 - LATENCY]]++;
                window = window_segment(edges - 1 - LATENCY);
                if (edges - 1 - LATENCY < TAPS - 1) filling_words++;
                else if (window < 0) boundary_words++;
                else if (window >= ONES) begin
                    settled[window]++;
                    exact = settled_value(window);
                    if (data !== exact[21:0] || expected != exact) begin
                        // one failure for each word, if the convolution check has not counted it
                        if (!mismatch) failures++;
                        if (shown < 5) begin
                            $display("edge %0d: settled word %0d, convolution %0d, exact value %0d",
                                     edges, data, expected, exact);
                            shown++;
                        end
                    end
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

        if (words != WORDS) begin
            $display("%0d words checked, of %0d", words, WORDS);
            failures++;
        end
        for (int s = ONES; s < SEGMENTS; s++)
            if (settled[s] < SETTLED_MIN) begin
                $display("segment %0d has %0d settled words, fewer than %0d", s, settled[s], SETTLED_MIN);
                failures++;
            end
        $display("words checked = %0d (dc %0d at %.3f V, tone %0d at %.3f V %.0f Hz, ones %0d, zeros %0d, alternating %0d)",
                 words, DC_WORDS, DC_V, TONE_WORDS, TONE_V, TONE_HZ, ONES_WORDS, ZEROS_WORDS, ALTERNATING_WORDS);
        $display("settled words = %0d (ones %0d at %0d, zeros %0d at %0d, alternating %0d at %0d)",
                 settled[ONES] + settled[ZEROS] + settled[ALTERNATING], settled[ONES], settled_value(ONES),
                 settled[ZEROS], settled_value(ZEROS), settled[ALTERNATING], settled_value(ALTERNATING));
        $display("words across segment boundaries = %0d, words while the filter fills = %0d, both checked against the convolution",
                 boundary_words, filling_words);
        $display("words by the segment of their last bit: dc %0d, tone %0d, ones %0d, zeros %0d, alternating %0d",
                 segment_words[DC], segment_words[TONE], segment_words[ONES], segment_words[ZEROS],
                 segment_words[ALTERNATING]);
        if (dc_count > 0)
            $display("dc reading = %.4f V", 0.5 * (dc_sum / dc_count / 2.0 ** 20 - 1.0));
        $display("failures = %0d", failures);
        $display("decim_tb finished");
        $finish;
    end

endmodule
