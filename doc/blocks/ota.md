# Output amplifier and feedback

The output amplifier is a fully differential two-stage Miller OTA wired as a transimpedance amplifier. Two `rfb` cells (800 kOhm of res_xhigh_po with a 0.4 pF MIM capacitor across it) feed back from `out_n` to `in_p` and from `out_p` to `in_n`, so V(out_p) - V(out_n) = R_f (I3 - I4). The inputs sit at vocm = 0.85 V. A cascoded NMOS sink at each input takes out the gain cell's 0.5 uA of common-mode current, so no DC current flows in R_f at x = 0 and the inputs and outputs sit at the same level.

## Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| in_p, in_n | inout | virtual grounds near vocm: pair gates, input sinks, gain cell drains, rfb |
| out_p, out_n | out | 0.85 +- 0.4 V differential output into 2 pF each |
| cm_p, cm_n | in | CM sense inputs, joined to out_p and out_n at the top |
| vocm | in | CM target, about 0.85 V, gate load only |
| ota_ibp | in | 1 uA sunk by the bias block, PMOS diode MPB0 here |
| ota_ibn | in | 1 uA sourced by the bias block, NMOS cascoded diode here, sets the input sinks |
| pd | in | the bias block's `sleep`, high to sleep |

## Circuit

The first stage is the NMOS pair M1/M2 with a 2 uA tail (M5, two units) and PMOS loads M3/M4. The load gates sit on `vg1`, the midpoint of two 2 MOhm resistors across the first-stage outputs `x1p` and `x1n`. This makes the first stage look like a diode load to common-mode signals and like a current-source load to differential ones. The second stage is M6P/M6N (PMOS, 4 uA, exactly four times the load width at the same length) into NMOS sinks M7P/M7N, with a 2.6 pF Miller capacitor and a nulling resistor of about 75 kOhm on each side.

The CMFB senses `cm_p` and `cm_n` through two 2 MOhm resistors with 0.3 pF across each, and compares the midpoint with vocm in the NMOS pair M8/M9. M8's current is mirrored (M11 to M13, 1:2) into the diode MN7D, which sets all of the second-stage sinks (1:4). The second-stage PMOS current is fixed by the first-stage load through the 1:4 ratio, so the CMFB only has to match the sinks to it.

We first let the CMFB drive the first-stage loads, which is the more usual choice. It failed for a reason that is particular to this amplifier: the inputs are driven only by high-impedance current sources, so the input CM follows the output CM through R_f. The tail's output conductance then turns a rise of the output CM into more first-stage current, a positive loop of gain about 1000 through the high-impedance first-stage CM node. The CM loop measured at cm_p/cm_n had a negative return ratio at DC (phase -180 degrees at 10 Hz). Making the first-stage CM node low-impedance and the tail long (L = 10 um) cuts that inner loop well below 1, and the CM return ratio is now a normal positive one.

Each input sink is three nfet_01v8 of 6/20 um in series (a 6/60 device, about 0.2 V overdrive) under a 4/1 cascode. The reference side is two such stacks in parallel under the `ota_ibn` diode, with its own cascodes, so both sides see the same drain voltages and 1 uA becomes exactly 0.5 uA per sink. For a given current the mismatch of a strong-inversion mirror depends only on the total length, so the length is what buys the 2 nA target, and the width only sets the overdrive. The cascode gate `vcn` comes from a 1/20 diode at 1 uA and puts the sink drains at 0.33 to 0.38 V over the corners.

The start-up path is MPB3 (a weak pull-up on `kick`), the detector MSD (gate on the CM sense midpoint) and the pull-downs MSP/MSN on the second-stage gates. While the output CM is below about 0.4 V, `kick` rises and pulls `x1p`/`x1n` down, which turns on M6 and lifts the outputs, and the inputs follow through R_f. Once the output CM passes the detector's threshold, `kick` falls to about 1.5 mV and the path is off. Note that the final circuit did not latch in any of our runs even with MSP/MSN removed (10 us ramps at tt and ss_cold, a 0.1 us ramp at ss_cold, and a DC solve at ss_cold started from the latched state). The version with the CMFB on the first-stage loads did latch at ss_cold without them, so the path stays as a guard.

## Power-down

The bias block stops both of the OTA's bias currents while `pd` is high, and the OTA's own gate lines then decay. Four nfet 1/0.15 switches on `pd` make the rest certain. MOFFP and MOFFN pull the outputs to vss, MTAILOFF holds the tail gate `vbt` at vss and MKICKOFF holds the start-up node `kick` at vss. The last one matters most. With the outputs at vss the start-up detector MSD is off, MPB3's leakage lifts `kick`, and MSP/MSN then pull the second-stage gates down, so the output devices drive the output pull-downs. Without MKICKOFF the channel draws 24.5 uA asleep at tt instead of 0.028 uA (powerdown bench, planted fault `ota_kick_powerdown` in the sign-off run).

The tail switch is not needed for the current. The inputs follow the outputs to vss through R_f, so the input pair is off and the tail carries no current even with its gate biased. The planted fault `ota_tail_powerdown`, which removes MTAILOFF, leaves the asleep current where it was (0.702 uA at ff_hot with and without it, sign-off run), and the powerdown_current row cannot catch it (`doc/failures.md`). The OTA's part of the power-down path is covered by the planted fault `ota_bias_powerdown`, which leaves the bias block's `ota_ibp` branch running in sleep.

## Sizes

| Devices | W/L (um) | Why |
|---|---|---|
| M1, M2 | 40/2 | weak inversion for gm, 80 um2 each for offset. Input capacitance 0.36 pF |
| M3, M4 | 16/4 | 1 uA, W/L 4 keeps V_SG near 1.0 V so M1 has drain room at ss_cold. 64 um2 for offset |
| RLP, RLN | 0.35/270 res_xhigh_po | 2 MOhm each, sets the first-stage CM level at low impedance |
| M5[1:0], MNBT | 20/10 | 1 uA units, long for low output conductance (see above), W/L 2 for 0.1 V of saturation voltage |
| M6P, M6N | 64/4 | four load widths, 4 uA |
| M7P[3:0], M7N[3:0], MN7D | 4/4, four per side | 1 uA units, saturated down to 0.39 V output at ss_cold |
| RZP, RZN | 0.35/73 res_high_po | about 75 kOhm, LHP zero. Set for phase margin at ff_hot. res_high_po has a linear model, which keeps the operating-point search clean (see `doc/failures.md`) |
| CCP, CCN | 36/36 MIM | 2.6 pF, loop crossover 0.75 to 1.25 MHz |
| RCP, RCN, CCMP, CCMN | 0.35/270, 12/12 MIM | 2 MOhm and 0.3 pF, a light load next to R_f, wide-band sensing |
| M8, M9 | 16/4 | 0.5 uA each, 64 um2 for the CM offset |
| M11, M12, M13[1:0] | 4/2 PMOS | short mirror, its poles stay far above the 0.3 MHz CM crossover |
| M10, MNB2 | 4/4 | CMFB tail 1 uA |
| MNS1_*, MNS2_*, MNRA_*, MNRB_* | 6/20, three in series | sinks and reference, 0.5 uA per stack |
| MCS1, MCS2, MCR[1:0] | 4/1 | cascodes |
| MNCB | 1/20 | cascode bias at 1 uA, vcn about 1.0 V |
| MPB0, MPB1, MPB2, MPB4 | 32/1 | 1 uA units. W/L 32 keeps the `ota_ibp` pin within VDD - 1.03 V at ss_cold |
| MPB3, MSD, MSP, MSN | 1/4, 1/4, 1/1, 1/1 | start-up |

The feedback resistor is res_xhigh_po 0.35/108.5 (799.9 kOhm at tt, 919.9 kOhm at ss_cold and 679.9 kOhm at ff_hot, from the replica in `ota_tf.sp`). C_f is a 14/14 MIM capacitor of 0.40 pF, just above the OTA input capacitance, so R_f C_f is 0.32 us.

## Results

All figures come from the schematic netlists of `ota` and `rfb`. The decks are in `benches/block/` and are written for tt. For ss_cold and ff_hot we ran copies that swapped in the kit section with the passive corner (res and cap high or low), the temperature and the supply. The bias currents, vocm and the gain cell outputs are ideal sources. Each input carries the gain cell as an ideal current of 0.5 uA (1 +- x) with 0.2 pF, and each output carries 2 pF.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Differential loop gain at DC (dB) | 68.7 | 70.5 | 65.6 | ota_loop |
| Differential crossover (MHz) | 0.85 | 1.24 | 0.76 | ota_loop |
| Differential phase margin (deg) | 83.4 | 96.2 | 67.4 | ota_loop |
| Differential gain margin (dB) | 17.5 | 15.1 | 20.0 | ota_loop |
| CM loop gain at DC (dB) | 73.3 | 70.4 | 64.2 | ota_cmloop |
| CM crossover (kHz) | 292 | 274 | 314 | ota_cmloop |
| CM phase margin (deg) | 89.1 | 90.9 | 87.1 | ota_cmloop |
| CM gain margin (dB) | 11.8 | 10.7 | 13.0 | ota_cmloop |
| Deviation from a straight line, abs(x) up to 1 (% FS) | 0.00015 | 0.00045 | 0.00005 | ota_tf |
| Slope against the replica R_f times I_B (%) | -0.12 | -0.10 | -0.17 | ota_tf |
| Output CM error, worst over x (mV) | 4.0 | 3.3 | 4.8 | ota_tf |
| out_p range at x = -1 and +1 (V) | 0.448, 1.247 | 0.389, 1.307 | 0.507, 1.186 | ota_tf |
| Least V_SD - V_dsat of M6P over x (V) | 0.46 | 0.22 | 0.69 | ota_tf |
| Least V_DS - V_dsat of M7P over x (V) | 0.36 | 0.31 | 0.40 | ota_tf |
| Input sink current (nA) | 500.008 | 500.006 | 500.008 | ota_tf |
| Supply current from vdd (uA) | 15.6 | 15.3 | 15.8 | ota_tf |
| `ota_ibn` pin (V) | 0.74 | 0.76 | 0.71 | ota_tf |
| `ota_ibp` pin below VDD (V) | 0.94 | 1.03 | 0.85 | ota_tf |
| Transimpedance -3 dB (kHz) | 481 | 364 | 659 | ota_ac |
| tau_TIA (us) | 0.33 | 0.44 | 0.24 | ota_ac |
| Peaking (dB) | 0 | 0 | 0.05 | ota_ac |
| OTA input capacitance per pin (pF) | 0.36 | 0.38 | 0.35 | ota_ac |
| Start-up, V(out_p) - V(out_n) at x = 0.5 (V) | 0.399 | 0.459 | 0.339 | ota_startup |
| Start-up, output CM (V) | 0.846 | 0.847 | 0.846 | ota_startup |
| Start-up, time to 99 % (us, ramp ends at 10) | 9.0 | 10.0 | 8.1 | ota_startup |
| Start-up, `kick` during the ramp and after (V) | 1.11, 0.0014 | 1.18, 0.0016 | 1.02, 0.0012 | ota_startup |

The supply current does not include the 1 uA into each of `ota_ibp` and `ota_ibn` (17.6 uA with them at tt), nor the 1 uA that the sinks take from the gain cell. The slope is a little under R_f I_B because of the finite loop gain. The rows are about x_o with R_f measured on a replica, so this does not matter.

We also ran the shortest benches at the crossings. With ff at 70 C and 1.62 V, the differential phase margin is 66.7 degrees, the CM phase margin 86.9 degrees, and start-up reaches 0.339 V differential. With ss at 70 C and 1.62 V, the differential phase margin is 90.9 degrees and start-up reaches 0.459 V.

Mismatch comes from `ota_match.sp` at tt_mm, seeds 1 to 30, one ngspice run per seed:

| Figure | Mean | Sigma |
|---|---|---|
| Input sink difference (nA) | 0.61 | 1.26 |
| Output offset, OTA and sinks (mV) | -0.29 | 1.35 (0.17 % FS) |
| Output CM error (mV) | -2.2 | 4.6 |

About 1.0 mV of the output offset sigma comes from the sinks (1.26 nA times R_f) and about 0.9 mV from the pair and loads.

## Open points

- The OTA's own offset (0.9 mV, 0.11 % FS) is just over its 0.1 % allocation. More pair and load area would fix it, at the cost of input capacitance and of the larger M6 that the 1:4 ratio brings with it.
- The output CM error at 3 sigma (about 16 mV) is inside the 20 mV target, with little room left. Most of it comes from the 1:4 ratio of M3 to M6 and from the second-stage sinks.
- The decks use `{vsup}` for the supply and a relative `.include` of the tt kit, and `ota_match.sp` names the kit library by its absolute path. None of them is in the signoff configuration yet.
- res_xhigh_po sent the solver to an operating point with the inputs at about 1700 V at ff_hot. Every deck now sets `.nodeset` on the amplifier nodes and prints the output CM next to its figures.
