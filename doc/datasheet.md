# torus-vga datasheet

torus-vga is a current-mode variable-gain channel for the optical heart-rate receiver of a wrist-worn chip, on SKY130. It takes the receiver's differential photocurrent, divides it by I_A = N x 160 nA set by a 6-bit gain code, and copies the normalized signal x_i onto an output pair at I_B = 1 uA. An OTA with 800 kOhm of feedback per side turns that current into a differential voltage for the ADC. The current gain is I_B/I_A, from 6.25 at code 1 to 0.099 at code 63, and x = 1 is I_B R_f, 0.8 V differential at tt. A correction quad in the translinear gain core keeps the channel linear at code 63, where the input devices reach moderate inversion. There is no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| iref | in | 1 uA reference current into the pin |
| in_p, in_n | in | differential photocurrent. The receiver sinks +x_i I_A/2 from in_p and returns it at in_n |
| d0..d5 | in | gain code N (d0 is the LSB), CMOS levels, from the register `gain_code` |
| pd | in | power-down, CMOS level, high to sleep. Both outputs go to vss and the code is kept |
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

Every figure below is from `signoff run signoff/torus_vga.toml` on the drawn revision-4 gain core, with the power-down switches in every leaf. In that run the gain core is its extracted layout (capacitance only) and every other block is its schematic with junction areas and estimated wire loads. x_o is the differential output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B taken at its nominal 1 uA. The model rows compare the real-number model with the same transistor run, and the logic rows come from the RTL and the routed register. The offset rows of the specification and offset_sigma_code1 are the sigma of 30 fixed-seed samples at tt, and offset_sigma_held and the gain-sigma rows the sigma of 100.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| peak_error_code63 | <= 1.5 | 0.142 | 0.169 | 0.615 |
| gain_code1 | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.985 |
| gain_code8 | >= 0.96 and <= 1.04 | 0.996 | 0.999 | 0.994 |
| gain_code63 | >= 0.96 and <= 1.04 | 0.997 | 1.00 | 1.00 |
| offset_sigma | <= 1 | 0.537 |  |  |
| bandwidth_code1 | >= 50 | 67.1 | 70.9 | 65.1 |
| phase_margin | >= 55 | 83.3 | 96.0 | 69.5 |
| supply_current_code63 | <= 110 | 58.3 |  |  |
| model_agreement | <= 0.3 | 0.0464 |  |  |
| quad_improvement (stretch) | >= 5 | 10.8 | 3.54 | 6.64 |
| offset_sigma_stretch (stretch) | <= 0.5 | 0.537 |  |  |
| function_tt | <= 2 | 0.186 |  |  |
| function | <= 2 | 0.186 | 0.213 | 0.567 |
| cm_phase_margin | >= 55 | 81.6 | 81.4 | 81.2 |
| startup | <= 100 | 29.6 | 31.4 | 26.7 |
| logic_bench | <= 0 | 0 |  |  |
| logic_reset | <= 0 | 0 |  |  |
| flow_setup_slack | >= 0 | 75.5 |  |  |
| flow_hold_slack | >= 0 | 0.223 |  |  |
| flow_violations | <= 0 | 0 |  |  |
| headroom | >= 0 | 80.1 | 31.7 | 72.1 |
| current_ratio | <= 0.5 | 0.211 | 0.369 | 0.216 |
| swing_margin | >= 0 | 359.6 | 223.1 | 406.2 |
| gain_every_code | >= 0.96 and <= 1.04 | 0.989 | 0.995 | 0.985 |
| gain_step_min | >= 0 | 0.971 | 0.883 | 0.941 |
| gain_step_max | <= 2 | 1.34 | 1.00 | 1.31 |
| node_capacitance | <= 4 | 3.32 | 3.39 | 3.26 |
| offset_sigma_held | <= 0.5 | 0.490 |  |  |
| offset_sigma_code1 | <= 3 | 1.10 |  |  |
| gain_sigma_code1 | <= 1 | 0.948 |  |  |
| gain_sigma_code8 | <= 1 | 0.770 |  |  |
| gain_sigma_code63 | <= 1 | 0.718 |  |  |
| startup_level | <= 50 | 5.82 | 4.53 | 7.28 |
| sa_phase_margin_code1 | >= 55 | 72.4 | 72.7 | 72.6 |
| sa_phase_margin_code8 | >= 55 | 77.8 | 78.5 | 77.4 |
| sa_phase_margin_code63 | >= 55 | 84.7 | 85.0 | 84.4 |
| code_step_up | <= 100 | 34.8 | 39.6 | 30.7 |
| code_step_down | <= 100 | 53.8 | 62.6 | 46.0 |
| code_step_level | <= 50 | 3.09 | 2.50 | 3.86 |
| model_committed | <= 0.3 | 0.0314 |  |  |
| overload_recovery | <= 100 | 53.8 | 60.2 | 46.2 |
| powerdown_current | <= 1 | 0.0276 | 0.228 | 0.702 |
| wakeup | <= 30 | 19.1 | 27.0 | 18.5 |
| wakeup_level | <= 50 | 5.82 | 4.29 | 7.28 |
| noise_code1 | <= 101.16 | 80.8 | 78.6 | 83.3 |
| ripple_agreement | <= 0.5 | 0.00272 | 0.00332 | 0.00219 |
| supply_rejection_code1 | >= 60 | 92.4 | 91.2 | 93.9 |

The first eleven rows are the specification's, followed by its whole-channel, start-up and logic rows, and then the project's own rows. The last row, supply_rejection_code1, was added after that run, and its figures are from the run datasheet on the same netlists. The units are those of `signoff/torus_vga.toml` (% FS, kHz, deg, uA, us, mV, pp, ns, pA, dB).

The offset stretch row reads 0.537 % at its 30 samples. The power-down switches carry no current, but they reordered the samples' draws, and the same row read 0.434 % before them. Over 100 samples the sigma is 0.490 %, which the own row offset_sigma_held holds at 0.5 %, with little margin. The quad improvement stretch row is met at tt (10.7) and ff_hot (6.66) but not at ss_cold (3.55 against 5). Three sweeps of the quad's and the output set's sizes were tried for it, and none reached 5 at ss_cold, where the cell without the quad is already within 0.37 % (`doc/failures.md`). The row stays in `signoff/pending` with its best figure.

The gain over I_B/I_A stays within 1.5 % of 1 at every code from 1 to 63 at every corner, the farthest being 0.985 at ff_hot (rows gain_every_code, gain_step_min and gain_step_max, bench gain_sweep). The largest step is 1.34 times its nominal, from code 47 to 48 at tt, where the quad range starts.

The curves below are from the run datasheet (`make datasheet-runs`, `benches/datasheet.toml`) with the extracted revision-4 core and the bias mirrors resized for matching, on the same netlists as sign-off.

## Linearity

![x_o - x_i against x_i at code 63](plots/linearity_code63.png)

The error at code 63 with the quad stays within 0.62 % of full scale at every corner (0.14, 0.17 and 0.61 % at tt, ss_cold and ff_hot, sign-off run). With the quad shorted, the same channel reaches 1.67 % at tt, 0.59 % at ss_cold and 3.92 % at ff_hot (quad bench).

## Gain against the code

![gain over I_B/I_A against the code](plots/gain_codes.png)

Below code 48 every active input unit and the output set O0 run at the same current per square, so the gain is flat from code 2 to 47 within 0.5 % at every corner and only code 1 sits lower (0.989, 0.995 and 0.985 at tt, ss_cold and ff_hot, sign-off run), where the receiver's 1 GOhm takes its share of 160 nA. At code 48 group Q and the quad take over, and the gain then rises by 0.7 % (tt), 0.2 % (ss_cold) and 1.5 % (ff_hot) up to code 63, with the slope of the kit's devices at the quad's densities. The model's gain law follows the two ranges (`doc/blocks/model.md`).

## Gain under mismatch

The gain rows above hold at nominal devices. Under mismatch the current gain moves with the bias currents I_A and I_B, because the gain core holds its own ratio within about 0.1 %. The gain_mismatch bench reads the current gain from the currents in the channel's own feedback resistors, so neither R_f's own mismatch nor the bench's replica enters, and compares it with the nominal I_B/I_A. Over 100 fixed-seed samples at tt (sign-off run, extracted core):

| Code | Sigma (%) | Mean (%) | Samples from (%) | to (%) | Row |
|---|---|---|---|---|---|
| 1 | 0.948 | -0.94 | -2.92 | +1.34 | gain_sigma_code1, at most 1 |
| 8 | 0.770 | -0.24 | -2.15 | +1.75 | gain_sigma_code8, at most 1 |
| 63 | 0.718 | -0.08 | -1.62 | +1.70 | gain_sigma_code63, at most 1 |

The code-1 row is met with little margin. Over an earlier draw of 30 samples it read 0.997 %, and over the 30 that the power-down switches brought with them 1.098 %, which is why the rows take 100. Its largest part is the single DAC unit per half (about 0.6 %), and the budget by mirror is in `doc/blocks/bias_dac.md`. The steps stay monotonic under mismatch: over the same samples the step from 31 to 32 lies between 0.86 and 1.13 of its nominal and the step from 47 to 48 between 1.18 and 1.44. In the sample with the largest code-1 error (sample 24, -2.92 %) they are 1.04 and 1.27.

For the transimpedance, R_f adds its own spread over the corners (below, from 680 to 920 kOhm, -15 % and +15 % of its tt value), which is far larger than its mismatch between the two sides.

## Bandwidth

![Bode plot at code 1](plots/bode_code1.png)

Code 1 is the slowest code, because the input nodes carry the receiver's 1 pF and the core's own capacitance (3.26 to 3.39 pF in all) at only 80 nA a side. The -3 dB frequency is 67.1, 71.0 and 65.2 kHz at tt, ss_cold and ff_hot.

## Offset

![offset histogram at code 63](plots/offset_code63.png)

Over 100 fixed-seed mismatch samples at tt, the output offset at code 63 has a sigma of 0.490 % of full scale (own row offset_sigma_held), and over the first 30 of the specification's rows 0.537 % (sign-off run). Draws of 30 samples have read 0.36 %, 0.434 % and 0.537 % as devices were added and the draws reordered, which is the spread that 30 samples give. The histogram shows the 30 samples of the run datasheet, the same draw as the specification's rows. At code 1, where only input group B0 runs, the sigma is 1.10 % (sign-off run, 30 samples). The channel has no trim, so a system that needs a smaller offset must remove it after the ADC. The budget by contributor is in `doc/blocks/gain_core.md`.

## Overload

When x_i goes beyond +-1, the input node on the side whose current would reverse rises until the input devices' drain junctions to the S_A well hold it, and the outputs clip. After the overload, the DAC's I_A/2 less the receiver's current into that node pulls it back. That leaves I_A/2 (1 - |x_i|) after a return to a level x_i of the overload's sign, and code 1, with the smallest I_A, is the slowest case. After 1 ms at x_i = +-1.5 and a return to x_i = 0, both outputs are back within 10 mV of their level within these times (sign-off run):

| Recovery (us) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, from +1.5 | 53.8 | 60.3 | 45.8 |
| Code 1, from -1.5 | 53.8 | 60.3 | 45.8 |
| Code 63, from +1.5 | 7.5 | 7.9 | 7.7 |
| Code 63, from -1.5 | 7.5 | 7.9 | 7.7 |

A return to a level of the overload's sign therefore recovers more slowly. At code 1 a return to x_i = 0.5 fails the 100 us of overload_recovery at ss_cold. The overload bench does not run that case.

## Power-down and wake-up

While `pd` is high every current of the channel stops, both outputs are pulled to vss and the gain code stays in its register. The reference current keeps flowing into the channel's own diode at `iref`, so the reference need not be switched. The receiver can keep driving the input nodes. The side it sinks from settles slightly below vss and the other side at its input devices' drain junctions, and S_A sags with them:

| Node after 1 ms asleep, x_i = 0.5, code 1 / code 63 | tt | ss_cold | ff_hot |
|---|---|---|---|
| in_p (V) | -0.15 / -0.17 | -0.15 / -0.18 | -0.06 / -0.13 |
| in_n (V) | 1.10 / 1.24 | 1.32 / 1.42 | 0.95 / 1.07 |
| S_A (V) | 0.72 / 0.71 | 0.82 / 0.79 | 0.70 / 0.65 |

When `pd` falls the channel runs its start-up sequence from that edge. The bias restarts within about 2 us, the detector fires the DAC's fast charge, and the timer holds the input pull-downs on for about 6 us. While they are on, the S_A regulator runs with 1 uA of extra tail current and the I_B mirror with 1 uA of extra gate current, so S_A and S_B are back before the input nodes are released. Wake-up ends when both outputs stay within 10 mV of their final value.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| powerdown_current, larger of 110 to 130 us and 1 ms after pd rose, codes 1 and 63 (uA) | <= 1 | 0.0276 | 0.228 | 0.702 |
| wakeup, worst of codes 1 and 63 after a 130 us sleep, a 1 ms sleep and a power-up with pd high (us) | <= 30 | 19.1 | 27.0 | 18.5 |
| wakeup_level, output level error after wake-up (mV) | <= 50 | 5.8 | 4.3 | 7.3 |

The receiver drives x_i = 0.5 throughout. The figures are from the sign-off run (`signoff run signoff/torus_vga.toml`, powerdown bench, extracted gain core, other leaves schematic). At 130 us the gate lines are still settling, so the short sleep gives the larger figure at ss_cold (0.228 uA at code 1, 0.003 uA after 1 ms). At ff_hot the current is leakage, most of it at code 63. Over tt, ss, ff, sf and fs at 1.62 and 1.98 V and -10 and 70 C the same bench stays within the rows, with the figures in `doc/design.md`. At codes 48 to 63 with a larger signal the wake-up is slower, because the quad starts on the wake edge (39.9 us at code 63 and 48.5 us at code 48 with x_i = 0.8 at ss_cold, `doc/design_review.rst` R36). A slow edge on `pd` switches the whole channel at once, because every power-down switch follows one buffer in the bias block, which switches at about vdd/2 (0.90 V at tt, with `pd` ramped over 200 us).

![both outputs waking at codes 1 and 63](plots/wakeup.png)

The curves are from the run datasheet (`make datasheet-runs`, `benches/datasheet.toml`), on the same netlists, and show the wake-up after the 1 ms sleep. The outputs first jump to about 1.2 V as the OTA's start-up path lifts them from vss, and then settle with the input nodes and S_A.

As an example, take an LED pulse of 100 us at 100 Hz. The channel is woken 20 us before each pulse and put to sleep after it, so it is awake for 120 us of every 10 ms. At tt and code 63 it draws 58.3 uA while awake (row supply_current_code63) and 0.028 uA asleep, and the charge drawn in the first 30 us after `pd` falls is 1.68 nC, about the same as running for that time. The average is then about 58.3 uA x 120/10,000 + 0.028 uA x 9,880/10,000 = 0.70 + 0.03 = 0.73 uA, against 58.3 uA for a channel that never sleeps. At ff_hot the current asleep is 0.70 uA, which then makes most of the average.

## Noise

The noise is given as an input-referred differential current, i_p - i_n, which is x_i I_A for a signal, so it compares directly with the receiver's photocurrent. The noise bench (`benches/noise.sp`) drives a floating source from in_p to in_n, runs `.noise` at codes 1, 8 and 63 from 100 Hz to 50 kHz, and refers the differential output noise back through the channel's own gain at each frequency. Full scale (x_i = 1) is a differential current of I_A, so the signal-to-noise ratio below is that of a full-scale sine, I_A/sqrt(2) rms, over the same band.

| Code | Corner | Density at 1 kHz (pA/sqrt(Hz)) | Density at 10 kHz (pA/sqrt(Hz)) | Noise, 100 Hz to 50 kHz (pA rms) | SNR at full scale (dB) |
|---|---|---|---|---|---|
| 1 | tt | 0.47 | 0.358 | 80.82 | 62.9 |
| 1 | ss_cold | 0.474 | 0.348 | 78.61 | 63.2 |
| 1 | ff_hot | 0.468 | 0.369 | 83.35 | 62.7 |
| 8 | tt | 1.65 | 1.26 | 282.9 | 70.1 |
| 8 | ss_cold | 1.66 | 1.22 | 274.3 | 70.4 |
| 8 | ff_hot | 1.67 | 1.31 | 294.7 | 69.7 |
| 63 | tt | 10.7 | 8.04 | 1812 | 71.9 |
| 63 | ss_cold | 10.6 | 7.77 | 1751 | 72.2 |
| 63 | ff_hot | 11 | 8.42 | 1896 | 71.5 |

The own row noise_code1 holds the integrated noise at code 1 to at most 101.16 pA, twice the shot noise sqrt(2 q I_A B) of I_A = 160 nA over B = 49.9 kHz. The figures are from the sign-off run (noise bench, extracted gain core, other leaves schematic). The noise grows more slowly than the signal (about 22 times from code 1 to code 63, against 63 times for I_A), so the SNR rises with the code.

![input-referred noise density at codes 1 and 63](plots/noise_density.png)

The curves are from the run datasheet. Below about 1 kHz the flicker noise of the DAC's sinks and the core's devices takes over, and at 100 Hz the density is about 2.7 times its value at 10 kHz.

The bench's post script (`measure/noise.tcl`) splits the output noise power over the band by device and groups the devices by block and gate net. The largest shares at tt in the sign-off run are:

| Code | Largest contributor | Share (%) | Next |
|---|---|---|---|
| 1 | DAC sinks (gate `nd`), mostly unit 0 of each half | 71.6 | input group B0 19.2 %, the OTA's input sinks 4.2 %, output set O0 3.6 %, R_f 1.0 % |
| 8 | DAC sinks (gate `nd`) | 46.7 | the OTA's input sinks 18.8 %, output set O0 16.0 %, input group B3 12.4 %, R_f 4.3 % |
| 63 | the OTA's input sinks (MNS1 and MNS2, gate `ota_ibn`) | 28.3 | quad mirrors 22.0 %, output set O1 20.8 %, DAC sinks 9.0 %, R_f 6.5 % |

ss_cold and ff_hot keep the same order within 2.5 points. At the low codes each 80 nA DAC unit's channel noise enters the input node as if it were part of the photocurrent. At code 63 the transimpedance is 63 times lower, so the OTA's input sinks and R_f, whose noise reaches the OTA's inputs without the core's gain, take a larger share.

The body of the kit's res_xhigh_po is a voltage-dependent resistor, which ngspice makes into a noiseless behavioural source, so `.noise` sees only the two heads of each resistor (0.6 uV rms at the output from both feedback resistors, against about 36 uV for their 4kT/R_f). The bench therefore adds each feedback resistor's thermal noise back by hand: a linear copy at the replica's measured R_f feeds its short-circuit noise current across the resistor through a unity current mirror that carries no DC. The OTA's two 2 MOhm first-stage resistors get the same treatment. Every figure above includes both, and the bench prints R_f's part (`rf_hand_code1_uv` and its share) in each run. It stops with an error if the kit's resistors ever make their own noise, so R_f cannot be counted twice.

## Supply rejection

Ripple on vdd reaches the outputs along two paths. The output common mode follows vocm, a res_xhigh_po divider of 0.283 from vdd, so both outputs carry about -11 dB of the ripple alike. The differential output is protected by the channel's symmetry. With every block as its schematic, the gain from vdd to V(out_p) - V(out_n) stays below -150 dB at codes 1 and 63 (`signoff sim signoff/torus_vga.toml psrr --corner tt --schematic`, -165 to -197 dB). What is left with the drawn gain core comes from small capacitance differences between its two halves. It rises at 20 dB per decade up to the channel's pole.

![gain from vdd to the outputs at tt](plots/supply_rejection.png)

The tables give the gain from the supply, ahead of its 1 Ohm package resistance, in dB at x_i = 0, so the rejection is the negative of each figure (run datasheet, psrr bench, extracted gain core, other leaves schematic).

| Differential, V(out_p) - V(out_n) (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, 1 kHz | -92.4 | -91.2 | -93.9 |
| Code 1, 100 kHz | -50.5 | -49.3 | -51.9 |
| Code 63, 1 kHz | -100.9 | -99.8 | -102.2 |
| Code 63, 100 kHz | -61.1 | -60.1 | -62.4 |

| Common mode, (V(out_p) + V(out_n))/2 (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, 1 kHz | -11.0 | -11.0 | -11.0 |
| Code 1, 100 kHz | -9.9 | -9.6 | -9.9 |
| Code 63, 1 kHz | -11.0 | -11.0 | -11.0 |
| Code 63, 100 kHz | -9.9 | -9.6 | -10.0 |

The common-mode gain does not depend on the code or the corner, because the divider is a ratio. Above 100 kHz it rises towards 0 dB. An ADC that takes the pair differentially removes it by its own common-mode rejection. Referred to the input, 1 mV of ripple at 1 kHz is worth 0.0048 pA of differential input current at code 1 and 0.113 pA at code 63 (tt), well below the noise. Own row supply_rejection_code1 holds the differential figure at code 1 and 1 kHz to at least 60 dB of rejection.

A 10 mV sine at 100 kHz on the supply at code 1 confirms the AC figure (run datasheet, ripple bench, a sine fitted to the differential output over ten periods after 100 us). Own row ripple_agreement holds the two within 0.5 dB in sign-off.

| Code 1, 100 kHz, 10 mV on the supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| Differential ripple (uV) | 29.86 | 34.21 | 25.40 |
| Gain from the transient (dB) | -50.50 | -49.32 | -51.90 |
| Gain from the AC analysis (dB) | -50.50 | -49.31 | -51.90 |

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

`model/torus_vga_model.sv` is a real-number SystemVerilog model of the whole channel, accepted by Icarus Verilog and Verilator. Its ports are `code` (logic [5:0]), `pd` (logic, high to power down), `i_in` (real, the differential input current in A), `out_p` and `out_n` (real, in V). While `pd` is high and for the wake-up time after it falls, both outputs are at 0 V (`doc/blocks/model.md`). The parameters at tt are in `model/tt/torus_vga_parameters.svh`, which the model includes from the include path. The model steps its own pole every 10 ns, so it needs no clock, and a testbench should allow about 50 us to settle after a change of code or input.

    iverilog -g2012 -I model/tt -o channel.vvp model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv
    vvp -n channel.vvp

    verilator --binary --timing -Imodel/tt --top-module my_testbench \
        model/torus_vga_model.sv rtl/gain_code.sv my_testbench.sv

The model keeps the gain law I_B/I_A with the measured gain at both ends of each code range, a two-term error series fitted at code 63, the nominal offset and the pole at code 1. It has no mismatch, noise, supply dependence, start-up or overload recovery, and it limits x_o at +-1. In the sign-off run at tt a fresh fit's peak error at code 63 is 0.189 % against the transistors' 0.143 % (0.046 pp apart, row model_agreement), and the committed parameter file is 0.031 pp from the transistors (row model_committed), and a fit at ss_cold or ff_hot agrees within 0.12 and 0.04 pp (`signoff sim signoff/torus_vga.toml model --corner C`, extracted core). The fit and its limits are in `doc/blocks/model.md`. `make model-parameters` writes the tt file again from the circuit.
