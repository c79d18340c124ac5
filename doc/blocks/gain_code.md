# Gain-code register

`gain_code` (`rtl/gain_code.sv`) holds the six DAC bits d0..d5. The chip's control logic puts a code on `code_in` and raises `load` for one rising edge of `clk`, and `code` keeps that value until the next load. The DAC's static decode (`rng`, `qen`) follows the bits, so the register is the channel's only clocked logic.

Two codes get special treatment. Code 0 is stored as 1, because I_A = 0 would leave the gain cell with no bias and x_i undefined. Reset sets code 63, the lowest gain (0.099), so the channel starts with its widest input range. The reset is asynchronous, because the DAC must see a defined code from the moment `rst_n` is asserted at power-up, before the control logic's clock runs.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | control logic clock, rising edge, 10 MHz at most |
| rst_n | in | 1 | asynchronous reset, active low, sets `code` to 63 |
| load | in | 1 | `code` takes `code_in` at a rising `clk` edge while high |
| code_in | in | 6 | new gain code N, 0 to 63 (0 is stored as 1) |
| code | out | 6 | gain code to the DAC bits d0..d5, 1 to 63 |

For example, writing 0 after 40 leaves `code` at 1 (I_A = 160 nA, gain 6.25), and asserting `rst_n` in the middle of a write leaves 63 whatever `load` and `code_in` hold. `rst_n` must be released by a reset synchroniser on `clk`, because its release is timed like the data inputs.

## Verification

The `logic` bench (`benches/logic.tcl`) lints the register with `verilator --lint-only -Wall`, where every warning is listed and counted as a failure, and then runs three testbenches in Icarus. The third, `benches/logic/powerdown_tb.sv`, checks the channel model's power-down input, runs in Verilator as well and is described in `doc/blocks/model.md`. The bench's figures are `logic.failures` and `logic.unknown_outputs`, both held to 0 at tt.

The self-checking testbench (`benches/logic/gain_code_tb.sv`) drives the channel model `torus_vga_model` with the register's output, using the committed tt parameters in `model/tt`. Its clock runs at 10 MHz.

| Case | Check |
|---|---|
| reset | `code` is 63 while `rst_n` is low |
| every code | 0 to 63 loaded in turn and read back, 0 reads 1 |
| code 0 | written after 40 reads 1, and the model's output after 60 us matches x_i = i_in / 160 nA |
| load low | `code_in` changes for three cycles with `load` low, `code` holds |
| reset during a load | `rst_n` falls a quarter period before the edge with `load` high: `code` is 63 at once and after the edge, and the first edge after release loads the waiting code |
| code steps | 63 to 32 at x_i = 0.4 (across the quad range edge at 47 to 48), 40 to 20 at 0.35, 31 to 12 at 0.3 and 3 to 6 at 0.8 (inside the binary range), and 50 to 61 at 0.7 (inside the quad range), loaded through the register with i_in held |

After each code step we wait 60 us (the model's pole has a time constant of about 2.2 us) and check the differential output against x_i x 0.8 V. The tolerance is 5 % of the expected value plus 12 mV, because the model's gain factor may be 4 % off 1 at any code (the specification's gain band, taken at every code), R_f at tt is within 1 % of 800 kOhm, and its error terms stay within 1.5 % of full scale (12 mV). The ratio of the outputs at the new and old codes must then equal N_old/N_new, which is the gain law I_B/I_A with i_in held. R_f cancels in the ratio, so its tolerance is the gain band at both codes (8 %) plus the 12 mV taken at each of the two outputs, 12.8 to 14.9 % for these steps. A code wrong by a factor of 2, a step in the wrong direction or a model that ignores the code fails.

The reset testbench (`benches/logic/gain_code_reset_tb.sv`) powers up with the clock stopped and every input unknown, asserts `rst_n` and checks every bit of `code` for x or z with no clock edge, after three clock edges under reset with `load` and `code_in` still unknown, and three edges after release with `load` low. `unknown_outputs` counts the bits that were unknown at any of the three checks, so a synchronous reset gives 6.

The planted fault `tests/faults/logic_code_zero.patch` stores code 0 as it comes. The logic bench then reports 3 failures: code 0 reads back 0, code 0 after 40 reads 0, and the held code is 0 instead of 1.

| Figure | Result | Limit |
|---|---|---|
| logic.failures | 0 | 0 |
| logic.unknown_outputs | 0 | 0 |
| code step 63 to 32, x_i 0.4 to 0.79 | 0.3183 V to 0.6169 V, ratio 1.9382 (law 1.9688) | +-13.7 % |
| code step 40 to 20, x_i 0.35 to 0.7 | 0.2753 V to 0.5637 V, ratio 2.0472 (law 2.0000) | +-14.4 % |
| code step 31 to 12, x_i 0.3 to 0.78 | 0.2418 V to 0.6228 V, ratio 2.5758 (law 2.5833) | +-14.9 % |
| code step 3 to 6, x_i 0.8 to 0.4 | 0.6482 V to 0.3272 V, ratio 0.5048 (law 0.5000) | +-13.6 % |

These figures come from the RTL and the channel model with its tt parameters, in `signoff sim signoff/torus_vga.toml logic --corner tt`. With the fault patched into a copy of the project, the same bench printed `failures = 3`.

## Flow

`make flow` runs `flow/gain_code.tcl`, which takes the register through the stock OpenROAD flow in `$FLOW_HOME` on the sky130hd platform (`flow/config.mk`, `flow/constraint.sdc`) and writes everything under `build/flow`. The flow starts from an empty folder on every run, runs on one thread, and repairs timing at two corners: slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V). These Liberty files lie outside the chip's -10 to 70 C and 1.62 to 1.98 V, and they are the slowest and fastest of the kit's sets near that range. Hold is repaired with a 0.1 ns margin.

The clock is 100 ns. The control logic writes the code at 10 MHz at most, and a code step needs tens of microseconds to settle anyway, so a faster clock would buy nothing. The data inputs and `rst_n` arrive at most 20 ns after the clock edge and at the earliest with it, each output carries 20 fF of DAC bit inverters and wire, and every check has a 5 % derate, early and late.

After routing, the script extracts the layout with OpenRCX and times it in a fresh OpenROAD session for each corner, with only that corner's Liberty loaded, the max RC rules at slow and the min rules at fast, propagated clocks and `set_timing_derate -early 0.95 -late 1.05`. It prints the worst slack of both corners, including recovery and removal of `rst_n`, and the violations listed in the detailed router's DRC report, which it cross-checks with the router's log.

| Figure | Result | Limit |
|---|---|---|
| flow.setup_slack_ns | 75.527 (slow) | >= 0 |
| flow.hold_slack_ns | 0.223 (fast) | >= 0 |
| flow.route_violations | 0 | 0 |
| design area | 513 um2 in a 50 x 50 um die | |

These figures come from the routed and extracted layout in `signoff sim signoff/torus_vga.toml flow --corner tt`. The worst hold path runs from `load` into a register at the fast corner. The flow added seven delay cells on the inputs to meet hold with its margin, because an input may change right at the clock edge while the clock tree adds 0.16 ns (fast) to 0.42 ns (slow) of latency.

LVS of the routed register is not run. The flow's `make lvs` fails as installed, so the GDS in `build/flow` has passed detailed-route DRC and timing, but it has not been compared with its netlist.
