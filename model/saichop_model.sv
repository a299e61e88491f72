`timescale 1ns/1ps
// saichop real-number modulator model

module saichop_model (
    input  logic clk,
    input  logic rst,
    input  real  x,
    output logic bit_out,
    output logic chop
);

    // loop coefficients, states in volts differential
    localparam real FULL_SCALE = 0.6;
    localparam real A1 = 0.3;
    localparam real B2 = 5.0 / 12.0;
    localparam real A2 = 0.25;

    // capacitor ratios in units: C1 3, C2 10, C3 20 and C1b 5, Cdb 3, C2b 12, C3b 24
    // The gain error of a stage is (1 + load) / A, with every summing-node capacitor in the load.
    localparam real LOAD1 = (3.0 + 10.0 + 20.0) / 10.0;
    localparam real LOAD2 = (5.0 + 3.0 + 12.0 + 24.0) / 12.0;
    // An OTA offset is sampled on every capacitor that returns its charge to the summing node in T, so it
    // reaches the output through C1 and C3 (and Cdb in stage 2), not through C1 alone.
    localparam real OFFSET_GAIN1 = (3.0 + 20.0) / 10.0;
    localparam real OFFSET_GAIN2 = (5.0 + 3.0 + 24.0) / 12.0;

    localparam int TABLE = 64;

    // extracted parameters, the ideal loop by default
    real pole_error1 = 0.0, pole_error2 = 0.0;
    real ring1 = 0.1, ring2 = 0.1;
    int  gain_points1 = 0, gain_points2 = 0;
    real gain_swing1 [TABLE];
    real gain_value1 [TABLE];
    real gain_swing2 [TABLE];
    real gain_value2 [TABLE];
    real clip1 = 1.0e9, clip2 = 1.0e9;
    real tau1 = 0.0, tau2 = 0.0;
    real slew1 = 0.0, slew2 = 0.0;
    real window = 48.78;
    real noise1 = 0.0, noise2 = 0.0;
    real offset1 = 0.0, offset2 = 0.0;
    real comparator_offset = 0.0, comparator_hysteresis = 0.0;
    integer seed = 1;

    real y1 = 0.0, y2 = 0.0;
    real draw1 = 0.0, draw2 = 0.0;
    real decision = 1.0;
    logic chop_state = 1'b0;

    // read the parameter file
    initial begin : read_parameters
        string path, line, key;
        integer file, fields, number, found;
        real first, second;
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "saichop_model: cannot open parameter file %s", path);
            number = 0;
            found = 0;
            while (!$feof(file)) begin
                line = "";
                if ($fgets(line, file) == 0) break;
                number = number + 1;
                key = "";
                fields = $sscanf(line, "%s %f %f", key, first, second);
                if (fields < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
                if (key == "gain1" || key == "gain2") begin
                    if (fields != 3) $fatal(1, "saichop_model: %s:%0d: expected swing and gain", path, number);
                    if (first < 0.0 || second <= 1.0)
                        $fatal(1, "saichop_model: %s:%0d: gain point out of range", path, number);
                    if (key == "gain1") begin
                        if (gain_points1 == TABLE) $fatal(1, "saichop_model: %s: too many gain1 points", path);
                        gain_swing1[gain_points1] = first;
                        gain_value1[gain_points1] = second;
                        gain_points1 = gain_points1 + 1;
                    end else begin
                        if (gain_points2 == TABLE) $fatal(1, "saichop_model: %s: too many gain2 points", path);
                        gain_swing2[gain_points2] = first;
                        gain_value2[gain_points2] = second;
                        gain_points2 = gain_points2 + 1;
                    end
                end else begin
                    if (fields != 2)
                        $fatal(1, "saichop_model: %s:%0d: expected one number after %s", path, number, key);
                    found = found + 1;
                    // Icarus 13 fails on a case statement over strings, so the keys are compared in turn.
                    if (key == "pole_error1") pole_error1 = first;
                    else if (key == "pole_error2") pole_error2 = first;
                    else if (key == "ring1") ring1 = first;
                    else if (key == "ring2") ring2 = first;
                    else if (key == "clip1") clip1 = first;
                    else if (key == "clip2") clip2 = first;
                    else if (key == "tau1_ns") tau1 = first;
                    else if (key == "tau2_ns") tau2 = first;
                    else if (key == "slew1_v_per_ns") slew1 = first;
                    else if (key == "slew2_v_per_ns") slew2 = first;
                    else if (key == "window_ns") window = first;
                    else if (key == "noise1_vrms") noise1 = first;
                    else if (key == "noise2_vrms") noise2 = first;
                    else if (key == "offset1_v") offset1 = first;
                    else if (key == "offset2_v") offset2 = first;
                    else if (key == "comparator_offset_v") comparator_offset = first;
                    else if (key == "comparator_hysteresis_v") comparator_hysteresis = first;
                    else if (key == "seed") seed = $rtoi(first);
                    else $fatal(1, "saichop_model: %s:%0d: unknown parameter %s", path, number, key);
                end
            end
            $fclose(file);
            if (found != 18) $fatal(1, "saichop_model: %s holds %0d of the 18 parameters", path, found);
            if (gain_points1 < 2 || gain_points2 < 2)
                $fatal(1, "saichop_model: %s needs at least two gain points a stage", path);
            if (ring1 <= 0.0 || ring2 <= 0.0 || clip1 <= 0.0 || clip2 <= 0.0 || window <= 0.0)
                $fatal(1, "saichop_model: %s: ring, clip and window must be positive", path);
            $display("saichop_model: parameters from %s", path);
        end else begin
            $display("saichop_model: ideal loop, no parameter file");
        end
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real sign(input real value);
        return value < 0.0 ? -1.0 : 1.0;
    endfunction

    // open-loop gain at an output swing, interpolated and held at both ends of the table
    function automatic real open_loop_gain(input int stage, input real swing);
        int points, index;
        real low, high, gain_low, gain_high;
        points = stage == 1 ? gain_points1 : gain_points2;
        for (index = 0; index < points; index = index + 1) begin
            high = stage == 1 ? gain_swing1[index] : gain_swing2[index];
            gain_high = stage == 1 ? gain_value1[index] : gain_value2[index];
            if (swing <= high) begin
                if (index == 0) return gain_high;
                low = stage == 1 ? gain_swing1[index - 1] : gain_swing2[index - 1];
                gain_low = stage == 1 ? gain_value1[index - 1] : gain_value2[index - 1];
                return gain_low + (gain_high - gain_low) * (swing - low) / (high - low);
            end
        end
        return gain_high;
    endfunction

    // static output of a stage: gain loss beyond the pole bench's swing, then the rails
    // The pole error already holds the gain loss at the swing that the pole bench rings with, so only
    // the change from that swing is added here.
    function automatic real static_output(input int stage, input real target);
        real load, ring, clip, loss, output_value;
        if ((stage == 1 ? gain_points1 : gain_points2) == 0) return target;
        load = stage == 1 ? LOAD1 : LOAD2;
        ring = stage == 1 ? ring1 : ring2;
        clip = stage == 1 ? clip1 : clip2;
        loss = (1.0 + load) * (1.0 / open_loop_gain(stage, magnitude(target)) - 1.0 / open_loop_gain(stage, ring));
        output_value = target * (1.0 - loss);
        if (output_value > clip) output_value = clip;
        if (output_value < -clip) output_value = -clip;
        return output_value;
    endfunction

    // output at the end of the transfer phase: slew, then settle with one time constant
    function automatic real settle(input real start, input real target, input real tau, input real slew);
        real step, slewing, remaining;
        if (tau <= 0.0) return target;
        step = target - start;
        if (slew > 0.0 && magnitude(step) > slew * tau) begin
            slewing = (magnitude(step) - slew * tau) / slew;
            if (slewing >= window) return start + sign(step) * slew * window;
            remaining = sign(step) * slew * tau * $exp(-(window - slewing) / tau);
        end else begin
            remaining = step * $exp(-window / tau);
        end
        return target - remaining;
    endfunction

    // one draw of unit Gaussian noise
    function automatic real gaussian();
        real first, second;
        first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // one clock cycle of the loop
    // The decision and the chop state of the sample phase that begins at this rise launch together.
    always @(posedge clk) begin : cycle
        real seen, input_volts, stage2_input, target1, target2, next1, next2;
        if (rst) begin
            y1 = 0.0;
            y2 = 0.0;
            decision = 1.0;
            chop_state = 1'b0;
            bit_out <= 1'b0;
            chop <= 1'b0;
        end else begin
            // decide on y2 as the comparator sees it, the hysteresis favouring the last decision
            seen = y2 + comparator_offset + decision * comparator_hysteresis / 2.0;
            decision = seen < 0.0 ? -1.0 : 1.0;
            bit_out <= decision > 0.0;
            chop <= chop_state;

            // resonators
            draw1 = noise1 * gaussian();
            draw2 = noise2 * gaussian();
            input_volts = (chop_state ? 1.0 : -1.0) * FULL_SCALE * x + draw1;
            stage2_input = y1 + draw2;
            target1 = -(1.0 - pole_error1) * y1 - A1 * (input_volts - decision * FULL_SCALE)
                      + OFFSET_GAIN1 * offset1;
            target2 = -(1.0 - pole_error2) * y2 - (B2 * stage2_input - A2 * decision * FULL_SCALE)
                      + OFFSET_GAIN2 * offset2;
            next1 = settle(y1, static_output(1, target1), tau1, slew1);
            next2 = settle(y2, static_output(2, target2), tau2, slew2);
            y1 = next1;
            y2 = next2;

            chop_state = ~chop_state;
        end
    end

endmodule
