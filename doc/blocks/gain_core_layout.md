# Gain core layout

The gain core is drawn by `layout/gain_core.tcl`, one Magic script that places the PDK's own pfet_01v8 and nfet_01v8 generator cells and wires them with plain boxes. `make layout` runs it in batch and writes `build/layout/gain_core.gds` (with the device cells as .mag files beside it), and `signoff run signoff/gain_core.toml` checks that GDS. Every size and pitch is a variable at the top of the script, so a change of W, L or unit count only needs a rerun.

![gain_core layout](../plots/gain_core_layout.png)

The picture is made by `make layout-plot` (`scripts/plot_layout.py`, KLayout with the PDK's layer colours). The block is 94.2 um wide and 163.9 um tall, 15,440 um2.

## Floorplan

The signal runs upwards through the rows. The p side of every pair is on the left of the centre line and the n side on the right, except in the two matched rows, where the sides are interleaved.

| Row, bottom to top | Devices | Well |
|---|---|---|
| Tails | Mtail_p[15:0] as one 16-finger device, Mtaildiode_p, Mtailoff_p, and the n side mirrored | n-well on `vdd` |
| Replica mirrors | Mrmirror, Mrcopy (4/4), the input switches Mgate and Mrgate | substrate, p-tap on `vss` |
| Input row | 16 input units and two replicas between two dummies, with Mpark and Mrpark at the row ends | n-well on `sa` |
| Quad | Msmall_p[7:0] and Mlarge_p[7:0] on the left, the n side on the right | one n-well on `p_p`, one on `p_n` |
| Quad mirrors and switches | Mqmirror, Mqcopy (24/8), Mbypass, Mwell, Moutswitch | substrate, p-tap on `vss` |
| Output row | 16 output units between two dummies | n-well on `sb` |

Each row stands on one baseline. Its source/drain tracks (metal2) run across the top of the active area, and each source or drain stripe gets one via where it crosses its own net's track. The gate tracks run above the gate contacts, and each gate reaches its track by a metal1 stub. Short devices (the switches) are aligned with the top of their row, and their stripes are lengthened downwards to reach the tracks. In the two short substrate rows the tracks run under the devices instead. Nets that leave a row go up or down on metal3 risers in a channel on each side of the block, p-side nets on the left and n-side nets, with `vss`, on the right.

Every n-well has a tap strip under its devices, which the source stripes contact directly, and a second strip above the gate contacts, strapped at both ends to the well net's track. The second strip is needed for the latch-up rule (LU.2 and LU.3, every diffusion within 15 um of a tap), which a 17.69 um unit with a tap only at its foot already breaks. The quad devices are 35.4 um tall, so each quad well also has a vertical tap on each side of its large devices.

## Matched rows

Both rows use the unit pfet_01v8 17.69/2.83 um, one finger. The dummies at the ends have gate, drain and source on the well net, so LVS drops them.

Input row, left to right, between the dummies (S segment, R replica, D diode):

```
Sp Sn Sp Sn Rp Sn Sp Sn Dp Dn Sp Sn Sp Rn Sp Sn Sp Sn
```

The order is point-symmetric, with a p unit at slot i for every n unit at slot 17 - i, and fully interleaved. The eight units that conduct per side at codes 8 to 63 (Mdiode plus Msegment[6:0]) then have their centroid exactly at the row centre on both sides, and their second moments are equal too. The always-on diodes take the two middle slots. The replicas sit at slots 4 and 13, also symmetric about the centre.

Output row, left to right, between the dummies (O for Moutput, E for Moutseg):

```
Op On On Ep En Op Op En On Ep Op On Ep En On Op
```

Five units per side cannot share the row centre in one dimension, so the order was chosen for equal centroids and equal second moments of O_p and O_n, and of E_p and E_n, at the least distance from the centre. The Moutput centroid of both sides lies 0.3 of a pitch left of the centre.

In each quad well the eight large devices (35.38/1.415) stand in the middle, with two columns of two stacked small units on each side, so the small and large devices share one centroid. Note that the generator can only draw a length with an even number of 5 nm grid steps, so the large devices come out with L = 1.42 um. LVS accepts the 0.35 % difference, and the extracted netlist simulates L = 1.42.

## Ports

Ports are labelled on metal in the top cell, on their metal3 riser or, for nets that stay in one row, on their metal2 track. Inner nets carry labels too, so that `h_p`, `p_p` and the others keep their names in the extracted netlist.

| Port | Layer | Row |
|---|---|---|
| vdd | metal2 | tails |
| vss | metal3 | replica mirrors to quad mirrors |
| in_p, in_n | metal3 | replica mirrors to quad mirrors |
| i_p, i_n | metal3 | quad mirrors to output row |
| sa | metal2 | input row |
| sb | metal2 | output row |
| rng | metal3 | replica mirrors to input row |
| qen | metal3 | tails to input row |
| qen_b | metal2 | quad mirrors and switches |

## Results

Sign-off (`signoff run signoff/gain_core.toml`) finds no DRC violation in the PDK's KLayout deck or in Magic's full rules, and netgen matches 124 devices and 11 ports. The configuration has one row, the peak error at code 63 from `benches/core.sp` on the extracted netlist at all three corners, and a goal on the block's area (15,615 um2).

Extracted wiring capacitance (`build/extracted/gain_core.spice`, every capacitor on the net):

| Net | Wiring (fF) | Of which to vss |
|---|---|---|
| in_p / in_n | 129 / 130 | 9 / 8 |
| h_p / h_n | 147 / 151 | 9 / 9 |
| p_p / p_n | 379 / 382 | 165 / 175 |
| sa | 307 | 184 |
| sb | 260 | 155 |

Most of it is coupling between a unit's drain and source stripes and the well junction to the substrate, which Magic extracts as a capacitor to `vss`. Below code 32 the switches join G, H and P into one node per side, and that node then carries 426 fF (p) and 418 fF (n) to other nets. An AC run of the block at 1 kHz (tt) puts the total on `in_p` at 1.37 pF at code 1 on the extracted netlist, against 1.02 pF on the schematic, so with the receiver's 1 pF a side holds about 2.4 pF of the 4.0 pF that the code-1 bandwidth allows.

`benches/core.sp` with ideal neighbours (`signoff sim signoff/gain_core.toml core --corner CORNER`, with `--schematic` for the schematic column):

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Gain, code 1 | tt | 0.9961 | 0.9961 |
| Gain, code 8 | tt | 1.0031 | 1.0031 |
| Gain, code 63 | tt | 0.9953 | 0.9953 |
| Peak error, code 63 (% FS) | tt | 0.200 | 0.203 |
| Peak error, code 63 (% FS) | ss_cold | 0.099 | 0.102 |
| Peak error, code 63 (% FS) | ff_hot | 0.122 | 0.120 |

The deck takes its gains from an AC run and its peak error from a DC sweep. The configuration still sets `reltol=1e-5`, because an earlier form of the deck took the gains as finite differences over steps of 10 nA, which the default tolerances moved by 1.6 % at code 8.
