// Reset test of gain_code: no output bit may be x or z after reset
`timescale 1ns / 1ps

module gain_code_reset_tb;

    localparam real HALF_PERIOD = 50.0;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [5:0] code_in;
    logic [5:0] code;
    logic [5:0] unknown_bits;

    gain_code dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .load   (load),
        .code_in(code_in),
        .code   (code)
    );

    task automatic check_outputs(input string moment);
        for (int index = 0; index < 6; index++) begin
            if ($isunknown(code[index])) begin
                unknown_bits[index] = 1'b1;
                $display("unknown: code[%0d] = %b %s", index, code[index], moment);
            end
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
    endtask

    initial begin
        unknown_bits = '0;

        // power-up with the clock stopped and every input unknown
        clk = 1'b0;
        rst_n = 1'bx;
        load = 1'bx;
        code_in = 6'bx;
        #(HALF_PERIOD);

        // reset alone, no clock edge
        rst_n = 1'b0;
        #(HALF_PERIOD);
        check_outputs("with reset asserted and no clock edge");

        // clock edges under reset, inputs still unknown
        clock_cycles(3);
        check_outputs("after three clock edges under reset");

        // release with load low
        load = 1'b0;
        #(HALF_PERIOD / 2);
        rst_n = 1'b1;
        clock_cycles(3);
        check_outputs("three clock edges after release");

        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
