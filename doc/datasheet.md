# torus-vga datasheet

torus-vga is a current-mode variable-gain channel for the optical heart-rate receiver of a wrist-worn chip, on SKY130. It takes the receiver's differential photocurrent, divides it by I_A = N x 160 nA set by a 6-bit gain code, and copies the normalized signal x_i onto an output pair at I_B = 1 uA. An OTA with 800 kOhm of feedback per side turns that current into a differential voltage for the ADC. The current gain is I_B/I_A, from 6.25 at code 1 to 0.099 at code 63, and x = 1 is I_B R_f, 0.8 V differential at tt. A correction quad in the translinear gain core keeps the channel linear at code 63, where the input devices reach moderate inversion. There is no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | in | 1 uA reference current into the pin |
| in_p, in_n | in | differential photocurrent. The receiver sinks +x_i I_A/2 from in_p and returns it at in_n |
| d0..d5 | in | gain code N (d0 is the LSB), CMOS levels, from the register `gain_code` |
| out_p, out_n | out | V(out_p) - V(out_n) = x_o R_f I_B around 0.85 V |

The gain-code register `gain_code` (`rtl/gain_code.sv`, `doc/blocks/gain_code.md`) drives d0..d5. It resets to code 63 and stores code 0 as 1.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -10 | 27 | 70 | C |
| Reference current | | 1 | | uA |
| Gain code N (I_A = N x 160 nA) | 1 | | 63 | |
| Receiver source, each side | | 1 GOhm and 1 pF | | |
| Load, each output | | 2 | | pF |
| Input for the linearity row, \|x_i\| | | | 0.8 | full scale |

The three corners of sign-off are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

## Results

Every figure below is from `signoff run signoff/torus_vga.toml` on the drawn revision-4 gain core, with the bias mirrors sized for matching. In that run the gain core is its extracted layout (capacitance only) and every other block is its schematic with junction areas and estimated wire loads. The stability rows and the quad stretch row come from `signoff sim signoff/torus_vga.toml stability` and `quad` at the three corners, run after two of that run's bench fixes (the gain core's starting levels moved out of the stability bench's fixture, and the quad bench's shorted copy got its own), on the same netlists. x_o is the differential output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B taken at its nominal 1 uA. The model rows compare the real-number model with the same transistor run, and the logic rows come from the RTL and the routed register. Offset and gain-sigma rows are the sigma of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| peak_error_code63 | <= 1.5 | 0.143 | 0.169 | 0.613 |
| gain_code1 | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.985 |
| gain_code8 | >= 0.96 and <= 1.04 | 0.996 | 0.999 | 0.994 |
| gain_code63 | >= 0.96 and <= 1.04 | 0.997 | 1.004 | 1.005 |
| offset_sigma | <= 1 | 0.434 |  |  |
| bandwidth_code1 | >= 50 | 67.1 | 70.9 | 65.1 |
| phase_margin | >= 55 | 83.3 | 96.0 | 69.5 |
| supply_current_code63 | <= 110 | 58.3 |  |  |
| model_agreement | <= 0.3 | 0.0314 |  |  |
| quad_improvement (stretch) | >= 5 | 10.7 | 3.55 | 6.66 |
| offset_sigma_stretch (stretch) | <= 0.5 | 0.434 |  |  |
| function_tt | <= 2 | 0.186 |  |  |
| function | <= 2 | 0.186 | 0.213 | 0.565 |
| cm_phase_margin | >= 55 | 81.6 | 81.4 | 81.2 |
| startup | <= 100 | 28.2 | 34.9 | 23.8 |
| logic_bench | <= 0 | 0 |  |  |
| logic_reset | <= 0 | 0 |  |  |
| flow_setup_slack | >= 0 | 75.5 |  |  |
| flow_hold_slack | >= 0 | 0.223 |  |  |
| flow_violations | <= 0 | 0 |  |  |
| headroom | >= 0 | 80.1 | 31.7 | 72.1 |
| current_ratio | <= 0.5 | 0.211 | 0.369 | 0.218 |
| swing_margin | >= 0 | 359.4 | 223.3 | 406.0 |
| gain_every_code | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.985 |
| gain_step_min | >= 0 | 0.971 | 0.883 | 0.941 |
| gain_step_max | <= 2 | 1.338 | 1.000 | 1.311 |
| node_capacitance | <= 4 | 3.32 | 3.39 | 3.26 |
| offset_sigma_held | <= 0.5 | 0.434 |  |  |
| offset_sigma_code1 | <= 3 | 1.16 |  |  |
| gain_sigma_code1 | <= 1 | 0.997 |  |  |
| gain_sigma_code8 | <= 1 | 0.792 |  |  |
| gain_sigma_code63 | <= 1 | 0.787 |  |  |
| startup_level | <= 50 | 5.82 | 4.29 | 6.94 |
| sa_phase_margin_code1 | >= 55 | 72.4 | 72.7 | 72.6 |
| sa_phase_margin_code8 | >= 55 | 77.8 | 78.5 | 77.4 |
| sa_phase_margin_code63 | >= 55 | 84.7 | 85.0 | 84.4 |
| code_step_up | <= 100 | 34.7 | 39.6 | 30.7 |
| code_step_down | <= 100 | 53.8 | 62.4 | 46.0 |
| code_step_level | <= 50 | 3.08 | 2.51 | 3.86 |
| model_committed | <= 0.3 | 0.0314 |  |  |
| overload_recovery | <= 100 | 53.8 | 60.2 | 46.2 |

The first eleven rows are the specification's, followed by its whole-channel, start-up and logic rows, and then the project's own rows. The units are those of `signoff/torus_vga.toml` (% FS, kHz, deg, uA, us, mV, pp, ns).

The offset stretch row is met (0.434 % against 0.5 %), and the own row offset_sigma_held holds it. The quad improvement stretch row is met at tt (10.7) and ff_hot (6.66) but not at ss_cold (3.55 against 5). Three sweeps of the quad's and the output set's sizes were tried for it, and none reached 5 at ss_cold, where the cell without the quad is already within 0.37 % (`doc/failures.md`). The row stays in `signoff/pending` with its best figure.

The gain over I_B/I_A stays within 1.5 % of 1 at every code from 1 to 63 at every corner, the farthest being 0.985 at ff_hot (rows gain_every_code, gain_step_min and gain_step_max, bench gain_sweep). The largest step is 1.34 times its nominal, from code 47 to 48 at tt, where the quad range starts.

The curves below are from the run datasheet (`make datasheet-runs`, `benches/datasheet.toml`) with the extracted revision-4 core and the bias mirrors resized for matching, on the same netlists as sign-off.

## Linearity

![x_o - x_i against x_i at code 63](plots/linearity_code63.png)

The error at code 63 with the quad stays within 0.62 % of full scale at every corner (0.14, 0.17 and 0.61 % at tt, ss_cold and ff_hot, sign-off run). With the quad shorted, the same channel reaches 1.67 % at tt, 0.59 % at ss_cold and 3.92 % at ff_hot (quad bench).

## Gain against the code

![gain over I_B/I_A against the code](plots/gain_codes.png)

Below code 48 every active input unit and the output set O0 run at the same current per square, so the gain is flat from code 2 to 47 within 0.5 % at every corner and only code 1 sits lower (0.989, 0.995 and 0.985 at tt, ss_cold and ff_hot, sign-off run), where the receiver's 1 GOhm takes its share of 160 nA. At code 48 group Q and the quad take over, and the gain then rises by 0.7 % (tt), 0.2 % (ss_cold) and 1.5 % (ff_hot) up to code 63, with the slope of the kit's devices at the quad's densities. The model's gain law follows the two ranges (`doc/blocks/model.md`).

## Gain under mismatch

The gain rows above hold at nominal devices. Under mismatch the current gain moves with the bias currents I_A and I_B, because the gain core holds its own ratio within about 0.1 %. The gain_mismatch bench reads the current gain from the currents in the channel's own feedback resistors, so neither R_f's own mismatch nor the bench's replica enters, and compares it with the nominal I_B/I_A. Over 30 fixed-seed samples at tt (sign-off run, extracted core):

| Code | Sigma (%) | Mean (%) | Samples from (%) | to (%) | Row |
|---|---|---|---|---|---|
| 1 | 0.997 | -1.02 | -2.95 | +0.82 | gain_sigma_code1, at most 1 |
| 8 | 0.792 | -0.29 | -2.00 | +1.03 | gain_sigma_code8, at most 1 |
| 63 | 0.787 | -0.14 | -1.76 | +1.09 | gain_sigma_code63, at most 1 |

The code-1 row is met with no margin to speak of. Its largest part is the single DAC unit per half (about 0.6 %), and the budget by mirror is in `doc/blocks/bias_dac.md`. The steps stay monotonic under mismatch: over the same samples the step from 31 to 32 lies between 0.92 and 1.14 of its nominal and the step from 47 to 48 between 1.24 and 1.43. In the sample with the largest code-1 error (sample 12, -2.95 %) they are 1.03 and 1.26.

For the transimpedance, R_f adds its own spread over the corners (below, from 680 to 920 kOhm, -15 % and +15 % of its tt value), which is far larger than its mismatch between the two sides.

## Bandwidth

![Bode plot at code 1](plots/bode_code1.png)

Code 1 is the slowest code, because the input nodes carry the receiver's 1 pF and the core's own capacitance (3.26 to 3.39 pF in all) at only 80 nA a side. The -3 dB frequency is 67.1, 71.0 and 65.2 kHz at tt, ss_cold and ff_hot.

## Offset

![offset histogram at code 63](plots/offset_code63.png)

Over the 30 fixed-seed mismatch samples at tt, the output offset at code 63 has a sigma of 0.434 % of full scale and a mean of -0.051 %, with samples from -0.82 % to 0.80 % (run datasheet, the same seeds as sign-off). Before the bias mirrors were resized, which also changed the order of the samples' draws, the sigma was 0.36 %. At code 1, where only input group B0 runs, the sigma is 1.16 % (sign-off run). The channel has no trim, so a system that needs a smaller offset must remove it after the ADC. The budget by contributor is in `doc/blocks/gain_core.md`.

## Overload

When x_i goes beyond +-1, the input node on the side whose current would reverse rises until the input devices' drain junctions to the S_A well hold it, and the outputs clip. After the overload, the DAC's current of I_A/2 pulls that node back, so code 1 is the slowest case. After 1 ms at x_i = +-1.5, both outputs are back within 10 mV of their level within these times (sign-off run):

| Recovery (us) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, from +1.5 | 53.8 | 60.3 | 45.8 |
| Code 1, from -1.5 | 53.8 | 60.3 | 45.8 |
| Code 63, from +1.5 | 7.5 | 7.9 | 7.7 |
| Code 63, from -1.5 | 7.5 | 7.9 | 7.7 |

## Drawn core

![drawn gain core](plots/gain_core_layout.png)

The gain core is drawn by `layout/gain_core.tcl` (`make layout`, rendered by `make layout-plot`). Its matched rows hold the input groups, group Q, the quad pairs and both output sets as common-centroid units with dummies, each PMOS group in its own n-well tied to its common source. It covers 48,906 um2 (plan budget 50,000 um2) and passes DRC and LVS (288 devices) in `signoff run signoff/gain_core.toml`, which ends in SIGNOFF PASS with its planted layout fault caught. Its floorplan is described in `doc/blocks/gain_core_layout.md`.

## Full scale and R_f

The channel works in current, and every row above is about x_o, the output current over I_B. The ADC, though, sees the voltage x_o I_B R_f, so the full-scale voltage follows the res_xhigh_po feedback resistor. The model bench's fit measures R_f on a replica at each corner:

| Corner | R_f (kOhm) | Full scale, x = 1 (V differential) | Output common mode (V) |
|---|---|---|---|
| tt | 799.6 | 0.800 | 0.849 |
| ss_cold | 919.5 | 0.920 | 0.850 |
| ff_hot | 679.7 | 0.680 | 0.848 |

These are from `signoff sim signoff/torus_vga.toml model --corner C` (extracted revision-4 core). R_f moves by +15 % and -15 % over the corners, so an ADC whose reference is not derived from the same resistor must allow for that range. A full scale of 0.92 V at ss_cold still keeps the OTA's second stage in saturation (own row swing_margin, 223 mV at x_i = +-1).

## Using the model

`model/torus_vga_model.sv` is a real-number SystemVerilog model of the whole channel, accepted by Icarus Verilog and Verilator. Its ports are `code` (logic [5:0]), `i_in` (real, the differential input current in A), `out_p` and `out_n` (real, in V). The parameters at tt are in `model/tt/torus_vga_parameters.svh`, which the model includes from the include path. The model steps its own pole every 10 ns, so it needs no clock, and a testbench should allow about 50 us to settle after a change of code or input.

    iverilog -g2012 -I model/tt -o channel.vvp model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv
    vvp -n channel.vvp

    verilator --binary --timing -Imodel/tt --top-module my_testbench \
        model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv

The model keeps the gain law I_B/I_A with the measured gain at both ends of each code range, a two-term error series fitted at code 63, the nominal offset and the pole at code 1. It has no mismatch, noise, supply dependence, start-up or overload recovery, and it limits x_o at +-1. At tt its peak error at code 63 is 0.25 % against the transistors' 0.22 % (0.026 pp apart, row model_agreement), and a fit at ss_cold or ff_hot agrees within 0.12 and 0.04 pp (`signoff sim signoff/torus_vga.toml model --corner C`, extracted core). The fit and its limits are in `doc/blocks/model.md`. `make model-parameters` writes the tt file again from the circuit.
