// Self-checking testbench of gain_code driving the channel model
`timescale 1ns / 1ps

module gain_code_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real UNIT_CURRENT = 160.0e-9;
    localparam real FULL_SCALE = 0.8;

    // Model settling after a code step: the pole's time constant is about 2.2 us.
    localparam real SETTLE_NS = 60000.0;

    // x_o may be 4 % off x_i in gain at any code, R_f at tt is within 1 % of
    // 800 kOhm, and the error terms stay within 1.5 % of full scale.
    localparam real GAIN_ERROR = 0.04;
    localparam real RESISTANCE_ERROR = 0.01;
    localparam real ERROR_TOLERANCE = 0.015 * FULL_SCALE;

    localparam real SIMULATION_LIMIT_NS = 2.0e6;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [5:0] code_in;
    logic [5:0] code;
    real        i_in;
    real        out_p;
    real        out_n;
    int         failures;

    gain_code dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .code_in(code_in),
        .code   (code)
    );

    torus_vga_model channel (
        .code (code),
        .pd   (1'b0),
        .i_in (i_in),
        .out_p(out_p),
        .out_n(out_n)
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic check(input logic pass, input string message);
        if (!pass) begin
            failures++;
            $display("FAIL at %.1f ns: %s", $realtime, message);
        end
    endtask

    // drive on the falling edge, so the register samples a steady value
    task automatic write_code(input logic [5:0] value);
        @(negedge clk);
        code_in = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    function automatic real output_voltage();
        return out_p - out_n;
    endfunction

    // settled output against x_i x 0.8 V, returned for the step check
    task automatic check_settled(input int steps, output real measured);
        real x_i;
        real expected;
        real tolerance;

        #(SETTLE_NS);
        x_i = i_in / (steps * UNIT_CURRENT);
        expected = FULL_SCALE * x_i;
        tolerance = (GAIN_ERROR + RESISTANCE_ERROR) * (expected < 0.0 ? -expected : expected)
                    + ERROR_TOLERANCE;
        measured = output_voltage();
        check((measured > expected - tolerance) && (measured < expected + tolerance),
              $sformatf("code %0d, x_i %.3f: output %.4f V, expected %.4f +- %.4f V",
                        steps, x_i, measured, expected, tolerance));
    endtask

    // With i_in held, the ratio of the two outputs is the ratio of the codes.
    // R_f cancels, and the gain error and the error terms of both codes remain.
    task automatic check_step(input int from_code, input int to_code, input real x_from);
        real old_output;
        real new_output;
        real ratio;
        real tolerance;

        i_in = x_from * from_code * UNIT_CURRENT;
        write_code(6'(from_code));
        check_settled(from_code, old_output);
        write_code(6'(to_code));
        #(HALF_PERIOD);
        check(code == 6'(to_code), $sformatf("step to %0d reads %0d", to_code, code));
        check_settled(to_code, new_output);

        ratio = new_output / old_output;
        tolerance = 2.0 * GAIN_ERROR + ERROR_TOLERANCE / (FULL_SCALE * x_from)
                    + ERROR_TOLERANCE / (FULL_SCALE * x_from * from_code / to_code);
        $display("step %0d to %0d: outputs %.4f V and %.4f V, ratio %.4f against %.4f +- %.1f %%",
                 from_code, to_code, old_output, new_output, ratio, real'(from_code) / to_code,
                 100.0 * tolerance);
        check((ratio > (1.0 - tolerance) * from_code / to_code)
              && (ratio < (1.0 + tolerance) * from_code / to_code),
              $sformatf("step %0d to %0d: output ratio off the gain law", from_code, to_code));
    endtask

    // A hung sequence ends here without the failures line, which fails the bench.
    initial begin
        #(SIMULATION_LIMIT_NS);
        $display("FAIL: simulation limit of %.0f ns reached", SIMULATION_LIMIT_NS);
        $finish;
    end

    initial begin
        real settled;

        failures = 0;
        clk = 1'b0;
        load = 1'b0;
        code_in = 6'd0;
        i_in = 0.0;

        // reset
        rst_n = 1'b0;
        #(4 * HALF_PERIOD);
        check(code == 6'd63, $sformatf("reset code %0d, expected 63", code));
        @(negedge clk);
        rst_n = 1'b1;

        // every code loaded and read back
        for (int value = 0; value < 64; value++) begin
            write_code(6'(value));
            check(code == ((value == 0) ? 6'd1 : 6'(value)),
                  $sformatf("loaded %0d, reads %0d", value, code));
        end

        // code 0 after a high code, and the model at code 1
        write_code(6'd40);
        write_code(6'd0);
        check(code == 6'd1, $sformatf("code 0 after 40 reads %0d, expected 1", code));
        i_in = 0.5 * UNIT_CURRENT;
        check_settled(1, settled);

        // load low holds the code
        @(negedge clk);
        code_in = 6'd17;
        repeat (3) @(negedge clk);
        check(code == 6'd1, $sformatf("code %0d with load low, expected 1", code));

        // reset asserted in the middle of a load
        write_code(6'd20);
        @(negedge clk);
        code_in = 6'd45;
        load = 1'b1;
        #(HALF_PERIOD / 2);
        rst_n = 1'b0;
        #1;
        check(code == 6'd63, $sformatf("reset during a load reads %0d before the edge", code));
        @(posedge clk);
        #1;
        check(code == 6'd63, $sformatf("reset during a load reads %0d after the edge", code));
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(code == 6'd45, $sformatf("first load after reset reads %0d, expected 45", code));
        @(negedge clk);
        load = 1'b0;

        // code steps across the quad range edge and inside each range
        check_step(63, 32, 0.4);
        check_step(40, 20, 0.35);
        check_step(31, 12, 0.3);
        check_step(3, 6, 0.8);
        check_step(50, 61, 0.7);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
