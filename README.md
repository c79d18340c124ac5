# torus-vga

torus-vga is a current-mode variable-gain channel on SKY130 for the optical heart-rate receiver of a wrist-worn chip. A differential photocurrent enters a translinear gain core whose input current I_A is set by a 6-bit code in steps of 160 nA. The core copies the input's normalized signal x_i onto an output pair running at I_B = 1 uA, and an OTA with 800 kOhm of feedback per side turns that current into a differential voltage for the ADC. The current gain is I_B/I_A, from 6.25 at code 1 to 0.099 at code 63, and full scale (x = 1) is 0.8 V differential.

At code 63 the input devices reach moderate inversion, where their gate voltage is no longer a clean logarithm of their current. An area-ratioed correction quad (Hauser, *Large-Signal Electronically Variable Gain Techniques*, sections 8.3 to 8.5) sits between the input gates and the output gates and subtracts that error, so the channel's main figure is its linearity at code 63. The kit's pfet_01v8 has a nearly constant slope only from 10 to 100 nA per square, so the core keeps every loop device in that band at every code: a 1/8 input segment runs alone below code 8, the quad is bypassed below code 32, and the output pair drops three of its eight units when the quad is on.

```
 iref 1 uA --> bias --+-- sa_ref, start --> sa_regulator --> S_A (VDD - 0.28 V), I_B 1 uA into S_B
                      |
 d0..d5 -----> dac (2 x N x 80 nA sinks; rng = d3|d4|d5, qen = d5; start pull-down) <-- in_p / in_n <-- receiver
                      |                                   |
                      |    gain_core: input segments 1/8 + 7/8 -> quad pairs (bypassed below code 32) -> output pair
                      |                                                                                    | i_p / i_n
                      +-- vocm, biases --> ota + 2 x rfb (800 kOhm, C_f) --> out_p / out_n (2 pF each)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -10 C to 70 C |
| iref | in | 1 uA reference current into the pin |
| in_p, in_n | in | differential photocurrent, the receiver sinks +x_i I_A/2 from in_p and -x_i I_A/2 from in_n |
| d0..d5 | in | gain code N = 1 to 63 (d0 is the LSB), CMOS levels, I_A = N x 160 nA |
| out_p, out_n | out | V(out_p) - V(out_n) = 0.8 V x_o around vocm = 0.85 V, for a 2 pF load per side |

The leaves are xschem schematics in `xschem/` (bias, dac, gain_core, sa_regulator, ota, rfb), each the source of its block, wired by the hand-written top level `spice/torus_vga.spice`, which also holds the estimated wire loads of the routes between the leaves. The gain core is drawn by the Magic script `layout/gain_core.tcl` and is simulated from its extracted layout. Each block's design note is in `doc/blocks/`.

## Results

The figures below are from `signoff run signoff/torus_vga.toml` at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The gain core is its extracted layout (capacitance only), and every other leaf is its schematic with junction areas and estimated wire loads. x_o is the output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B and I_A taken at their nominal values.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Peak \|x_o - x_i\|, \|x_i\| <= 0.8, code 63 (% FS) | <= 1.5 | 0.30 | 0.11 | 0.15 | met |
| Gain over I_B/I_A, code 1 | 0.96 to 1.04 | 0.994 | 0.991 | 1.000 | met |
| Gain over I_B/I_A, code 8 | 0.96 to 1.04 | 1.002 | 0.996 | 1.011 | met |
| Gain over I_B/I_A, code 63 | 0.96 to 1.04 | 0.995 | 1.000 | 0.997 | met |
| Offset sigma, code 63, 30 samples (% FS) | <= 1.0 (stretch 0.5) | 0.82 | | | met, stretch unmet |
| -3 dB bandwidth, code 1 (kHz) | >= 50 | 73.1 | 76.6 | 71.4 | met |
| OTA differential phase margin (deg) | >= 55 | 85 | 95 | 71 | met |
| OTA common-mode phase margin (deg) | >= 55 | 82 | 82 | 81 | met |
| Supply current, code 63 (uA) | <= 110 | 56.5 | | | met |
| Whole channel, 200 Hz sine at 0.8 FS, code 63 (% FS) | <= 2.0 | 0.31 | 0.11 | 0.17 | met |
| Start-up settling (us) | <= 100 | 24.3 | 27.3 | 23.2 | met |
| Quad improvement, code 63 | >= 5 (stretch) | 4.85 | 3.61 | 24.0 | stretch unmet at tt and ss_cold |
| Model against transistors (pp) | <= 0.3 | | | | model not built |
| Logic bench, reset test, flow slack and violations | | | | | logic not built |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Smallest V_DS - V_dsat, codes 1, 7, 8, 31, 32, 63, x_i = 0 and +-0.8 (mV) | >= 0 | 80.2 | 16.4 | 86.6 | met |
| I_B/I_A against nominal, codes 1, 8, 63 (%) | <= 0.5 | 0.06 | 0.16 | 0.15 | met |
| OTA second stage V_DS - V_dsat at x_i = +-1, code 63 (mV) | >= 0 | 362 | 225 | 407 | met |
| Input-node capacitance at code 1, with the receiver's 1 pF (pF) | <= 4.0 | 3.05 | 3.14 | 2.98 | met |
| Offset sigma, code 1, 30 samples (% FS) | <= 3.0 | 1.04 | | | met |
| Output level after start-up (mV off) | <= 50 | 8.0 | 4.7 | 11.3 | met |
| S_A regulator phase margin, codes 1 / 8 / 63 (deg) | >= 55 | 77 / 79 / 85 | 77 / 80 / 85 | 78 / 79 / 85 | met |
| Code steps up, 1 to 63, 7 to 8, 31 to 32, settling (us) | <= 100 | 6.5 | 8.1 | 5.3 | met |
| Code steps down, 63 to 1, 8 to 7, 32 to 31, settling (us) | <= 100 | 19.8 | 20.1 | 18.8 | met |
| Output common mode after a code step (mV from vocm) | <= 50 | 4.0 | 3.4 | 4.8 | met |

The drawn core has its own configuration, `signoff/gain_core.toml` (kind analog), which checks its DRC in the kit's KLayout deck and Magic's rules, its LVS in netgen and its extraction, and holds the core's peak error at code 63 with ideal neighbours at every corner (0.20, 0.10 and 0.12 % on the extracted layout). It ends in SIGNOFF PASS, at 15,615 um2. What is not built yet (the model, the gain-code logic and its flow, and the planted layout and logic faults) is listed in `signoff/pending`, so the channel's run ends in SIGNOFF OPEN.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make channel` | installs the Debian packages it needs, netlists the schematics, draws the gain core and runs every bench of the channel at the typical corner, printing each figure (it exits non-zero while a row is missed) |
| `make test` | runs the tcltest cases of the peak-error measurement and of the plot scripts' run readers |

`make signoff` runs the whole sign-off at every corner, `make bench-NAME` one bench at tt, `make crossings` the channel's short benches at the crossings of the specification's ranges, and `make layout-plot` renders `doc/plots/gain_core_layout.png`. `make datasheet-runs` runs the benches behind the datasheet's curves (`benches/datasheet.toml`, two simulations at a time), and `make datasheet-plots` draws them into `doc/plots` with gnuplot (Debian package gnuplot-nox).

The project needs the machine's chip tools: ngspice, xschem, Magic, netgen, KLayout, tclsh with tcllib, and `signoff`, the sign-off command, which judges the benches against the locked limits in `signoff/torus_vga.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Documents

| File | Contents |
|---|---|
| `doc/design.md` | design notes: the revision-3 gain core, headroom at the corners, the crossings, simulation facts |
| `doc/blocks/*.md` | each block's circuit, sizes and block-bench figures, and the drawn core's floorplan |
| `doc/design_review.rst` | the review table of the plan, with the test or run for each finding |
| `doc/failures.md` | design failures with cause and fix |
