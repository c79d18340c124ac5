# Bias and DAC

## Bias

The bias block turns the 1 uA at `iref` into the block currents and the two reference voltages. Every current comes from one NMOS and one PMOS wide-swing cascode mirror. Each reference branch sets its own cascode gate by a resistor in the diode connection: `iref` drives the NMOS cascode gates, and 18 um of res_xhigh_po (about 0.1 V at 1 uA) drops it to `ng`, which drives the mirror gates. The mirror device then sits at the same V_DS as every output device, so the copies stay accurate with no extra bias branch. The PMOS side is the same circuit turned over, fed from an NMOS copy of `iref`, with 8 um of res_xhigh_po.

The NMOS mirror devices are stacks of two nfet 4/20 in series (one 4/40 device) under 16/1 cascodes. At 1 uA this is strong inversion (gm/I about 9 per volt on the top device, V_GS 0.83 V at tt), which is what makes them match: an 8/4 device in weak inversion has a gm/I of 20 per volt, and its 32 um2 gave 1.7 % between two copies. The lower device of each stack works in triode as part of the long channel. The PMOS devices are pfet 40/2 with 40/0.5 cascodes. The PMOS devices are wide because a narrow pfet at 1 uA needs 1.1 V of V_SG at ss_cold, which left the NMOS sink under the PMOS reference in triode (an early cut lost 6 % there).

`dac_bias` has a PMOS reference of its own. A third stacked NMOS copy of `iref` feeds a pfet 160/8 diode (four 40/8 fingers) with its own cascode and 8 um resistor, and `dac_bias` is sourced by a 153.6/8 copy of it. W/L is the same as the other PMOS devices, so V_SG is too, and the 1280 um2 bring the pair to about 0.4 %. The pair has its own gate line, because its gate capacitance (about 22 pF, estimated from the area) would otherwise slow every PMOS output at start-up.

The sa_ref branch's 0.25 uA sink (M10, 2/4) mirrors its own 8/4 diode, which a PMOS copy on `pg` feeds with 1 uA. A quarter-width stack of the new mirror carried 12 % too much (`doc/failures.md`).

`sa_ref` is a 0.25 uA drop across 126 um of res_xhigh_po, followed by a PMOS level shift. A dense diode (W/L = 4/4) and a sparse follower (4/1), each in its own n-well tied to its source, add the difference of their V_SG. The resistor drop rises at ss_cold (+15 %) while the V_SG difference falls, so the two parts cancel over the corners. The drop does not depend on vdd. The 0.25 uA sink under the dense diode (M10) has no cascode, because its drain sits only 0.34 V above ground at ss_cold.

`vocm` is a res_xhigh_po divider from vdd (400 um over 158 um, a ratio of 0.283) with 0.4 uA injected at the tap. The divider part moves with vdd and the injected part with the sheet resistance. At ss_cold the supply is low and the resistance high, and at ff_hot the reverse, so we sized the two parts to cancel.

### Matching

The gain is I_B/I_A, so what matters is the sigma of each current against its nominal, and of their ratio. Both chains start at the `ng` diode, whose error moves I_A and I_B together and drops out of the gain. The table gives each mirror's sigma, found from its gm/I at the tt operating point (channel at code 1) and the kit's threshold mismatch (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8), as sigma = gm/I x A_VT x sqrt(1/A_1 + 1/A_2). The kit's mismatch model has no other term. The stack's figure is an estimate, because gm/I of a stack is not one device's.

| Mirror | Devices | gm/I (1/V) | Sigma (%) | Current |
|---|---|---|---|---|
| NMOS, `ng` to the DAC reference and to `cell_ibp` | 4/40 stacks | about 7 | about 0.26 | I_A, I_B |
| PMOS, DAC reference to `dac_bias` | 160/8 and 153.6/8 | 17.5 | 0.41 | I_A |
| DAC reference to one unit | 12 units to 1, 4.8/15 | 21.4 | 0.87 | I_A |
| I_B source in the S_A regulator | Mbp, Mib, 80/16 | 15.9 | 0.37 | I_B |

| Current | Code 1 | Code 8 | Code 63 |
|---|---|---|---|
| I_A (both halves, 2N units against the reference's 12) | 0.81 | 0.58 | 0.54 |
| I_B | 0.45 | 0.45 | 0.45 |
| I_B/I_A | 0.89 | 0.71 | 0.66 |

I_A at code 1 stays above 0.7 % because one unit per half carries it. A 4.8/20 unit would bring it to about 0.66 %, but its higher V_GS lifts the DAC switches' source level and took their headroom at ss_cold (`doc/failures.md`). The gain's sigma is measured by the gain_mismatch bench (30 fixed-seed samples at tt), whose figures are in the datasheet.

### Start-up

The DAC's gate line carries about 80 pF, which 0.96 uA alone charges in about 50 us, while the receiver already drives the input nodes. A detector, a fast charge and a timer therefore sit on `dac_bias`, and the timer's output `start` runs the DAC's pull-downs.

- The detector M25 is one DAC sink unit (4.8/15) with its gate on `dac_bias`, loaded by M24 (4/8, about 30 nA from `pg`). It holds `dac_start` high until the unit carries 30 nA, which is about 40 mV below the final `dac_bias` at every corner, because detector and sinks are the same device. A 2/2 load was tried first and gave 0.1 uA, which put the trip above the final level and made the DAC overshoot by about 40 % (bias_startup, tt).
- While `dac_start` is high the NMOS M26 (2/0.5) charges `dac_bias` from vdd. In normal operation its gate sits at about 10 mV and its source at 0.58 V, so it draws nothing.
- M28 holds the timer node `start_ramp` at ground while `dac_start` is high. After the trip, M27 (4/8, about 30 nA) charges the 0.2 pF MIM capacitor C1, and after about 6 us the inverter M29/M30 takes `start` from vdd to vss. Before the reference current flows, C1 is empty, so `start` follows vdd from the first few hundred millivolts of the ramp.

After start-up only M24's 30 nA flows through the detector, and `start` is held at vss by M30.

### Power-down

While `pd` is high the reference keeps its 1 uA in its own diode, so `iref` and `ng` stay at their levels, and every NMOS branch is cut at its cascode gate instead. The cascodes of `cell_ibp`, `ota_ibp`, the `pb` branch and the DAC reference (M3, M5, M7, M38) share one gate line, `cascode_gate`, which a transmission gate (M47, M48) joins to `iref` while `sleep` is low and M49 pulls to vss while it is high. The line carries no DC current, so the switch costs nothing in accuracy, and on waking it only has to recharge about 0.6 pF from `iref`. The PMOS gate lines `pg`, `pb` and `dac_gate` are not pulled to vdd. They lose their current with the NMOS branches and drift towards vdd on their own leakage, by about 0.3 V in the first 100 us at ss_cold, and they are back within 2 us of `pd` falling (a copy of the powerdown bench's deck at ss_cold and code 63 that saves these nodes, schematic blocks with the extracted gain core). From vdd, as after a power-up with `pd` high, `dac_gate` takes about 7 us to come back (a copy of the powerdown bench's deck at sf, 1.62 V, -10 C that saves these nodes, schematic blocks with the extracted gain core), which is as long as the start timer.

The pin `pd` drives only the inverter M45/M46, whose output `pd_b` drives the inverter M55/M56, whose output `sleep` goes to every switch of the channel, here and in the other leaves. Every power-down switch then follows one threshold, near vdd/2, so a slow edge on `pd` cannot leave half of the channel asleep.

`sleep` also resets the start-up circuit. M51 empties the timer capacitor, M54 holds the detector node `dac_start` low, so the fast charge M26 stays off while the DAC holds `dac_bias` at vss, and `start` is a NOR of `start_ramp` and `sleep` (M29, M30, M52, M53), so the input pull-downs are off while asleep. When `sleep` falls, `start` rises, the detector sees the DAC's empty gate line and fires the fast charge, and the timer counts from the detector's trip, exactly as at power-up. M50 opens the foot of the `vocm` divider, which would otherwise draw about 0.6 uA.

| Devices | W/L (um) | Why |
|---|---|---|
| M45, M46 | 1/0.15, 0.42/0.15 | input inverter, `pd_b` |
| M55, M56 | 2/0.15, 1/0.15 | `sleep` for every leaf, about 0.3 pF of gates |
| M47, M48, M49 | 1/0.15 | `cascode_gate` switch and pull-down, gate load only |
| M50 | 2/0.15 | about 2 kOhm against the divider's 0.9 MOhm foot |
| M51, M54 | 1/0.15 | timer reset, detector hold |
| M52, M53 | 1/0.15, 0.42/0.15 | second input of the `start` NOR |

### Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| iref | in | 1 uA reference, pin at 0.96 V (tt) |
| dac_bias | out | sources 0.96 uA into the DAC reference (12 units of 80 nA), pin at 0.58 V (tt) |
| sa_ref | out | vdd - 0.29 V, gate load only |
| vocm | out | 0.85 V, gate load only |
| cell_ibp, ota_ibp | out | sink 1 uA each, NMOS cascode |
| cell_ibn, ota_ibn | out | source 1 uA each, PMOS cascode |
| start | out | vdd from the supply ramp, or from `pd` falling, until about 6 us after the detector trips, then vss. At vss while `pd` is high. Gate load only (about 0.8 pF of pull-down gates) |
| pd | in | power-down pin, CMOS level, high to sleep |
| sleep | out | buffered `pd` for the DAC, the S_A regulator and the OTA |

## DAC

The DAC has two identical halves of binary-weighted NMOS sinks. Every sink is the same unit, nfet W/L = 4.8/15 with nf = 2 and 80 nA, drawn as a vector instance: bit k has 2^k units per half (`MSINKP5[31:0]` for bit 5), and the reference `MREF[11:0]` has 12, fed with 0.96 uA from `dac_bias`. We repeat one unit instead of scaling W because the model bins and the width term of the threshold shift both use the total width. With scaled widths, bit 0 landed in another bin (-19 % at tt), and in the same bin it was still 1.4 % off at ss_cold. W = 4.8 keeps the unit inside the 3 to 5 um bin, whose long devices have a lower output conductance than the 5 to 7 um bin of the earlier 6/12 unit, and the area stays at 72 um2.

Each sink unit has its own switch to its pin and its own dump switch to vdd, both the unit nfet_01v8_lvt W/L = 2/0.5 with nf = 2, so every bit's drain node is held at the same level. The switch gates swing between vss and `dac_bias`, never to vdd. A conducting switch is then a cascode that holds the sink drains at the reference's own level `yr`, set by the 12 switch units `MCAS[11:0]` above the reference sinks, and the dump keeps that level when a bit is off. `yr` is `dac_bias` less the switch's V_GS, and `dac_bias` is the sink gate line `nd` plus the drop across R1 (5 um of res_xhigh_po, 28 mV). Most of `yr` (0.13 to 0.16 V) is the difference of V_GS between the sink and the lvt switch, which moves far less over the corners than a resistor drop: with nfet_01v8 switches and a 20 um R1, `yr` ran from 0.136 V at ss_cold to 0.116 V at ff_hot, the opposite of what the sinks need, and the 0.20 V pin could not be met at ff_hot.

At the lowest pin (0.20 V at code 63, ss_cold, x_i = 0.8) this leaves 72 mV of V_DS - V_dsat on the sinks and 32 mV on the switches. At ff_hot the switch sits at its V_dsat there, and the current is still within 0.3 %, because both devices are in weak inversion and the sink's loss falls with its own V_DS margin.

The bit drivers are a vdd inverter followed by two inverters whose PMOS source and n-well are tied to `dac_bias`. Those PMOS devices are pfet_01v8_lvt (1/0.35). A pfet_01v8 of 1/0.15 has |V_T| = 0.84 V at ss_cold, so with `dac_bias` at 0.63 V it gave 8.5 nA, and bit 5's switch gates took about 10 us to rise after the code changed. The drivers draw no static current.

### Decode

Static CMOS gates on vdd, beside the bit inverters, give the gain core its group and quad enables. `qen_b` is a NAND of d5 and d4 and `qen` its inverse. Each enable is then enk = dk and qen_b, a NAND and an inverter per bit (`MENBP[11:0]`, `MENBN[11:0]`, `MENP[5:0]`, `MENN[5:0]`). For bits 0 to 3 this is dk and not qen, and for the top two bits it reduces to en4 = d4 and not d5 and en5 = d5 and not d4. All devices are minimum size.

| Code | en0 to en3 | en4 | en5 | qen | qen_b |
|---|---|---|---|---|---|
| 1 to 15 | d0 to d3 | 0 | 0 | 0 | 1 |
| 16 to 31 | d0 to d3 | 1 | 0 | 0 | 1 |
| 32 to 47 | d0 to d3 | 0 | 1 | 0 | 1 |
| 48 to 63 | 0 | 0 | 0 | 1 | 0 |

`qen_b` takes a third input, `awake` (the inverse of the port `pd`, from MAWAKEP and MAWAKEN), so the quad is held off while the channel sleeps. The receiver still drives its current through the input devices then, and at codes 48 to 63 the quad's tails, which run from vdd and copy the input current, drew 5 uA from the supply at tt (`doc/failures.md`). With `qen` low the enables follow d0 to d5 as in the table's upper rows. MSLEEP (nfet 1/0.15) holds `dac_bias` at vss while `pd` is high, and `nd` follows it through R1.

### Pull-down

At power-up the receiver pushes up to 40 nA into an input node before the sinks work. Each pin therefore has a pull-down of four nfet 0.6/20 in series (`MPULLP[3:0]`, `MPULLN[3:0]`) with their gates on `start`. With `start` at vdd they sink 0.7 to 0.9 uA at a 0.6 V pin, so the node never charges up, and with `start` at vss they leak below 0.2 pA at ff_hot. The pin sees only the top device's drain, so the pin capacitance hardly moves. W = 0.42 was not used, because its 8 to 20 um bin fails the model's parameter check at ss (Pclm < 0).

While `start` is high, MBYPASS (nfet 8/0.5) shorts R1, so `dac_bias` follows `nd` during the fast charge and the detector in the bias sees the gate line itself. A 2/0.5 bypass was tried first. Its few kOhm let the charging current lift `dac_bias` above `nd`, and the detector and the fast charge then oscillated during the ramp (bias_startup, tt). The bypass opens with `start`, and `dac_bias` then rises by R1's 28 mV.

While the pull-down is on, an input node sits where its diode from S_A carries about 1 uA, roughly 0.15 V below its working level. After `start` falls it recovers with the node's own time constant (about 11 us for 11 pF at code 1).

### Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| d0..d5 | in | code, CMOS levels, d0 the LSB |
| dac_bias | in | 0.96 uA from the bias, pin at 0.58 V (tt) |
| start | in | from the bias. High: pull-downs on, R1 shorted. At vss in normal operation |
| in_p, in_n | inout | sink N x 80 nA each, and about 0.8 uA more while `start` is high |
| en0 to en5 | out | dk and not qen, vdd levels |
| qen, qen_b | out | d5 and d4 and not pd, and its inverse, vdd levels |
| pd | in | the bias block's `sleep`, high to sleep |

## Results

The bias tables below were run before the mirrors were resized for matching (stacked NMOS mirrors, the DAC's own PMOS reference, R1 at 18 um and R2 at 8 um) and were not run again since, so their bias figures (pin voltages, supply current, start-up times) describe the earlier sizes. The resized block is checked in the channel by the sign-off benches (headroom, start-up, gain, gain_mismatch). All figures are schematic with junction areas and no wire loads. The DAC benches feed `dac_bias` from an ideal 0.96 uA source, and the bias benches load `dac_bias` with the real DAC at code 63. Currents are judged against the current that actually enters `iref`, which is 0.84 % below 1 uA at 0.84 V because the bench source has 100 MOhm. This scales I_A and I_B alike.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| cell_ibp error, pin vdd-1.1 to vdd-0.45 V (%) | +0.009 to +0.049 | -0.008 to +0.034 | +0.028 to +0.073 | bias_dc |
| ota_ibp error (%) | +0.029 | +0.013 | +0.050 | bias_dc |
| cell_ibn error, pin 0.3 to 0.9 V (%) | +0.000 to +0.019 | -0.062 to -0.045 | +0.039 to +0.061 | bias_dc |
| ota_ibn error (%) | +0.010 | -0.053 | +0.051 | bias_dc |
| dac_bias error against 0.96 uA (%) | +0.11 | +0.05 | +0.15 | bias_dc |
| dac_bias pin (V) | 0.580 | 0.629 | 0.527 | bias_dc |
| vdd - sa_ref (V) | 0.2872 | 0.2784 | 0.2907 | bias_dc |
| vocm (V) | 0.8531 | 0.8535 | 0.8528 | bias_dc |
| iref pin voltage (V) | 0.836 | 0.914 | 0.755 | bias_dc |
| start after start-up (mV) | 0.001 | 0.000 | 0.080 | bias_dc |
| bias supply current (uA) | 5.16 | 5.04 | 5.35 | bias_dc |

In the start-up bench vdd and `iref` ramp from zero together over 10 us, and times count from the start of the ramp. Three copies of bias and DAC run side by side: one at code 63 with its pins held at 0.6 V and diode loads on the bias outputs, one at code 0 whose held pins carry only the pull-down current, and one at code 1 whose pins drive 4 pF (in_p) and 11 pF (in_n), each with the receiver's 40 nA and 1 GOhm and a pfet_01v8 diode (12.5/2) from an ideal S_A at vdd - 0.28 V. The last three stand for the receiver and the gain core.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| bias outputs within 1 % or 10 mV (us) | 10.6 | 10.6 | 10.5 | bias_startup |
| start at 5 us, vdd at 0.9, 0.81, 0.99 V (V) | 0.897 | 0.612 | 0.989 | bias_startup |
| start falls through vdd/2 (us) | 14.9 | 16.5 | 14.4 | bias_startup |
| DAC current 1 us before that, of its final value (%) | 89 | 90 | 94 | bias_startup |
| code 63 pin current within 1 % (us) | 15.0 | 19.0 | 14.8 | bias_startup |
| pull-down current at 10 us, pin at 0.6 V (uA) | 0.79 | 0.68 | 0.85 | bias_startup |
| pull-down current below 10 nA from (us) | 15.6 | 17.1 | 15.3 | bias_startup |
| code 0 pin current after start-up, the DAC's off switches (pA) | 48 | 49 | 57 | bias_startup |
| in_n at code 1 within 10 mV of its level (us) | 42 | 40 | 44 | bias_startup |
| in_n highest level above its final one (mV) | 0 | 295 (at 6 us) | 0 | bias_startup |

At ss_cold `start` reaches the pull-down's threshold only late in the ramp, so in_n rises to 0.67 V at 6 us before it is pulled back.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| each half against its value at 0.6 V, codes 1, 8, 63, pin 0.20 to 1.3 V (%) | -0.23 to +0.19 | -0.22 to +0.21 | -0.28 to +0.18 | dac_dc |
| value at 0.6 V against N x 80 nA, codes 1, 8, 63 (%) | +0.061, +0.019, +0.013 | +0.050, +0.008, +0.003 | +0.087, +0.030, +0.023 | dac_dc |
| sink V_DS - V_dsat at pin 0.20 V, code 63 (mV) | 76 | 72 | 79 | dac_dc |
| switch V_DS - V_dsat at pin 0.20 V, code 63 (mV) | 16 | 32 | -1 | dac_dc |
| reference sink V_DS - V_dsat (mV) | 83 | 78 | 89 | dac_dc |
| yr (V) | 0.143 | 0.131 | 0.156 | dac_dc |
| in_p capacitance at code 1, pin 0.5 V (fF) | 65 | 68 | 61 | dac_cap |
| sigma of (I_p - I_n)/(I_p + I_n), code 63, 30 samples, seed 7 (%) | 0.072 | | | dac_mismatch |
| wrong decode levels, codes 0 to 63 (revision 3 decode) | 0 | 0 | 0 | dac_decode |
| rng and qen rise into 60 fF, revision 3 decode (ns) | 1.2 | 1.7 | 0.9 | dac_decode |
| pull-down on current, pin 0.3, 0.6, 1.3 V (uA) | 0.49, 0.82, 1.03 | 0.44, 0.70, 0.78 | 0.50, 0.88, 1.25 | dac_pulldown |
| pull-down leakage into a pin at 1.3 V, start at vss (pA) | 0.004 | 0.0001 | 0.19 | dac_pulldown |

The margins come from the drain nodes of every bit and the V_dsat of the bit-0 unit, which stands for all units because they are identical and carry the same current. The leakage is the channel and drain-junction current of the pin-side pull-down device, read with `show` and gmin lowered to 1e-18 S, because the default gmin alone would put 1.3 pA across a 1.3 V junction.

The decks are written for tt. For ss_cold and ff_hot a copy replaces `build/kit/tt.spice` by `build/kit/ss_cold.spice` or `ff_hot.spice` and drops the `.temp` and `vsup` lines, since those headers carry their own, and is run from a folder two levels below the repository (for example `build/ss_cold/`). These headers take res_xhigh_po and MIM capacitance at their high (ss_cold) and low (ff_hot) values, because `build/kit/ss.spice` and `ff.spice` load the nominal resistor and capacitor parameters. The mismatch bench names the PDK library by its absolute path.

## Open points

The yr level rests on the threshold difference between nfet_01v8 and nfet_01v8_lvt. The corners move both together, so a wafer with a slow standard implant and a fast lvt implant (or the reverse) shifts yr by more than the corners show. Those cross corners were not run. The lvt switches' mismatch moves each bit's drain level and is included in the mismatch bench.

With a 100 us supply ramp (tt, run once by hand) the detector trips while vdd is still at 1.3 V, so `start` falls at 73 us with the DAC at 55 % of its current. in_n then stays within 35 mV of its level and settles at 125 us. A timer that also waits for the supply was not tried.

ngspice drops the temperature coefficient of res_xhigh_po. The kit gives about -2.5e-3 per K, so on silicon the resistor parts of the sa_ref drop and of vocm will drift with temperature, by roughly 20 mV and 35 mV at the ends of the range. Those figures are estimates from the coefficient, not runs. The crossings (ss at 1.98 V, ff at 1.62 V) were not run. They move vocm by up to about 0.1 V, because its cancellation relies on the supply and the process moving together.
