# S_A regulator and I_B source

The `sa_regulator` leaf holds the gain core's input node S_A (`sa`) at `sa_ref`, about vdd - 0.28 V, and sources the output pair's tail current I_B = 1 uA into S_B (`sb`). The regulator is a PMOS pass device from vdd to `sa`, driven by a small Miller-compensated error amplifier. The I_B source is a 1:1 PMOS mirror of the current that the bias block sinks from `cell_ibp`. Its reference device sees the same V_SD as the tail, because a series device holds the reference drain at the level of `sa`, and the gain core keeps `sb` within about 30 mV of `sa`.

## Ports

| Port | Direction | Carries |
|---|---|---|
| vdd, vss | supply | |
| sa | out | S_A force, drain of Mpass. The gain core's input diodes and quad replicas draw 0.16 uA (code 1) to 11.34 uA (code 63) from it |
| sa_sense | in | S_A sense, gate of Mfs. Joined to `sa` at the top level |
| sa_ref | in | S_A target, about vdd - 0.28 V, gate of Mfr |
| sb | out | drain of Mib, I_B into the output pair's common source |
| cell_ibp | in | 1 uA sunk by the bias block, sets I_B. Gate of Mbp and Mib, drain of Mcas |
| cell_ibn | in | 1 uA sourced by the bias block into the NMOS diode Mbn, biases the regulator |
| pd | in | the bias block's `sleep`, high to sleep |
| start | in | from the bias, high for about 6 us after power-up or waking. Switches both boosts on |

## S_A regulator

The load on `sa` is a current sink (the DAC current through the input diodes), so `sa` is a high-impedance node and the pass device Mpass forms the second gain stage. The error amplifier compares `sa_sense` with `sa_ref` in the NMOS pair Mes/Mer with the PMOS mirror Mls/Mlr, and its output `x` drives the gate of Mpass. Both inputs sit only 0.28 V below vdd, where an NMOS pair under a PMOS mirror has no room, so each input first goes through an NMOS source follower (Mfs, Mfr) that shifts it down by one V_GS.

Cc (1.8 pF MIM from `x` to `sa`) splits the poles. The second pole sits at roughly the pass device's gm over the capacitance on `sa`, which is lowest at code 1, where Mpass carries only the load and the bleed. The bleed (Mbleed, 1 uA) keeps that gm up, and the crossover is set near 150 kHz by the amplifier tail (Mtail, about 0.15 uA) and Cc. Note that the gain core's input diodes make the load look larger than the 3 pF of well capacitance near the crossover at code 1, because the gate nodes G (up to 4 pF per side) follow `sa` through the diodes up to gm/C_G, about 90 kHz at code 1. The loop bench therefore runs two loads: a plain sink with 3 pF, and the input segments as diodes with their DAC sinks and 4 pF on each gate node. The diode load is the harder case and gives the lower margins.

With the first cut's compensation (0.8 pF and a 0.25 uA tail), the 3 pF on `sa` left only 50 degrees at code 1 (ff_hot, sink load). A larger Cc and a smaller tail current (about 0.15 uA) moved the crossover from about 500 kHz down to 150 kHz, and the margin at code 1 went up to 73 degrees.

Every NMOS current source is a copy of one unit (W/L = 4/4, 0.25 uA), so the ratios hold over the corners: Mbn has four units, each follower sink one, and Mbleed four. Mtail is the same width at L = 8. The first cut's 1 and 0.5 um wide sinks under a 2 um wide diode carried 17 % and 28 % less than their nominal current at ss_cold, because the threshold depends on the width. The first cut's tail also had only 9 mV of saturation margin at ss_cold. The wider followers and pair raise its drain by about 70 mV, and its lower current density lowers its V_dsat.

## I_B source

Mbp and Mib are identical, with their gates on `cell_ibp`. The series device Mcas sits between Mbp's drain `bd` and `cell_ibp`, and its gate `cg` comes from the diode Mcd, which hangs from `sa` and carries the bleed current. Mcd and Mcas have the same size and carry 1 uA each, so their V_SG are equal and `bd` sits at the level of `sa` (within 2.6 mV at every corner). Mbp then runs at vdd - sa, like Mib, and the mirror is exact at `sb` = `sa`. What remains is Mib's output conductance over the 30 mV that `sb` moves to either side of `sa`.

Matching decides the size (80/16, see below), and the output conductance was the reason for the first cuts' lengths. With the first cut's 200/2 devices the I_B error reached -0.30 % at `sb` = `sa` + 50 mV (ff_hot), and L = 4 um brings it to -0.21 %. Longer devices, which fall into other bins of the kit's model, are worse again: L = 5, 8 and 12 um at W/L 50 gave -0.33, -0.53 and -0.53 % at the same point. These were runs of the DC bench's circuit with only Mbp and Mib changed (schematic, ff_hot). Mcd and Mcas each sit in their own n-well tied to their source (`sa` and `bd`).

## Power-down and wake-up

While `pd` is high, Mpassoff pulls the pass gate `x` to vdd and Mibnoff holds `cell_ibn` at vss, which turns off the amplifier's tail, the followers' sinks and the bleed. An inverter (Minvp, Minvn, minimum size) makes `pd_b`. The pass gate must be held, because the amplifier's output floats once its tail stops, and a 60/0.5 pass device with its gate drifting down would feed the receiver's current from vdd. `cell_ibp` is not pulled. The bias block stops its current, and the 22 pF of Mbp and Mib then drift towards vdd on their own, which leaves them close to their level on waking.

On waking, `x` starts at vdd and S_A has sagged by up to 1 V. The tail's 0.15 uA alone slews S_A through Cc at about 0.08 V/us, which made the wake-up 28.3 us at ss_cold and 33.3 us at sf, 1.62 V, -10 C (`doc/failures.md`). While `start` is high, Mboostswitch therefore adds four more tail units (`Mboost[3:0]`, 1 uA), and S_A is back at its level before `start` falls. The loop then runs at about eight times its normal gm for those few microseconds. The boost is off in normal operation, so the loop that the phase-margin rows measure is the same as before.

The I_B gate line gets a boost of its own. After a sleep, and most of all after a power-up with `pd` high, `cell_ibp` starts near vdd, and its 1 uA from the bias took about 8 us to bring it back (copies of the powerdown bench's deck that save these nodes, schematic blocks with the extracted gain core). S_B then rose after `start` had released the input nodes, and the rise kicked G through the output set's gates, which at code 1 settles slowly (37.1 us to wake at sf, 1.62 V, -10 C with `pd` high through power-up). While `start` is high, Mibboostswitch adds four more bias units (`Mibboost[3:0]`, 1 uA) to `cell_ibp`, so I_B runs at about 2 uA until `start` falls and S_B settles while the input nodes are still held. The same case then wakes in 21.0 us.

## Sizes

| Devices | W/L (um) | Why |
|---|---|---|
| Mpass | 60/0.5, nf 6 | 0.28 V of V_SD at 12.5 uA, still 0.2 V above V_dsat |
| Mfs, Mfr | 16/1 | 0.25 uA each. Wide for a low V_GS, which leaves room for the tail at ss_cold |
| Mes, Mer | 40/1 | weak inversion at 0.08 uA each, low V_GS for the same reason |
| Mls, Mlr | 2/2 | mirror load |
| Mtail | 4/8 | one unit at twice the length, about 0.15 uA, sets the crossover with Cc |
| Mbn, Mks, Mkr, Mbleed | 4/4 units: 4, 1, 1, 4 | 0.25 uA per unit |
| Cc | MIM 30 x 30 | 1.8 pF, 69 degrees at code 1 with the diode load |
| Mcd, Mcas | 10/1 | equal size at equal current, so `bd` sits at `sa` |
| Mboost[3:0], Mboostswitch | 4/4, 1/0.15 | four bias units, 1 uA of extra tail while `start` is high |
| Mibboost[3:0], Mibboostswitch | 4/4, 1/0.15 | four bias units, 1 uA more on `cell_ibp` while `start` is high |
| Mpassoff, Mibnoff, Minvp, Minvn | 1/0.15, 1/0.15, 1/0.15, 0.42/0.15 | power-down |
| Mbp, Mib | 80/16, nf 4 | W/L 5 at 1 uA, moderate inversion (gm/I 15.9 per volt at tt). 1280 um2 each put the pair at 0.37 % |

The I_B source's figures in the results table were run with the earlier 200/4 devices and were not run again. With 80/16 the pair's sigma is 0.37 % instead of 0.51 % (from gm/I at the tt operating point and the kit's 5.856 mV um), and I_B over the 1 uA on `cell_ibp` is checked in the channel by the headroom bench's current-ratio row.

## Testbenches

The decks in `benches/block/` feed the leaf from ideal sources that stand for its neighbours (`sa_regulator_fixture.sp`): 1 uA into `cell_ibn` and out of `cell_ibp`, `sa_ref` at vdd - 0.28 V, and 3 pF of well capacitance on `sa`. The load is either `sa_regulator_sink.sp` (an ideal sink of I_A, plus I_A/8 for the quad replicas from code 32) or `sa_regulator_diodes.sp` (the 1/8 and 7/8 input segments at W/L 50 and L = 2.83 um, the 7/8 segment switched in from code 8, with ideal DAC sinks, the receiver's 1 GOhm and 4 pF per gate node). Each deck builds its circuit once per corner with `circbyline`, because the corner header has to be included by name. They are run from `benches/block` after `make netlist kit`, for example `ngspice -b sa_regulator_loop.sp`.

- `sa_regulator_loop.sp` breaks the loop at `sa_sense` (a 1 MH inductor from `sa`, AC drive through 1 F) and prints the loop gain at DC, the crossover, the phase margin and the gain margin at codes 1, 8 and 63 for both loads.
- `sa_regulator_dc.sp` holds `sb` at `sa` + offset for offsets from -50 to +50 mV and prints `sa` - `sa_ref`, I_B over the 1 uA on `cell_ibp`, the pin voltages, the smallest V_DS - V_dsat of every device over the sweep, and the supply. The units of Mbn and Mbleed are vector instances, which ngspice cannot address by name, so their V_dsat is read on Mks, which has the same gate, source and size.
- `sa_regulator_step.sp` steps the sink from 0.16 uA to 11.34 uA at 20 us and back at 120 us with 10 ns edges, and prints the peak error, the time to settle within 1 mV, and any excursion past the final value after the error has recovered halfway.

## Results

Schematic, with junction areas, ideal neighbours and no wire loads.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Phase margin, codes 1 / 8 / 63, sink load (deg) | 73.0 / 79.4 / 85.3 | 73.5 / 80.0 / 85.6 | 73.0 / 79.1 / 85.0 | sa_regulator_loop |
| Phase margin, codes 1 / 8 / 63, diode load (deg) | 69.1 / 71.4 / 83.0 | 69.4 / 72.4 / 83.6 | 69.2 / 70.9 / 82.4 | sa_regulator_loop |
| Crossover, both loads (kHz) | 141 to 156 | 138 to 152 | 142 to 158 | sa_regulator_loop |
| Gain margin, smallest (dB) | 17.4 | 17.3 | 17.8 | sa_regulator_loop |
| Loop gain at DC (dB) | 76.8 to 77.8 | 76.4 to 78.3 | 76.7 to 77.2 | sa_regulator_loop |
| sa - sa_ref, codes 1 / 8 / 63 (mV) | 1.19 / 0.86 / -0.01 | 1.05 / 0.73 / -0.07 | 1.32 / 0.98 / 0.06 | sa_regulator_dc |
| I_B error at sb = sa (%) | +0.003 | +0.008 | -0.002 | sa_regulator_dc |
| I_B error, sb = sa - 50 mV to sa + 50 mV (%) | -0.197 to +0.147 | -0.186 to +0.151 | -0.212 to +0.147 | sa_regulator_dc |
| bd - sa (mV) | 0.94 | 2.57 | -0.54 | sa_regulator_dc |
| Smallest V_DS - V_dsat (mV) | 181 (Mib) | 137 (Mtail) | 175 (Mib) | sa_regulator_dc |
| cell_ibp pin (V) | 0.855 | 0.589 | 1.133 | sa_regulator_dc |
| cell_ibn pin (V) | 0.550 | 0.595 | 0.503 | sa_regulator_dc |
| Regulator current, besides load, I_B and cell_ibp (uA) | 1.67 | 1.62 | 1.70 | sa_regulator_dc |
| Load step up: peak error (mV), settling to 1 mV (us) | -142, 5.2 | -130, 5.3 | -152, 5.2 | sa_regulator_step |
| Load step down: peak error (mV), settling to 1 mV (us) | +131, 4.1 | +120, 4.2 | +140, 4.1 | sa_regulator_step |
| Excursion past the final value after a step (mV) | 0.0 | 0.0 | 0.0 | sa_regulator_step |

The I_B error and the margins barely move with the code, and the table gives the worst of codes 1, 8 and 63. With the 1 uA of `cell_ibn`, the regulator draws 2.6 to 2.7 uA. The leaf's vdd pin carries that current less the 1 uA of `cell_ibn`, plus the load, I_B and the 1 uA of `cell_ibp` (3.83 uA at code 1 and 15.01 uA at code 63, tt). The `cell_ibp` pin stays inside the range over which the bias block's sink was checked (vdd - 1.1 V to vdd - 0.45 V), with 70 mV to spare at ss_cold.

The step recovers as a single exponential with a time constant near 1 us and does not ring. The 10 ns edges make the peak error far larger than a code step will give, because in the gain core the input nodes must move before the diode currents change.

## Open points

The I_B mirror's mismatch was not simulated. From the kit's coefficient (5.86 mV um) the pair of 800 um2 devices gives about 0.2 mV of sigma in V_T, or roughly 0.6 % of I_B in weak inversion, which scales the gain but not the offset. The crossings (ss at 1.98 V and ff at 1.62 V) and the start-up of the block on its own were not run. The quad replicas are ideal sinks in both loads, and the load step uses only the plain sink.
