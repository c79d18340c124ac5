// torus-vga real-number channel model
//
// The channel copies the normalized input x_i = i_in / I_A onto an output pair at
// I_B = 1 uA, so its current gain is I_B/I_A with I_A = N x 160 nA. The model
// takes that law with a small gain error measured at the ends of the core's two
// code ranges (codes 1 to 47 on the binary input groups with the quad bypassed,
// 48 to 63 on group Q with the quad), one output offset per range, a two-term
// power series for the error at large x_i and one pole, all fitted to transistor
// runs at one corner. The differential output is x_o R_f I_B around the output
// common mode. While pd is high the channel sleeps and both outputs sit at vss,
// and they come back once the wake-up time has passed after pd falls.
`timescale 1ns / 1ps

module torus_vga_model (
    input  logic [5:0] code,
    input  logic       pd,
    input  real        i_in,
    output real        out_p,
    output real        out_n
);

    `include "torus_vga_parameters.svh"

    localparam real UNIT_CURRENT = 160.0e-9;
    localparam real OUTPUT_CURRENT = 1.0e-6;
    localparam real PI = 3.141592653589793;

    // wake-up time, pd falling to both outputs within 10 mV, from the powerdown bench at tt
    localparam real WAKE_UP_NS = 19.1e3;

    // The pole is stepped every 10 ns, well under its time constant of about 2 us.
    localparam real STEP_NS = 10.0;

    real x_target;
    real x_o;
    real weight;
    bit asleep;
    int pd_falls;
    int woken_fall;
    logic running;

    // static transfer, limited at full scale where one output device is off
    function automatic real transfer(input logic [5:0] setting, input real current);
        int  steps;
        int  first;
        int  last;
        real gain_first;
        real gain_last;
        real x_i;
        real gain;
        real offset;
        real x_static;

        // code 0 would leave I_A at zero, so it runs as code 1, as gain_code loads it
        steps = (setting == 6'd0) ? 1 : int'(setting);
        if (steps < 48) begin
            first = 1;
            last = 47;
            gain_first = GAIN_CODE1;
            gain_last = GAIN_CODE47;
            offset = OFFSET_BINARY;
        end else begin
            first = 48;
            last = 63;
            gain_first = GAIN_CODE48;
            gain_last = GAIN_CODE63;
            offset = OFFSET_QUAD;
        end

        // In the quad range the gain error follows the input density, which grows
        // with N, and in the binary range it drifts only slightly. Either way it is
        // interpolated in log N between the ends of the range.
        gain = gain_first + (gain_last - gain_first) * $ln(real'(steps) / first) / $ln(real'(last) / first);

        x_i = current / (steps * UNIT_CURRENT);
        x_static = offset + gain * x_i + ERROR_SQUARE * x_i * x_i + ERROR_CUBE * x_i * x_i * x_i;
        if (x_static > 1.0) begin
            x_static = 1.0;
        end else if (x_static < -1.0) begin
            x_static = -1.0;
        end
        return x_static;
    endfunction

    assign x_target = transfer(code, i_in);

    // one pole
    initial begin
        weight = 1.0 - $exp(-2.0 * PI * POLE_HZ * STEP_NS * 1.0e-9);
        x_o = 0.0;
        forever begin
            #(STEP_NS);
            x_o = x_o + weight * (x_target - x_o);
        end
    end

    // power-down and wake-up
    // Each fall of pd starts its own wait, which ends only if no later fall has come,
    // so a short pulse restarts the wait. An unknown pd counts as low, as Verilator
    // sees it. The channel's power-up is not modelled, so pd low at time zero gives
    // the normal output at once.
    assign asleep = (pd === 1'b1);

    task automatic wake_after(input int fall);
        #(WAKE_UP_NS);
        woken_fall = fall;
    endtask

    always begin
        @(negedge asleep);
        pd_falls = pd_falls + 1;
        fork
            wake_after(pd_falls);
        join_none
    end

    assign running = !asleep && (woken_fall == pd_falls);

    // The pole runs on while the channel sleeps, so the outputs return settled.
    assign out_p = running ? COMMON_MODE + 0.5 * RESISTANCE * OUTPUT_CURRENT * x_o : 0.0;
    assign out_n = running ? COMMON_MODE - 0.5 * RESISTANCE * OUTPUT_CURRENT * x_o : 0.0;

endmodule
