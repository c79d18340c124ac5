# Gain core

The gain core is the translinear part of the channel and the block that gets drawn. The input devices are pfet_01v8 diodes from the regulated node S_A (`sa`) into the input nodes G1 (`in_p`) and G2 (`in_n`), where the DAC sinks I_A/2 per side and the receiver its signal. The output pair shares the source S_B (`sb`), which the S_A regulator leaf feeds with I_B = 1 uA, and sends I_B/2 (1 +- x_o) into the OTA. Between each input node G and output gate H (`h_p`, `h_n`) sits one pair of the correction quad. The gain is the ratio of the input side's dV_SG/d ln I to the output pair's, and the kit's pfet_01v8 has no single slope, so we keep the input side and the output side at the same current per square wherever we can.

Every loop device is built from one unit, W/L = 17.69/2.83 um (50 um2, W/L 6.25), except the quad's devices, which have their own shapes. Each PMOS group sits in an n-well tied to its common source: the input units and replicas on `sa`, the output units on `sb`, each quad pair on its own `p_p` or `p_n`, and the tails on vdd.

This note describes revision 4 as a schematic. The drawn layout (`layout/gain_core.tcl`) is still revision 3, so the channel configuration simulates the core's schematic for now, and the figures further down that name the extracted layout or the 1/8 and 7/8 segments belong to revision 3.

## Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| in_p, in_n | inout | G1, G2: input units, DAC halves and receiver |
| i_p, i_n | out | output drains, I_B/2 (1 +- x_o) into the OTA inputs |
| sa | in | S_A, about vdd - 0.28 V, sources and well of the input units |
| sb | in | S_B, sources and well of the output units, fed with I_B |
| en0 to en5 | in | bit k and not qen, joins input group Bk |
| qen | in | d5 and d4 (codes 48 to 63), joins group Q and enables the quad |
| qen_b | in | complement of qen |

## Code ranges

| Codes | Input units per side | Input density at x_i = 0 (nA per square) | Quad | Output units per side | Output density (nA per square) |
|---|---|---|---|---|---|
| 1 to 47 | N, from groups B0 to B5 | 12.8 | bypassed | 6.25 (O0) | 12.8 |
| 48 to 63 | 8 (group Q) | 77 to 101 | active | 5 (O1) | 16 |

Input group Bk holds 2^k units (`Minput0_p` to `Minput5_p[31:0]`), so the units that run at code N are exactly the ones of its set bits, and each carries 80 nA at x_i = 0. For example, code 21 runs B4, B2 and B0, which is 21 units for 21 x 80 nA. Code 47 runs B5 and B0 to B3, and code 48 runs group Q alone (`Minputq_p[7:0]`), because the DAC turns every Bk off while qen is high. Since both sides of the loop sit at 12.8 nA per square at every code below 48, they read the same point of the slope at every corner.

Each group is switched at its gate. Its drains stay on G, and its gate joins G through the NMOS `Mjoin_p[k]` while enk is high, or is parked at S_A by the PMOS `Mpark_p[k]`, which turns the units off. Group Q has its own pair (`Mqjoin_p`, `Mqpark_p`) on qen. A gate carries no current, so the switches are outside the loop and cost nothing at DC, and a parked group adds only its drain junctions to G. The switches are all 1/0.15, even for B5, because its gate (up to about 13 pF) through a few kOhm still puts the pole in the MHz.

With the quad bypassed, H is tied to G by Mbypass and the quad's well by Mwell, so the quad's gates see no voltage and add nothing to G. The tails are held off by Mtailoff, and the replica's gate is parked at S_A by Mrpark.

The output set follows qen. O1 is the five units `Moutput_p[4:0]`, on at every code. Below code 48 `Moutseg_p`, one device of W/L 22.11/2.83 (1.25 units, the unit's L and a wider W in the same model bin), joins the output through `Moutswitch_p`, which makes O0 6.25 units at 12.8 nA per square. We scaled W rather than add a fractional count of units, because a quarter-width unit would land in another W bin of the model.


## Correction quad

For branch 1 the replica unit Mreplica (gate on G1 through Mrgate) carries I1/8 at codes 48 and up, one unit beside the eight of group Q. The NMOS mirror Mrmirror/Mrcopy turns it into the PMOS diode Mtaildiode, and the tail Mtail (16 units of that diode) feeds 2 I1 into P1 (`p_p`). The small device Msmall (gate G1) and the large device Mlarge (gate and drain H1) share that tail, and the NMOS mirror Mqmirror/Mqcopy makes Mlarge carry the current of Msmall. The input side then reads V_SG(input) - V_SG(small) + V_SG(large), all at I1.

Mlarge was fixed first at W/L 200, a quarter of the input pair's density (c k = 1/4), and k, the density of Msmall over the input pair, was swept at code 63 with Msmall's width changed in the netlist (schematic, ideal neighbours, the DC sweep of `benches/core.sp` run as a plain block deck at ngspice's default tolerances):

| k | Msmall unit W (um) | Peak error tt (% FS) | ss_cold | ff_hot | Gain code 63 tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| 0.8 | 22.11 | 0.10 | 0.26 | 0.47 | 1.004 / 1.009 / 1.008 |
| 0.9 | 19.66 | 0.10 | 0.07 | 0.23 | 0.998 / 1.003 / 1.002 |
| 0.95 | 18.62 | 0.20 | 0.10 | 0.12 | 0.995 / 1.000 / 0.999 |
| 1.0 | 17.69 | 0.31 | 0.19 | 0.14 | 0.992 / 0.997 / 0.995 |
| 1.1 | 16.08 | 0.54 | 0.41 | 0.40 | 0.986 / 0.990 / 0.989 |

We took k = 0.95 (Msmall at W/L 52.6, so c = 0.26), which has the lowest worst corner. With the quad shorted (H tied to G, quad removed, the netlist of the quad bench) the same deck gives 1.37, 0.30 and 3.63 %, so the quad improves the peak error 6.8, 3.1 and 31 times.

The two ways of following the output density (R16) were compared on the same deck. The second, Mlarge at W/L 400 (c k = 1/8) with all eight output units on at every code, gave at best 0.23, 0.30 and 0.09 % (k = 0.8) and 0.47, 0.17 and 0.50 % at k = 0.95, and its gain at code 32 fell to 0.93 at ff_hot. The switched output segment is kept.

## Sizes

| Devices | W/L (um) | Why |
|---|---|---|
| Minput0 to Minput5 (1 to 32 units), Minputq[7:0], Mreplica, Moutput[4:0] | 17.69/2.83 | one unit everywhere in the flat band, 50 um2 for offset |
| Moutseg | 22.11/2.83 | 1.25 units, so O0 runs at the input units' density |
| Msmall[7:0] | 18.62/2.83 | k = 0.95 |
| Mlarge[7:0] | 35.5/1.42 | W/L 200 in all (c k = 1/4), 400 um2 like Msmall |
| Mqmirror, Mqcopy | 24/8 NMOS | 1:1. Its error moves the offset, and 0.15 V of overdrive at 9 uA leaves room at H = 0.28 V (ss_cold) |
| Mrmirror, Mrcopy | 4/4 NMOS | 1:1 replica turn-around |
| Mtaildiode, Mtail[15:0] | 25/1 | 1:16, tail 2 I1, saturated at 0.28 V of V_SD |
| Moutswitch | 8/0.15 NMOS | at W = 2 its drop at ss_cold left the segment's V_SD 0.4 % short of the pair's |
| Mjoin[5:0], Mpark[5:0], Mqjoin, Mqpark, Mrgate, Mrpark, Mbypass, Mwell, Mtailoff | 1/0.15 | switches that carry no DC current |

## Revision 4 figures

The schematic meets every row it was run against, at tt (1.8 V, 27 C) and, for the gain sweep and the linearity, at ss_cold and ff_hot. The channel rows are `signoff sim signoff/torus_vga.toml BENCH --corner CORNER`, with every leaf as its schematic, and core is the bench of the block alone with ideal neighbours (`signoff sim signoff/gain_core.toml core --corner tt --schematic`).

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Gain over I_B/I_A, codes 1 to 47 | 0.989 to 0.997 | 0.995 to 0.999 | 0.986 to 0.996 | gain_sweep |
| codes 48 to 63 | 0.989 to 0.995 | 1.000 to 1.001 | 0.982 to 0.997 | gain_sweep |
| Smallest and largest step over its nominal | 0.951, 1.415 (code 48) | 0.916 (code 48), 1.005 | 0.935, 1.678 (code 48) | gain_sweep |
| Peak error, code 63 (% FS) | 0.30 | 0.11 | 0.15 | linearity |
| -3 dB bandwidth, code 1 (kHz) | 74.6 | | | bandwidth |
| Input-node capacitance, code 1 (pF) | 2.97 | | | bandwidth |
| Smallest V_DS - V_dsat (mV) | 80.2 | | | headroom |
| I_B over I_A error (%) | 0.10 | | | headroom |
| Gain, codes 1, 47, 48, 63 | 0.992, 0.999, 0.991, 0.995 | | | core |
| Peak error, code 63 (% FS) | 0.20 | | | core |

Below code 48 the gain sits within 0.5 % of its code-47 value from code 2 up, at every corner, because both sides run at one density. Over codes 48 to 63 the gain rises by 1.5 % at ff_hot, which is the slope's own drift with the quad, and the 47 to 48 step is 1.68 times its nominal there. Code 48 onwards is revision 3's loop at the same densities, and the code-63 fits (a1 = -0.63 and a3 = +0.52 % FS at tt, -0.03 and -0.12 at ss_cold) are unchanged from revision 3. Placing a1 near -0.48 a3 at every corner needs O1 and k to be set together, which has not been done yet.

## Revision 3 figures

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
