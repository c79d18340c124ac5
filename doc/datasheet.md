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

Every figure below is from `signoff run signoff/torus_vga.toml`, which ends in SIGNOFF PASS. In that run the gain core is its extracted layout (capacitance only) and every other block is its schematic with junction areas and estimated wire loads. "Extracted core" below means such a run of the whole channel. x_o is the differential output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B taken at its nominal 1 uA. The model row compares the real-number model with the same transistor run, and the logic rows come from the RTL and the routed register.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Peak \|x_o - x_i\|, \|x_i\| <= 0.8, code 63 (% FS) | <= 1.5 | 0.30 | 0.11 | 0.15 | extracted core |
| Gain over I_B/I_A, code 1 | 0.96 to 1.04 | 0.994 | 0.991 | 1.000 | extracted core |
| Gain over I_B/I_A, code 8 | 0.96 to 1.04 | 1.002 | 0.996 | 1.011 | extracted core |
| Gain over I_B/I_A, code 63 | 0.96 to 1.04 | 0.995 | 1.000 | 0.997 | extracted core |
| Offset sigma, code 63, 30 samples (% FS) | <= 1.0 | 0.82 | | | extracted core |
| -3 dB bandwidth, code 1 (kHz) | >= 50 | 73.1 | 76.6 | 71.4 | extracted core |
| OTA differential phase margin into 2 pF (deg) | >= 55 | 85 | 95 | 71 | extracted core |
| OTA common-mode phase margin into 2 pF (deg) | >= 55 | 82 | 82 | 81 | extracted core |
| Supply current, code 63 (uA) | <= 110 | 56.5 | | | extracted core |
| Model against transistors, code 63 (pp) | <= 0.3 | 0.061 | | | model and extracted core |
| Whole channel, 0.8 FS 200 Hz sine, code 63 (% FS) | <= 2.0 | 0.31 | 0.11 | 0.17 | extracted core |
| Start-up settling (us) | <= 100 | 24.3 | 27.3 | 23.2 | extracted core |
| Logic bench failures | 0 | 0 | | | RTL and model |
| Unknown outputs after reset | 0 | 0 | | | RTL |
| Setup slack, slow and fast Liberty, 5 % derate (ns) | >= 0 | 75.5 | | | routed register |
| Hold slack, slow and fast Liberty, 5 % derate (ns) | >= 0 | 0.223 | | | routed register |
| Routing and DRC violations | 0 | 0 | | | routed register |
| Quad improvement, code 63 (stretch) | >= 5 | 4.85 | 3.61 | 24.0 | extracted core |
| Offset sigma, code 63 (stretch, % FS) | <= 0.5 | 0.82 | | | extracted core |

Both stretch rows are unmet. The quad improves the peak error by 4.85 times at tt and 3.61 times at ss_cold, against the stretch goal of 5. At ss_cold the core without the quad is already good (0.39 % FS), so the ratio is small there. The offset sigma of 0.82 % misses the stretch goal of 0.5 %.

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Smallest V_DS - V_dsat, codes 1, 7, 8, 31, 32, 63, x_i = 0 and +-0.8 (mV) | >= 0 | 80.2 | 16.4 | 86.6 |
| I_B/I_A against nominal, codes 1, 8, 63 (%) | <= 0.5 | 0.06 | 0.16 | 0.15 |
| OTA second stage V_DS - V_dsat at x_i = +-1, code 63 (mV) | >= 0 | 362 | 225 | 407 |
| Input-node capacitance at code 1, with the receiver's 1 pF (pF) | <= 4.0 | 3.05 | 3.14 | 2.98 |
| Offset sigma, code 1, 30 samples (% FS) | <= 3.0 | 1.04 | | |
| Output level after start-up (mV off) | <= 50 | 8.0 | 4.7 | 11.3 |
| S_A regulator phase margin, codes 1 / 8 / 63 (deg) | >= 55 | 77 / 79 / 85 | 77 / 80 / 85 | 78 / 79 / 85 |
| Code steps up, 1 to 63, 7 to 8, 15 to 16, 31 to 32, 47 to 48, settling (us) | <= 100 | 6.5 | 8.2 | 5.4 |
| Code steps down, 63 to 1, 8 to 7, 16 to 15, 32 to 31, 48 to 47, settling (us) | <= 100 | 19.8 | 20.1 | 18.8 |
| Output common mode after a code step (mV from vocm) | <= 50 | 4.0 | 3.4 | 4.8 |
| Overload recovery, x_i = +-1.5 for 1 ms, codes 1 and 63 (us) | <= 100 | 46.8 | 53.8 | 39.8 |
| Model with the committed tt parameters, code 63 (pp) | <= 0.3 | 0.061 | | |
| Gain over I_B/I_A at the worst of codes 1 to 63 | 0.96 to 1.04 | 1.025 (code 7) | 0.978 (code 3) | 1.087 (code 7), missed |
| Smallest step from code N to N + 1, over its nominal | >= 0 | 0.95 | 0.26 | 0.92 |
| Largest step from code N to N + 1, over its nominal | <= 2 | 1.97 | 1.03 | 4.60 (31 to 32), missed |

The last three rows are from the gain_sweep bench of `signoff run signoff/torus_vga.toml` (extracted core), which prints the worst code as worst_code. The two that are missed at ff_hot stand in `signoff/pending`.

The drawn gain core has its own sign-off, `signoff run signoff/gain_core.toml`, which ends in SIGNOFF PASS: DRC in the kit's KLayout deck and in Magic, LVS in netgen, and the core's peak error at code 63 with ideal neighbours. It is 15,615 um2.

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
