# Channel model

`model/torus_vga_model.sv` is the real-number model of the whole channel that the chip's simulations use. It takes the gain code, the power-down input and the differential input current and gives the two output voltages. The model follows the channel's transfer law and nothing of its circuit:

    x_i = i_in / (N x 160 nA)                         (code 0 runs as N = 1)
    G   = G_first + (G_last - G_first) ln(N / first) / ln(last / first)
    x   = OFFSET_r + G x_i + ERROR_SQUARE x_i^2 + ERROR_CUBE x_i^3, limited to +-1
    x_o = x through one pole at POLE_HZ
    out_p, out_n = COMMON_MODE +- x_o RESISTANCE x 1 uA / 2
    out_p, out_n = 0 V while pd is high and for WAKE_UP_NS after it falls

The index r is the core's code range. In the binary range (codes 1 to 47) the input groups B0 to B5 run at one current density with the quad bypassed, and in the quad range (codes 48 to 63) group Q runs with the correction quad. G is the small-signal gain over I_B/I_A, measured at the first and the last code of the range and interpolated in log N between them. In the quad range the input density grows with N (77 to 101 nA per square), and the gain follows it. In the binary range both sides of the loop stay at 12.8 nA per square, and the gain drifts by up to 1 % over the range, mostly over the first few codes. Each range has one output offset, measured at codes 1 and 63. The model so keeps the current gain I_B/I_A of the circuit together with its small error, including the step at code 48 where group Q and the quad take over. The limit at x = +-1 stands for the output pair running out of current. The pole is stepped every 10 ns inside the model, so a testbench needs no clock for it.

## Ports

| Port | Type | Description |
|---|---|---|
| code | logic [5:0] | gain code N, as on d5..d0, I_A = N x 160 nA, code 0 runs as code 1 |
| pd | logic | power-down, high to sleep, both outputs at 0 V while high and for WAKE_UP_NS after it falls |
| i_in | real | differential input current in A, sunk from in_p and returned at in_n |
| out_p, out_n | real | output voltages in V |

## Power-down

While `pd` is high every current of the channel stops and both outputs are pulled to vss, and the model puts `out_p` and `out_n` at 0 V. The gain code is held by `gain_code`, which `pd` does not touch, so a code written before or during power-down is the code the channel uses after it wakes. When `pd` falls the channel runs its start-up sequence again. The model holds both outputs at 0 V for the wake-up time and then returns them at once to their normal value. The wake-up time is measured on the channel from `pd` falling until both outputs are within 10 mV of their final value, by the powerdown bench at tt (19.1 us, the larger of codes 1 and 63). It is the one localparam `WAKE_UP_NS` near the top of the model. The fit does not take it, so it is not in the parameter file.

Every fall of `pd` starts the wait again, so a pulse shorter than the wake-up time, in the middle of a wait or while the channel runs, still costs a whole wake-up time. The pole keeps running while the outputs are held, so they come back already settled, as the definition of the wake-up time has them. An unknown `pd` counts as low, which is also what Verilator sees. The model has no power-up, so `pd` low at time zero gives the normal output at once and `pd` high at time zero sleeps until it falls. With `pd` low the model gives exactly the outputs it gave before the input was added, except that in Icarus a sample taken at time zero before any delay reads 0 V, because the output assignment has not run yet.

The power-down testbench `benches/logic/powerdown_tb.sv` drives the model through `gain_code` next to a second model with `pd` tied low, and the logic bench (`benches/logic.tcl`) runs it in Icarus and in Verilator, as the chip's simulations use both, and adds its failures to `logic.failures`. It reads the wake-up time from the model, so it follows a new value of `WAKE_UP_NS`. While the channel sleeps, both outputs are checked every 500 ns to be within 1 mV of 0 V. Around the end of each wait, the outputs must still be at 0 V 100 ns before it, and 100 ns after it they must be within 10 mV of the running model and follow x_i x 0.8 V at the written code, with the tolerance of the code steps in `gain_code_tb` (`doc/blocks/gain_code.md`). The input current is held throughout at x_i = 0.2 at code 63.

| Case | Check |
|---|---|
| pd high at time zero | outputs at 0 V under reset and for twice the wake-up time, while code 16 is written |
| code written during pd | after `pd` falls, 0 V until just before the wake-up time, code 16's output after it |
| code written before pd | code 40 running, then `pd` high for 1.5 wake-up times, then code 40's output after the wait |
| short pulse in a wait | code 25 written during `pd`, and a pulse of a tenth of the wake-up time halfway through the wait keeps the outputs at 0 V past the end of the first wait and until a whole wake-up time after the pulse |
| 50 ns pulse while running | outputs at 0 V during the pulse and for the wake-up time after it, then code 63's output |

A testbench that does not build, stops early or hangs fails the bench as well, because its `failures` line is then missing (a limit of 2 ms of simulated time ends a hung run). A wake-up time under 2 us is counted as a failure, because the checks around the end of the wait need room. A model that drops the wait gave 6 failures in each simulator, and one whose wait a later fall does not restart gave 2. Note that the two simulators can differ here. A wait ended by an intra-assignment delay, and a wait for a change of `pd` at time zero, both passed in Icarus and failed in Verilator, so the model ends each wait in a forked task and reads `pd` at time zero by its level.

## Fit

The model bench (`benches/model.tcl`, the bench `model` of `signoff/torus_vga.toml`) fits the parameters at each corner from one ngspice run of the whole channel on the netlists that sign-off gives. The gain core runs as its extracted layout and every other leaf as its schematic.

| Parameter | Taken from |
|---|---|
| GAIN_CODE1, GAIN_CODE47 | AC gain at 100 Hz over I_B/I_A at codes 1 and 47, the ends of the binary range |
| GAIN_CODE48, GAIN_CODE63 | the same at codes 48 and 63, the ends of the quad range |
| OFFSET_BINARY, OFFSET_QUAD | x_o at x_i = 0 at codes 1 and 63 |
| COMMON_MODE, RESISTANCE | output common mode and the R_f replica at code 63 |
| POLE_HZ | -3 dB frequency at code 1, the slowest code |
| ERROR_SQUARE, ERROR_CUBE | least squares of x_o - OFFSET_QUAD - GAIN_CODE63 x_i over \|x_i\| <= 0.8 on the linearity triangle at code 63 |
| WAKE_UP_NS | not fitted, set in the model itself from the powerdown bench at tt (19.1 us) |

The fit code is `measure/fit.tcl`, with its tcltest cases in `tests/fit.test`. The bench then runs the model, with `pd` tied low, in Icarus and in Verilator on the same triangle of x_i as the transistors (0 to 0.8 in 2 ms, down to -0.8 and back), reads x_o back through the fitted R_f, and prints `delta_pp`, the model's peak error at code 63 less the transistors', as a magnitude. It fails if the two simulators differ by more than 10^-4 of full scale, or if code 0 does not give exactly the output of code 1. It also drives x_i = +-0.5 at codes 1, 47, 48 and 63 and fails if x_o differs by more than 10^-6 from the static law with that code's measured gain and its range's offset. A model that puts a code at the edge of a range into the wrong range fails there, because its gain at that code is then extrapolated from the other range.

The committed parameter file `model/tt/torus_vga_parameters.svh` is the fit at tt, written by `make model-parameters`. At tt the bench also runs the committed file and prints `committed_delta_pp` for the own row model_committed, so a circuit change that leaves the file stale fails sign-off until it is written again. A file with the parameter names of another revision of the model does not compile, which fails the bench too.

## Results

From `signoff sim signoff/torus_vga.toml model --corner C` at each corner, with the gain core as its extracted layout and every other leaf as its schematic. The transistors' column is that channel and the model's column is the model with the fit of the same run.

| Corner | Transistors' peak error (%) | Model's peak error (%) | delta_pp |
|---|---|---|---|
| tt | 0.143 | 0.189 | 0.046 |
| ss_cold | 0.108 | 0.227 | 0.119 |
| ff_hot | 0.502 | 0.542 | 0.040 |

The tt row is from the sign-off run with the power-down switches (`signoff run signoff/torus_vga.toml`). The ss_cold and ff_hot rows are from runs before the bias mirrors were resized for matching and were not run again since. At tt the committed file, which is the fit from before the power-down switches, gives committed_delta_pp = 0.031. The model reads a little worse than the transistors at every corner, most at ss_cold, where the transistors' error is small and not a clean cube of x_i, so the two-term series cannot follow it.

On the schematic core, before the code-63 loop was resized (k = 0.95, O1 at 16 nA per square), we compared the interpolated gain of each corner's fit with the gain at every code from the gain sweep at the same corner (`signoff sim signoff/torus_vga.toml gain_sweep --corner C`, schematic). The model is within 0.31 % of the transistors at tt, 0.17 % at ss_cold and 0.41 % at ff_hot, and within 0.03 % over the quad range at every corner. The largest gap is at code 4 at every corner. The binary range's gain rises from code 1 to about code 8 and is nearly flat beyond (at tt 0.989 at code 1, 0.995 at code 4 and 0.997 from code 31), so the log-N line between codes 1 and 47 reads low over the first codes. One gain per range, the mean of its two ends, would be off by up to 0.39 %, 0.21 % and 0.63 %. This comparison was computed from the two runs' printed gains, not in the model bench.

## Limits of the model

- The error series is fitted at code 63 and used at every code. Below code 48 the quad is bypassed, and the series there is not measured.
- The pole is the one at code 1. At higher codes the channel is faster than the model.
- Offsets are the nominal circuit's. Mismatch adds an offset with a sigma of about 0.9 % of full scale at code 63 (offset bench at tt, 30 samples, in the sign-off run of `.ci/run`), which the model leaves out.
- There is no noise, supply dependence, power-up or overload recovery in the model.
- Wake-up is a fixed wait with both outputs at 0 V and then a step to the settled outputs. The path the channel's outputs take during start-up is not modelled.
