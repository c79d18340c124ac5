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

Every figure below is from `signoff run signoff/torus_vga.toml` on revision 4 of the gain core, as run by `.ci/run` on a clean clone, which ends in SIGNOFF PASS. In that run every block, the gain core included, is its schematic with junction areas and estimated wire loads, because the drawn core is still revision 3 (see Drawn core). The rows that the specification sets on the extracted core (peak error, offset and bandwidth) are therefore met on the schematic only, and the drawn core stands in `signoff/pending` until it is redrawn. x_o is the differential output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B taken at its nominal 1 uA. The model rows compare the real-number model with the same transistor run, and the logic rows come from the RTL and the routed register. Offset rows are the sigma of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| peak_error_code63 | <= 1.5 | 0.296 | 0.106 | 0.146 |
| gain_code1 | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.986 |
| gain_code8 | >= 0.96 and <= 1.04 | 0.996 | 0.999 | 0.995 |
| gain_code63 | >= 0.96 and <= 1.04 | 0.995 | 1 | 0.997 |
| offset_sigma | <= 1 | 0.93 |  |  |
| bandwidth_code1 | >= 50 | 74.6 | 77.9 | 73.2 |
| phase_margin | >= 55 | 86.2 | 91.7 | 72.7 |
| supply_current_code63 | <= 110 | 56.5 |  |  |
| model_agreement | <= 0.3 | 0.0592 |  |  |
| quad_improvement (stretch) | >= 5 | 4.91 | 3.68 | 24.6 |
| offset_sigma_stretch (stretch) | <= 0.5 | 0.93 |  |  |
| function_tt | <= 2 | 0.312 | 0.106 | 0.167 |
| function | <= 2 | 0.312 | 0.106 | 0.167 |
| cm_phase_margin | >= 55 | 81.9 | 81.7 | 81.5 |
| startup | <= 100 | 24.7 | 27.1 | 23.4 |
| logic_bench | <= 0 | 0 |  |  |
| logic_reset | <= 0 | 0 |  |  |
| flow_setup_slack | >= 0 | 75.5 |  |  |
| flow_hold_slack | >= 0 | 0.223 |  |  |
| flow_violations | <= 0 | 0 |  |  |
| headroom | >= 0 | 80.2 | 16.4 | 86.6 |
| current_ratio | <= 0.5 | 0.103 | 0.159 | 0.194 |
| swing_margin | >= 0 | 361.7 | 225.0 | 407.3 |
| gain_every_code | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.982 |
| gain_step_min | >= 0 | 0.951 | 0.916 | 0.935 |
| gain_step_max | <= 2 | 1.42 | 1.01 | 1.68 |
| node_capacitance | <= 4 | 2.97 | 3.06 | 2.89 |
| offset_sigma_code1 | <= 3 | 1.48 |  |  |
| startup_level | <= 50 | 5.79 | 4.21 | 7.03 |
| sa_phase_margin_code1 | >= 55 | 77.5 | 77.4 | 77.8 |
| sa_phase_margin_code8 | >= 55 | 80.0 | 80.4 | 79.8 |
| sa_phase_margin_code63 | >= 55 | 85.3 | 85.5 | 85.1 |
| code_step_up | <= 100 | 4.63 | 6.17 | 3.83 |
| code_step_down | <= 100 | 18.8 | 19.4 | 17.7 |
| code_step_level | <= 50 | 3.99 | 3.36 | 4.81 |
| model_committed | <= 0.3 | 0.0641 |  |  |
| overload_recovery | <= 100 | 48.2 | 55.7 | 39.8 |

The first eleven rows are the specification's, followed by its whole-channel, start-up and logic rows, and then the project's own rows. The units are those of `signoff/torus_vga.toml` (% FS, kHz, deg, uA, us, mV, pp, ns).

Both stretch rows are unmet. The quad improves the peak error by 4.91 times at tt and 3.68 times at ss_cold, against the stretch goal of 5, and the offset sigma is 0.93 % against 0.5 %. Revision 4 has not yet placed the code-63 gain for linearity or enlarged the code-63 loop for offset.

The gain over I_B/I_A stays within 0.982 to 1.001 at every code from 1 to 63 at every corner (rows gain_every_code, gain_step_min and gain_step_max, bench gain_sweep). The largest step is 1.68 times its nominal, from code 47 to 48 at ff_hot, where the quad range starts.

The curves below are revision 3's, from the run datasheet (`benches/datasheet.toml`) on the extracted revision-3 core, and are not yet redrawn for revision 4.

## Linearity

![x_o - x_i against x_i at code 63](plots/linearity_code63.png)

The error at code 63 with the quad stays within 0.30 % of full scale at every corner. With the quad shorted, the same extracted core reaches 1.45 % at tt and 3.59 % at ff_hot. These curves are from the run datasheet (`make datasheet-runs`, `benches/datasheet.toml`), on the same netlists as sign-off, and its peak errors equal the sign-off run's.

## Gain against the code

![gain over I_B/I_A against the code](plots/gain_codes.png)

The specification's gain rows are set at codes 1, 8 and 63, and they are met at every corner. The own rows gain_every_code and gain_step_max hold every code and are missed at ff_hot. Between those codes the gain drifts within each code range and steps back where the 7/8 input segment or the quad switches in. At tt it stays between 0.978 and 1.025, and at ss_cold between 0.978 and 1.003. At ff_hot it reaches 1.087 at code 7 and 1.063 at code 31, and 0.956 at code 32. A system that needs the gain within 4 % at every code must take this into account, for example with the model, whose gain law follows these steps (`doc/blocks/model.md`). The cause is described in `doc/failures.md` and is not mended. The curve is from the run datasheet (extracted core).

## Bandwidth

![Bode plot at code 1](plots/bode_code1.png)

Code 1 is the slowest code, because the input nodes carry the receiver's 1 pF and the core's own capacitance (about 3.1 pF in all) at only 80 nA a side. The -3 dB frequency is 73.1, 76.6 and 71.4 kHz at tt, ss_cold and ff_hot. The Bode plot is from the run datasheet (extracted core).

## Offset

![offset histogram at code 63](plots/offset_code63.png)

Over the 30 fixed-seed mismatch samples at tt, the output offset at code 63 has a mean of 0.02 % and a sigma of 0.82 % of full scale, with samples from -1.10 % to 2.18 % (run datasheet, extracted core, the same seeds as sign-off). At code 1, where only the 1/8 input segment runs, the sigma is 1.04 % (sign-off run). The channel has no trim, so a system that needs a smaller offset must remove it after the ADC.

## Overload

When x_i goes beyond +-1, the input node on the side whose current would reverse rises until the input devices' drain junctions to the S_A well hold it, near 1.97 V at tt, and the outputs clip. After the overload, the DAC's current of I_A/2 pulls that node back, so code 1 is the slowest case. After 1 ms at x_i = +-1.5, both outputs are back within 10 mV of their level within these times (sign-off run, extracted core):

| Recovery (us) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, from +1.5 | 46.8 | 53.8 | 39.8 |
| Code 1, from -1.5 | 46.8 | 53.8 | 39.8 |
| Code 63, from +1.5 | 5.8 | 6.0 | 5.9 |
| Code 63, from -1.5 | 5.8 | 6.0 | 6.0 |

## Drawn core

![drawn gain core](plots/gain_core_layout.png)

The drawing is still revision 3 of the core (a 1/8 and a 7/8 input segment, the quad from code 32), so it no longer matches the revision-4 schematic, and `signoff run signoff/gain_core.toml` ends in SIGNOFF OPEN with its LVS, extraction, peak error and layout fault in `signoff/pending`. The figures in this section are revision 3's.

The gain core is drawn by `layout/gain_core.tcl` (`make layout`, rendered by `make layout-plot`). Its matched rows hold the input segments, the quad and the output pair as common-centroid units with dummies, each PMOS pair in its own n-well tied to the pair's common source. It covers 15,615 um2 and passes DRC and LVS in `signoff run signoff/gain_core.toml`. Its floorplan is described in `doc/blocks/gain_core_layout.md`.

## Full scale and R_f

The channel works in current, and every row above is about x_o, the output current over I_B. The ADC, though, sees the voltage x_o I_B R_f, so the full-scale voltage follows the res_xhigh_po feedback resistor. The model bench's fit measures R_f on a replica at each corner:

| Corner | R_f (kOhm) | Full scale, x = 1 (V differential) | Output common mode (V) |
|---|---|---|---|
| tt | 799.6 | 0.800 | 0.849 |
| ss_cold | 919.5 | 0.920 | 0.850 |
| ff_hot | 679.7 | 0.680 | 0.848 |

These are from `signoff sim signoff/torus_vga.toml model --corner C` (extracted core). R_f moves by +15 % and -15 % over the corners, so an ADC whose reference is not derived from the same resistor must allow for that range. A full scale of 0.92 V at ss_cold still keeps the OTA's second stage in saturation (own row swing_margin, 225 mV at x_i = +-1).

## Using the model

`model/torus_vga_model.sv` is a real-number SystemVerilog model of the whole channel, accepted by Icarus Verilog and Verilator. Its ports are `code` (logic [5:0]), `i_in` (real, the differential input current in A), `out_p` and `out_n` (real, in V). The parameters at tt are in `model/tt/torus_vga_parameters.svh`, which the model includes from the include path. The model steps its own pole every 10 ns, so it needs no clock, and a testbench should allow about 50 us to settle after a change of code or input.

    iverilog -g2012 -I model/tt -o channel.vvp model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv
    vvp -n channel.vvp

    verilator --binary --timing -Imodel/tt --top-module my_testbench \
        model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv

The model keeps the gain law I_B/I_A with the measured gain at both ends of each code range, a two-term error series fitted at code 63, the nominal offset and the pole at code 1. It has no mismatch, noise, supply dependence, start-up or overload recovery, and it limits x_o at +-1. At tt its peak error at code 63 is 0.36 % against the transistors' 0.30 % (0.061 pp apart, row model_agreement). The fit and its limits are in `doc/blocks/model.md`. `make model-parameters` writes the tt file again from the circuit.
