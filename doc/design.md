# Design notes

## Gain core

The gain of a translinear cell is the ratio of its input side's dV_SG/d ln I to its output pair's, and the kit's pfet_01v8 holds that slope within a few percent only from 10 to 100 nA per square. The first cut ran one input pair over 1.6 to 100 nA per square and missed the gain rows at codes 1 and 8 by 31 % and 12 %. Revision 3 kept every loop device in the band with two switched input segments, but its input density still spanned up to 7:1 inside a code range, which let the gain drift to 1.087 at code 7 at ff_hot. Revision 4 runs codes 1 to 47 on binary input groups of 1 to 32 units, so every active unit carries 80 nA at every code, against an output set at the same 12.8 nA per square. Codes 48 to 63 run group Q with the quad and the output set O1, at four times the unit's area for offset. The sizes, the k and O1 sweep, the offset budget and the quad's bypass are in `doc/blocks/gain_core.md`, and the drawn floorplan in `doc/blocks/gain_core_layout.md`.

The I_B source in `sa_regulator` holds its reference device's drain at S_A's level, which is where the gain core puts S_B at every code, so I_B tracks the bias current within 0.25 % (`doc/blocks/sa_regulator.md`). At power-up the bias block's `start` output holds a pull-down of about 1 uA on each input node until the DAC sinks its current, which keeps the receiver's current from charging the input nodes (`doc/blocks/bias_dac.md`). Start-up at code 1 now settles in 23 to 27 us against 116 to 199 us in the first cut.

## Headroom at the corners

The headroom bench (`benches/headroom.tcl`) prints the smallest V_DS - V_dsat over every transistor of the channel that carries more than 1 nA, at codes 1, 8, 15, 16, 31, 32, 47, 48 and 63 and x_i = 0 and +-0.8, and gates at every corner. Devices that work in triode by design are listed in the script with their reason (the OTA's start-up detector, the lower segments of its stacked sinks and of the bias block's stacked mirrors, the DAC's bit inverters and decode, the bias block's start timer, the gain core's switches). From `signoff run signoff/torus_vga.toml` (extracted gain core, other leaves schematic):

| Corner | Smallest margin (mV) | Device | Where |
|---|---|---|---|
| tt | 80.1 | DAC unit sink | code 63, x_i = -0.8 |
| ss_cold | 31.7 | DAC unit switch | code 63, x_i = -0.8 |
| ff_hot | 72.1 | top device of the bias block's `ng` diode stack, M2 | every code |

The bias block's PMOS reference sink cascode M7 had 16.4 mV at ss_cold, the least of the channel. With R2 at 8 um instead of 25 um its gate `pb` sits about 0.1 V higher, and M7 now has 86.6 mV at ss_cold, 342 mV at tt and 604 mV at ff_hot (same run). The DAC reference's sink cascode M38 has 75.4 mV at ss_cold (headroom bench, `signoff sim`, schematic bias).

The input node at ss_cold falls to 0.20 V at code 63 and to 0.21 V at code 7 with x_i = 0.8. The DAC's unit sinks and lvt switches hold there, and at ss_cold the switch is the smallest margin of the channel.

## Code steps and the S_A regulator

The step bench (`benches/step.sp`) steps the code from 1 to 63 and back, and from 7 to 8, 15 to 16, 31 to 32 and 47 to 48 and back, with 10 ns edges on the bits through 1 kOhm, and holds each code for 200 us. The receiver is scaled to the code in force, so x_i is 0.8 of each code's I_A. It prints the time until both outputs stay within 10 mV of their value at the end of the step, and counts a step whose outputs still drift by more than 2 mV over its last 20 us as unsettled. On the drawn revision-4 core the slowest steps are the fall from 63 to 1, the S_A regulator's load step, at 53.6, 62.5 and 46.0 us, and the rise from 47 to 48, where the quad starts, at 34.5, 39.5 and 30.5 us, at tt, ss_cold and ff_hot (`signoff sim signoff/torus_vga.toml step --corner CORNER`). The 47 to 48 step is slow because the side with the smaller current starts its quad tail on its replica's I2/8 (review finding R33).

## Crossings

`make crossings` runs the channel's short benches, the gain sweep over every code and the quad bench on the same netlists at four crossings of the specification's ranges, with the locked rows' limits copied into `benches/crossings.toml`. The table is from one run on revision 4 after the bias mirrors were resized (`signoff run benches/crossings.toml`, extracted gain core, other leaves schematic). Its stability bench failed on a starting-level file that the flat-wired stability bench could not read, and its rows come from `signoff sim benches/crossings.toml stability` on the same netlists after the fix.

| Row | ss, 1.98 V, -10 C, R and C high | ff, 1.62 V, 70 C, R and C low | ss, 1.62 V, -10 C, R and C low | ff, 1.98 V, 70 C, R and C high |
|---|---|---|---|---|
| Gain, code 1 | 0.986 | 0.991 | 0.994 | 0.987 |
| Gain, code 8 | 0.995 | 0.996 | 0.998 | 0.995 |
| Gain, code 63 | 0.990 | 1.013 | 1.003 | 1.006 |
| Gain, worst of codes 1 to 63 | 0.986 (code 1) | 1.013 (code 63) | 0.994 (code 1) | 0.987 (code 1) |
| Smallest and largest step over nominal | 0.983, 1.482 | 0.939, 1.000 | 0.948, 1.000 | 0.941, 1.248 |
| Peak error, code 63 (% FS) | 0.64 | 0.90 | 0.12 | 0.71 |
| Peak error with the quad shorted (% FS) | 0.38 | not measured | 0.59 | 3.95 |
| Code-1 bandwidth (kHz) | 71.5 | 64.7 | 72.4 | 64.0 |
| Differential phase margin (deg) | 81.4 | 68.4 | ngspice overflow | 94.3 |
| Common-mode phase margin (deg) | 82.0 | 80.9 | ngspice overflow | 87.0 |
| Start-up (us) | 29.4 | 30.9 | 35.0 | 30.4 |
| Smallest headroom (mV) | 75.9 | 70.7 | 63.2 | 95.3 |
| I_B/I_A against nominal (%) | 0.19 | 0.24 | 0.43 | 0.19 |

Every row holds its limit where it was measured. The quad bench at ff, 1.62 V, 70 C ended in the res_xhigh_po overflow at its first operating point in that run (before its shorted copy got starting levels), and the stability bench at ss, 1.62 V, -10 C with low passives ended in the same overflow. Both are in the operating-point item of `signoff/pending`. The gain sweep at ss, 1.98 V, -10 C needed source stepping at every code (126 operating points) but finished.

At ss, 1.98 V, -10 C the peak error is 0.64 % against 0.17 % at ss_cold (R31), and the quad makes it worse there: 0.38 % with the quad shorted. The quad's correction is set by sizes, while the error it corrects is small at slow, cold devices. What moves between ss_cold and this crossing is the supply, with the gate nodes tied to S_A = vdd - 0.29 V and the quad's drain node `small` held near 0.63 V above vss, so the quad devices see about 0.36 V more V_DS at 1.98 V. The likely cause is the large devices' DIBL at L = 2.84 um, which raises their current against the small devices' and so the correction. This was not tested by a run. Revision 4's placement does not hold the error at this crossing, though it stays well inside the 1.5 % limit. The crossing of lvt against standard thresholds, on which the DAC's sink drain level depends, is not a corner of the kit's models and was not run.

## Operating points over the whole range

A chip team simulates the channel at its own corner, so the operating point has to come out of Newton at any process of the kit, supply and temperature. The node sets in `spice/torus_vga_nodeset.spice` are written from the rail each node follows, and `benches/core_start.spice` starts the gain core's gates at the levels of the code in force. `make grid` runs the gain bench (codes 1, 8, 15, 16, 31, 32, 47, 48 and 63, each an operating point and an AC run) at tt, ss, ff, sf and fs, 1.62, 1.8 and 1.98 V, and -10, 27 and 70 C, with typical resistors and capacitors, and counts the operating points that needed gmin or source stepping from the run's log (`signoff run benches/grid.toml`, extracted gain core, other leaves schematic, after the mirrors were resized for matching):

| Points | Result |
|---|---|
| 40 of 45 | no stepping at any code |
| sf at -10 C, 1.62 and 1.8 V | source stepping at every code, then solved |
| ss, sf and fs at -10 C, 1.98 V | source stepping, and at one code res_xhigh_po's body expression overflows, which voids the run |

Where the runs finished, the gain over I_B/I_A lay within 0.985 to 0.995 at code 1, 0.994 to 0.999 at code 8 and 0.987 to 1.015 at code 63. The five cold points are open (`signoff/pending`, `doc/failures.md`). Before this change, with node sets drawn as lines through the three corners, 20 points stepped and 6 ended in the overflow.

## Power-down over the whole range

The powerdown bench (a 130 us and a 1 ms sleep, then a power-up with `pd` high, at codes 1 and 63 with the receiver at x_i = 0.5) was run at tt, ss, ff, sf and fs, 1.62 and 1.98 V, and -10 and 70 C, with typical resistors and capacitors (`signoff sim benches/grid.toml powerdown --corner tt,ss,ff,sf,fs --at vdd=1.62,1.98 --at temp=-10,70`, extracted gain core, other leaves schematic). `make grid` runs the same bench with the rows powerdown_current, wakeup and wakeup_level at every point.

| Process | 1.62 V, -10 C | 1.62 V, 70 C | 1.98 V, -10 C | 1.98 V, 70 C |
|---|---|---|---|---|
| tt | 0.037 uA, 26.0 us | 0.077 uA, 20.2 us | 0.035 uA, 18.3 us | 0.139 uA, 20.5 us |
| ss | 0.116 uA, 27.2 us | 0.032 uA, 21.5 us | 0.137 uA, 19.4 us | 0.053 uA, 20.9 us |
| ff | 0.027 uA, 24.7 us | 0.347 uA, 19.3 us | 0.037 uA, 18.2 us | 0.700 uA, 20.2 us |
| sf | 0.068 uA, 27.0 us | 0.042 uA, 20.9 us | 0.063 uA, 19.0 us | 0.073 uA, 19.9 us |
| fs | 0.026 uA, 25.2 us | 0.235 uA, 20.2 us | 0.027 uA, 19.0 us | 0.404 uA, 21.3 us |

Each cell gives powerdown_current and wakeup, the worst of both codes and all three cases. The level error after waking stays within 4.0 to 7.9 mV. Every point converged without the res_xhigh_po overflow that voids some cold points of the gain bench. The slowest wake-ups are at -10 C and 1.62 V, where the power-up with `pd` high at code 63 takes the longest, and the largest current asleep is leakage at ff, 1.98 V, 70 C.

## Overload

In normal operation |x_i| stays below 1 and both branches of the input side carry current. When the receiver drives x_i beyond +-1, one branch's current would have to reverse. For x_i = +1.5 the receiver pushes 1.5 I_A/2 into in_n while the DAC sinks only I_A/2 there, so the input devices on that side turn off and in_n rises until the drain junctions of the input devices to the S_A well hold it, at 1.97 V at tt against 0.60 V in normal operation at code 1. The other input node falls (to 0.55 V at tt, code 1), and the outputs clip about 0.4 V away from their level at code 1 and 0.53 V away at code 63. Below code 32 the quad is bypassed, so h_n follows in_n.

When x_i returns to 0, only the DAC's half current of I_A/2 pulls the high node back down, so code 1 is the slow case. The recovery time is close to the input node's capacitance (3.05 pF at tt, row node_capacitance) slewed by about 1.4 V at 80 nA. Recovery is measured by `benches/overload.sp` (own row overload_recovery, at most 100 us, the start-up row's bound). At codes 1 and 63 the bench holds x_i at 0 for 200 us, drives it to +1.5 for 1 ms, back to 0 for about 1.2 ms, to -1.5 for 1 ms and back to 0, with 2 us edges. Each recovery runs from the start of the return edge until both outputs stay within 10 mV of their level just before the overload. The figures below are from `signoff sim signoff/torus_vga.toml overload --corner C` (extracted gain core, other leaves schematic):

| Recovery (us) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Code 1, from +1.5 | 46.8 | 53.8 | 39.8 |
| Code 1, from -1.5 | 46.8 | 53.8 | 39.8 |
| Code 63, from +1.5 | 5.8 | 6.0 | 5.9 |
| Code 63, from -1.5 | 5.8 | 6.0 | 6.0 |

The review expected about 0.3 ms at code 1. The built channel recovers within 54 us at every corner when x_i returns to 0, so we left the input node unbounded and changed no leaf for it.

### Planted circuit faults

Circuit slips are kept as patches in `tests/faults/` and planted by the `[[fault]]` entries of `signoff/torus_vga.toml`, which rebuild the netlists with `make netlist` and rerun the named row at every corner. The bit-5 slip moves figures that the channel model takes (the gain and the linearity curve at code 63). The faulty figures are from `signoff sim` of the row's bench at each corner in a patched copy, and were confirmed by `signoff run signoff/torus_vga.toml --only faults` (extracted gain core, other leaves schematic).

| Fault | Slip in `xschem/dac.sch` | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| decode_bit3_qen | bit 3's enable loses its qen_b input, so en3 = d3 and group B3 stays on beside group Q at codes 56 to 63 | gain_code63 (0.96 to 1.04) | 0.978 | 1.003 | 0.955 |
| bit5_sink_count | bit-5 unit sinks keep bit 4's range [15:0], so I_A at code 63 is 47 units | peak_error_code63 (at most 1.5 %) | 29.5 | 30.1 | 29.9 |

With the bit-3 slip the eight B3 units share code 63's input current with group Q outside the quad, so the input side runs at half of Q's density. The gain moves by 2 % at tt and leaves the row only at ff_hot, where the slope changes most with density (revision-4 schematic core, `signoff run signoff/torus_vga.toml --only faults`). The bit-5 slip also moves gain_code63 to 1.322 at tt. A 1:1.1 quad mirror was tried first as the model fault, with Mqcopy at L = 7.27 um in both the schematic and the layout script so that LVS still matched. It gave a peak error at code 63 of 0.15, 0.34 and 0.37 % at tt, ss_cold and ff_hot and a gain at code 63 of 1.003 at tt, well inside the rows, so it was not kept.

Three power-down slips rerun the row powerdown_current at every corner (`signoff run signoff/torus_vga.toml`, faults check):

| Fault | Slip | tt | ss_cold | ff_hot | Caught |
|---|---|---|---|---|---|
| none | the circuit as built | 0.0276 | 0.228 | 0.702 | |
| ota_bias_powerdown | the cascode of the `ota_ibp` sink, M5, keeps its gate on `iref` in `xschem/bias.sch` | 5.04 | 5.18 | 5.77 | yes |
| ota_kick_powerdown | MKICKOFF is left out of `xschem/ota.sch`, so the start-up node `kick` floats in sleep | 24.5 | 24.1 | 27.3 | yes |
| ota_tail_powerdown | MTAILOFF is left out of `xschem/ota.sch`, so nothing in the OTA holds the tail gate `vbt` | 0.0294 | 0.151 | 0.702 | no |

The figures are powerdown_current in uA (at most 1).

The tail slip cannot be caught. The bias block already stops the OTA's bias current, and in sleep the OTA's inputs follow its outputs to vss through R_f, so the input pair is off and the tail carries nothing even with its gate biased. It stays in the configuration as a listed miss in `signoff/pending` (`doc/design_review.rst` R37).

## Simulation notes

- Every operating point of the channel must converge by Newton from the node sets that the top level includes (`spice/torus_vga_nodeset.spice`), so every instance of the channel gets them, because source stepping can drive res_xhigh_po's voltage term into overflow, which voids the run. The node sets cover the bias lines, S_A, S_B, the input nodes, the S_A regulator's amplifier, the DAC's gate line and the OTA's first stage, each as a straight line in vdd through the three corners' working points, and no operating point of the benches now falls back to source stepping.
- Away from x_i = 0 Newton still does not converge from those node sets, and a DC sweep of x_i needs source stepping at every point. The linearity and quad benches therefore drive x_i with a slow triangle in a transient, and the headroom bench holds x_i for 100 us at each input in a transient and reads the margins at the end of each hold. The triangle's lag at code 63 is about 0.03 % of full scale, taken from the difference between its rising and falling halves.
- Sign-off runs with `gminsteps=0`, because gmin stepping drives the nodes around res_xhigh_po far enough to overflow its model.
- The extracted gain core may have a device's drain and source swapped, which ngspice runs in reverse mode with a negative V_DS. The headroom bench takes the magnitude.
- ngspice cannot address a vector instance such as `xmunit[3]` in `@m...[vds]`, so the headroom bench reads a copy of the netlist with the brackets taken out of instance names, and the I_B/I_A figure is taken there from the DAC's unit switches.
- The offset figure moves with any change of the netlist, because the fixed seeds are drawn in device order. Over 100 seeds the channel's offset sigma at code 63 is about 0.80 % (a review run), and 30-seed sets range from 0.60 to 0.91 %, so the row's 0.82 % has little margin.
