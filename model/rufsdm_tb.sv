`timescale 1ns / 1ps

module rufsdm_tb;

    localparam real PERIOD = 3906.25;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic bs;
    real  vin = 0.0;

    int   cycles = 1 << 17;
    int   tone_bin = 0;
    real  amplitude = 0.0;
    real  offset = 0.0;
    string bits_path = "bits.txt";

    rufsdm_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .bs(bs));

    always #(PERIOD / 2.0) clk = ~clk;

    initial begin : run
        integer bits_file, trace_file;
        string  trace_path;
        real    v1_start, v2_start;
        int     y_start, y_used, chop_next;
        bit     from_state, chop_given;

        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", offset));
        void'($value$plusargs("bits=%s", bits_path));
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace_file = $fopen(trace_path, "w");
            if (trace_file == 0) $fatal(1, "cannot write %s", trace_path);
        end
        from_state = $value$plusargs("v1_start=%f", v1_start);
        if (from_state) begin
            if (!$value$plusargs("v2_start=%f", v2_start) || !$value$plusargs("y_start=%d", y_start))
                $fatal(1, "a start state needs v1_start, v2_start and y_start");
            if (y_start != 1 && y_start != -1) $fatal(1, "y_start must be 1 or -1");
        end

        // the chopper position that the next swap gives, with v1_start on the side of the present one
        chop_given = $value$plusargs("chop_next=%d", chop_next);
        if (chop_given && !from_state) $fatal(1, "chop_next belongs to a start state");
        if (chop_given && chop_next != 1 && chop_next != -1) $fatal(1, "chop_next must be 1 or -1");

        // reset released in the middle of the first phase 1, so that its end samples the input
        vin = offset;
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        if (from_state) begin
            dut.v1 = v1_start;
            dut.v2 = v2_start;
            dut.y = y_start;
            if (dut.chop && !chop_given) $fatal(1, "a chopped start state needs chop_next");
            if (chop_given) dut.chop_position = -chop_next;
        end

        // coherent tone: cycle n samples sin(2 pi k n / N); the next sample is applied in phase 1
        for (int n = 0; n < cycles; n++) begin
            y_used = dut.y;
            @(posedge clk);
            #1;
            $fwrite(bits_file, "%0d\n", bs);
            if (trace_file != 0)
                $fwrite(trace_file, "%0d %.12e %.12e %.12e %.12e %0d\n", y_used, dut.v1_end, dut.v1,
                        dut.v2_end, dut.v2, dut.y);
            vin = offset + amplitude * $sin(2.0 * PI * tone_bin * (n + 1) / cycles);
        end
        $fclose(bits_file);
        if (trace_file != 0) $fclose(trace_file);

        $display("v1_peak = %.4f", dut.v1_peak);
        $display("v2_peak = %.4f", dut.v2_peak);
        $display("v1_swing = %.4f", dut.v1_swing);
        $display("v2_swing = %.4f", dut.v2_swing);
        $display("clip1 = %.4f", dut.clip1);
        $display("clip2 = %.4f", dut.clip2);
        $display("clips = %0d", dut.clips);
        $display("model run complete");
        $finish;
    end

endmodule
