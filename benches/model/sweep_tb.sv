// Code-63 triangle of the linearity bench, then code 0 against code 1
`timescale 1ns / 1ps

module sweep_tb;

    localparam real UNIT_CURRENT = 160.0e-9;

    logic [5:0] code;
    real        i_in;
    real        out_p;
    real        out_n;
    real        x_i;

    torus_vga_model model (
        .code (code),
        .i_in (i_in),
        .out_p(out_p),
        .out_n(out_n)
    );

    // x_i from 0 to 0.8 in 2 ms, down to -0.8 at 6 ms and back to 0 at 8 ms
    function automatic real triangle(input real time_us);
        if (time_us < 2000.0) begin
            return 0.8 * time_us / 2000.0;
        end else if (time_us < 6000.0) begin
            return 0.8 - 1.6 * (time_us - 2000.0) / 4000.0;
        end
        return -0.8 + 0.8 * (time_us - 6000.0) / 2000.0;
    endfunction

    initial begin
        code = 6'd63;
        i_in = 0.0;

        // input steps of 100 ns, samples every 10 us
        for (int step = 0; step <= 80000; step++) begin
            x_i = triangle(step * 0.1);
            i_in = x_i * 63 * UNIT_CURRENT;
            if (step % 100 == 0) begin
                $display("sample %.6e %.9e %.9e %.9e", step * 1.0e-7, x_i, out_p, out_n);
            end
            #100;
        end

        // code 0 runs as code 1
        i_in = 0.5 * UNIT_CURRENT;
        code = 6'd1;
        #100000;
        $display("code 1 %.9e %.9e", out_p, out_n);
        code = 6'd0;
        #100000;
        $display("code 0 %.9e %.9e", out_p, out_n);
        $finish;
    end

endmodule
