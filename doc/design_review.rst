Design review findings
======================

The design review of the architecture found twelve failing cases, a second reading of the plan after the stage cell was built found five more (13 to 17), building the sizing tool found three (18 to 20), and the behavioural map three more (21 to 23). The plan's third reading, on the array, stage 2 and the discriminator, found seven (24 to 30, of which 27 comes into this table with the step that covers it), building the array compiler three more (31 to 33), the stage-2 cell three (34 to 36), and the discriminator cell five (37 to 41). The plan's fourth reading, on the auto-zero, the clock and the run time, found seven (42 to 48), of which 46 and 47 come into this table with the clock split, the split itself three more (49 to 51), and wiring the cells together two (52 and 53). This table is the project's own record of them: what fails, how serious it is, the fix that the architecture now carries, and the test or run that covers it. A finding is marked *now* where a test or run of this release covers it, and *later* with the build order step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 28 8

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - When
   * - 1
     - The stage-2 bias error (2.7 uA at one sigma between the array and its PMOS source) breaks confinement, which holds only below 1.5 uA at B = 1.93.
     - serious
     - The array's PMOS bias is a memory auto-zeroed every cycle through the discriminator's second inverter, with a binding confinement_margin row over 40 samples.
     - Transfer bench Monte Carlo and the breakpoint_offset fault. The discriminator's memory copies the drawn array as a diode in phase 2a (doc/discriminator.md). The offset bench with the drawn stage 2 at its input reads the threshold at tt: 24.9 nA without mismatch, and a spread of 350 nA at 3 sigma over eleven samples (finding 41). The cell alone leaves 102 nA at tt and up to 664 nA at ss (finding 39).
     - later, steps 5 and 6
   * - 2
     - An uncascoded stage-1 drain moves by about 0.1 V between sampling and output, which gives 1.6 to 2.3 % of A of linearity error.
     - serious
     - Cascoded memory cells and sources, and a transmission-error line in the sizing report.
     - th_stage is cascoded on both sides. ``python3 -m sokbern.headroom`` gives the DC transmission error at every corner, and tests/test_headroom.py holds it against a second calculation from the output conductance. With the regulated memory cascode and the longer PMOS cascode they are 0.08 to 0.23 % of A at +A (doc/th_stage.md), and the stage bench's stage_linearity row holds the cell within 0.3 % of A. The sizing report has a transmission line per stage and corner, and tests/test_sizing.py holds it at tt against the headroom study (0.150 against 0.12 % of A). The linearity row itself waits for the transfer bench.
     - partly now, linearity at step 6
   * - 3
     - Power-up with every node at 0 V locks the loop at the clip, which the planned start-up bench never saw.
     - serious
     - A DOUT counter reseeds stage 1 after 12 equal decisions, and the start-up bench has four start cases.
     - The behavioural map with the stage's clip at J = 32 uA: a start at plus or minus J stays in the clip for 64 cycles without the counter, and with it the orbit is back in the box from cycle 13 (doc/noise.md, ``python3 -m sokbern.noise_study``). startup_confined and startup_active over cycles 17 to 64 wait for the closed loop.
     - partly now, step 7
   * - 4
     - scipy's default per-segment detrending read bin 1 of the PSD 0.79 dB low.
     - serious
     - The record mean is removed once and Welch runs with detrend=False.
     - tests/test_psd.py: white noise of 2^14 samples spans 0.54 dB against 0.7, a first-order sequence with coefficient 0.5 reads 0.26 dB below its closed form against 0.3, and the patch that puts detrending back makes the white test fail (1.08 dB). All three use seed 0, and the study gives the spread over 50 seeds.
     - now
   * - 5
     - A first-order tap does not whiten enough, and a tap from stage-2 replicas drifts with the trim.
     - serious
     - The second-order tap from a stage-1 copy and two decision-steered sources (finding 26), with B held within 0.02 of 1.93 by an LSB of at most 0.01.
     - The behavioural sweep over B from 1.88 to 1.98 with the tap's weights fixed at those for 1.93: the binding row holds from 1.900 to 1.960 (doc/noise.md). The psd_flatness row with 40 samples waits for the transfer bench.
     - partly now, step 6
   * - 6
     - Map tracking compared MON readings with a characteristic taken through TIN and TOUT, so MON's own gain and offset gave 5 to 8 % of A.
     - serious
     - MON is calibrated against TIN in the same run, and the predicted branch comes from the latched DOUT.
     - The map_tracking row at every corner.
     - later, step 7
   * - 7
     - Open and closed loop loaded the discriminator differently and moved an A source by 3 to 6 %.
     - serious
     - With LOOP = 0 the discriminator drives a replica of stage 1, and the A sources are cascoded.
     - A+ and A- from the transfer bench against the closed-loop map check.
     - later, steps 6 and 7
   * - 8
     - Halving the memory W did not fail settling at any planned corner. It failed only at ss, -40 C and 1.08 V, where the memory node is highest and the NMOS switch weakest.
     - serious
     - ss_cold is a CI corner, and the fault has one entry per stage. The design is not made weaker to catch it.
     - The [[fault]] memory_w_halved_stage1 against spec:settling_stage1 at all six corners, ss_cold included. The stage-2 entry waits for the B array.
     - stage 1 now, stage 2 later
   * - 9
     - 125 bench runs at one core-minute each came to 62 minutes on two cores before DRC, LVS and extraction.
     - serious
     - Each bench run on the extracted netlist stays under 30 core-seconds, measured by a benchmark script, and Monte Carlo runs only where a row asks for samples.
     - ``python3 -m sokbern.benchmark`` and its record in doc/runtime.md, for the settling bench.
     - now for settling, later for the other benches
   * - 10
     - Dumped trim units took the supply budget to 252 to 262 uA.
     - moderate
     - Unselected units are switched off at the gate, and the array's bias comes from the auto-zeroed PMOS memory at the selected code.
     - The sizing report's supply table (230 uA against 250 uA, no dump branch) now; supply_current at every corner later.
     - partly now, steps 4 and 7
   * - 11
     - Both ends of the memory switch sit at VGS(J + i), which moves by 0.1 V over the signal range, so early opening leaves 0.9 % gain error and 0.27 % of A of bow per stage.
     - moderate
     - The sizing tool budgets injection at -A, 0 and +A and carries the remainder into the linearity and offset budgets.
     - ``python3 -m sokbern.hold_error`` separates the held-current error at -A, 0 and +A into switch charge, clock feedthrough, the PMOS source and the memory drain, and tests/test_hold_error.py holds the injection without the dummy against charge over tau. The stage bench's stage_linearity row holds the signal-dependent part after extraction. The sizing report gives the injection at -A, 0 and +A with its signal-dependent part at every corner, and tests/test_sizing.py holds its prediction without the dummy against the hold-error transient at ss_hot (8.80 against 7.23 % of A).
     - now for the stage, linearity at step 6
   * - 12
     - An sg13_lv_pmos of 48/0.5 with one finger gave 17 uA where four fingers gave 221 uA.
     - moderate
     - Fingers of at most 10 um in the gm/ID sweeps, the sizing tool and the layouts.
     - The gm/ID sweeps use 2 um fingers. The sizing tool splits every device into fingers of at most 10 um, th_stage refuses a finger over 10 um (tests/test_th_stage.py), and the layout draws the netlist's fingers (tests/test_layout.py).
     - now
   * - 13
     - Stage 2's memory tracks x[n+1] in phase 2b, so a tap replica tied to its gate makes IOUT the raw iterate for the rest of the cycle, while psd_flatness assumes the phase-1 value.
     - serious
     - The tap has no copy of stage 2 (finding 26). Its copy on stage 1's gate and its two steered sources hold from the falling CLK edge to the next rising edge, and the start-up bench reads IOUT against that edge.
     - The Verilog-A model holds every term of IOUT through phase 2, and its check reads IOUT 2 ns after the falling edge and again before the next rising edge, within 0.206 nA (doc/verilog_a.md). The start-up bench's IOUT reading waits for the macro, and the psd_flatness pending row carries the rule for the circuit.
     - partly now, steps 6 and 7
   * - 14
     - The auto-zero loop has three inversions and two integrating nodes, so with inverter 1's pole it has no phase margin.
     - serious
     - Both inverters are diode-loaded in phase 2a, which leaves the discriminator input as the one slow pole. The sizing tool proves 60 degrees of phase margin and settling within phase 2a at every corner before layout.
     - The inverter loop, built first, had too little gain at DC to hold the input near the trip point (finding 37). The drawn cell copies the array with the memory as a diode through a transmission gate, a loop of one pole and the gate's. The loop-gain run with stage 2 at the input gives 73.2 to 84.8 degrees at 0.82 to 1.12 Grad/s on the schematic at six corners (``python3 -m sokbern.autozero_study``), and the sizing's lines 74.3 to 84.3 degrees. The residual bench leaves at most 14.8 nA at the end of phase 2a on the schematic. The rows autozero_phase_margin and autozero_residual hold it in signoff.
     - now
   * - 15
     - Trimming again inside each corner's run lets every row see a freshly trimmed B, which hides the drift of B with temperature and supply.
     - serious
     - The trim search runs once per process corner and sample at 27 C and 1.2 V, and every row is measured with that code at the corner's own temperature and supply.
     - The stage bench already measures its gain at the corner and again at 27 C and 1.2 V with the same process and sample (stage_gain_drift). The transfer bench's trim search waits for the macro, and the b_trimmed pending row carries the rule.
     - partly now, step 6
   * - 16
     - A reseed of A/4 leads two iterates later to within 8 to 50 nA of the breakpoint, inside the discriminator's dead zone.
     - moderate
     - The recovery counter reseeds at A/3, whose next four iterates stay more than 0.15 A from the breakpoint for B from 1.88 to 1.98.
     - The behavioural map: the next four iterates from A/3 stay at least 0.174 A from the breakpoint for B from 1.88 to 1.98, and the second from A/4 comes to 24.5 nA at 1.93 (doc/noise.md). The counter's circuit waits for the closed loop, and its pending row carries the rule.
     - partly now, step 7
   * - 17
     - The first th_stage held its current with a gain that fell by about 3 % from 1.2 V to 1.08 V at ss, which would move a trimmed B from 1.93 to about 1.82.
     - serious
     - The stage accuracy budget: each stage's gain moves by at most 0.3 % from 27 C and 1.2 V, and its signal-dependent error stays below 0.3 % of A. th_stage now has a hold capacitor of about 510 fF on the memory gate, a regulated memory cascode and a longer PMOS cascode.
     - The stage bench, benches/stage.sp, with the rows stage_gain_drift and stage_linearity at six corners after extraction, the fault dummy_removed, and the split of the error in doc/th_stage.md.
     - now
   * - 18
     - The gm/ID tables of step 1 (5 um fingers, drains from 0.1 V, no body effect) put the memory switch's on-resistance at ss_cold 2.4 times too low against an operating point of the drawn switch, so a switch sized from them would not settle the load.
     - serious
     - The tables use 2 um fingers and a 0.01 V drain, and threshold-rise tables give the body effect. The sizing tool reads them, and its predictions are held against ngspice.
     - tests/test_sizing.py: every device of th_stage and its bench bias within a factor of 1.3 of its operating point at six corners (the switch's on-resistance within 0.80 to 1.02), and the time constant, injection and transmission against transients and the headroom study.
     - now
   * - 19
     - Stage 2's unit carries J2/N = 0.32 uA. Only a 0.4/0.13 um unit keeps the stage-2 node above its cascode's floor, and its current mismatch (40 % at one sigma by the kit's coefficients) spreads the code 15 to 16 step by 2.2 LSB at one sigma.
     - serious
     - The array is held by its reachable set, with a long unit and trim units of 3 x 3 units (finding 24).
     - See finding 24.
     - partly now, b_trimmed at step 6
   * - 20
     - Each output copy is to be cascoded for a pin anywhere from 0.4 to 0.8 V. At ss_hot, 1.08 V and 125 C the PMOS source of s J and its cascode have 0.28 V between VDD and a pin at 0.8 V, and the tables give a PMOS at least about 0.15 V of VDSAT there even in weak inversion.
     - moderate
     - The architecture's pins now hold their current from 0.4 V to VDD - 0.4 V (finding 25).
     - See finding 25.
     - now
   * - 21
     - The architecture's box [d - A+, d + A-] and its confinement margin are exact only with the breakpoint offset d taken at the discriminator input, where the decision compares B x[n] with d. The transfer bench prints the offset referred to the map input. Taken as it is, it puts the box's edge (B - 1) d away from where the orbit goes, so a confined orbit would be stopped for leaving it.
     - moderate
     - The map takes d = B map_offset, and the box and margin use that d.
     - tests/test_noise_map.py: the scaling of the offset, the margin by hand at both signs of d and of A+ - A-, and an orbit started at the top of the box that stays for a margin of +2 nA and leaves on the first step for -2 nA. The study's margin table marks every negative margin as an orbit that left the box and no positive one.
     - now
   * - 22
     - The ideal map at B = 1.93 with the sizing's tap gives 1.06 dB, above the stretch row's 1.0 dB. The worst of eight starts is itself a noisy figure: sixteen sets of eight starts give 0.78 to 1.30 dB at the same B.
     - moderate
     - None. The stretch row gates nothing. The binding row's window, 1.900 to 1.960 on a 0.005 grid, is much wider than the trim's half LSB, and the worst start set keeps 0.2 dB below the binding 1.5 dB.
     - The noise study's sweep and sensitivity tables (doc/noise.md). The row itself waits for the transfer bench.
     - partly now, step 6
   * - 23
     - The start-up case that steps TRIM from code 31 (B = 2.077) to the trimmed code can leave the loop in the clip past cycle 16 if the step comes late, because the counter reseeds only 12 cycles after the orbit leaves the box.
     - moderate
     - The start-up bench steps TRIM by cycle 5. Over 401 starts spread over the box a step after cycle 6 keeps the peak at 100 % of A over cycles 17 to 64, and a step after cycle 7 gives 160 %.
     - The noise study's recovery table. The startup_confined pending row carries the rule for step 7.
     - partly now, step 7
   * - 24
     - The sizing tool's 0.4/0.13 um array unit has 46 % current mismatch at one sigma, so the carry step spreads by 2.6 LSB. Every unit's gate sits on stage 2's node, so area costs time constant, and no plain array holds the carry within 0.5 LSB on every sample at this clock.
     - serious
     - The node's capacitance is spent as unit area with no separate capacitor, longer units are preferred, J2 may rise within the supply table, and the array is held by its reachable set: neighbouring codes at most 0.02 apart on every one of 40 samples. The sizing tool chooses 0.5/0.75 um at J2 = 36 uA with trim units of 3 chains of 3 units (finding 31).
     - The sizing report's unit candidates and choice (doc/array_tables.md). ``python3 -m sokbern.array_unit`` gives sigma_u 12.6 % against 13.4 % predicted and 4.2 % against 4.5 % for the trim unit, held within a factor of 1.5 by tests/test_array_bench.py. On the extracted b_array_5, signoff's array_gap row gives 0.0145 at worst over 40 samples and the carry spread is 0.250 LSB at one sigma against 0.248 predicted (doc/array.md).
     - now
   * - 25
     - A cascoded PMOS output copy cannot reach a pin at 0.8 V at 1.08 V. At ss_hot it has 0.28 V for two devices, -46 mV of headroom by the sizing tool.
     - moderate
     - The output pins hold their current from 0.4 V to VDD - 0.4 V.
     - The sizing report's output stack line meets at six corners, +74 mV at ss_hot at gm/ID 18 /V, and tests/test_sizing.py holds every corner's line.
     - now
   * - 26
     - The tap's x[n] replica took its gate from stage 2's held gate through a switch closed in phase 1. At the start of phase 1 that switch joined a gate holding x[n-1] to the gate holding x[n]. With 8.6 replica units against 294 on the node and 24 mV between the two gates, step 7 of the map-tracking case from 0.3 A moved B x[n] by 1.27 uA, 6.3 % of A, against 2 % per step. A DC transfer never sees it.
     - serious
     - The tap takes x[n] from the map, x[n] = (x[n+1] + A D[n])/B, and draws s (1 - g1/B - g2/B^2) x[n+1] from a copy on stage 1's memory gate with sources of s (g1/B + g2/B^2) A and s (g2/B) A steered by D[n] and D[n-1]. The sizing tool draws the copy as 1 x 3.8/0.13 um, 0.47 % above its weight.
     - tests/test_psd.py::test_figure_with_the_new_tap_is_that_of_the_old_form holds the figure of the ideal map at B = 1.93 equal to the old form's, 1.06 dB, within 1e-9 dB on the same iterates. tests/test_noise_map.py::test_tap_equals_the_second_order_filter_on_the_orbit and tests/test_noise_map.py::test_macro_output_is_the_filter_of_the_iterates hold the tap and the macro's IOUT against s (x[n+1] - g1 x[n] - g2 x[n-1]). tests/test_verilog_a.py::test_model_follows_the_twin_every_cycle holds the model's IOUT, formed from stage 1 and the two decision nodes, within 0.206 nA through phase 2. map_tracking with IOUT read against the tap computed from MON waits for the closed loop.
     - partly now, step 7
   * - 27
     - The plan let the sizing accept 200 nA of injection on the PMOS memory's gate, a fixed shift of the threshold, twice the offset row's 100 nA at 3 sigma.
     - serious
     - The budget is 50 nA.
     - The residual bench prints the shift of the memory's current from the end of phase 2a into phase 2b: 43.8 nA at tt, 38.6 at sf and 47.9 at fs, but 232 and 225 nA at ss_hot and ss_cold and -132 nA at ff_cold, where the switch's PMOS half barely conducts or its NMOS half dominates. The sizing's line gives 57 nA at tt, and tests/test_discriminator.py holds the transient within a factor of 2 of it. The older auto-zero section that feeds the supply table still takes 200 nA (tests/misses.md).
     - partly now, the corners later
   * - 28
     - The stage budget assumed a trim within 0.005 of 1.93 while the array section accepted a code 0.015 away, so trim residual and drift spent the same 0.02 window.
     - serious
     - The window is split into 0.01 of trim residual, neighbouring codes at most 0.02 apart on every sample, and 0.5 % of drift for both stages together.
     - array_gap over 40 samples on the extracted array (0.0145). stage_gain_drift holds stage 1 within 0.3 %. b_drift with stage 2's cell and psd_flatness with the transfer bench come later.
     - partly now, steps 4 second part and 6
   * - 29
     - The settling ceilings had no margin: stage 1 steps by 2A and needs 6.9 tau, and stage 2's 4.8 ns used the whole phase with nothing for the early opening.
     - moderate
     - 6.2 ns for stage 1 and 4.4 ns for stage 2, both ceilings. The sizing tool computes stage 2's as (phase 2b - early edge - non-overlap)/ln(A/eps) = 4.34 ns and aims at it over 1.11, the largest ratio of simulated to predicted tau that th_stage showed.
     - The sizing report's stage-2 tau lines (3.68 ns at ss_hot with the array's extracted wiring per device) and settling_stage1 at six corners. settling_stage2 comes with stage 2's cell.
     - partly now, step 4 second part
   * - 30
     - Does alterparam with reset draw a new mismatch sample?
     - none
     - No change: the plan's own runs kept the sample through alterparam and reset. The array bench steps its codes with alter on the trim sources, which also keeps the sample and saves re-reading the deck.
     - A trial of both on one mismatch sample gave equal B at each of the 17 codes compared (doc/array.md).
     - now
   * - 31
     - A trim unit larger than the fixed unit at the same W/L carries 1.9 to 3.6 fixed units over the corners, not one, because the unit works near weak inversion where the threshold's fall with length sets the current. B would move by several percent with temperature.
     - serious
     - A trim unit is s chains of s units in series, which carries one unit to first order and has 1/s of a unit's mismatch.
     - ``python3 -m sokbern.array_unit``: 0.926 to 0.948 units for the chain form over six corners against 1.892 to 3.627 for one 1.5/2.25 um device with the 0.5/0.75 um unit, and 0.918 to 0.941 against 2.031 to 3.827 for one 1.8/2.25 um device with the 0.6/0.75 um unit of stage 2's cell (doc/array_tables.md), held by tests/test_array_bench.py.
     - now
   * - 32
     - Near weak inversion the long unit's VGS at J2 - A is 0.22 to 0.35 V, while stage 2's regulated memory drain and its cascode need 0.25 to 0.37 V under the input node, so the memory cascode has -116 to -199 mV of headroom.
     - serious
     - The stage-2 cell lets its memory cascode work in triode while sampling, with the regulation still holding the memory drain, and sets the drain at half the memory's current density below the node, a drop that grows with temperature like the memory's saturation voltage.
     - The sizing report's "stage 2 cell: headroom" lines. settling_stage2 and stage2_linearity at six corners (doc/stage2.md). The tables' triode point still misses at ss_cold (tests/misses.md).
     - now
   * - 33
     - The first array floorplan ran a Metal1 track for every net beside every row, which put 453 fF of wiring on MG and 1,537 fF on MG and the GB nets that join it at code 31, against about 1 pF of gates, and took 6,779 um2.
     - serious
     - Rotated units share gate poly along each row, six Metal3 gate tracks run beside a centre spine, and the drains leave at the sides. The sizing takes its wiring per gate device from the extraction.
     - The extracted b_array_5 gives 58 fF on MG and 144 fF with the GB nets in 2,638 um2. tests/test_array_bench.py holds the sizing's 0.3 fF a device within 1.0 to 1.25 times the extraction.
     - now
   * - 34
     - Stage 2's memory gives out nothing in phase 1, so its held current must come from somewhere at the drain voltage where it sampled. A pull-up of the input to VDD left the node there, and closing the switch at the start of phase 2a put 0.2 V on the memory gate and 1 mA through the array, from which the stage did not settle in phase 2.
     - serious
     - J2 stops in phase 1, the input and the node float at their sampled voltages, and a hold cascode on the memory cascode's gate feeds the memory from VDD through a switch at its drain, so that no gate of the regulation is switched.
     - settling_stage2 on the settling bench at six corners (doc/stage2.md).
     - now
   * - 35
     - The long unit's node sits near 0.25 V. Stage 1 giving into it works with its own cascode near triode, and with the node as stage 2's input the settling bench's error2_pct reached 0.243 % of A at ss_hot.
     - moderate
     - A PMOS level shift in common gate on VSS, in a well of its own, holds stage 2's input one VSG above VSS and passes J2 + x to the node.
     - The settling bench with the level shift shorted against the drawn cell, on the schematic (doc/stage2.md).
     - now
   * - 36
     - The trim chains' ratio to the unit moves with temperature, so B at code 16 falls by 0.30 % of B from 27 C to ss_cold at the operating point alone, and b_drift_pct reaches 0.35 % there against the 0.3 % that stage 2 may take.
     - moderate
     - None yet. A trim form whose ratio holds over temperature, or a longer unit that works further from weak inversion, is for the array compiler.
     - The stage-2 bench's b_drift row and the error split (doc/stage2.md). b_drift and b_drift_mismatch stay on the pending list.
     - later, array compiler
   * - 37
     - The loop of phase 2a through the two diode-loaded inverters has little gain at DC. The memory's gm over the input's capacitance is about 3 Grad/s, so the inverters may give only A1 A2 of about 0.1, and the input settles away from inverter 1's trip point by the memory gate's offset over that. At ss_hot and ss_cold the first cell found no operating point near the trip point, and with a replica of the memory on inverter 2 the input moved 60 mV per uA that the array drew off its nominal current.
     - serious
     - The memory copies the array as a diode through a transmission gate in phase 2a, and inverter 1's PMOS puts its trip point at the input's voltage of phase 2a at tt. The branch sources are off and the branch nodes tied to the input while it copies.
     - The two earlier attempts in the loop-gain run (doc/discriminator.md, "Why the memory copies as a diode"), and the drawn cell's rows autozero_phase_margin and autozero_residual at six corners. The trip point matches at tt only (finding 39).
     - now
   * - 38
     - Stage 2 returns to J2 in phase 2a with its own time constant of 2.4 to 4.0 ns (sizing), so after the 11 ns that phase 2a leaves the array still carries e^(-11 ns / tau) of B x[n], 1.0 % at ss_cold and 6.4 % at ss_hot. The auto-zero stores that error, and the threshold of the next decision moves by up to 2.5 uA with the previous iterate.
     - serious
     - The clock split puts phase 2b on CLK low and gives phase 2a 20 ns, and J2 turns on with phase 1's early edge, 3 ns before stage 2's switch closes, which takes the return's error at ss_hot from 0.195 % with a lead of 2 ns to 0.044 % (doc/clocking.md).
     - return_2a, a row of our own configuration at most 0.25 % of B A, on the return bench (benches/return.sp) at six corners after extraction: 0.009 to 0.096 % in ``signoff run signoff/sokbern.toml`` on this release. ``python3 -m sokbern.clock_study`` runs it at other widths and leads (doc/clocking_tables.md).
     - now
   * - 39
     - The drawn discriminator's branches are not yet accurate enough at the corners. At ss the positive branch loses 6 to 7 % of its slope, because the memory stack runs out of headroom when the input rises above stage 1's input. The A sources change by up to 5.4 % of A over 0.2 V of stage 1's input. The copy leaves the input 0.08 to 0.12 V from the trip point at ss and ff_cold, so the cell alone decides at 602 to 664 nA at ss and -430 nA at ff_cold.
     - serious
     - None yet. More headroom for the memory stack at 1.08 V, longer cascodes on the A sources, and a trip point that follows the memory's VSG over temperature.
     - ``python3 -m sokbern.autozero_study --branches`` (benches/branches.sp) at six corners on the schematic (doc/discriminator.md). The transfer bench's linearity, b_agreement and confinement rows will hold them.
     - later, steps 5 and 6
   * - 40
     - The extracted discriminator's held memory gate takes 0.49 fF from inverter 1's output, 1.26 fF from the input and about 0.5 fF from each of AZ and AZB, against 58 fF on the gate. Inverter 1's output swings rail to rail in phase 2b and still slews at the end of phase 2a, since inverter 1 is unloaded there. After extraction the residual bench leaves 135 to 596 nA at five corners against 20 nA, and the memory moves by 1.5 to 4.7 uA once the gate opens, against 44 nA on the schematic at tt.
     - serious
     - None yet. The memory gate needs a route away from inverter 1's output and the input, or a shield, and inverter 1's output must settle within phase 2a without moving the threshold. A diode-connected copy of inverter 1 as its load in phase 2a took the schematic's residual under 2 nA but moved the offset bench's threshold from 24.9 to 189 nA.
     - The residual bench on the extracted cell in the release's signoff run. autozero_residual stays on the pending list.
     - later, step 5
   * - 41
     - The copy leaves the input where the memory's VSG puts it, not at inverter 1's trip point, and both move with mismatch. The test current must charge the input's 560 fF through the difference within phases 2b and 1, so the threshold spreads by 117 nA at one sigma over eleven samples, 350 nA at 3 sigma against the offset row's 100 nA.
     - serious
     - None yet. The input must sit at the trip point after phase 2a on every sample, for instance by an inverter 1 that is auto-zeroed on a coupling capacitor in phase 2a, and the input capacitor that the copy loop needs must shrink.
     - ``python3 -m sokbern.offset_study --samples 12`` on the schematic at tt, eleven samples (one failed with a time step too small), doc/discriminator.md.
     - later, step 5
   * - 46
     - With CLK at 50 % duty no split of 40, 24 and 30 ns lies on CLK's edges, so at least one edge is a delay, and a delay 15 % slow at ss leaves phase 2b 27 ns, 5.9 tau at the 4.4 ns ceiling, 0.27 % of A against 0.2 %.
     - serious
     - Every edge is a CLK edge or one delay after one. Phase 2b fills CLK low and carries no delay, and phases 1 and 2a share CLK high with one delayed edge between them. The widths live in benches/clock.inc, which every deck reads, and the sizing's section "clock split" holds each stage's tau against the ceiling that the narrowest width gives.
     - doc/clocking.md, the return row and the settling rows at the split, and the sizing report. The split leaves the delayed edge only 1 ns either way (finding 49). The generator's own bench waits for its cell.
     - now, and step 6 for the generator
   * - 47
     - CI cannot hold the macro's benches at today's cost per cycle. The transfer bench needs about 75 cycles a sample, about 200 s at 2.7 s a cycle of stage 2 alone, so 8,100 core-seconds for 40 samples at tt, and the startup bench's 1,536 cycles add about 4,150, against 19,200 core-seconds for 60 minutes on 8 cores with a third spare.
     - serious
     - One table of core-seconds in the benchmark, with CI's core count stated, and the array's instance count as the lever.
     - doc/runtime.md: `make benchmark` times every deck of the signoff configuration at six corners, and the table of steps 5 to 7 sums them with the estimates for the benches not built yet.
     - now, and steps 6 and 7 for their benches
   * - 49
     - The split leaves little room on the edge between phase 1 and phase 2a. After extraction stage 1 holds 0.2 % of A at ss_cold from a phase 1 of 24 ns and stage 2's return holds 0.25 % at ss_hot from a phase 2a of 19 ns, so the delayed edge 28 ns after CLK rise may move by only 1 ns either way, against the 4.2 ns of a delay 15 % off. The discriminator also delivers its branch current late at ss_cold: for inputs of A/10 it stays within 0.2 % of A only 20 to 23 ns into phase 1, which the settling bench, whose input is an ideal current, does not see.
     - serious
     - None yet. The delayed edge needs a delay that holds 1 ns at every corner, or stage 1 and the discriminator's delivery must settle sooner at ss_cold, or stage 2 must return sooner at ss_hot.
     - ``python3 -m sokbern.clock_study`` on the extracted cells (doc/clocking_tables.md). The transfer bench will hold the chain of the discriminator and stage 1, and the generator's bench its edge.
     - later, step 6
   * - 50
     - Phase 2b of 49 ns lifts stage 2's sampling ceiling from 4.3 to 7.4 ns, but phase 2a then bounds the same time constant through the return: a single pole would need 6 tau within 20 ns, and the drawn stage 2 with 4.0 ns at ss_hot returns within 0.044 % only by settling faster than one pole after a single overshoot. A larger unit chosen at the 7.4 ns ceiling would fail return_2a.
     - moderate
     - The cells keep the sizes chosen for the first split, and the sizing's section "clock split" reports both ceilings. Sizing stage 2's unit at the split needs the return as a ceiling of its own.
     - The sizing report (doc/sizing_report.txt) and the return row.
     - later, when the cells are sized at the split
   * - 51
     - The drawn discriminator's threshold without mismatch depends on the phase widths. At tt on the schematic the offset bench's bisection gives +70 nA with the first split's widths and -273 nA at the clock split, and its ramps of 20 nA either side then find no change of DOUT. A phase 2a of 20 ns instead of 12 moves it by about -220 nA and a phase 1 of 25 ns instead of 45 by about -110 nA. The first split's small threshold came from the copy's unsettled error offsetting the input's distance from inverter 1's trip point.
     - serious
     - The threshold's repair: inverter 1 auto-zeroed on a coupling capacitor, so that the decision follows the input's change since phase 2a and not its distance from the trip point.
     - The offset bench's bisection on copies with other widths (doc/discriminator.md, "The offset study"), runs that the repository does not keep. The offset row stays pending.
     - later, the threshold's repair
   * - 52
     - Wired as documented, the drawn cells do not give the map. Where abs(B x) exceeds A, the discriminator input runs to a rail in phase 2b.
     - serious
     - None yet.
     - The transfer bench.
     - later, step 6
   * - 53
     - NMOS branch switches passed 3.9 of 19.4 uA at ss_cold. Transmission gates left stage 1 unsettled, 1.21 % of A.
     - serious
     - Stage 1's switch is sized for 106 fF on IN, its capacitor for injection.
     - Delivery rows, settling_stage1.
     - now
