# torus-vga

torus-vga is a current-mode variable-gain channel on SKY130 for the optical heart-rate receiver of a wrist-worn chip. A differential photocurrent enters a translinear gain core whose input current I_A is set by a 6-bit code in steps of 160 nA. The core copies the input's normalized signal x_i onto an output pair running at I_B = 1 uA, and an OTA with 800 kOhm of feedback per side turns that current into a differential voltage for the ADC. The current gain is I_B/I_A, from 6.25 at code 1 to 0.099 at code 63, and full scale (x = 1) is 0.8 V differential at tt.

At code 63 the input devices reach moderate inversion, where their gate voltage is no longer a clean logarithm of their current. An area-ratioed correction quad (Hauser, *Large-Signal Electronically Variable Gain Techniques*, sections 8.3 to 8.5) sits between the input gates and the output gates and subtracts that error, so the channel's main figure is its linearity at code 63. The kit's pfet_01v8 has a nearly constant slope only from 10 to 100 nA per square. Below code 48 the core runs one 80 nA input unit per code step, from binary groups of 1 to 32 units, against an output set at the same current per square, so the gain holds at every code and corner. From code 48 an 8-device group runs with the quad and its own output set, both at four times the unit's area for offset. This is revision 4 of the core, drawn and signed off.

```
 iref, pd ---> bias --+-- sa_ref, start, sleep --> sa_regulator --> S_A (VDD - 0.28 V), I_B 1 uA into S_B
                      |
 d0..d5 -----> dac (2 x N x 80 nA sinks; en0..en5, qen = d5 and d4; start pull-down) <-- in_p / in_n <-- receiver
                      |                                   |
                      |    gain_core: input groups B0..B5 (codes 1-47) or Q + quad pairs (48-63) -> output set O0 or O1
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
| pd | in | power-down, CMOS level, high to sleep: every current stops, the outputs go to vss and the code is kept |
| out_p, out_n | out | V(out_p) - V(out_n) = 0.8 V x_o around vocm = 0.85 V, for a 2 pF load per side |

The leaves are xschem schematics in `xschem/` (bias, dac, gain_core, sa_regulator, ota, rfb), each the source of its block, wired by the hand-written top level `spice/torus_vga.spice`, which also holds the estimated wire loads of the routes between the leaves. The gain core is drawn by the Magic script `layout/gain_core.tcl`, and the channel simulates its extracted layout. The gain-code register `rtl/gain_code.sv` drives d0..d5 and goes through the OpenROAD flow by `flow/gain_code.tcl`. The real-number model `model/torus_vga_model.sv`, with its tt parameters in `model/tt/`, serves the chip's simulations. Each block's design note is in `doc/blocks/`.

## Results

`signoff run signoff/torus_vga.toml` runs every bench at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -10 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low), with the gain core as its extracted layout and every other leaf as its schematic with junction areas and estimated wire loads. It ends in SIGNOFF OPEN: every binding row and every own row is met, the gain over I_B/I_A stays within 1.5 % of 1 at every code and corner, its sigma under mismatch is at most 1 % at codes 1, 8 and 63, the channel sleeps below 1 uA and wakes within 30 us, the model agrees with the transistors, the gain-code register passes its logic bench, reset test and flow, and the faults check catches five of its six planted faults. The sixth, the OTA's tail left out of the power-down path, cannot raise the sleep current in this circuit and stands in `signoff/pending` as a listed miss (`doc/failures.md`). `signoff run signoff/gain_core.toml` checks the drawn core alone (DRC, LVS, extraction, its peak error and a planted layout fault) and ends in SIGNOFF PASS.

| Main figure (extracted core, `signoff run signoff/torus_vga.toml`) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Peak \|x_o - x_i\|, \|x_i\| <= 0.8, code 63 (% FS) | <= 1.5 | 0.14 | 0.17 | 0.61 |
| Gain over I_B/I_A, worst of codes 1 to 63 | 0.96 to 1.04 | 0.989 | 0.995 | 0.985 |
| Gain sigma under mismatch, codes 1 / 8 / 63, 100 samples (%) | <= 1 | 0.948 / 0.770 / 0.718 | | |
| -3 dB bandwidth, code 1 (kHz) | >= 50 | 67.1 | 70.9 | 65.1 |
| Offset sigma, code 63, 30 samples (% FS) | <= 1.0 | 0.537 | | |
| Model against transistors, code 63 (pp) | <= 0.3 | 0.046 | | |
| Supply current asleep, codes 1 and 63 (uA) | <= 1 | 0.028 | 0.228 | 0.702 |
| Wake-up from pd falling (us) | <= 30 | 19.1 | 27.0 | 18.5 |
| Input-referred noise, code 1, 100 Hz to 50 kHz (pA rms) | <= 101.16 | 80.8 | 78.6 | 83.3 |

The datasheet, `doc/datasheet.md`, lists every row with its value at each corner and its run, with the curves, and gives the noise at every code and the supply rejection. The offset stretch row reads 0.537 % at its 30 samples, and 0.490 % over 100, which the own row offset_sigma_held holds at 0.5 %. The quad improvement stretch row is met at tt (10.7) and ff_hot (6.64) but not at ss_cold, where its best figure after three recorded attempts is 3.55 against 5 (`doc/failures.md`). `signoff/pending` also lists I_A's sigma at code 1 (about 0.81 % against the 0.7 % aimed at for each bias current), five cold points of the operating-point grid that still need source stepping (`doc/design.md`), and the slower wake-up at codes 48 to 63 with a large signal (`doc/design_review.rst` R36).

## Use

Two commands set up and run everything on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make channel` | installs the Debian packages it needs, netlists the schematics, draws the gain core and runs every bench of the channel, the model, the logic and its flow at the typical corner, printing each figure (it exits non-zero while a row is missed) |
| `make test` | runs the tcltest cases of the peak-error measurement, the model fit and the plot scripts' run readers |

`make signoff` runs the whole sign-off at every corner, `make bench-NAME` one bench at tt, `make crossings` the channel's short benches, the gain sweep and the quad bench at the crossings of the specification's ranges, `make grid` the gain bench's operating points over every process of the kit, 1.62 to 1.98 V and -10 to 70 C, and `make layout-plot` renders `doc/plots/gain_core_layout.png`. `make datasheet-runs` runs the benches behind the datasheet's curves (`benches/datasheet.toml`, two simulations at a time), and `make datasheet-plots` draws them into `doc/plots` with gnuplot (Debian package gnuplot-nox).

`make flow` takes the register through the OpenROAD flow, and `make model-parameters` writes the model's tt parameter file again from the circuit.

The project needs the machine's chip tools: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, OpenROAD with its flow scripts, tclsh with tcllib, and `signoff`, the sign-off command, which judges the benches against the locked limits in `signoff/torus_vga.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Documents

| File | Contents |
|---|---|
| `doc/datasheet.md` | the datasheet: pins, operating conditions, every row at every corner with its source and run, the curves, and how to include the model |
| `doc/design.md` | design notes: the gain core's revisions, headroom at the corners, the crossings, the operating-point grid, simulation facts |
| `doc/blocks/*.md` | each block's circuit, sizes and block-bench figures, the drawn core's floorplan, the model's fit and the gain-code register |
| `doc/design_review.rst` | the review table of the plan, with the test or run for each finding |
| `doc/failures.md` | design failures with cause and fix |
