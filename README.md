# torus-vga

torus-vga is a current-mode variable-gain channel on SKY130 for the optical heart-rate receiver of a wrist-worn chip. A differential photocurrent enters a translinear gain cell whose input current I_A is set by a 6-bit code in steps of 160 nA. The cell copies the input's normalized signal x_i onto an output pair running at I_B = 1 uA, and an OTA with 800 kOhm of feedback per side turns that current into a differential voltage for the ADC. The current gain is I_B/I_A, from 6.25 at code 1 to 0.099 at code 63, and full scale (x = 1) is 0.8 V differential.

At code 63 the input devices reach moderate inversion, where their gate voltage is no longer a clean logarithm of their current. An area-ratioed correction quad (Hauser, *Large-Signal Electronically Variable Gain Techniques*, sections 8.3 to 8.5) sits between the input gates and the output gates and subtracts that error, so the channel's main figure is its linearity at code 63.

```
 iref 1 uA --> bias --+-- sa_ref --> S_A regulator --> S_A (VDD - 0.28 V)
                      |
 d0..d5 -----> dac (NMOS sinks, 2 x N x 80 nA) <-- in_p / in_n <-- receiver
                      |                               |
                      |    gain_cell: input pair (diodes from S_A) -> quad pairs -> output pair (I_B)
                      |                                                               | i_p / i_n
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

The blocks are leaf xschem schematics in `xschem/` (bias, dac, gain_cell, ota, rfb), wired by the hand-written top level `spice/torus_vga.spice`, which also holds the estimated wire loads. Each schematic is the source of its block, and each block's design note is in `doc/blocks/`.

## Results

All figures below are from the schematic (no layout is drawn yet), from `signoff run signoff/torus_vga.toml`, at the three corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). x_o is the output voltage over R_f I_B, with R_f measured on a replica in the same run and I_B and I_A taken at their nominal values.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Peak \|x_o - x_i\|, \|x_i\| <= 0.8, code 63 (% FS) | <= 1.5 | 0.67 | 1.59 | 0.59 | unmet at ss_cold |
| Gain over I_B/I_A, code 1 | 0.96 to 1.04 | 0.688 | 0.748 | 0.683 | unmet |
| Gain over I_B/I_A, code 8 | 0.96 to 1.04 | 0.876 | 0.935 | 0.847 | unmet |
| Gain over I_B/I_A, code 63 | 0.96 to 1.04 | 0.988 | 0.974 | 1.012 | met |
| Offset sigma, code 63, 30 samples (% FS) | <= 1.0 (stretch 0.5) | 0.84 | | | met, stretch unmet |
| -3 dB bandwidth, code 1 (kHz) | >= 50 | 93.8 | 84.9 | 81.0 | met |
| OTA differential phase margin (deg) | >= 55 | 86 | 91 | 73 | met |
| OTA common-mode phase margin (deg) | >= 55 | 82 | 82 | 81 | met |
| Supply current, code 63 (uA) | <= 110 | 57.3 | | | met |
| Whole channel, 200 Hz sine at 0.8 FS, code 63 (% FS) | <= 2.0 | 0.64 | 1.57 | 0.60 | met |
| Start-up settling (us) | <= 100 | 116 | 136 | 199 | unmet at code 1 |
| Quad improvement, code 63 | >= 5 (stretch) | 1.72 | 0.74 | 7.29 | stretch unmet |
| Model against transistors (pp) | <= 0.3 | | | | model not built |
| Logic bench, reset test, flow slack and violations | | | | | logic not built |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Smallest V_DS - V_dsat (mV) | >= 0 | 69.5 | 4.5 by hand | 64.8 by hand | met, gates at tt |
| Output level after start-up (mV off) | <= 50 | 595 | 683 | 407 | unmet at code 1 |
| S_A regulator phase margin, codes 1 / 8 / 63 (deg) | >= 55 | 69 / 73 / 82 | 72 / 76 / 83 | 66 / 71 / 80 | met |
| Code step 1 to 63 settling (us) | <= 100 | 2.2 | 3.4 | 1.8 | met |
| Code step 63 to 1 settling (us) | <= 100 | 14.0 | 15.1 | 14.0 | met |
| Output common mode after a code step (mV from vocm) | <= 50 | 4.3 | 3.7 | 5.1 | met |

Rows marked unmet are listed in `signoff/pending` with their reason, and `doc/failures.md` gives the cause of each.

## Use

Two commands set up and run everything on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make channel` | installs the Debian packages it needs, netlists the schematics and runs every bench of the channel at the typical corner, printing each figure (it exits non-zero while a row is missed) |
| `make test` | runs the tcltest cases of the peak-error measurement |

`make signoff` runs the whole sign-off at every corner, and `make bench-NAME` one bench at tt.

The project needs the machine's chip tools: ngspice, xschem, tclsh with tcllib, and `signoff`, the sign-off command, which judges the benches against the locked limits in `signoff/torus_vga.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Documents

| File | Contents |
|---|---|
| `doc/design.md` | design notes: the gain cell's sizing, headroom at the corners, simulation facts |
| `doc/blocks/*.md` | each block's circuit, sizes and block-bench figures |
| `doc/design_review.rst` | the review table of the plan, with the test or run for each finding |
| `doc/failures.md` | design failures with cause and fix |
