# Gain core layout

The gain core is drawn by `layout/gain_core.tcl`, one Magic script that places the PDK's own pfet_01v8 and nfet_01v8 generator cells and wires them with plain boxes. `make layout` runs it in batch and writes `build/layout/gain_core.gds` (with the device cells as .mag files beside it), and `signoff run signoff/gain_core.toml` checks that GDS. Every W, L, finger count and pitch is a variable at the top of the script, so a change of size only needs a rerun.

![gain_core layout](../plots/gain_core_layout.png)

The picture is made by `make layout-plot` (`scripts/plot_layout.py`, KLayout with the PDK's layer colours). The block is 285.5 um wide and 171.3 um tall, 48,906 um2 against a budget of 50,000 um2.

## Floorplan

The block has seven rows, each on one baseline and centred on the block's vertical axis. Outside the matched rows the p side of every pair is on the left and the n side on the right. Widths are over the tap strips, as drawn by `make layout`.

| Row, bottom to top | Devices | Well | Width (um) |
|---|---|---|---|
| Tails | Mtail[15:0] of each side as one 16-finger device, with Mtaildiode and Mtailoff, in the middle. Mqcopy, Mqmirror, Mrcopy, Mrmirror, Mwell, Mbypass and Mspark of each side on the substrate outside them | n-well on `vdd`, substrate strips on `vss` | 219.1 |
| Groups B5 and B0 | 66 units between two dummies, with Mpark5 and Mpark0 at the well's ends and Mjoin5 and Mjoin0 outside | n-well on `sa` | 268.0 |
| Groups B1 to B4 | 60 units between two dummies, with Mpark1 to Mpark4 and Mjoin1 to Mjoin4 | n-well on `sa` | 254.4 |
| Group Q | 16 units of group Q and the two replicas between two dummies, with Mqpark and Mrpark, and Mqjoin, Mrgate, Msjoin and Mzjoin outside | n-well on `sa` | 270.1 |
| Quad, p side | Msmall_p[7:0] and Mlarge_p[7:0] | n-well on `p_p` | 254.1 |
| Quad, n side | Msmall_n[7:0] and Mlarge_n[7:0] | n-well on `p_n` | 254.1 |
| Outputs | Moutput[4:0] and Mzero[4:0] of both sides between two dummies, with Moutpark and Mzpark, and Moutjoin outside | n-well on `sb` | 231.7 |

The script splits a wide device into the fewest fingers no taller than 19 um (27 um for Moutput, because a third finger would make the output row the widest). The taps above and below each row then keep every diffusion within the latch-up distance without column taps.

| Devices | Drawn as (W/L per finger, um) |
|---|---|
| Minput0 to Minput5 | 1 finger of 17.69/2.83 |
| Minputq, Mreplica | 2 fingers of 17.69/5.66 |
| Msmall | 3 fingers of 14.74/5.66 |
| Mlarge | 4 fingers of 17.75/2.84 |
| Moutput | 2 fingers of 22.11/5.66 |
| Mzero | 2 fingers of 11.06/2.83 (22.12 in all, within the 1 % that LVS allows) |
| Mtail[15:0] of one side | one device of 16 fingers of 25/1 |
| Mqmirror, Mqcopy | 2 fingers of 24/16 |
| Switches, Mtaildiode, Mrmirror, Mrcopy | 1 finger, as in the schematic |

netgen merges parallel fingers and devices before it compares sizes, so the 32 fingers of one side's Mlarge compare as one device of W = 568 um with the schematic's eight devices of 71 um. With Msmall and Moutput each at 20 % below or above their width of 44.22 um (35.38 to 53.06 um), a rerun of the script gives 47,645 to 50,168 um2 and passes DRC and LVS against a netlist with the same change (`signoff run signoff/gain_core.toml --only drc,lvs` on a copy of the project). Msmall then takes two fingers below 38 um. Note that the upper end is 168 um2 over the budget, because the quad and output rows grow with the fingers of Msmall and Moutput.

Each row's devices are aligned with the top of the row. Its tracks (metal2, one net each) run across the top of the diffusion, and each S/D stripe gets one via where it crosses its own net's track. A gate whose net has a track in the row reaches it with a metal1 stub down over its own gate, which needs L of 0.5 um or more. The switches' gates rise to tracks above the pads instead, so the enables run above their rows. Short devices have their stripes lengthened downwards to reach the tracks.

Each group's park switch sits at the end of its own row inside the well, and its join switch in a substrate strip just outside, so a group's gate net never leaves its row. The nets that go from row to row run on metal3 risers in a channel on each side of the block, p-side nets, `sa`, `qen` and `qen_b` on the left and n-side nets on the right. They are in, sgate, zgate, p, h, small, replica, sa, qen and qen_b. The script fills the lanes of a channel in that order of priority (in, sgate, zgate, qen, qen_b, sa, replica, small, then p and h), reusing a lane where two spans do not overlap. in_p and in_n therefore take the innermost lane on their side, where their tracks are shortest, with sgate next to them, and p and h go to the two outermost lanes. In the input rows each of in_p and in_n lies between the sa track and its own side's gate track (`gate5_p in_p sa in_n gate5_n` from the top of the B5 row), so that both see the same neighbours.

Every well and substrate strip has a tap strip under its devices, which the source stripes contact directly, and one above the gate pads, strapped at both ends to the well net's track. This keeps every diffusion within 15 um of a tap (LU.2 and LU.3). Growing the taps of the GDS by 15 um in KLayout (n-taps for PMOS diffusion, p-taps for NMOS) leaves no diffusion uncovered, and only the tails and the Mqmirror pairs reach past 12 um. The substrate strips of the matched rows carry no metal. They reach `vss` through the substrate, which the tails row's strips tie to the vss track.

## Matched rows

Every matched row has a dummy at each end, the same cell as its outer units, with gate, drain and source on the well net, so LVS drops it. In the orders below a token is the group or set and then the side: `5p` is a unit of group B5 on the p side, Q a unit of group Q, R a replica, O an Moutput, Z an Mzero, S an Msmall and L an Mlarge.

The B5 and B0 row is `5p 5n 5n 5p` eight times, then `0p 0n` at the centre, then the first 32 units mirrored. Both sides of B5 are centred exactly. B0 has one unit a side, so each sits half a pitch (1.86 um) off the centre, p to the left.

The B1 to B4 row is this half followed by its mirror image:

```
4p 4n 3n 3p 4p 4n 2n 2p 4p 4n 3n 3p 4p 4n 1n 1p 4p 4n 3n 3p 4p 4n 2n 2p 4p 4n 3n 3p 4p 4n
```

Every group has an even count a side, so every group of either side has its centroid at the row centre. The pairs follow a ruler sequence (B4 in every second pair, B3 in every fourth, B2 in every eighth), so each group spreads over the whole row.

The Q row is `Qp Qn Qn Qp Qp Qn Qn Qp`, then `Rp Rn`, then the first eight mirrored. Group Q is centred on both sides, and each replica lies half a pitch (6.25 um) from the centre.

The output row puts O0 in the middle and splits O1 around it:

```
Op Op On On On   Zp Zn Zn Zp Zp Zn Zn Zp Zp Zn   Op Op Op On On
```

Five units a side cannot share one centroid, so both sets are point-symmetric, with a p unit at slot i for every n unit at slot 9 - i, which makes the second moments of the two sides equal. Of those orders each set takes the one with the smallest centroid offset at the drawn positions. The p and n centroids of O1 lie 1.91 um either side of the centre, and those of O0 0.68 um, p to the left in both.

Each quad row is `S L L S S L L S S L L S S L L S`, so the small and large devices of a side share the row centre.

## Quad bypass

Below code 48 the quad of each side is cut off from its input node, and its island (`p`, `h` and `sgate` of that side) is held at `vss`. Mwell, Mbypass and Mspark do the holding. They sit with the mirrors in the tails row, next to the vss track, and p, h and sgate reach them on their risers. The two switches on the input node itself sit outermost in the Q row's join strips. They are Msjoin, which joins sgate to in from code 48 (qen), and Mzjoin, which joins zgate, the gate net of O0, to in below code 48 (qen_b). The Q row is the top row that in_p and in_n reach, so the input risers span only the B5, B1 to B4 and Q rows, and sgate and zgate carry the connection on up to the quad and output rows. This keeps every p and h wire out of the rows and lanes of the input nets. The extraction below finds less than 0.01 fF between in and p or h of either side.

## Ports

Ports are labelled in the top cell at the top of their riser or at the left end of their track. Inner nets carry labels too, so that `h_p`, `p_p` and the others keep their names in the extracted netlist.

| Port | Layer | Where |
|---|---|---|
| vdd, vss | metal2 | tails row |
| in_p, in_n | metal3 | riser from the B5 row to the Q row |
| i_p, i_n | metal2 | output row |
| sa | metal3 | riser from the B5 row to the Q row |
| sb | metal2 | output row |
| en0, en5 | metal2 | B5 and B0 row |
| en1 to en4 | metal2 | B1 to B4 row |
| qen, qen_b | metal3 | riser from the tails row to the output row |

## Results

Sign-off of the extracted layout (`signoff run signoff/gain_core.toml`) ends in SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC | no violation in the PDK's KLayout deck or in Magic's full rules |
| LVS | 288 devices and 16 ports match |
| Area | 48,906 um2 (goal at most 50,000) |
| core_peak_error at tt, ss_cold, ff_hot | 0.156, 0.096, 0.568 % FS (at most 1.5) |
| Planted fault open_quad_well | caught by LVS |

`benches/core.sp` with ideal neighbours, from the same sign-off run for the extracted column and from `signoff sim signoff/gain_core.toml core --corner tt,ss_cold,ff_hot --schematic` for the schematic column:

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| Gain, code 1 | tt | 0.9918 | 0.9919 |
| Gain, code 8 | tt | 0.9983 | 0.9983 |
| Gain, code 47 | tt | 0.9991 | 0.9991 |
| Gain, code 48 | tt | 0.9901 | 0.9900 |
| Gain, code 63 | tt | 0.9965 | 0.9964 |
| Gain, code 1 | ss_cold | 0.9957 | 0.9959 |
| Peak error, code 63 (% FS) | tt | 0.152 | 0.156 |
| Peak error, code 63 (% FS) | ss_cold | 0.093 | 0.096 |
| Peak error, code 63 (% FS) | ff_hot | 0.569 | 0.568 |

Extracted wiring capacitance of the layout (`signoff extract signoff/gain_core.toml gain_core`, every capacitor on the net in `build/extracted/gain_core.spice`):

| Net | Wiring (fF) | Of which to vss | Largest to another net |
|---|---|---|---|
| in_p / in_n | 487 / 485 | 0 / 0 | 273 / 267 to sa |
| h_p / h_n | 192 / 194 | 10 / 9 | 113 / 115 to p_p / p_n |
| p_p / p_n | 914 / 915 | 597 / 599 | 113 / 115 to h_p / h_n |
| sgate_p / sgate_n | 166 / 169 | 13 / 14 | 76 to p_p / p_n |
| zgate_p / zgate_n | 70 / 66 | 7 / 7 | 23 / 22 to sb |
| sa | 2801 | 1705 | 273 to in_p |
| sb | 824 | 629 | 42 each to ogate_p and ogate_n |

The part to `vss` is mostly the n-well's junction to the substrate, which Magic extracts as a capacitor to `vss` (0.12 fF per um2 of well). Most of in_p's and in_n's wiring is the drain stripes of 71 devices a side (63 units and group Q) and the input tracks, three rows long, over the sa well. The next largest part is the coupling to the groups' own gate nets in the same rows.

Below code 48 Mzjoin joins zgate to in of its side, and at code 1 Mjoin0 adds gate0, so the input node carries 575 fF (p) and 566 fF (n) of wiring to other nets, 280 and 274 fF of it to `sa`. The quad's well and wiring no longer hang on it. From code 48 Msjoin adds sgate, whose 0.17 pF sits mostly on the quad's own nets.

The channel's bandwidth bench at code 1 was run with the extracted core on a copy of `signoff/torus_vga.toml` whose gain_core entry takes `layout = "build/layout/gain_core.gds"` and `parasitics = "c"` (`signoff sim COPY bandwidth --corner CORNER`), and with the core's schematic on `signoff/torus_vga.toml` itself. The node capacitance includes the receiver's 1 pF.

| Corner | c_node_pf, schematic | c_node_pf, extracted | f3db_khz, schematic | f3db_khz, extracted |
|---|---|---|---|---|
| tt | 2.77 | 3.32 | 80.0 | 67.1 |
| ss_cold | 2.85 | 3.39 | 83.7 | 71.0 |
| ff_hot | 2.71 | 3.26 | 78.2 | 65.2 |

Both rows are met at every corner, the node capacitance at most 4.0 pF and the bandwidth at least 50 kHz. The extracted layout adds about 0.55 pF to each input node, which is the wiring above. The plain block deck `benches/block/gain_core_ac.sp` (tt, code 1, ideal neighbours) agrees, with 2.71 pF and 82.9 kHz on the schematic and 3.25 pF and 69.1 kHz with its netlist include pointed at `build/extracted/gain_core.spice`.
