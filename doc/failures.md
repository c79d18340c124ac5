# Design failures

Each entry gives what failed, the cause and the fix, or why it is still open.

## Gain at codes 1 and 8 is 31 % and 12 % low

The first gain cell gives a small-signal gain of 0.688, 0.878 and 0.990 times I_B/I_A at codes 1, 8 and 63 (tt, schematic, the first cut's own block bench with ideal neighbours, removed with that cell), against 1 +- 4 %.

Cause: the plan sized the output pair like the input pair and assumed one slope factor for both. For a diode-connected pfet_01v8 with its body on its source, dV_SG/d ln I is 33 mV at 10 pA per square, 45 mV at 1 nA, 56 mV at 10 nA and about 57 mV up to 100 nA per square. At code 1 the input devices carry 40 nA each and the output devices 500 nA, so the two pairs sit on different parts of that curve, and the gain is the ratio of the two slopes. At code 63 the densities are close and the gain holds. A search of input W/L, output W/L and k from 1 to 10 on a numerical model of the kit's diode curve found no sizing with less than about 10 % spread over the three codes.

Fix: revision 3 of the gain cell (`gain_core`, `doc/blocks/gain_core.md`). The input devices are split into a 1/8 segment that is always on and a 7/8 segment that joins at codes 8 and up, so the input side stays between 12.8 and 101 nA per square at every code. The quad is bypassed below code 32, and the output pair follows the quad enable. On the gain core's block bench the gain is 0.991 to 1.004 at code 1, 0.996 to 1.014 at code 8 and 0.995 to 1.000 at code 63 (`benches/core.sp` under `signoff/gain_core.toml`, schematic, ideal neighbours, three corners). This was the second recorded attempt on these rows.

## Quad's EKV sizing makes the error worse

With c = 1/4, the EKV null k = 1/(1 - sqrt(c))^2 = 4 gives 8.7 % peak error at code 63, and the planned W/L of 200 gave 3.6 % at best (k = 8).

Cause: the kit's pfet_01v8 does not follow the EKV sqrt(IC) shape in the range the cell uses (see above).

Fix: the input pair went to W/L 50, which puts the code-63 currents (1 uA to 9 uA) on the flat part of the slope curve, and k was swept at code 63. k = 0.9 gives 0.53 % (cell alone, tt). The quad then improves the peak error by only 2.3 times over the shorted cell, so the stretch row `quad_improvement` is not met.

## OTA common-mode loop had a negative return ratio

The first OTA drove its first-stage PMOS loads from the CMFB. The common-mode loop, broken at cm_p/cm_n, had a negative return ratio at DC (phase -180 degrees at 10 Hz, block bench `benches/block/ota_cmloop.sp`, tt).

Cause: the OTA's inputs are driven only by high-impedance currents, so the input common mode follows the output through R_f. The tail's output conductance turns a rise of the output common mode into more first-stage current, a positive inner loop of gain about 1000 through the high-impedance first-stage common-mode node.

Fix: the first-stage loads take their gates from a resistive midpoint of the first-stage outputs, which makes that node low-impedance to common mode, the tail is long (L = 10 um), and the CMFB sets the second-stage sinks. The loop now has 87 to 91 degrees of margin at every corner.

## DAC bit 0 was 19 % low

With the sink widths scaled per bit, bit 0 was 19 % low at tt and 1.4 % low at ss_cold (block bench `benches/block/dac_dc.sp`).

Cause: the kit's model picks its size bin and its narrow-width threshold term from each device's total width, so devices of different widths do not mirror in their width ratio. The same trap put a W = 8 um mirror device 6 % off a W = 4 um unit in the OTA.

Fix: every DAC sink is the same instance (6/12 um, nf = 2), repeated 2^k times for bit k. Mirror ratios elsewhere use repeated units or widths within one bin.

## Peak error at code 63 is 1.59 % at ss_cold

The whole channel's peak error at code 63 is 0.67 % at tt, 1.59 % at ss_cold and 0.59 % at ff_hot (bench `linearity`, schematic), against 1.5 % at every corner.

Cause: at ss_cold the error is nearly a straight line through zero (-0.54 % at x_i = 0.2, -1.02 % at 0.4, -1.59 % at 0.8), a gain deficit at code 63 and not a curvature. The gain at code 63 is 0.974, 0.988 and 1.011 at ss_cold, tt and ff_hot (bench `gain`). Operating points at x_i = 0 (offset bench with mismatch off) give I_B at 0.972, 0.977 and 0.980 of 1 uA and I_A at 0.990, 0.993 and 0.995 of 63 x 160 nA. Both carry the reference's 0.8 % loss in the bench's 100 MOhm source, and I_B loses about 1.5 % more because the I_B tail runs at 0.31 to 0.33 V of V_SD against 0.9 V on its diode. The rest, a spread of about 3.7 % from ss_cold to ff_hot, comes from the ratio of the input and output pairs' slopes, which run at densities ten times apart at code 63, the same cause as the gain rows at codes 1 and 8. Centering I_B cannot bring the spread inside the limit, since +-1.85 % of gain alone is 1.48 % of full scale at x_i = 0.8. Lowering k trades tt against ss_cold (k = 0.7 gives 0.86 %, 1.38 % and 0.33 %) and was not taken.

Fix: revision 3 keeps the input side and the output pair near the same part of the slope curve at code 63, and the I_B tail now runs at its reference device's V_SD (`doc/blocks/sa_regulator.md`). The gain core's block bench gives 0.20, 0.10 and 0.12 % at tt, ss_cold and ff_hot with k retuned to 0.95 (`benches/core.sp`, schematic). This was the second recorded attempt on this row.

## Start-up at code 1 takes 116 to 199 us

The startup bench settles in 30 to 36 us at code 63, but at code 1 it took 122 us at tt and 197 us at ff_hot, and after 200 us the outputs were still 484 to 683 mV from their level (bench `startup`, x_i = 0.5, schematic).

Cause: the receiver model already pushes 40 nA into in_n at power-up, and nothing sinks it until the DAC's sink gates (about 80 pF) are charged at about 25 us. in_n rises to 2.08 V, where M2's drain junction to the S_A well holds it, and falls back at the net 40 nA into about 4 pF of gate, reaching 0.75 V near 140 us. While in_n is high the quad tail's gate t2 sits at vdd, so the tail is off and p2 falls to 0 V. After in_n returns, t2 must slew 0.65 V on 425 um2 of gate with 5 nA (I2/8), which takes until about 300 us, and h2 then drains at the current of the quad mirror. The outputs sit reversed from 144 to 224 us.

Fix: open. A fast charge of the DAC's gate line was added to the bias block (M24 to M26), which brings the DAC's sinks up at about 16 us instead of 30 us. It shortens the code-1 settling only to 116 us at tt (136 us at ss_cold, 199 us at ff_hot), because in_n already sits at 1.09 V at power-on and at 2.0 V by the end of the supply ramp, before any sink can work, and the gate capacitance it must discharge is accumulated. Experiments with ideal clamps show that a bound on the input nodes within about 0.3 V of their normal level, tracking S_A, together with a tail of a quarter of the gate area, settles in 75 to 110 us. A shorter tail alone cuts the code-1 bandwidth to 51 kHz, and the clamps tried on kit devices acted too late (near 1.75 V) or held in_n at 1.5 V.

## sa_ref cascode out of saturation at ss_cold

The headroom bench at ss_cold gave -21 mV on M9, the NMOS cascode of the bias block's 0.25 uA sa_ref branch (run by hand, schematic).

Cause: that branch's drain node (ga) sits a dense PMOS diode's V_SG below the resistor tap, only 0.34 V above ground at ss_cold, which leaves no room for a cascode over the 2/4 sink.

Fix: the cascode is removed. The sink's V_DS then differs from its reference's, which moves the 0.25 uA by a few percent and sa_ref by about 1 mV. The smallest margin at ss_cold is now 4.5 mV, on a DAC switch at code 63.

## False operating points around res_xhigh_po

Several benches at first voided runs or converged to false states: mismatch samples failed with "out of range for ^" in a res_xhigh_po, one headroom point at ss_cold put the OTA's first stage at 2.6 V on a 1.62 V supply, and one step-bench operating point held both outputs at VDD with the first stage below ground for the whole transient.

Cause: the kit's res_xhigh_po model raises its resistance with the voltage across it. During gmin stepping, nodes that only these resistors and gates hold (the OTA's common-mode sense, R_f, the nulling resistors) swing to absurd voltages, where the model overflows or finds a second, false solution. A 1 TOhm shunt on every node, tried first, made one such solution (-6e8 V on the common-mode sense).

Fix: node sets at the OTA's working point in every deck, `gminsteps=0` so that a missed Newton solve goes to source stepping, and res_high_po for the nulling resistors. Every bench then converges cleanly at every corner, and the step and headroom benches now fail on a stuck or absurd state.

## Loop gain read too high with a single injection

The first stability bench broke the OTA's loops with a series voltage source at its outputs and read 104, 120 and 90 degrees of differential phase margin at tt, ss_cold and ff_hot.

Cause: a voltage injection is only exact where the impedance on the load side is far above the one on the driving side. At the OTA's outputs the 2 pF load is only a few times the output impedance near crossover, so the reading was optimistic by up to 18 degrees against the OTA's own double-injection bench.

Fix: the stability bench uses Middlebrook's double injection (voltage and current) at the OTA inputs, at its common-mode sense inputs and at the regulator's sense pin. It reads 86, 91 and 73 degrees differential and 81 to 82 degrees common mode.

## Drain-switched input segment loads the input node at code 1

With the 7/8 input segment switched in its drain, as planned, its seven idle gates stay on G. The input node then carries 3.70 pF at code 1 (3.87 pF at ss_cold) with the receiver's 1 pF, and the gain core alone reaches only 57 to 62 kHz (`gain_core_ac.sp` on the netlist edited to the drain switch, schematic, three corners). The whole channel adds the OTA's pole and the layout's wiring to that.

Cause: a segment whose drain is open still has its gate on G, and the gate of a unit at the input's V_SG carries about 0.15 pF.

Fix: the segment is switched at its gate. Its drain stays on G, and its gate is parked at S_A while rng is low, so the unit is off and its gate is off the node. The node carries 2.54 to 2.69 pF and the core reaches 84 to 92 kHz.

## Output segment switch too narrow at ss_cold

The output segment's NMOS switch carries up to 0.2 uA into the OTA's virtual ground at 0.85 V, with only 0.77 V of gate drive at ss_cold. At W = 0.5 um the gain at codes 1 and 8 was 0.936 and 0.939 at ss_cold, and at W = 2 um 0.989 and 0.993 (the DC sweep of `benches/core.sp` as a plain block deck, on the netlist with the switch width edited, schematic).

Cause: the switch's drop lowers the V_SD of the three switched output units below that of the five others, and the kit's pfet_01v8 at 10 nA per square still has enough output conductance at low V_SD to move the split.

Fix: W = 8 um, which gives 0.991 and 0.996.

## Output density too high at code 63 for ff_hot

With four of the eight output units on at codes 32 and up (20 nA per square), the peak error at code 63 was 0.55 % at ff_hot against 0.12 % with five (16 nA per square), with the gain at code 63 at 0.989 (the same block deck with one output unit moved to the switched segment in the netlist, schematic).

Cause: at ff_hot the slope rises with ln J across the band, so the output pair's density sets the code-63 gain, and the active quad puts the input side lower in the band than c J1 because the slope bends above 100 nA per square.

Fix: five units stay on (16 nA per square).

## S_A regulator margin with the first cut's compensation

With the first cut's 0.8 pF Miller capacitor and 0.25 uA amplifier tail, and the 3 pF of the revision-3 input wells on `sa`, the regulator's margin at code 1 was 54.5 degrees at tt and 50.2 degrees at ff_hot, with the crossover at 440 to 570 kHz (block circuit of `sa_regulator_loop.sp` with those sizes, schematic).

Cause: at code 1 the pass device carries only about 1.2 uA, so its second pole sits near 1.4 MHz, close to the crossover.

Fix: Cc = 1.8 pF and a tail of about 0.15 uA, which move the crossover near 150 kHz and give 69 to 86 degrees (`sa_regulator_loop.sp`, three corners).

## I_B tail at L = 2 um

With the first cut's 200/2 um I_B devices, the error of I_B against the current on `cell_ibp` was -0.30 % at sb = sa + 50 mV at ff_hot, outside the 0.25 % that the ratio I_B/I_A allows this block.

Cause: output conductance of the short tail. Longer devices fall into other bins of the kit's model and were worse: L = 5, 8 and 12 um (W/L 50) gave -0.33, -0.53 and -0.53 %.

Fix: L = 4 um (200/4), which gives -0.21 % (`sa_regulator_dc.sp`, ff_hot).

## Narrow regulator sinks at ss_cold

The first cut's 1 um and 0.5 um wide NMOS sinks under a 2 um diode carried 17 % and 28 % less than nominal at ss_cold, and the amplifier tail had 9 mV of saturation margin.

Cause: the kit's threshold depends on the device's width, so narrow copies of a wider diode do not mirror in their width ratio (the same trap as the DAC's bit 0).

Fix: every NMOS source of the regulator is a copy of one 4/4 um unit. The tail's margin is now 137 mV at ss_cold (`sa_regulator_dc.sp`).

## DAC switch out of saturation at a 0.20 V pin

With nfet_01v8 switches and the sink drains set by the drop across the reference resistor R1, the conducting switch had 2 mV of V_DS - V_dsat at a 0.20 V pin at ss_cold, and the sink drain level `yr` fell from 0.136 V (ss_cold) to 0.116 V (ff_hot), the wrong way (`dac_dc.sp`, schematic).

Cause: R1's drop moves with the resistor corner, not with the devices' thresholds.

Fix: every sink is a 4.8/15 unit and every switch and dump an nfet_01v8_lvt 2/0.5 unit, and R1 is short, so `yr` comes mostly from the V_GS difference of sink and lvt switch, which tracks the corners. The switch has 32 mV at ss_cold and each half stays within 0.3 % of its 0.6 V value from 0.20 to 1.3 V at every corner. At ff_hot the switch has -1 mV at a 0.20 V pin, which does not occur there (the pin sits at 0.7 V or more), and the current still holds.

## DAC switch gates charged slowly at ss_cold

The pfet_01v8 1/0.15 drivers of the switch gates have |V_T| = 0.84 V at ss_cold but only the 0.63 V of `dac_bias` to work with, so bit 5's gates charged at 8.5 nA and took about 10 us after a code change (`bias_startup.sp`, ss_cold). Fix: pfet_01v8_lvt 1/0.35 drivers, which give 1.3 uA.

## DAC overshoot and detector oscillation at start-up

A 2/2 load on the fast-charge detector gave 0.1 uA instead of 50 nA, so the detector tripped above the final level and the DAC overshot by about 40 % (tt). With a 2/0.5 bypass of R1 the charging current lifted `dac_bias` above the gate line, and the detector and the fast charge oscillated (tt). Fix: a 4/8 load (about 30 nA) and an 8/0.5 bypass (`bias_startup.sp`).

## Pull-down device outside the model's checked range

A 0.42 to 0.55 um wide nfet_01v8 of L = 8 to 20 um fails the model's parameter check at ss (Pclm < 0). The pull-down units are 0.6/20.

## Start-up pull-down ends before a slow supply ramp

With a 100 us supply ramp (tt, run of `bias_startup.sp` with the ramp edited), `start` falls at 73 us, when the DAC carries 55 % of its current, and in_n stays within 35 mV of its level and settles at 125 us. The timer counts from the detector, not from the supply reaching its level. The startup bench now ramps the supply over 100 us as well, under the same row. `start` falls at 71 us at tt and 85 us at ss_cold, and both outputs settle 6.9 and 7.1 us after the ramp ends (code 1, schematic blocks with the extracted core, `signoff sim signoff/torus_vga.toml startup`). The channel is therefore settled soon after the supply is, and the timer still counts from the detector.

## Mismatch samples voided by source stepping

With the revision-3 leaves, every operating point of the channel missed Newton from the benches' node sets and fell back to source stepping, and in 2 or 3 of the 30 offset samples the stepping drove a res_xhigh_po body term into overflow, which voids the run (`signoff sim ... offset --samples 30`, tt, extracted core).

Cause: the node sets held only the OTA's first cut levels (0.7 V on its first stage, which is 0.46 V at ss_cold and 0.97 V at ff_hot), and none of the S_A regulator's, the bias block's or the DAC's nodes. The regulator's amplifier output alone decides whether Newton converges.

Fix: node sets on the bias lines, S_A, S_B, the input nodes, the regulator's amplifier and the DAC's gate line, each a straight line in vdd through the three corners' working points. Every operating point of the benches now converges without source stepping, at every corner and in every sample.

## Headroom bench voided at ss_cold

At ss_cold the headroom bench's operating points at x_i = +-0.8 went to source stepping, which overflowed a res_xhigh_po term, and at codes 7 and 31 the stepping failed outright, so the row had no figure (`signoff sim ... headroom --corner ss_cold`). A DC sweep of x_i needed source stepping at every point as well.

Cause: Newton does not converge from the node sets for the whole channel away from x_i = 0 under the HSPICE-compatible mode.

Fix: the bench runs one transient per code, with x_i held for 100 us at each input and ramped between them, and reads the margins at the end of each hold. It also takes the magnitude of V_DS, because Magic's extraction may swap a device's drain and source, which ngspice then runs in reverse mode with a negative V_DS.

## Stale device cells in the layout build

After a size change the drawn core failed DRC and LVS with hundreds of errors, and it still failed after the change was reverted.

Cause: Magic writes each generated device into its own cell in `build/layout`, and a later run loaded the old cells instead of drawing them anew.

Fix: the layout rule deletes the device cells and the GDS before Magic runs.

## Layout rules met on the way

Setting Magic's units to microns for the whole script made the kit's via generator misread its box size, so it refused every via1 ("Via1 width must be at least 0.26um"); the script switches to microns only while it measures. A single n-tap at the foot of a 17.69 um unit left its top more than 15 um away (LU.3, LU.2), so each row has a second tap above the gate contacts, and the quad's 35.5 um large devices get a vertical tap on each side, whose contacts end 0.5 um short of the horizontal taps to keep licon.2.

## Gain between the specification's codes drifts by up to 8.7 % at ff_hot

The gain sweep over every code (bench `gain_sweep` of `signoff/torus_vga.toml`, extracted core) meets the rows at codes 1, 8 and 63 at every corner, but between them the gain over I_B/I_A reaches 1.087 at code 7 and 1.063 at code 31, and falls to 0.956 at code 32, at ff_hot. At tt it stays between 0.978 and 1.025, and at ss_cold between 0.978 and 1.003. The largest step from code N to N + 1 is 4.60 times its nominal (N + 1)/N at ff_hot, at the 31 to 32 step, against 1.97 at tt and 1.03 at ss_cold (`signoff sim signoff/torus_vga.toml gain_sweep --corner CORNER`). The curve is `doc/plots/gain_codes.png`.

Cause: within each range of the code (1 to 7, 8 to 31 and 32 to 63) the input devices' density rises with the code by up to 7:1 while the output pair's stays fixed. At ff the kit's slope rises by about 4 % per e-fold of density, so the two slopes part by 8.7 %, 5.2 % and 4.1 % over the three ranges, which is the drift measured. The cause has not been checked on a block bench.

Fix: revision 4 of the gain core (`doc/blocks/gain_core.md`). Codes 1 to 47 run binary input groups B0 to B5, each switched at its gate, so every active input unit carries 80 nA at x_i = 0 at every code and the output set O0 sits at the same density. The quad runs only at codes 48 to 63 with group Q and the output set O1. On the schematic core the worst code is 0.989 (code 48) at tt, 0.995 (code 1) at ss_cold and 0.982 (code 48) at ff_hot, and the largest step is 1.42, 1.01 and 1.68 times its nominal (`signoff sim signoff/torus_vga.toml gain_sweep --corner CORNER`, schematic core). The own rows `gain_every_code` and `gain_step_max` are met at every corner, and they are now judged on the drawn revision-4 core (`doc/datasheet.md`).

## Netlisting stopped without a message

After the revision-4 decode was put into `xschem/dac.sch`, xschem exited with status 10 and an empty log, although the netlist it wrote looked right.

Cause: one `lab_pin` line had been duplicated in the edit, and xschem stops on an overlapped instance. The message appears only with `-l logfile`.

Fix: the duplicate was removed. When netlisting fails with an empty log, run xschem again with `-l`.

## Four times the loop area moved the code-63 placement

Giving group Q, the quad devices, O1 and the quad mirrors four times their area at the same W/L (Q units 35.38/5.66 in place of 17.69/2.83) raised the peak error at code 63 from 0.30 % to 0.66 % at tt and 0.70 % at ff_hot, with a quad improvement of 1.6, 2.4 and 4.2 at tt, ss_cold and ff_hot (`signoff sim signoff/torus_vga.toml quad --corner CORNER`, schematic core, k = 0.95 and O1 at 16 nA per square as before).

Cause: the slope is the same at any L, but the longer devices sit in another bin of the kit's model, and the fitted error at tt went from a1 = -0.63, a3 = +0.53 to a1 = -0.55, a3 = +0.14 (% FS), so the old k and O1 density no longer place a1 near -0.48 a3.

Fix: k and the O1 density were swept again (next entry). With k = 0.8 and O1 at 12.8 nA per square the peak error is 0.22 %, 0.11 % and 0.49 % at tt, ss_cold and ff_hot.

## Quad improvement at ss_cold stays below 5

The stretch row `quad_improvement` asks for at least 5 at every corner. The drawn core gives 5.91 at tt, 3.44 at ss_cold and 7.17 at ff_hot (`signoff run signoff/torus_vga.toml`, extracted core), and its schematic 6.05, 3.38 and 7.32. Three attempts are recorded. Each ran the quad bench's netlists at the corner with the widths of Msmall, Mlarge and Moutput changed, and took the peak errors with `measure/post.tcl improvement`.

| Attempt | What was varied | Runs | Best worst-corner improvement |
|---|---|---|---|
| 1 | k from 0.7 to 0.9 (Msmall W 50.5 to 39.3 um) and O1 from 20 to 10.2 nA per square (W 28.3 to 55.3 um), c k = 1/4 | 58 runs | 3.48 at ss_cold (k = 0.8, O1 W 44.2 um) |
| 2 | c k = 1/3 and 1/6 (Mlarge W 53.25 and 106.5 um), k from 0.65 to 0.85, O1 W 44.2 to 55.3 um | 18 runs, ss_cold only | 3.05 at ss_cold |
| 3 | c k = 1/3 and 2/7 (Mlarge W 53.25 and 62.1 um), k from 0.6 to 0.7, O1 W 44.2 to 50.5 um | 54 runs | 2.73 (ff_hot) |

Cause: at ss_cold the shorted cell's own peak error is only 0.29 % to 0.41 %, so a factor of 5 needs a corrected error of 0.06 % to 0.08 %. With a1 and a3 placed against each other the corrected error still has a fifth-order residual of about 0.1 % at |x_i| = 0.7, and a stronger quad that would cut it at ss_cold over-corrects a3 at tt (a3 = +0.3 to +0.6 % FS with the quad against -0.6 to -0.8 without). Attempt 1's best point was kept (k = 0.8, Msmall 44.22/5.66, O1 44.22/5.66, c k = 1/4).

Status: unmet, best figure 3.44 at ss_cold on the extracted core. The row is a stretch row and gates nothing, and it stands in `signoff/pending`.

## Quad well on the input node broke the node-capacitance row

With the code-63 loop at four times its area, the first drawing of revision 4 passed its own sign-off, but the channel on the extracted core gave 4.40 pF on each input node at code 1 against the 4.0 pF row, and 50.7 kHz of bandwidth against 50 kHz (`signoff sim` of the bandwidth bench at tt on a copy of the channel configuration that took the layout, 3.15 pF and 70.5 kHz on the schematic).

Cause: below code 48 the quad was bypassed by tying H and its well P to G. The quad's well now has about 0.59 pF of junction to the substrate a side, which the schematic does not carry, and all of it sat on G.

Fix: below code 48 the quad is held at vss as one island. P and H are pulled to vss, and the small devices' gates, which were wired to G, get their own join switch to G and a pull-down. G then sees only the switches' drains, and the node capacitance on the extracted core is 3.32, 3.39 and 3.26 pF at tt, ss_cold and ff_hot, with 67.1, 71.0 and 65.2 kHz.

## Layout slips in the revision-4 drawing

Three slips were met while drawing the revision-4 core, each found by LVS or by the extracted netlist:

| Slip | Cause | Fix |
|---|---|---|
| Mlarge drawn 4 % narrow (LVS: W = 544 um against 568 um in all) | `expr {71 / 4}` in Tcl is an integer division, so each finger came out 17.0 um wide instead of 17.75 um | every per-finger width is computed with `double()` |
| O1's p and n centroids 8 um apart | the point-symmetric order was chosen by slot, but O1 is split around the narrower O0 units, so the slots are not evenly spaced | the order is chosen by the drawn positions, 1.91 um apart with equal second moments |
| in_p had 47 fF more to sa than in_n | only in_p's track ran next to the sa track | the tracks run gateK_p, in_p, sa, in_n, gateK_n, 274 and 267 fF |

## Second operating point of the core bench at code 1

The core bench with ideal neighbours (`benches/core.sp`) gave a gain of 10.06 at code 1 at ss_cold on the extracted core, where about 0.996 belongs.

Cause: the bench feeds S_B from an ideal 1 uA source, which can also balance with sb at about 2.28 V, above vdd. The parked output set's park switch then conducts into G. Both netlists have both solutions.

Fix: the bench starts sb at vdd - 0.3 V with a node set. In the channel, I_B comes from a PMOS that cannot lift sb above vdd.


## A DC sweep of the mismatch bench left for a false operating point

The first gain_mismatch bench read the gain from a two-point `dc` sweep of x_i. At tt, 7 of 20 mismatch samples gave about -45 % at one code.

Cause: the sweep's second point, started from the first, converged to a solution with the bias block's `pg` at -4127 V and `pb` at +420 V. res_xhigh_po's voltage coefficient makes its resistance fall and then turn negative at a few hundred volts, so R2 has a second, false solution there.

Fix: each level of x_i is an operating point of its own, started from the node sets.

## Node sets fitted as lines through the three corners

At 20 of the 45 points of the process, supply and temperature grid, the gain bench needed source stepping, and at 6 an ngspice error voided the run (revision 4 before this change, `make grid`).

Cause: each node set was a line in vdd through the working points of tt, ss_cold and ff_hot. Those corners move vdd, process and temperature together, so a line through them carries the process and temperature drift of a V_GS as a slope in vdd, and it lands up to 0.3 V off at a crossing. Newton then jumps nodes across the res_xhigh_po feedback resistors far enough to overflow the body expression. Dropping the process-dependent node sets made it worse (every point stepped), and more Newton iterations (itl1 = 2000) let the divergence run further.

Fix, in part: each level is written from the rail it follows, with the middle of its spread as the constant (a PMOS diode's node at vdd less its V_SG, an NMOS diode's at its V_GS, a virtual ground at 0.283 vdd plus a fixed drop). The OTA's cascode bias `vcn`, which had no node set, and the bias block's internal nodes were added, and `benches/core_start.spice` starts the gain core's gate and quad nodes at the levels of the code in force (every channel bench but the step bench, whose code moves). With the mirrors resized for matching, ss_cold (resistors high) then stepped at every code, and the PMOS levels were moved 0.05 V toward the slow, cold end. The grid (`make grid`) now has 40 of 45 points with no stepping. All five others are at -10 C: sf at 1.62 and 1.8 V step, and ss, sf and fs at 1.98 V end in the overflow. Newton there is sensitive to a few tens of millivolts on the PMOS reference's cascode gate `pb` and the sa_ref branch's `ga` (starting those two at their solution is enough), while the PMOS V_SG itself spreads by 0.23 V over the grid, so no fixed constant covers it. Four attempts are recorded here: no process-dependent node sets, more Newton iterations, mid-spread constants, and constants moved toward the slow end. The item stays in `signoff/pending`.

## Longer DAC units took the switches' headroom

A DAC unit of 4.8/20 instead of 4.8/15 (area for matching at code 1) put the DAC switches at -12 mV of V_DS - V_dsat at code 63, ss_cold, x_i = -0.8 (headroom bench), from +32 mV.

Cause: the unit's higher V_GS raises `dac_bias` and with it the switches' source level `yr`, while the pin stays where the gain core puts it.

Fix: the units stay 4.8/15. The I_A sigma at code 1 stays above 0.7 % (about 0.6 % from the single unit per half).

## The sa_ref sink as a series stack of the new mirror

With the bias mirrors changed to 4/40 stacks, the 0.25 uA sink under the sa_ref branch was first drawn as a 2/80 stack (four 2/20 in series). It carried about 12 % more than a quarter of the mirror's current, and vdd - sa rose to 0.308 V at tt, which cost the DAC switches 37 mV of headroom at ss_cold. A 4/80 stack at 0.5 uA with a wider dense diode moved vdd - sa to 0.24 V at tt and 0.27 V at ss_cold, because the V_SG difference no longer cancelled the resistor's drift.

Fix: the sink is again a 2/4 device under its own 8/4 diode, fed with 1 uA from a PMOS copy on `pg`, so the branch runs exactly as before.

## The gain core's starting levels in the step bench

With the code-level starting levels of the gain core in the channel benches' shared file, the step bench at ss_cold ended in the res_xhigh_po overflow at its first operating point (the other benches passed). The bench starts at code 1 like the levels assume, and without them its operating point converged with no stepping.

Fix: the levels are in `benches/core_start.spice`, which every channel bench but the step bench includes.

## Quad tails fed the receiver's current from vdd in power-down

The first power-down cut drew 5.0 uA asleep at code 63 and 0.02 uA at code 1 (tt, powerdown bench). The receiver keeps driving the input nodes while the channel sleeps, and its current flows from one input node into S_A through the input devices' drain junctions and out through the other side's input devices. At codes 48 to 63 the quad's replica reads that current, and the quad's tails, which run from vdd, copied it as 2 I1 into the quad. Fix: `qen_b` in the DAC is a NAND of d5, d4 and `awake`, so the quad is held off at vss while `pd` is high. The channel then draws 0.025 uA at code 63 (tt).

## S_A slewed slowly after waking

The first power-down cut woke in 28.3 us at ss_cold, code 63, and in 33.3 us at code 1 at sf, 1.62 V, -10 C, against 30 us (powerdown bench, schematic blocks with the extracted core). S_A sags while the channel sleeps and falls further while `start` is high, because the pass gate starts at vdd. It then rose at only about 0.07 V/us, which is the regulator's 0.15 uA tail slewing Cc. The input nodes recovered from the pull-down before S_A and S_B did, and S_B's late rise kicked G through the output set's gates, which then settled with G's own slow time constant at code 1. Fix: the regulator's tail gets four more units while `start` is high, and `cell_ibp` is left to drift instead of being pulled to vdd. With the boost alone the two cases woke in 19.7 and 27.8 us, and with both in 19.1 and 16.1 us. Letting `cell_ibp` drift without the boost was tried first and gave no gain (28.26 us at ss_cold, code 63).

A later review found a case these did not cover. With `pd` held high through a 10 us power-up and released at 60 us, code 1 at sf, 1.62 V, -10 C woke in 37.1 us. `cell_ibp` had floated to vdd while asleep from the start, so I_B came back about 8 us after the release, after `start` had fallen. Fix: 1 uA more on `cell_ibp` while `start` is high, so I_B settles while the input nodes are still held. The case now wakes in 21.0 us, and the powerdown bench runs it at every corner.

## The planted OTA-tail fault cannot raise the sleep current

The planted fault `ota_tail_powerdown` removes MTAILOFF, which holds the OTA's tail gate at vss in power-down. In the sign-off run the copy without MTAILOFF draws 0.702 uA asleep at ff_hot, as the circuit does, so the row powerdown_current (1 uA) does not catch it. The bias block already stops the OTA's bias current, and the tail gate decays with it. More to the point, the inputs follow the outputs to vss through R_f, so the NMOS input pair is off and the tail could carry no current even with its gate biased. Open: the fault stays in `signoff/torus_vga.toml` as a listed miss, with its row in `signoff/pending`. The OTA's part of the power-down path is covered by two planted faults that are caught, `ota_bias_powerdown` (5.0 uA asleep at tt) and `ota_kick_powerdown` (24.5 uA at tt).


## Mismatch rows moved with the draw of 30 samples

After the power-down switches were added, the held offset row read 0.537 % (0.5 % asked) and gain_sigma_code1 1.098 % (1 % asked) at tt, against 0.434 % and 0.997 % before. None of the new devices carries current in normal operation, but every added device shifts the order in which the kit draws its mismatch, so the 30 fixed seeds gave a new set of samples. A sigma from 30 samples spreads by about 13 %, and both rows sit within about 10 % of their limits. Fix: the held offset row and the gain-sigma rows take 100 samples, over which the offset sigma is 0.490 % and the gain sigma at code 1 0.948 % (`signoff run signoff/torus_vga.toml`). Both are still close to their limits. A real margin needs less mismatch in the code-63 loop and in the single DAC unit per half at code 1, the largest parts of each (`doc/blocks/gain_core.md`, `doc/blocks/bias_dac.md`).
