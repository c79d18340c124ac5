# Gain core

The gain core is the translinear part of the channel and the block that gets drawn. The input devices are pfet_01v8 diodes from the regulated node S_A (`sa`) into the input nodes G1 (`in_p`) and G2 (`in_n`), where the DAC sinks I_A/2 per side and the receiver its signal. The output pair shares the source S_B (`sb`), which the S_A regulator leaf feeds with I_B = 1 uA, and sends I_B/2 (1 +- x_o) into the OTA. Between each input node G and output gate H (`h_p`, `h_n`) sits one pair of the correction quad. The gain is the ratio of the input side's dV_SG/d ln I to the output pair's, and the kit's pfet_01v8 has no single slope, so we keep the input side and the output side at the same current per square wherever we can.

Every loop device has the W/L of one unit, 17.69/2.83 um (50 um2, W/L 6.25), except the quad's large devices, which have their own shape. Below code 48 the units are that size. The loop that runs at code 63 (group Q, the quad, O1 and the quad mirrors) is drawn at four times the area at the same W/L, for offset. Each PMOS group sits in an n-well tied to its common source: the input units, Q and the replicas on `sa`, both output sets on `sb`, each quad pair on its own `p_p` or `p_n`, and the tails on vdd. The drawn layout is `layout/gain_core.tcl` (`doc/blocks/gain_core_layout.md`).

## Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| in_p, in_n | inout | G1, G2: input units, DAC halves and receiver |
| i_p, i_n | out | output drains, I_B/2 (1 +- x_o) into the OTA inputs |
| sa | in | S_A, about vdd - 0.28 V, sources and well of the input units |
| sb | in | S_B, sources and well of the output units, fed with I_B |
| en0 to en5 | in | bit k and not qen, joins input group Bk |
| qen | in | d5 and d4 (codes 48 to 63), joins group Q, O1 and the quad |
| qen_b | in | complement of qen, joins O0 and holds the quad off |

## Code ranges

| Codes | Input devices per side | Input density at x_i = 0 (nA per square) | Quad | Output set per side | Output density (nA per square) |
|---|---|---|---|---|---|
| 1 to 47 | N units from groups B0 to B5 | 12.8 | off, held at vss | O0, 5 x 22.11/2.83 (6.25 unit widths) | 12.8 |
| 48 to 63 | group Q, 8 x 35.38/5.66 | 77 to 101 | active | O1, 5 x 44.22/5.66 | 12.8 |

Input group Bk holds 2^k units (`Minput0_p` to `Minput5_p[31:0]`), so the units that run at code N are exactly the ones of its set bits, and each carries 80 nA at x_i = 0. For example, code 21 runs B4, B2 and B0, which is 21 units for 21 x 80 nA. Code 47 runs B5 and B0 to B3, and code 48 runs group Q alone (`Minputq_p[7:0]`), because the DAC turns every Bk off while qen is high. Both sides of the loop sit at 12.8 nA per square at every code below 48, so they read the same point of the slope at every corner.

Each group is switched at its gate. Its drains stay on G, and its gate joins G through the NMOS `Mjoin_p[k]` while enk is high, or is parked at S_A by the PMOS `Mpark_p[k]`, which turns the units off. Group Q has its own pair (`Mqjoin_p`, `Mqpark_p`) on qen. A gate carries no current, so the switches are outside the loop and cost nothing at DC, and a parked group adds only its drain junctions to G. The switches are all 1/0.15, even for B5, because its gate (up to about 13 pF) through a few kOhm still puts the pole in the MHz.

The output sets are switched the same way, with their drains on the OTA inputs. O0's gates join G directly (`Mzjoin_p`, on qen_b) and O1's join H (`Moutjoin_p`, on qen). The set that is off is parked at S_B (`Mzpark_p`, `Moutpark_p`). So the large O1 adds nothing to G at code 1.

Below code 48 the quad is held off as one island at vss: `Mwell_p` pulls its source and well P to vss, `Mbypass_p` pulls H to vss, and the small devices' gates (`sgate_p`) are pulled to vss by `Mspark_p` instead of joining G through `Msjoin_p`. The tails are held off by Mtailoff and the replica's gate is parked at S_A by Mrpark. We first tied H and the quad's well to G, as revision 3 did, but the four-times quad well then put about 0.59 pF of junction on each input node of the extracted core and broke the code-1 node-capacitance row (see `doc/failures.md`). An island at vss costs G only the drains of two switches.

## Correction quad

For branch 1 the replica Mreplica (one Q device, gate on G1 through Mrgate) carries I1/8 at codes 48 and up. The NMOS mirror Mrmirror/Mrcopy turns it into the PMOS diode Mtaildiode, and the tail Mtail (16 times that diode) feeds 2 I1 into P1 (`p_p`). The small devices Msmall (gates on G1 through Msjoin) and the large devices Mlarge (gate and drain H1) share that tail, and the NMOS mirror Mqmirror/Mqcopy makes Mlarge carry the current of Msmall. The input side then reads V_SG(Q) - V_SG(small) + V_SG(large), all at I1.

Mlarge is at W/L 200 in all, a quarter of Q's density (c k = 1/4). k (the density of Msmall over Q) and the O1 density were set together at code 63, for the largest worst-corner improvement over the cell with the quad shorted. The quad bench's netlists were run at each corner with the widths of Msmall and Moutput changed (schematic core, `measure/post.tcl improvement` on each pair of raw files):

| k | Msmall W (um) | O1 W (um) | Peak error tt / ss_cold / ff_hot (% FS) | Improvement tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 0.85 | 41.62 | 39.3 | 0.40 / 0.13 / 0.22 | 2.96 / 3.42 / 15.0 |
| 0.85 | 41.62 | 44.2 | 0.31 / 0.15 / 0.39 | 4.29 / 2.53 / 9.24 |
| 0.8 | 44.22 | 39.3 | 0.31 / 0.18 / 0.14 | 3.77 / 2.52 / 22.7 |
| 0.8 | 44.22 | 42.5 | 0.25 / 0.13 / 0.38 | 5.11 / 3.07 / 9.20 |
| 0.8 | 44.22 | 44.2 | 0.22 / 0.11 / 0.50 | 6.06 / 3.48 / 7.20 |
| 0.75 | 47.2 | 44.2 | 0.13 / 0.18 / 0.61 | 9.88 / 1.99 / 5.87 |
| 0.7 | 50.5 | 50.5 | 0.27 / 0.11 / 1.05 | 5.57 / 2.59 / 3.85 |

We took k = 0.8 with O1 at 44.22/5.66, which puts O1 at the same 12.8 nA per square as O0 and every input unit. It has the best worst corner of the whole sweep. ss_cold stays below the stretch row's factor of 5, because the shorted cell's own error is only 0.3 to 0.4 % there and the corrected curve keeps a fifth-order residual near 0.1 %. The fits over |x_i| <= 0.8 (e = a1 x + a3 x^3, % FS) at that point are a1 = -0.47, a3 = +0.56 at tt, +0.20 and -0.42 at ss_cold, +0.32 and +0.37 at ff_hot. c k = 1/3, 2/7 and 1/6 were tried as well, and none of them did better (`doc/failures.md`, quad improvement at ss_cold).

Over codes 48 to 63 the gain drifts by 0.7 % at tt, 0.2 % at ss_cold and 1.5 % at ff_hot, inside the plan's 2 % (gain_sweep, schematic core).

## Offset at code 63

The offset at code 63 is the loop's voltage error between the sides over about 2 x 57 mV, plus the current errors of the quad mirrors, the OTA's input sinks and the DAC halves. The kit models mismatch as a threshold shift of 5.856 mV um / sqrt(WL) for pfet_01v8 and 3.356 mV um / sqrt(WL) for nfet_01v8. We found each contributor's share with the offset bench's own 30 seeds at tt on the schematic core, with every device's mismatch switched off except those of one group (the kit scales the shift by 1/sqrt(mult), and mult does nothing else in its subcircuits, so the others were given mult = 1e12 in a copy of the run's netlist):

| Contributor | Devices per side | Area per side (um2) | Sigma (% FS) | Plan |
|---|---|---|---|---|
| Group Q | 8 x 35.38/5.66 | 1602 | 0.16 | 0.2 |
| Quad small | 8 x 44.22/5.66 | 2002 | 0.11 | 0.15 |
| Quad large | 8 x 71/2.84 | 1613 | 0.21 | 0.15 |
| O1 | 5 x 44.22/5.66 | 1251 | 0.23 | 0.2 |
| Quad mirrors | 48/16 NMOS, 2 devices | 1536 | 0.17 | 0.15 |
| Replica and tail | | | 0.04 | |
| OTA input sinks | 3 x 6/20 NMOS under a 4/1 cascode | 360 | 0.10 | 0.15 |
| Rest of the OTA | | | 0.10 | 0.1 |
| DAC | | | 0.08 | 0.05 |
| Bias and S_A regulator | | | 0.01 | |
| Sum of squares | | | 0.44 | 0.43 |

The whole offset bench with every device mismatched gives 0.40 % on the same seeds (schematic core) and 0.36 % on the extracted core (sign-off run), so the groups add up as independent terms within the scatter of 30 samples. Quad large and O1 carry the most, because the large devices are short and O1 runs at the lowest gm/I of the loop.

## Sizes

| Devices | W/L (um) | Why |
|---|---|---|
| Minput0 to Minput5 (1 to 32 units) | 17.69/2.83 | one unit everywhere in the flat band |
| Minputq[7:0], Mreplica | 35.38/5.66 | the unit's W/L at four times its area, for offset |
| Mzero[4:0] (O0) | 22.11/2.83 | 1.25 unit widths each, so O0 runs at the input units' density |
| Moutput[4:0] (O1) | 44.22/5.66 | 12.8 nA per square at I_B/2, set with k by the quad sweep |
| Msmall[7:0] | 44.22/5.66 | k = 0.8 |
| Mlarge[7:0] | 71/2.84 | W/L 200 in all (c k = 1/4), 1613 um2 for offset |
| Mqmirror, Mqcopy | 48/16 NMOS | 1:1, 768 um2 for offset, and 0.15 V of overdrive at 9 uA leaves room at H = 0.28 V (ss_cold) |
| Mrmirror, Mrcopy | 4/4 NMOS | 1:1 replica turn-around |
| Mtaildiode, Mtail[15:0] | 25/1 | 1:16, tail 2 I1, saturated at 0.28 V of V_SD |
| Mjoin[5:0], Mpark[5:0], Mqjoin, Mqpark, Mrgate, Mrpark, Msjoin, Mspark, Mbypass, Mwell, Mtailoff, Mzjoin, Mzpark, Moutjoin, Moutpark | 1/0.15 | switches that carry no DC current |

## Revision 4 figures

The channel rows are from `signoff run signoff/torus_vga.toml`, with the gain core as its extracted layout and every other leaf as its schematic. The core rows are from `signoff run signoff/gain_core.toml`, the block alone on its extracted layout with ideal neighbours (`benches/core.sp`).

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Gain over I_B/I_A, code 1 | 0.990 | 0.995 | 0.986 | gain_sweep |
| codes 2 to 47 | 0.993 to 0.997 | 0.997 to 0.999 | 0.991 to 0.996 | gain_sweep |
| codes 48 to 63 | 0.989 to 0.996 | 1.003 to 1.005 | 0.988 to 1.003 | gain_sweep |
| Smallest and largest step over its nominal | 0.974, 1.390 (code 48) | 0.833 (code 48), 1.000 | 0.943, 1.360 (code 48) | gain_sweep |
| Peak error, code 63 (% FS) | 0.22 | 0.11 | 0.50 | linearity |
| Quad improvement | 5.91 | 3.44 | 7.17 | quad |
| Offset sigma, code 63, 30 samples (% FS) | 0.36 | | | offset |
| -3 dB bandwidth, code 1 (kHz) | 67.1 | 71.0 | 65.2 | bandwidth |
| Input-node capacitance, code 1 (pF) | 3.32 | 3.39 | 3.26 | bandwidth |
| I_B over I_A error (%) | 0.10 | 0.24 | 0.19 | headroom |
| Gain, codes 1, 47, 48, 63 | 0.992, 0.999, 0.990, 0.996 | 0.996, 1.000, 1.000, 1.002 | 0.990, 0.999, 0.990, 1.005 | core |
| Peak error, code 63 (% FS) | 0.16 | 0.10 | 0.57 | core |

The smallest step at ss_cold is the 47 to 48 step. There the gain over I_B/I_A rises by 0.4 %, so the channel's gain falls by 1.7 % against a nominal 2.1 %. The channel's least headroom is still the bias block's cascode (16.4 mV at ss_cold, headroom bench), outside the core.

## Revision 3 figures

These figures belong to revision 3 of the core (a 1/8 and a 7/8 input segment, the quad from code 32) and are kept for comparison.

The rows marked core are `signoff sim signoff/gain_core.toml core --corner CORNER --schematic` (and without `--schematic` for the extracted layout). The AC figures are the plain block deck `benches/block/gain_core_ac.sp` with its kit header edited to each corner. Both are the schematic with junction areas and no wire loads, with ideal neighbours: S_A held at vdd - 0.28 V, an ideal 1 uA into `sb`, ideal DAC halves and the receiver's 1 GOhm (and 1 pF in the AC bench), `i_p` and `i_n` held at 0.85 V. x_o is (I(i_p) - I(i_n))/1 uA.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Gain over I_B/I_A, code 1 | 0.996 | 0.991 | 1.004 | core |
| code 7 | 1.024 | 0.996 | 1.087 | core |
| code 8 | 1.003 | 0.996 | 1.014 | core |
| code 31 | 1.007 | 0.978 | 1.064 | core |
| code 32 | 0.981 | 1.004 | 0.960 | core |
| code 63 | 0.995 | 1.000 | 0.999 | core |
| Peak error, code 63 (% FS) | 0.20 | 0.10 | 0.12 | core |
| Peak error, code 63, extracted layout (% FS) | 0.20 | 0.10 | 0.12 | core |
| -3 dB bandwidth, code 1 (kHz) | 86 | 92 | 84 | gain_core_ac |
| Input-node capacitance, code 1, with 1 pF of receiver (pF) | 2.60 | 2.69 | 2.54 | gain_core_ac |
| the same with the 7/8 segment switched at its drain (pF) | 3.70 | 3.87 | 3.58 | gain_core_ac on an edited netlist |
| -3 dB bandwidth with the drain switch (kHz) | 59 | 62 | 57 | gain_core_ac on an edited netlist |

The steps at codes 7, 31 and 32 are the range edges, where the 1/8 segment reaches 90 nA per square (code 7), the bypassed input side 50 nA per square (code 31), and the quad starts at its lowest current (code 32). They have no row, but a gain-control loop around the channel will see them as steps of up to 9 % at ff_hot. At ss_cold and x_i = 0.8, `in_p` falls to 0.20 V at code 63 and to 0.21 V at code 7, where the 1/8 segment alone carries 0.9 of 1.12 uA, and the DAC sinks must hold both.

The loop devices' output conductance is small against their gm, so their V_SD swing with the signal costs little loop voltage (finding R11). At code 63 and x_i = 0 (tt, schematic, the ideal neighbours above):

| Device | gds/gm |
|---|---|
| Mdiode, Msegment (input units) | 0.00067 |
| Msmall | 0.00074 |
| Mlarge | 0.00148 |
| Moutput | 0.00100 |

## The crossing at ss, 1.98 V, -10 C

On revision 3 the peak error at code 63 at ss, 1.98 V, -10 C was 0.53 %, five times the 0.11 % at ss_cold. Revision 4 gives 0.64 % there against 0.17 % at ss_cold, and 0.38 % with the quad shorted, so the quad over-corrects at that crossing (`make crossings`, extracted core, after the bias mirrors were resized). The supply is what differs from ss_cold. The quad's gates follow S_A while its drain node `small` stays near 0.63 V above vss, so its devices see about 0.36 V more V_DS, and the large devices at L = 2.84 um are the ones with the stronger DIBL. That is the likely cause, and it was not tested by a run. The placement of revision 4 does not hold this crossing's error, which stays inside the 1.5 % limit. `doc/design.md` has the table.
