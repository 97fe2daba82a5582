module rufsdm_model #(
    parameter int SEED = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  vin,
    output logic bs
);

    localparam real VREF = 0.5;
    localparam real SAMPLE_RATE = 256.0e3;
    localparam real OSR = 128.0;
    localparam real PI = 3.141592653589793;

    // amplifier transfer tables: input needed for each differential output, -0.8 V to 0.8 V
    localparam int  POINTS = 33;
    localparam real TABLE_START = -0.8;
    localparam real TABLE_STEP = 0.05;

    // flicker generator: one-pole sections three a decade, 0.05 Hz up
    localparam int  SECTIONS = 18;
    localparam real FLICKER_LOW_HZ = 0.05;

    // loop coefficients, as capacitor ratios
    real a1 = 0.2;              // Cs1/Ci1, input
    real r1 = 0.2;              // Cs1/Ci1, reference
    real a2 = 0.25;             // Cs2/Ci2
    real b2 = 0.1;              // Cd2/Ci2
    real parasitic1 = 0.2;      // virtual-ground capacitance over Ci1
    real parasitic2 = 1.0;      // virtual-ground capacitance over Ci2

    // charge over Ci that phase 2 adds beside the coefficients, and the step of each output from the
    // end of phase 2 to the next phase 1: step + step_y times the decision used in that phase 2, and
    // for v1 step1_x times the input that the next phase 1 samples, whose plates couple to the
    // virtual grounds; the model takes the input just used for it, as it changes little a cycle
    real offset1 = 0.0;
    real step1 = 0.0;
    real step1_y = 0.0;
    real step1_x = 0.0;
    real offset2 = 0.0;
    real step2 = 0.0;
    real step2_y = 0.0;

    // static transfer of the first sampling path, beyond its gain (1/V, 1/V^2)
    real transfer2 = 0.0;
    real transfer3 = 0.0;

    // amplifiers
    real error1 [POINTS];
    real error2 [POINTS];
    real clip1 = 0.8;
    real clip2 = 0.8;

    // phase-2 settling: kick as a share of the step (negative against it), slew rate, linear time constant
    real kick1 = 0.0;
    real slew1 = 1.0e9;
    real tau1 = 1.0e-9;
    real kick2 = 0.0;
    real slew2 = 1.0e9;
    real tau2 = 1.0e-9;
    real phase2_time = 1.9e-6;

    // input-referred noise, rms in the band: thermal 0 to 1 kHz, flicker 1 Hz to 1 kHz
    real thermal = 0.0;
    real flicker = 0.0;

    // comparator, referred to v2
    real comparator_offset = 0.0;
    real comparator_hysteresis = 0.0;

    // chopped first stage: the fs/2 ripple of v1 about its unchopped path (positive in the through
    // position), and the residual offset at the input
    int  chop = 0;
    real chop_ripple = 0.0;
    real chop_offset = 0.0;

    // state
    real v1 = 0.0;
    real v2 = 0.0;
    real v1_end = 0.0;          // at the end of phase 2; v1 and v2 are held in phase 1
    real v2_end = 0.0;
    real x = 0.0;
    real v1_peak = 0.0;
    real v2_peak = 0.0;
    real v1_swing = 0.0;        // largest |v1| within phase 2, kick included
    real v2_swing = 0.0;
    int  y = -1;
    int  clips = 0;
    int  chop_position = 1;     // +1 through, -1 crossed; the divider's reset leaves it through
    integer seed = SEED;

    real section_pole [SECTIONS];
    real section_gain [SECTIONS];
    real section_state [SECTIONS];

    // parameters
    initial begin : load
        string  path;
        logic [8*24-1:0] key;
        integer file, index, count;
        real    value;

        for (int k = 0; k < POINTS; k++) begin
            error1[k] = 0.0;
            error2[k] = 0.0;
        end
        void'($value$plusargs("seed=%d", seed));

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %d %f\n", key, index, value);
                if (count == 3) set_parameter(key, index, value);
                else if (count > 0) $fatal(1, "model: unreadable line in %s", path);
            end
            $fclose(file);
        end

        flicker_setup();
    end

    task automatic set_parameter(input logic [8*24-1:0] key, input integer index, input real value);
        case (key)
            "a1":                    a1 = value;
            "r1":                    r1 = value;
            "offset1":               offset1 = value;
            "step1":                 step1 = value;
            "step1_y":               step1_y = value;
            "step1_x":               step1_x = value;
            "offset2":               offset2 = value;
            "step2":                 step2 = value;
            "step2_y":               step2_y = value;
            "a2":                    a2 = value;
            "b2":                    b2 = value;
            "parasitic1":            parasitic1 = value;
            "parasitic2":            parasitic2 = value;
            "transfer2":             transfer2 = value;
            "transfer3":             transfer3 = value;
            "error1":                error1[index] = value;
            "error2":                error2[index] = value;
            "clip1":                 clip1 = value;
            "clip2":                 clip2 = value;
            "kick1":                 kick1 = value;
            "slew1":                 slew1 = value;
            "tau1":                  tau1 = value;
            "kick2":                 kick2 = value;
            "slew2":                 slew2 = value;
            "tau2":                  tau2 = value;
            "phase2_time":           phase2_time = value;
            "thermal":               thermal = value;
            "flicker":               flicker = value;
            "comparator_offset":     comparator_offset = value;
            "comparator_hysteresis": comparator_hysteresis = value;
            "chop":                  chop = (value != 0.0);
            "chop_ripple":           chop_ripple = value;
            "chop_offset":           chop_offset = value;
            default: $fatal(1, "model: unknown parameter %s", key);
        endcase
        if (key == "chop" && value != 0.0 && value != 1.0) $fatal(1, "model: chop must be 0 or 1");
    endtask

    // noise sources
    function automatic real uniform();
        integer r;
        r = $random(seed);
        return ((r & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    // Box-Muller gives two draws at a time; the second is kept for the next call
    real spare = 0.0;
    bit  has_spare = 1'b0;

    function automatic real gaussian();
        real radius, angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // Lorentzians spaced by r with heights c/fk add up to c pi / (2 ln r f), so c sets 1/f exactly
    task automatic flicker_setup();
        real density, ratio, corner, height;
        density = flicker * flicker / $ln(1000.0);
        ratio = 10.0 ** (1.0 / 3.0);
        for (int k = 0; k < SECTIONS; k++) begin
            corner = FLICKER_LOW_HZ * ratio ** k;
            height = 2.0 * density * $ln(ratio) / PI / corner;
            section_pole[k] = $exp(-2.0 * PI * corner / SAMPLE_RATE);
            section_gain[k] = $sqrt(height * SAMPLE_RATE / 2.0) * (1.0 - section_pole[k]);
            section_state[k] = section_gain[k] / $sqrt(1.0 - section_pole[k] ** 2) * gaussian();
        end
    endtask

    function automatic real flicker_sample();
        real total = 0.0;
        for (int k = 0; k < SECTIONS; k++) begin
            section_state[k] = section_pole[k] * section_state[k] + section_gain[k] * gaussian();
            total += section_state[k];
        end
        return total;
    endfunction

    // amplifier input needed to hold output v
    function automatic real input_error(input int which, input real v);
        real position, share, low, high;
        int k;
        position = (v - TABLE_START) / TABLE_STEP;
        if (position < 0.0) position = 0.0;
        if (position > POINTS - 1.0) position = POINTS - 1.0;
        k = $rtoi(position);
        if (k > POINTS - 2) k = POINTS - 2;
        share = position - k;
        low = (which == 1) ? error1[k] : error2[k];
        high = (which == 1) ? error1[k + 1] : error2[k + 1];
        return low + share * (high - low);
    endfunction

    // charge at the virtual ground, phase 1 against the end of phase 2:
    // v' + (1 + a + cp) e(v') = v + (1 + cp) e(v) + q, where e is the amplifier's input
    function automatic real static_output(input int which, input real v, input real charge,
                                          input real ratio, input real parasitic);
        real right, guess;
        right = v + (1.0 + parasitic) * input_error(which, v) + charge;
        guess = right;
        repeat (4) guess = right - (1.0 + ratio + parasitic) * input_error(which, guess);
        return guess;
    endfunction

    // phase 2: a kick the wrong way, slewing down to slew*tau, then a single pole
    function automatic real settled_output(input real start, input real target,
                                           input real kick, input real slew, input real tau);
        real distance, linear_range, slewing, residual;
        distance = $abs(target - start) * (1.0 - kick);
        linear_range = slew * tau;
        if (distance > linear_range) begin
            slewing = (distance - linear_range) / slew;
            if (slewing >= phase2_time) residual = distance - slew * phase2_time;
            else residual = linear_range * $exp(-(phase2_time - slewing) / tau);
        end else begin
            residual = distance * $exp(-phase2_time / tau);
        end
        return (target >= start) ? target - residual : target + residual;
    endfunction

    function automatic real clipped(input real v, input real limit);
        if (v > limit) begin
            clips++;
            return limit;
        end
        if (v < -limit) begin
            clips++;
            return -limit;
        end
        return v;
    endfunction

    // the sampling path's static transfer; its linear part is already in a1
    function automatic real transferred(input real v);
        return v + transfer2 * v * v + transfer3 * v * v * v;
    endfunction

    // phase 1 ends: the input is sampled with its noise
    always @(negedge clk)
        if (rst_n) begin
            x = vin + thermal * $sqrt(OSR) * gaussian() + flicker_sample();
            if (chop) x += chop_offset;
        end

    // the largest |output| so far, with this phase 2: the kick goes the wrong way by kick times the
    // step, and the phase ends at next
    function automatic real farthest(input real swing, input real start, input real target, input real next,
                                     input real kick);
        real kicked;
        kicked = $abs(start + kick * (target - start));
        if (kicked > swing) swing = kicked;
        if ($abs(next) > swing) swing = $abs(next);
        return swing;
    endfunction

    // phase 2 ends, each output steps, then the comparator decides on v2
    always @(posedge clk or negedge rst_n) begin : cycle
        real target1, target2, next1, next2, threshold;
        if (!rst_n) begin
            v1 = 0.0;
            v2 = 0.0;
            y = -1;
            chop_position = 1;
            bs <= 1'b0;
        end else begin
            target1 = static_output(1, v1, a1 * transferred(x) - r1 * y * VREF + offset1, a1, parasitic1);
            target2 = static_output(2, v2, a2 * v1 - b2 * y * VREF + offset2, a2 + b2, parasitic2);
            next1 = clipped(settled_output(v1, target1, kick1, slew1, tau1), clip1);
            next2 = clipped(settled_output(v2, target2, kick2, slew2, tau2), clip2);
            v1_swing = farthest(v1_swing, v1, target1, next1, kick1);
            v2_swing = farthest(v2_swing, v2, target2, next2, kick2);
            v1_end = next1;
            v2_end = next2;
            // the phase-2 switches open and the sampling plates go to the input: the outputs step by
            // charge that depends on the decision used and on the input
            v1 = next1 + step1 + step1_y * y + step1_x * x;
            v2 = next2 + step2 + step2_y * y;

            // the choppers swap as phase 1 starts and Ci1 holds its charge, so v1 crosses to the other
            // side of its unchopped path
            // Each input gate crosses to the other virtual ground still holding the amplifier's input,
            // whose sign at the gates the swap reverses, so twice that charge moves onto Ci1. The gates
            // are most of the virtual-ground capacitance that parasitic1 counts.
            if (chop) begin
                chop_position = -chop_position;
                v1 -= 2.0 * parasitic1 * input_error(1, v1);
                v1 += 2.0 * chop_ripple * chop_position;
            end
            if ($abs(v1) > v1_peak) v1_peak = $abs(v1);
            if ($abs(v2) > v2_peak) v2_peak = $abs(v2);

            // STROBE rises with PHI1, from the same node of the clock generator, tens of ns after PHI2E
            // and PHI2 have fallen, so the comparator sees v2 after its phase-2-end step
            threshold = comparator_offset - 0.5 * comparator_hysteresis * y;
            y = (v2 > threshold) ? 1 : -1;
            bs <= (y > 0);
        end
    end

endmodule
