// Code-63 triangle of the linearity bench, code 0 against code 1, then the ends of both code ranges
`timescale 1ns / 1ps

module sweep_tb;

    localparam real UNIT_CURRENT = 160.0e-9;

    logic [5:0] code;
    real        i_in;
    real        out_p;
    real        out_n;
    real        x_i;
    int         range_ends[4];

    torus_vga_model model (
        .code (code),
        .pd   (1'b0),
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

        // x_i = +-0.5 at the first and last code of each range
        range_ends = '{1, 47, 48, 63};
        foreach (range_ends[index]) begin
            for (int sign = 1; sign >= -1; sign -= 2) begin
                code = 6'(range_ends[index]);
                x_i = 0.5 * sign;
                i_in = x_i * range_ends[index] * UNIT_CURRENT;
                #100000;
                $display("end %0d %.3f %.9e %.9e", range_ends[index], x_i, out_p, out_n);
            end
        end
        $finish;
    end

endmodule
