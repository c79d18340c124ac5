// Gain-code register for the DAC bits d0..d5 of torus-vga. The chip's control
// logic writes a new code by raising load for one rising clk edge, and code
// holds it until the next load. Code 0 would leave I_A at zero and the gain
// cell undefined, so it is stored as 1, and reset sets the lowest gain, code 63.

`timescale 1ns / 1ps

module gain_code (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] code
);

    localparam logic [5:0] ResetCode = 6'd63;

    logic [5:0] next_code;

    assign next_code = (code_in == 6'd0) ? 6'd1 : code_in;

    // asynchronous reset, so the DAC holds code 63 from power-up before the clock runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= ResetCode;
        end else if (load) begin
            code <= next_code;
        end
    end

endmodule
