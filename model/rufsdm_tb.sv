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
        integer bits_file;

        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", offset));
        void'($value$plusargs("bits=%s", bits_path));
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);

        // reset through the first phase 1
        vin = offset;
        @(negedge clk);
        rst_n = 1'b1;

        // coherent tone: cycle n samples sin(2 pi k n / N)
        for (int n = 0; n < cycles; n++) begin
            vin = offset + amplitude * $sin(2.0 * PI * tone_bin * n / cycles);
            @(posedge clk);
            #1;
            $fwrite(bits_file, "%0d\n", bs);
            @(negedge clk);
        end
        $fclose(bits_file);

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
