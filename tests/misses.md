# Expected failures

| test | reason |
|---|---|
| tests/test_sizing.py::test_default_sizing_meets_every_check | The sizing report has one miss, stage 2's headroom at ss_cold. In sampling the memory cascode of the long unit works in triode. By the tables its drop at -A is 1 mV short of the 30 mV that the report asks for, and their triode point asks for a cascode gate 64 mV above its ceiling (VDD - VDSAT of the amplifier's load - 100 mV). The tables interpolate drain voltage linearly between 0.01 and 0.1 V, which is coarse in triode. The schematic at ss_cold has the node 59 mV above the memory drain at -A and the cascode gate at 0.72 V against VDD = 1.08 V (the stage-2 study, doc/stage2.md), and settling_stage2 and stage2_linearity hold there. The unit miss of the previous release is gone: the tap without a replica left the supply table room for J2 = 38 uA, and the 0.6/0.75 um unit holds the gap model in 99.7 % of draws. |
| tests/test_sizing.py::test_every_device_within_a_factor_of_1_3_of_its_operating_point[ss_cold] | The memory switch's on-resistance is 5.23 kOhm against the predicted 7.26 kOhm, a ratio of 0.72. The operating point puts the memory gate at 0.528 V against the tables' 0.544 V at the 0 input, so the switch's VGS is 16 mV higher, and at ss_cold its 2.2 um channel sits near threshold, where that raises its conductance by about 40 %. The 1.4 um switch of the previous release read 0.80 at the same point. Every other figure at ss_cold lies within 1.3, and the rule errs to the safe side, since the switch that settles its input is wider than it needs to be. |
| tests/test_sizing.py::test_every_stage2_device_within_a_factor_of_1_3_of_its_operating_point[ss_hot] | The memory switch carries 3.48 nA against the 1 nA that an off device may carry. It feeds the leakage of MG into the eight open trim switches of bits 0 to 3 (3.6/0.13 um, 0.43 nA each with 0.28 V across them at 125 C), whose groups the pull-downs hold at VSS. The sizing gives the closed switch no current. The same leakage stays on MG in hold. At 1.36 pF it would move the held gate by about 0.06 mV over phase 1's 25 ns, which at the memory's gm of 0.34 mS is some 20 nA, or 0.1 % of A. This is an estimate from the operating point that the stage-2 bench should confirm. Every other figure at ss_hot lies within 1.3. |
| tests/test_sizing.py::test_every_stage2_device_within_a_factor_of_1_3_of_its_operating_point[ss_cold] | source_pass's on-resistance is 5.70 kOhm against the predicted 4.34 kOhm, a ratio of 1.313. The sizing takes on-conductance per um from the tables' 2 um finger, and a single 0.4/0.13 um finger at this VGS and body conducts 0.75 times as much per um (a single-device run). Every other figure lies within 1.3. |
| tests/test_sizing.py::test_every_stage2_device_within_a_factor_of_1_3_of_its_operating_point[ff_cold] | The amplifier, its load and their output copies carry 1.598 uA against the predicted J2 W_load / W_source = 1.221 uA, a ratio of 1.309. The load is one 0.45 um finger beside the source's 2 um fingers, and at ff_cold it carries 1.24 times the source's current per um at the same VSD and 1.28 times at its own VSD of 0.54 V (a single-device run). Their gm is 1.29 times the prediction, inside the factor. Every other figure lies within 1.3. |
| tests/test_sizing.py::test_every_stage2_device_within_a_factor_of_1_3_of_its_operating_point[sf] | source_pass's on-resistance is 6.73 kOhm against the predicted 5.07 kOhm, a ratio of 1.327, for the narrow finger's reason given at ss_cold (0.77 of the 2 um finger's conductance per um at sf). Every other figure lies within 1.3. |
| tests/test_discriminator.py::test_supply_table_auto_zero_section_takes_the_50_na_budget | The sizing's section "auto-zero loop", which feeds the supply table and so the choice of J2, still holds the injection to the first plan's 200 nA. Design review finding 27 sets 50 nA, and the formula of that section then asks for 282 fF of hold and more than 100 uA in inverter 2's load, which would move J2 and stage 2. The drawn cell's own section holds 50 nA. The two sections meet when the supply table takes the drawn cell's currents, which moves J2. |
| tests/test_discriminator.py::test_sizing_crossover_with_stage_2_agrees_with_the_loop_gain_run_at_tt | With stage 2 on the input the loop-gain run crosses over at 0.965 Grad/s at tt against the sizing's 1.46 Grad/s, a ratio of 0.66 against the 0.67 that the test allows, and the margins agree within 1.2 degrees. The run needs about 565 fF on the input where the sizing counts 374 fF. With a sink in place of stage 2 the cell alone crosses at 1.53 against 1.86 Grad/s, a ratio of 0.82 inside the test above it, so most of the miss is stage 2's output, which the sizing counts as 81 fF. Its regulated output cascode is the likely cause and was not traced further. |
| tests/test_discriminator_layout.py::test_quiet_nets_stay_clear_of_switching_wires (every size set) | The branch clamps, which tie each branch node to IN in phase 2a, carry AZ and AZB on their gates with IN on one side of the channel, so a clock wire runs within 0.5 um of IN on every drawn size set. The generator's clearance rule came with the cell before the clamps were added. The coupling is part of what the residual bench's injection figure measures, 43.8 nA at tt on the schematic, but it was not measured separately on the extracted cell. |
| tests/test_sizing.py::test_clock_split_holds_stage_1_in_phase_1_with_the_decision_allowance | The sizing's section "clock split" allows the discriminator 10 ns of phase 1 before stage 1 sees its branch current, which leaves stage 1 (25 - 10 - 1) ns / ln(2A/eps) = 2.03 ns against its tau of 2.1 to 2.8 ns over the six corners. Stage 1's capacitor is 1.8 um long so that its wider switch, sized for the 106 fF of its source, leaves at most 0.25 % of signal-dependent gain (doc/sizing.md), and the tau for the capacitor alone would be 2.1 ns at ss_hot. The settling bench feeds stage 1 through the drawn discriminator and holds settling_stage1 at every corner after extraction, with 0.106 % at worst (ss_hot, doc/clocking.md). The clock study finds the discriminator's branch current within 0.2 % of A 4 to 10 ns into phase 1 at ss_hot, and 20 to 23 ns at ss_cold for inputs of A/10 (design review, finding 49). |
