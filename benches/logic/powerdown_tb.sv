// Self-checking testbench of the channel model's power-down input with gain_code
`timescale 1ns / 1ps

module powerdown_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real UNIT_CURRENT = 160.0e-9;
    localparam real FULL_SCALE = 0.8;

    // input held through the whole run, x_i = 0.2 at code 63 and 0.79 at code 16
    localparam real INPUT_CURRENT = 0.2 * 63 * UNIT_CURRENT;

    // outputs at vss within 1 mV while asleep, and within 10 mV of an always-running
    // twin once awake, which is the wake-up time's own settling band
    localparam real SLEEP_LEVEL = 1.0e-3;
    localparam real SETTLED_BAND = 10.0e-3;

    // gain law tolerance of gain_code_tb: gain band, R_f and the error terms
    localparam real GAIN_ERROR = 0.04;
    localparam real RESISTANCE_ERROR = 0.01;
    localparam real ERROR_TOLERANCE = 0.015 * FULL_SCALE;

    // The asleep checks sample this often, and the checks around the end of the wait
    // sit this far before and after it.
    localparam real SAMPLE_NS = 500.0;
    localparam real MARGIN_NS = 100.0;

    localparam real SETTLE_NS = 60000.0;
    localparam real SIMULATION_LIMIT_NS = 2.0e6;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [5:0] code_in;
    logic [5:0] code;
    logic       pd;
    real        i_in;
    real        out_p;
    real        out_n;
    real        reference_p;
    real        reference_n;
    real        wake_up;
    real        fall_time;
    int         failures;

    gain_code register (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .code_in(code_in),
        .code   (code)
    );

    torus_vga_model channel (
        .code (code),
        .pd   (pd),
        .i_in (i_in),
        .out_p(out_p),
        .out_n(out_n)
    );

    // same code and input, never powered down
    torus_vga_model reference (
        .code (code),
        .pd   (1'b0),
        .i_in (i_in),
        .out_p(reference_p),
        .out_n(reference_n)
    );

    always #(HALF_PERIOD) clk = ~clk;

    task automatic check(input logic pass, input string message);
        if (!pass) begin
            failures++;
            $display("FAIL at %.1f ns: %s", $realtime, message);
        end
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic write_code(input logic [5:0] value);
        @(negedge clk);
        code_in = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    task automatic wait_until(input real moment);
        if (moment > $realtime) begin
            #(moment - $realtime);
        end
    endtask

    // The model follows pd within the same time step, so the first check comes 1 ns later.
    task automatic raise_pd();
        pd = 1'b1;
        #1;
    endtask

    task automatic fall_pd();
        pd = 1'b0;
        fall_time = $realtime;
    endtask

    // Both outputs sit at vss from now until the given moment, checked at every
    // sample and at the moment itself. One failure is counted for the interval.
    task automatic check_asleep_until(input real moment, input string label);
        real next;
        logic failed;

        failed = 1'b0;
        forever begin
            if (!failed && (magnitude(out_p) > SLEEP_LEVEL || magnitude(out_n) > SLEEP_LEVEL)) begin
                failed = 1'b1;
                check(1'b0, $sformatf("%s: outputs %.4f V and %.4f V, expected 0 V", label, out_p, out_n));
            end
            if ($realtime >= moment) begin
                break;
            end
            next = $realtime + SAMPLE_NS;
            wait_until((next < moment) ? next : moment);
        end
    endtask

    // Awake outputs match the twin within the settling band, and the differential
    // follows x_i x 0.8 V at the expected code.
    task automatic check_running(input int steps, input string label);
        real x_i;
        real expected;
        real tolerance;
        real measured;

        check(code == 6'(steps), $sformatf("%s: code %0d, expected %0d", label, code, steps));
        check(magnitude(out_p - reference_p) < SETTLED_BAND && magnitude(out_n - reference_n) < SETTLED_BAND,
              $sformatf("%s: outputs %.4f V and %.4f V, running channel %.4f V and %.4f V",
                        label, out_p, out_n, reference_p, reference_n));

        x_i = i_in / (steps * UNIT_CURRENT);
        expected = FULL_SCALE * x_i;
        tolerance = (GAIN_ERROR + RESISTANCE_ERROR) * magnitude(expected) + ERROR_TOLERANCE;
        measured = out_p - out_n;
        check((measured > expected - tolerance) && (measured < expected + tolerance),
              $sformatf("%s: code %0d, x_i %.3f: output %.4f V, expected %.4f +- %.4f V",
                        label, steps, x_i, measured, expected, tolerance));
        $display("powerdown %s: code %0d, output %.4f V, running channel %.4f V",
                 label, steps, measured, reference_p - reference_n);
    endtask

    // wait after the last fall of pd: at vss until just before its end, running just after
    task automatic check_wake_up(input int steps, input string label);
        check_asleep_until(fall_time + wake_up - MARGIN_NS, {label, ", before wake-up"});
        wait_until(fall_time + wake_up + MARGIN_NS);
        check_running(steps, {label, ", after wake-up"});
    endtask

    // A hung sequence ends here without the failures line, which fails the bench.
    initial begin
        #(SIMULATION_LIMIT_NS);
        $display("FAIL: simulation limit of %.0f ns reached", SIMULATION_LIMIT_NS);
        $finish;
    end

    initial begin
        real pulse_time;

        failures = 0;
        clk = 1'b0;
        load = 1'b0;
        code_in = 6'd0;
        i_in = INPUT_CURRENT;
        rst_n = 1'b0;
        pd = 1'b1;
        fall_time = 0.0;

        // The checks around the end of the wait need a wait well above their margin.
        wake_up = channel.WAKE_UP_NS;
        check(wake_up >= 20.0 * MARGIN_NS, $sformatf("wake-up time %.1f ns is too short to check", wake_up));
        $display("powerdown wake-up time: %.1f us", wake_up / 1000.0);

        // pd high from time zero, held for twice the wake-up time, code written meanwhile
        #1;
        check_asleep_until(4 * HALF_PERIOD, "pd high at time zero");
        @(negedge clk);
        rst_n = 1'b1;
        write_code(6'd16);
        check_asleep_until(2.0 * wake_up, "pd held high, code written during it");
        fall_pd();
        check_wake_up(16, "code 16 written during pd");

        // code written before pd
        write_code(6'd40);
        #(SETTLE_NS);
        check_running(40, "code 40 before pd");
        raise_pd();
        check_asleep_until($realtime + 1.5 * wake_up, "pd high at code 40");
        fall_pd();
        check_wake_up(40, "code 40 written before pd");

        // A short pulse in the middle of the wait restarts it, so the outputs are
        // still at vss past the end of the first wait.
        raise_pd();
        write_code(6'd25);
        check_asleep_until($realtime + 0.3 * wake_up, "pd high at code 25");
        fall_pd();
        pulse_time = fall_time + 0.5 * wake_up;
        check_asleep_until(pulse_time, "first wait");
        raise_pd();
        check_asleep_until($realtime + 0.1 * wake_up, "short pulse in the wait");
        fall_pd();
        check_asleep_until(pulse_time + 0.5 * wake_up + MARGIN_NS, "end of the first wait");
        check_wake_up(25, "short pulse in the wait");

        // a 50 ns pulse while running
        write_code(6'd63);
        #(SETTLE_NS);
        check_running(63, "code 63 before a short pulse");
        raise_pd();
        #24;
        check_asleep_until($realtime, "50 ns pulse");
        #25;
        fall_pd();
        check_wake_up(63, "50 ns pulse while running");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
