// Decimator testbench around the model
`timescale 1ns/1ps

module decimator_bench;
    localparam real PERIOD = 100.0;
    localparam int RATIO = 32;
    localparam int RESET_CYCLES = 32;
    localparam real FULL_SCALE = 32768.0;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real x = 0.0;
    logic model_bit, model_chop;

    // stream modes of the case that runs
    typedef enum {MODEL, LATE_CHOP, PLUS_FULL, MINUS_FULL} mode_t;
    mode_t mode = MODEL;
    logic early_rst_n = 1'b0;
    logic stream_bit, stream_chop, stream_rst_n;
    logic late_bit, late_chop, late_rst_n;
    logic dut_bit, dut_chop, dut_rst_n;

    logic signed [16:0] dut_out;
    logic dut_valid;
    int reference_value;
    logic reference_valid;

    int expected [$];
    int failures = 0;
    int outputs_checked = 0;
    int case_checked, case_failures;
    real case_sum;
    int case_settled;

    saichop_model model (.clk(clk), .rst(rst), .x(x), .bit_out(model_bit), .chop(model_chop));

    saichop_decimator dut (.clk(clk), .rst_n(dut_rst_n), .bit_in(dut_bit), .chop_in(dut_chop),
                           .out(dut_out), .out_valid(dut_valid));

    sinc3_reference reference (.clk(clk), .rst_n(stream_rst_n), .bit_in(stream_bit), .chop_in(stream_chop),
                               .value(reference_value), .valid(reference_valid));

    always #(PERIOD / 2) clk = ~clk;

    // stream as launched at the rise
    // The full-scale cases replace the model's bit with its chop state, or with its complement, to reach
    // both ends of the 17-bit output range.
    always_comb begin
        case (mode)
            PLUS_FULL:  stream_bit = model_chop;
            MINUS_FULL: stream_bit = ~model_chop;
            default:    stream_bit = model_bit;
        endcase
        stream_chop = model_chop;
        stream_rst_n = (mode == LATE_CHOP) ? early_rst_n : ~rst;
    end

    // late copies for the chop timing case
    // bit and reset arrive one period late, and chop half a period and 0.3 ns late, so chop moves 0.3 ns
    // after the fall that samples it and each bit still meets the chop state launched with it.
    always @(stream_bit) late_bit <= #(PERIOD) stream_bit;
    always @(stream_rst_n) late_rst_n <= #(PERIOD) stream_rst_n;
    always @(stream_chop) late_chop <= #(PERIOD / 2 + 0.3) stream_chop;

    assign dut_bit = (mode == LATE_CHOP) ? late_bit : stream_bit;
    assign dut_chop = (mode == LATE_CHOP) ? late_chop : stream_chop;
    assign dut_rst_n = (mode == LATE_CHOP) ? late_rst_n : stream_rst_n;

    // compare each output with the reference, in order
    always @(posedge clk) begin
        if (reference_valid) expected.push_back(reference_value);
        if (dut_valid) begin
            if ($isunknown(dut_out)) begin
                $display("decimator_bench: unknown output at %0.1f ns", $realtime);
                case_failures++;
            end else if (expected.size() == 0) begin
                $display("decimator_bench: output %0d at %0.1f ns with no reference output", dut_out, $realtime);
                case_failures++;
            end else begin
                int want;
                want = expected.pop_front();
                if (dut_out !== want) begin
                    $display("decimator_bench: output %0d at %0.1f ns, reference %0d", dut_out, $realtime, want);
                    case_failures++;
                end
                case_checked++;
                if (case_checked > 3) begin
                    case_sum += dut_out / FULL_SCALE;
                    case_settled++;
                end
            end
        end
    end

    // update x between the rises that the model samples
    task automatic hold_x(real value);
        @(negedge clk);
        x = value;
    endtask

    task automatic run_case(string name, mode_t stream_mode, real level, real amplitude, int outputs);
        int cycles;
        cycles = outputs * RATIO;
        case_checked = 0;
        case_failures = 0;
        case_sum = 0.0;
        case_settled = 0;

        // reset the model and the decimator
        // rst moves a quarter period ahead of a rise, clear of both clock edges.
        @(posedge clk);
        #(PERIOD / 4);
        rst = 1'b1;
        early_rst_n = 1'b0;
        mode = stream_mode;
        x = level;
        repeat (RESET_CYCLES + 2) @(posedge clk);
        #(PERIOD * 3 / 4);
        rst = 1'b0;

        // start the late-chop stream on a low chop state
        if (stream_mode == LATE_CHOP) begin
            int waited;
            waited = 0;
            do begin
                @(posedge clk);
                #(PERIOD / 4);
                waited++;
                if (waited > 4) $fatal(1, "decimator_bench: the model's chop stayed high for 4 cycles after reset");
            end while (model_chop !== 1'b0);
            early_rst_n = 1'b1;
        end

        repeat (cycles) begin
            hold_x(level + amplitude * $sin(2.0 * PI * $realtime / (512.0 * PERIOD)));
        end

        // let the last outputs through, then close the case
        repeat (4) @(posedge clk);
        if (expected.size() != 0) begin
            $display("decimator_bench: %0d reference outputs with no decimator output", expected.size());
            case_failures += expected.size();
            expected.delete();
        end
        if (case_checked != outputs) begin
            $display("decimator_bench: %0d outputs checked, %0d expected", case_checked, outputs);
            case_failures++;
        end
        failures += case_failures;
        outputs_checked += case_checked;
        $display("decimator_bench: case %s, x %+0.2f, sine %0.2f, %0d outputs checked, %0d failures, mean %+0.4f FS after the third",
                 name, level, amplitude, case_checked, case_failures,
                 (case_settled > 0) ? case_sum / case_settled : 0.0);
    endtask

    initial begin
        run_case("dc_minus", MODEL, -0.5, 0.0, 32);
        run_case("dc_zero", MODEL, 0.0, 0.0, 32);
        run_case("dc_plus", MODEL, 0.5, 0.0, 32);
        run_case("sine", MODEL, 0.0, 0.5, 32);
        run_case("late_chop", LATE_CHOP, 0.3, 0.0, 32);
        run_case("plus_full_scale", PLUS_FULL, 0.0, 0.0, 8);
        run_case("minus_full_scale", MINUS_FULL, 0.0, 0.0, 8);
        $display("failures = %0d", failures);
        $display("outputs_checked = %0d", outputs_checked);
        $finish;
    end
endmodule
