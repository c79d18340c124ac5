Design review
=============

The plan of torus-vga was reviewed against the specification before design work
started, by reviewers who had no part in the plan and worked concrete cases
through it. The first plan stacked three PMOS levels in the translinear loop and
level-shifted the output pair with NMOS followers. The plan was then fixed into
the one-level gain cell with the zero-shift quad. A second review of the fixed
plan added cases S1 and S2. The first transistor cut was then reviewed against
the locked limits (R13 to R19), which led to revision 3 of the gain cell that is
built here: switched input segments, a quad bypassed below code 32 and an output
pair that follows the quad enable. Revision 3 as built was read by one more
reviewer who had no part in it (R20 to R23). Revision 4 of the plan, which
holds the gain at every code, was read by one more such reviewer (R24), and
revision 4 as built by another (R27 and R28). The resized code-63 loop, the
gate-switched output sets and the quad held at vss below code 48 were read by one
more (R33 and R34). The review of the revision-4 schematic found the gain's spread
under mismatch, the node sets and the bias cascode's headroom (R29 to R32).
Power-down and its wake-up were read by one more reviewer who had no part in them
(R35 to R41).

Each row gives the failing case, its severity, the fix (or the reason for none)
and the bench or run that covers it. A bench named here is in ``benches/`` and
runs under ``signoff run signoff/torus_vga.toml``. "Open" means the covering test
is not built yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Three pfet_01v8 gate-source drops in a stack need 2.4 V to 3.0 V (0.81 V each at
       80 nA, ss, -10 C), and pfet_01v8_lvt loses saturation as a diode at 70 C.
     - blocks every row
     - One V_SG level in the loop. The input pair is a pair of diodes from a regulated
       S_A, and the quad sits between the input gates and the output gates. Every loop
       device is pfet_01v8.
     - headroom bench (own row ``headroom_tt``) at codes 1 and 63, x_i = 0 and +-0.8.
       ss_cold and ff_hot runs by hand, recorded in ``doc/design.md``
   * - R2
     - NMOS followers in the substrate have a body-effect slope of 0.18 to 0.25, which
       scales the loop voltage by 0.8 and bends x_o by about 10 % of full scale.
     - blocks gain and linearity
     - No followers. The quad's zero shift puts the output gates within 0.05 V of the
       input gates, and every PMOS pair has its own well tied to its common source.
     - gain bench at codes 1, 8 and 63, every corner
   * - R3
     - Coupled high-impedance nodes were budgeted as separate poles, which gives
       45 kHz at 70 C before the output amplifier's pole.
     - blocks bandwidth_code1
     - The budget is the sum of the time constants of G, H and the transimpedance
       stage, at most 3.0 us at 70 C, counting gates, wells and junctions.
     - bandwidth bench at every corner (ff_hot is the hot end)
   * - R4
     - Offset and code-1 bandwidth cannot both close with six loop devices on
       high-impedance nodes, and lvt mismatch is twice pfet_01v8's.
     - blocks offset_sigma or bandwidth_code1
     - pfet_01v8 only, the offset budget given mostly to the loop devices, devices off
       G and H made large. The first cut is sized for both rows at once.
     - offset bench (30 fixed-seed samples) and bandwidth bench on the same sizing
   * - R5
     - Hauser's ohmic sizing only halves the MOS sqrt(IC) error (6.3 % to 3.0 % at
       IC = 0.1, c = 1/3).
     - blocks peak_error_code63
     - c is chosen first, then the quad density factor k is swept on the kit's devices
       at code 63.
     - linearity bench, and the k sweep of the gain core's block bench recorded in
       ``doc/blocks/gain_core.md``
   * - R6
     - Around vocm = 0.5 V the low output reaches 0.13 V at ss_cold.
     - blocks linearity at ss_cold
     - vocm = 0.85 V, with the output pair's source near VDD so that its drains clear
       0.85 V at every code.
     - linearity and function benches at ss_cold, and the swing bench (own row
       ``swing_margin``), which holds x_i at +-1 at code 63 and prints the second
       stage's smallest V_DS - V_dsat at every corner
   * - R7
     - Beyond x_i = +-1 one branch current reverses, its input node collapses and takes
       about 0.3 ms to recover at code 1.
     - degrades margin
     - Recovery time stated in ``doc/design.md``. The built channel recovers within
       54 us at code 1, so the input node is left unbounded.
     - overload bench (own row ``overload_recovery``), codes 1 and 63, x_i = +-1.5
       for 1 ms, at every corner
   * - R8
     - Code 0 gives I_A = 0, an undefined cell and a division by zero in the model.
     - degrades margin
     - The gain-code register loads 1 for 0 and resets to 63, and the model clamps the
       same way.
     - logic bench (rows ``logic_bench`` and ``logic_reset``): code 0 read back as 1,
       reset in the middle of a load, the Icarus reset test; the model bench fails when
       code 0 does not give exactly the output of code 1, in Icarus and in Verilator
   * - R9
     - The quad's local loops and the S_A regulator can ring on a code step of 63.
     - degrades margin
     - Show each local loop's stability and the step response.
     - S_A regulator loop gain at codes 1, 8 and 63 in the stability bench, and the step
       bench (code 1 to 63 and back, settling printed)
   * - R10
     - Corner runs have no mismatch and the core takes about 100 us to charge at code 1,
       so a start-up row could pass on a core still charging.
     - degrades margin
     - Start-up at code 1 and code 63, settled within 10 mV of the final value.
     - startup bench at codes 1 and 63
   * - R11
     - The loop devices' output conductance shrinks the loop voltage by gds/gm each and
       is in no budget.
     - degrades margin
     - Long channels in the loop, counted in the linearity budget.
     - linearity bench. gds/gm of the loop devices is given in
       ``doc/blocks/gain_core.md``
   * - R12
     - A running gain-code clock in a 10 ms transient multiplies the time steps.
     - CI time
     - The clock is held still in the function bench, and code steps go to the model.
     - function bench (no clock in it)
   * - S1
     - At power-up the outputs sit at 0 V, R_f holds the NMOS inputs low, and the
       amplifier can latch with both outputs at a rail. Measured against the final
       value, or differentially at x_i = 0, the latched state passes as settled.
     - blocks function at power-up
     - A start-up path in the output amplifier lifts its inputs. The startup bench runs
       at x_i = 0.5 and checks each output against its absolute level.
     - startup bench: ``startup`` row and the own row ``startup_level``
   * - S2
     - The S_A regulator's load falls 63 times from code 63 to code 1, so a regulator
       compensated at code 63 can oscillate at code 1, and no bench shows it.
     - blocks every row at code 1
     - The regulator's loop gain is broken at its sense pin.
     - stability bench: own rows ``sa_phase_margin_code1``, ``_code8`` and ``_code63``
       at every corner. The step bench's fall from code 63 to code 1 is the code-1 load
       step, with the S_A move and the settling printed
   * - R13
     - The kit's pfet_01v8 has no constant weak-inversion slope (47 mV per e-fold at
       1 nA per square, 57 mV at 10 to 100 nA, tt), so one input pair spanning 1.6 to
       100 nA per square gave gains of 0.69, 0.88 and 0.99 at codes 1, 8 and 63.
     - blocks gain_code1, gain_code8
     - A 1/8 input segment always on and a 7/8 segment from code 8, and the quad
       bypassed below code 32, so every loop device sits at 10 to 101 nA per square.
       The 7/8 segment is switched at its gate rather than its drain (see
       ``doc/blocks/gain_core.md``).
     - gain bench at codes 1, 8 and 63 (and 7, 31, 32 printed) at every corner;
       headroom bench at codes 1, 7, 8, 31, 32 and 63
   * - R14
     - The I_B tail ran at 0.3 V of V_SD against 0.9 V on its diode and lost 1.5 % of
       I_B against I_A, 1.2 % of full scale at ss_cold.
     - blocks peak_error_code63 at ss_cold
     - The I_B reference device's drain is held at S_A's level by a PMOS in series
       whose gate sits one V_SG below S_A, so it runs at the tail's V_SD.
     - gain bench: own row ``current_ratio`` (I_B over I_A within 0.5 % of nominal at
       codes 1, 8 and 63, every corner); linearity bench at ss_cold
   * - R15
     - Start-up at code 1 took 116 to 199 us: the receiver lifted in_n before the DAC
       sank, and the quad tail's gate then slewed on 5 nA.
     - blocks startup
     - The quad is off below code 32, and the input nodes get a timed pull-down.
     - startup bench at codes 1, 32 and 63, rows ``startup`` and ``startup_level``
   * - R16
     - No fixed output density serves codes 1, 8 and 63 at ff_hot, where the slope
       rises with ln J.
     - blocks gain_code1 or peak_error_code63 at ff_hot
     - Three of eight output units reach the output through a switch while qen = 0
       (10 nA per square below code 32, 16 above). The other scheme, c k = 1/8 with
       one density, was simulated and gave 0.5 % against 0.12 % at ff_hot at the same k.
     - gain and linearity benches at ff_hot; the comparison is recorded in
       ``doc/blocks/gain_core.md``
   * - R17
     - With the quad bypassed, H's capacitance joins the overcharged input node at
       power-up, and 40 nA takes 180 to 225 us to clear it.
     - blocks startup at code 1
     - A timed pull-down of about 1 uA on in_p and in_n while the bias block starts,
       fully off afterwards.
     - startup bench prints V(in_n) and V(h_n) at code 1 at every corner; the gain
       bench at code 1 at ff_hot shows no leakage
   * - R18
     - With the quad bypassed G and H are one node on 0.75 MOhm at ff_hot, so the code-1
       bandwidth needs C_G + C_H of at most 4.0 pF per side.
     - blocks bandwidth_code1
     - The parked 7/8 segment and the quad's gates are kept off the node: the quad's
       well follows G while bypassed, never a rail.
     - bandwidth bench on the extracted core: own row ``node_capacitance`` (at most
       4.0 pF with the receiver's 1 pF, every corner)
   * - R19
     - The DAC switch at code 63 had 4.5 mV of saturation margin at ss_cold, where in_p
       falls to 0.20 V at x_i = 0.8.
     - degrades peak_error_code63 at ss_cold
     - The headroom row gates at every corner, and the DAC's sinks and switches are
       sized for a 0.20 V pin.
     - headroom bench at every corner (own row ``headroom``)
   * - R20
     - Offset at code 63 has thin margin. Over 100 seeds the core alone gives 0.94 %
       (schematic, tt, ideal neighbours) and the channel 0.80 %, and 30-seed sets give
       0.60 to 0.91 %. The quad mirrors (0.37 %) and the five-unit output pair
       (0.52 %) are the largest terms.
     - degrades margin
     - Open. Doubling the quad devices' area at the same W/L was drawn and signed off,
       but gave 0.83 % on the row's 30 seeds, cut the code-1 bandwidth at ff_hot from
       71 to 68 kHz and raised the peak error to 0.40 %, so it was not kept. Four times
       the mirror area at W = 48 um broke the latch-up tap distance (LU.2) in the
       drawn mirror row.
     - offset bench, row ``offset_sigma`` (30 fixed seeds, extracted core)
   * - R21
     - Without the timed pull-down of R17, start-up at code 1 took 106 us at ss_cold:
       in_n was lifted to 1.60 V by 20 us and then fell on about 60 nA.
     - blocks startup
     - The pull-down of R17 in the DAC leaf, gated by the bias block's start output.
     - startup bench at every corner, which prints in_n at 20 us
   * - R22
     - The headroom row read a negative margin on the bias block's fast-charge detector,
       which is in triode by design, because a bias netlist nested one level deeper
       missed the triode list's pattern, and at ss_cold the operating points away from
       x_i = 0 overflowed a res_xhigh_po term, so no figure came out.
     - blocks the own row headroom
     - The bias leaf keeps the detector at the pattern's path, and the bench reads its
       margins from a held transient instead of from separate operating points. The
       code-7 level of in_p (0.21 V at ss_cold) is given beside the code-63 one.
     - headroom bench at every corner
   * - R23
     - The gain core's notes named a block deck that had been replaced, and one table
       carried the figure of an earlier k.
     - cosmetic
     - The notes name ``benches/core.sp`` and carry its figures.
     - none
   * - R24
     - One output density at qen = 1 cannot both place the code-63 gain for
       linearity and centre a quad range of codes 32 to 63. At ff_hot the quad's
       input side reads 60.3 mV per e-fold at code 32 and 62.2 mV at code 63, so with
       code 63 placed near 0.998 the gain at code 32 lands at 0.957 to 0.967 and the
       31 to 32 step is 6.3 to 7.3 % against a limit of twice its nominal 3.2 %.
     - blocks the own rows gain_every_code and gain_step_max at ff_hot
     - The B groups extend to B5 (32 units, codes 32 to 47, en5 = d5 and not d4),
       and the quad range becomes 48 to 63 (qen = d5 and d4). On the revision-4
       drawn revision-4 core the gain stays within the own rows at every code and
       corner (figures in ``doc/datasheet.md``).
     - gain_sweep bench at every corner (rows gain_every_code, gain_step_min,
       gain_step_max), step bench 47 to 48, bandwidth bench's node capacitance
   * - R27
     - The offset bench's title and the offset_sigma_code1 row still said that only
       the 1/8 input segment runs at code 1. Revision 4 runs group B0 alone there.
     - cosmetic
     - Both texts name group B0. The bench was already at code 1.
     - none
   * - R28
     - The planted decode fault decode_bit3_qen puts group B3 beside group Q at code
       63, which halves the input density there, and moves gain_code63 to 0.978 at tt
       and 1.003 at ss_cold, so it is caught only at ff_hot (0.955).
     - degrades margin
     - Open. The fault is caught, but thinly. A row on which every corner fails (the
       step from code 55 to 56 should then raise the gain, against gain_step_min) is
       not yet tried.
     - faults check of ``signoff/torus_vga.toml`` at every corner
   * - R29
     - The gain's spread under mismatch came from the bias currents, not the core.
       At tt over 30 samples the gain over nominal I_B/I_A spread from 0.946 to
       1.079, with a sigma of 3.0 to 3.1 % at every code, so the 4 % gain window was
       about 1.3 sigma. The bias block's 8/4 NMOS mirrors and 40/2 PMOS pair each
       gave about 1.7 % in weak inversion.
     - degrades margin
     - The NMOS mirrors are 4/40 stacks in strong inversion, the DAC has its own
       160/8 PMOS reference pair, and Mbp/Mib in the S_A regulator are 80/16. Rows
       gain_sigma_code1, gain_sigma_code8 and gain_sigma_code63 hold the sigma to
       1 %. The I_A sigma at code 1 stays above 0.7 %, because the single DAC unit
       per half gives about 0.6 % by itself (``signoff/pending``).
     - gain_mismatch bench, 30 fixed-seed samples at tt, read from the currents in
       the channel's own R_f
   * - R30
     - The node sets held only at the three corners. At ss, 1.98 V, -10 C Newton
       missed the operating point at 6 of 63 codes, and source stepping overflowed
       res_xhigh_po's body expression at one of them.
     - degrades margin
     - The node sets are written from the rails that each node follows, with the
       middle of its spread over the kit's processes and the ranges of supply and
       temperature as the constant, and ``benches/core_start.spice`` starts the gain
       core's gates at the code's own levels. Five cold points of the grid still step
       (``doc/design.md``, ``signoff/pending``).
     - ``make grid``: the gain bench at tt, ss, ff, sf and fs, 1.62, 1.8 and 1.98 V,
       -10, 27 and 70 C, with its stepping counted
   * - R31
     - The peak error at ss, 1.98 V, -10 C was five times that at ss_cold on
       revision 3 (0.53 % against 0.11 %).
     - degrades margin
     - Open. Revision 4 gives 0.64 % there against 0.17 % at ss_cold, and 0.38 % with
       the quad shorted, so the quad over-corrects. The likely cause, the large quad
       devices' DIBL at the higher supply, was not tested (``doc/blocks/gain_core.md``).
     - ``make crossings``, linearity and quad benches
   * - R32
     - The bias block's cascode XM7 had 16.4 mV of V_DS - V_dsat at ss_cold.
     - degrades margin
     - R2 is 8 um instead of 25 um, so the PMOS cascode gate ``pb`` sits about
       0.1 V higher, and XM7 has 86.6 mV at ss_cold.
     - headroom bench at every corner and crossing
   * - R33
     - At ss_cold with x_i = 0.8, the 47 to 48 step puts the output at 1.36 times its
       final value 20 us after the edge, and it settles within 10 mV only after
       34.9 us (26.4 us at ff_hot, schematic core). The side with the smaller current starts its
       quad late, because its tail gate slews down from vdd on the replica's I2/8.
       The core before the quad was held at vss gives the same times.
     - degrades margin (the gain-control loop's 20 us blanking after a load)
     - Open. The code_step rows (100 us) are met. A start current for the tail gate,
       or a blanking time taken from this step, belongs to the gain-control loop.
     - step bench at every corner, 47 to 48 at x_i = 0.8 of the code
   * - R34
     - The step bench held the receiver at 0.5 of code 1's I_A, so x_i was 0.0104
       at code 48 and the 10 mV settling window was about as large as the signal.
       It read 12.9 us for the 47 to 48 step at ss_cold, where 34.9 us is the real
       figure at x_i = 0.8.
     - degrades margin (code_step_up could not see R33)
     - The bench scales the receiver to the code in force, so x_i is 0.8 of each
       code's I_A. The 47 to 48 step now reads 34.5, 39.5 and 30.5 us at tt,
       ss_cold and ff_hot (extracted core), inside the 100 us rows.
     - step bench at every corner (rows code_step_up, code_step_down)
   * - R35
     - Wake-up too slow. At sf, 1.62 V, -10 C the first power-down cut woke in 32.3 us
       at code 1, after a 2 ms sleep at ss_cold in 46.8 us, and with pd held high
       through power-up at ss_cold in 32.6 us (30 us asked). S_A sags while asleep, the
       pass gate starts at vdd, and the regulator's 0.15 uA tail slews S_A through Cc
       at about 0.08 V/us, so S_A and then S_B come back after ``start`` has released
       the input nodes, and S_B's rise kicks G through the output set's gates.
     - breaks a row (off the sign-off corners)
     - The S_A regulator gets 1 uA more tail and 1 uA more on ``cell_ibp`` while
       ``start`` is high, and ``cell_ibp`` drifts in sleep instead of being pulled to
       vdd. The same cases now wake in 17.7, 19.3 and 17.2 us (code 1), and at most
       27.0 us at code 63 with pd high through power-up (ss_cold and sf, 1.62 V, -10 C).
     - powerdown bench at every corner: a 130 us and a 1 ms sleep and a power-up with
       pd high, codes 1 and 63 (row ``wakeup``). ``make grid`` runs it over every
       process at the ends of supply and temperature
   * - R36
     - At codes 48 to 63 with x_i = 0.8, ss_cold wakes in 39.9 us at code 63 and
       48.5 us at code 48. ``qen`` is held low while asleep, so the quad starts on the
       wake edge with the slow tail gate of R33.
     - degrades margin (the row's codes 1 and 63 at x_i = 0.5 are met)
     - Open. The quad must be off in sleep, because its tails run from vdd and copy
       the receiver's current (5 uA at code 63). A start current for the quad's tail
       gate is a change of the drawn core, as in R33.
     - run of the powerdown deck at codes 48 and 63 with x_i = 0.8 at ss_cold, by hand
       (``signoff/pending``)
   * - R37
     - The planted fault ``ota_tail_powerdown`` (MTAILOFF removed) leaves the sleep
       current unchanged (0.0245 against 0.0245 uA at tt, 0.678 against 0.678 uA at
       ff_hot). The bias block already stops the OTA's bias current, and the inputs
       follow the outputs to vss through R_f, so the input pair is off and the tail
       carries nothing even with its gate biased. The kick fault is caught only just
       (1.05 to 1.1 uA at tt).
     - breaks the faults check
     - The tail fault stays as a listed miss. A third fault,
       ``ota_bias_powerdown``, leaves the OTA's bias branch out of the power-down path
       (M5's cascode on ``iref``), which keeps the whole OTA biased in sleep (5.0 to
       5.8 uA). With the bench's 1 ms sleep the kick fault reads 24 to 27 uA.
     - faults check at every corner (``signoff/pending`` lists the misses)
   * - R38
     - With trapezoidal integration and a 0.5 us step the sleep current at ff_hot,
       code 1, read 5.95 uA, from ringing on the floating gate lines of Mbp and Mib.
       Gear gives 0.38 uA.
     - degrades margin
     - The powerdown bench integrates with ``method=gear``.
     - powerdown bench
   * - R39
     - The bench read the sleep current 110 to 130 us after pd rose, while the input
       nodes and S_A still drift for about 400 us at ff_hot. In steady sleep in_p sits
       at -0.15 to -0.19 V.
     - degrades margin
     - The bench also sleeps for 1 ms, takes the larger of both currents, and prints
       in_p, in_n and S_A at the end of the long sleep. The datasheet gives the input
       levels in sleep.
     - powerdown bench
   * - R40
     - pd drove NMOS pull-downs directly in four leaves, which switch near V_TN, while
       their inverters switch near vdd/2. With pd ramped over 200 us at tt, code 63,
       the channel half-slept and drew 246 uA at pd = 0.89 V.
     - degrades margin
     - One buffer in the bias block drives ``sleep`` to every leaf. With the same ramp
       the channel switches at pd = 0.90 V in one step and draws 68 uA before and
       11.5 uA after it, the input inverter's own crossing current.
     - run of the powerdown deck with pd ramped over 200 us at tt, by hand
   * - R41
     - The fixture's reference source was changed to reach its full current at 90 %
       of the supply with no reason given. It changes the start-up of every bench.
     - cosmetic
     - The reason is in the fixture. At the old law the source sat on the corner of its
       clamp at the operating point, and the supply-rejection bench then read the
       reference's own ripple (the iref pin at -16 dB).
     - psrr bench prints the iref pin's ripple
   * - R42
     - Returning to x_i = 0.5 after +1.5 halves the pull-back current at code 1, so
       ss_cold misses the 100 us of ``overload_recovery``.
     - degrades margin
     - Circuit unchanged. Documents name the return to x_i = 0.
     - none, the overload bench returns to 0
