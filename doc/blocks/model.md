# Channel model

`model/torus_vga_model.sv` is the real-number model of the whole channel that the chip's simulations use. It takes the gain code and the differential input current and gives the two output voltages. The model follows the channel's transfer law and nothing of its circuit:

    x_i = i_in / (N x 160 nA)                         (code 0 runs as N = 1)
    G   = G_first + (G_last - G_first) ln(N / first) / ln(last / first)
    x   = OFFSET_r + G x_i + ERROR_SQUARE x_i^2 + ERROR_CUBE x_i^3, limited to +-1
    x_o = x through one pole at POLE_HZ
    out_p, out_n = COMMON_MODE +- x_o RESISTANCE x 1 uA / 2

The index r is the core's code range: low (codes 1 to 7, the 1/8 input segment alone), middle (8 to 31, both segments with the quad bypassed) and high (32 to 63, the quad on). G is the small-signal gain over I_B/I_A, measured at the first and the last code of the range and interpolated in log N between them, because the gain error follows the input pair's current density while the output pair stays at I_B. The model so keeps the current gain I_B/I_A of the circuit together with its small error, including the steps where a segment or the quad switches. The limit at x = +-1 stands for the output pair running out of current. The pole is stepped every 10 ns inside the model, so a testbench needs no clock for it.

## Ports

| Port | Type | Description |
|---|---|---|
| code | logic [5:0] | gain code N, as on d5..d0, I_A = N x 160 nA, code 0 runs as code 1 |
| i_in | real | differential input current in A, sunk from in_p and returned at in_n |
| out_p, out_n | real | output voltages in V |

## Fit

The model bench (`benches/model.tcl`, the bench `model` of `signoff/torus_vga.toml`) fits the parameters at each corner from one ngspice run of the whole channel on the netlists that sign-off gives, with the gain core's extracted layout:

| Parameter | Taken from |
|---|---|
| GAIN_CODE1, GAIN_CODE7, GAIN_CODE8, GAIN_CODE31, GAIN_CODE32, GAIN_CODE63 | AC gain at 100 Hz over I_B/I_A at the ends of the ranges |
| OFFSET_LOW, OFFSET_MIDDLE, OFFSET_HIGH | x_o at x_i = 0 at codes 1, 8 and 63 |
| COMMON_MODE, RESISTANCE | output common mode and the R_f replica at code 63 |
| POLE_HZ | -3 dB frequency at code 1, the slowest code |
| ERROR_SQUARE, ERROR_CUBE | least squares of x_o - OFFSET_HIGH - GAIN_CODE63 x_i over \|x_i\| <= 0.8 on the linearity triangle at code 63 |

The fit code is `measure/fit.tcl`, with its tcltest cases in `tests/fit.test`. The bench then runs the model in Icarus and in Verilator on the same triangle of x_i as the transistors (0 to 0.8 in 2 ms, down to -0.8 and back), reads x_o back through the fitted R_f, and prints `delta_pp`, the model's peak error at code 63 less the transistors', as a magnitude. It fails if the two simulators differ by more than 10^-4 of full scale, or if code 0 does not give exactly the output of code 1.

The committed parameter file `model/tt/torus_vga_parameters.svh` is the fit at tt, written by `make model-parameters`. At tt the bench also runs the committed file and prints `committed_delta_pp` for the own row model_committed, so a circuit change that leaves the file stale fails sign-off until it is written again.

## Results

From `signoff sim signoff/torus_vga.toml model` at each corner, extracted gain core, other leaves schematic:

| Corner | Transistors' peak error (%) | Model's peak error (%) | delta_pp |
|---|---|---|---|
| tt | 0.299 | 0.361 | 0.061 |
| ss_cold | 0.108 | 0.188 | 0.080 |
| ff_hot | 0.150 | 0.213 | 0.063 |

The model reads a little worse than the transistors at every corner. At tt the error left once the gain is taken out is nearly flat up to |x_i| = 0.5 and rises steeply beyond, a shape of higher order than x_i^3. The least-squares cube then overstates the error at |x_i| = 0.8 (0.36 % against 0.25 %), and the model's peak moves from |x_i| = 0.6 to the end of the range.

Against the gain sweep over every code (run datasheet of `benches/datasheet.toml`, `doc/plots/gain_codes.png`), the interpolated gain of a fit at the same corner is within 0.95 % of the transistors' at tt, 1.7 % at ss_cold (code 3, where the low range is not monotonic) and 0.7 % at ff_hot. One gain per range would be off by up to 8.7 % at ff_hot. This comparison was computed from the two runs' printed gains, not in the model bench.

## Limits of the model

- The error series is fitted at code 63 and used at every code. Below code 32 the quad is bypassed, and the series there is not measured.
- The pole is the one at code 1. At higher codes the channel is faster than the model.
- Offsets are the nominal circuit's. Mismatch adds an offset with a sigma of about 0.8 % of full scale at code 63, which the model leaves out.
- There is no noise, supply dependence, start-up or overload recovery in the model.
