# The sizing tool

`sokbern size` turns the specification point (A, the target B, fclk and the settling target) into every device size of the loop. It reads the gm/ID tables in tests/cases/gmid and writes one report line per choice, with its equation and the numbers put into it, followed by the error and budget lines of the architecture. th_stage's netlist, its layout and the bench bias take their sizes from it, so the cell carries no hand-set size.

```
python3 -m sokbern size                      # default specification, writes build/sizing/report.txt
python3 -m sokbern size --b 1.95 --out F     # another point
make size                                    # the same as the first line; make all includes it
```

doc/sizing_report.txt is the report for the default specification, written by the first command. tests/test_sizing.py holds it equal to what the tool writes now, so it is regenerated with every change of the tool or the tables.

## Inputs

| option | default | meaning |
|---|---|---|
| --a-ua | 20 | map constant A in uA |
| --b | 1.93 | target map slope B |
| --fclk-mhz | 10 | clock frequency |
| --settling-pct | 0.2 | settling target in % of A, the settling rows' limit |
| --kit | ihp-sg13g2 | process kit; any other name is refused |
| --tables | tests/cases/gmid | folder of the gm/ID and threshold tables |
| --out | build/sizing/report.txt | report file |

The tool refuses B above 2, where orbits diverge, and B at or below 1, where the map is not chaotic. It warns below sqrt(2), where the map is not ergodic on its box (the conditions of the reference, section "Noise generation algorithm and circuit concept"). A non-positive or non-numeric A, fclk or settling target, an unknown kit, and a missing or garbled table end the command with exit code 1 and one line saying what is wrong. A warning goes to standard error and into the report's head.

## The tables

The sizing reads three things per corner from tests/cases/gmid, all written by `python3 -m sokbern gmid --out tests/cases/gmid`:

- the gm/ID tables of both devices, swept with one 2 um finger at lengths from 0.13 to 4 um and VDS of 0.01, 0.1, 0.2, 0.4 and 0.6 V, with PSP's VDSAT as a column (the 3 and 4 um lengths came with step 4, and the area capacitance keeps reading the 2 um device);
- the threshold-rise tables, the rise of PSP's threshold with source-bulk voltage from 0 to 1.4 V for every length;
- the kit's mismatch coefficients, read from its mismatch model file (3.9 mV um and 0.5 % um for the NMOS, and absolute deltas of 4 nm of width and 2 nm of length).

The first tables of step 1 used 5 um fingers, started at 0.1 V of drain and had no body effect. With them the memory switch's on-resistance at ss_cold came out 2.4 times too low against an operating point of the drawn 1.5 um switch. At 0.1 V of drain the threshold of a 0.35 um device is already about 55 mV lower than at zero (drain-induced barrier lowering), the switch's source sits 0.56 V above its bulk, and a 1.5 um finger conducts about a third less per um than a 5 um one. The 2 um finger lies in the middle of the cell's fingers, the 0.01 V sweep gives a switch's conductance directly, and every lookup adds the threshold rise for its source-bulk voltage. Output conductance is blended between two drain voltages on a log scale, since it falls by orders of magnitude past the knee.

## Normal operation: the stage

The sizing runs in the order that its equations need. Each line of the report names the corner it was taken at. The design choices that are not derived are collected at the top of sokbern/sizing.py:

| choice | value | reason |
|---|---|---|
| modulation index m = A/J | 0.625 | inside 0.5 to 0.7; J = 32 uA leaves the supply table under 250 uA |
| stack margin | 50 mV | VDS above PSP's VDSAT that the memory ceiling, the amplifier's target and the bench bias keep |
| PMOS source | gm/ID 7 /V, L = 1 um | strong inversion for low noise and mismatch current per current |
| PMOS cascode | gm/ID 11 /V, L = 0.5 um | the longer cascode of the stage study, which halved the PMOS share of transmission |
| memory | L = 0.13 um | the reverse short-channel effect lifts the node by about 0.1 V over a long device, room for the cascode |
| memory cascode | gm/ID 20 /V, L from a search | moderate inversion, small VDSAT |
| amplifier | L = 0.5 um, 1/16 of J | its load is a copy of the source at a sixteenth of its width |
| memory switch | L = 0.35 um, R_on at most 20 kOhm at ss_cold | from the stage study: 1 um (27 kOhm by the tables) left the load unsettled after extraction |
| capacitance on stage 1's input | 106 fF | the discriminator's OUT with its closed branch (45 fF) and stage 1's own IN (61 fF), from AC runs of the extracted cells at ss_cold |
| injection budget | 0.25 % of gain | the signal-dependent gain that the dummy's residual may leave at any corner, leaving 0.05 % of stage_gain_drift's 0.3 % for transmission |
| output switch | drop at A at tt at most a tenth of the node's move | the drop adds to the move that transmission scales with |
| hold capacitor | four fingers of 10 um | the turned capacitor spans the cell's height |
| dummy residual | 3 % of the switch charge | hold-error study at ss, 27 C and 1.2 V, 0.28 of 10.2 % of A |

The equations of th_stage, with the numbers of the default report:

| device | equation | drawn |
|---|---|---|
| source | W = J / id(gm/ID) at tt | 6 x 1.95/1 um |
| source_cascode | W = J / id(gm/ID) at tt | 4 x 3.8/0.5 um |
| memory | W = (J + A) / id(VGS = ceiling) at the corner needing most (ss_hot), ceiling = VDD - VDSAT(source) - VDSAT(cascode) - 2 x 50 mV | 4 x 4.6/0.13 um |
| amplifier_load | a sixteenth of the source's width at its length | 1 x 0.75/1 um |
| amplifier | W = I_amp / id(VGS = VDSAT(memory at J + A) + 50 mV) at the corner allowing least (ss_hot) | 2 x 2.95/0.5 um |
| memory_cascode | W from gm/ID at the shortest L of 0.25, 0.35, 0.5 and 0.75 um whose cell keeps every stack device saturated at every corner, at -A and +A | 5 x 4.25/0.35 um |
| switch | the least W on 0.1 um steps, from W = 1 / (R_max g_on) at ss_cold upward, whose pair of IN and the memory gate settles within the phase-1 ceiling with 106 fF on IN (below) | 1 x 2.2/0.35 um |
| dummy | half the switch's width at its length | 1 x 1.1/0.35 um |
| output, output_p | W_n = A / (dV_max (g_n + 2 g_p)) at tt, W_p = 2 W_n | 5 x 1.7 and 10 x 1.7/0.13 um |
| capacitor | the longer of two lengths: for tau, C = tau gm(J - A) less the memory, the switch pair and 10 fF of wiring at the corner of least gm (ss_hot), L = C / (40 um x gate capacitance per um2); for injection, the least L on 0.05 um steps whose signal-dependent gain with the dummy stays within 0.25 % at every corner (ff_cold binds) | 4 x 10/1.8 um |
| ptriode (bench bias) | W = J / id(VGS = drop + VGS(cascode), VDS = drop), drop = VDSAT(source) + 50 mV | 1 x 3/0.75 um |

The time constant is set as long as the phases allow, since the error that the switch's charge leaves is Q/tau (architecture, "Budgets"). Its target is (phase 2b - early edge) / (2 ln(2A/eps)), 2.1 ns. Phase 2b is the shorter of the two phases in which a cell of this kind samples, and the factor of 2 leaves half of the phase for the previous stage's output to settle into the cell. The capacitor's length for injection is longer than the one for tau, so stage 1's tau is 2.1 to 2.8 ns over the corners.

Stage 1 samples the current of the discriminator's closed branch, and that source puts its own capacitance beside IN's. With the switch closed, IN and the memory gate form a pair: C_in s v_in = i - gm v_mg - (v_in - v_mg)/R and C_node s v_mg = (v_in - v_mg)/R, so the gate follows the roots of s^2 R C_in C_node + s (C_in + C_node) + gm = 0. With the 1.4 um switch of the 20 kOhm rule the pair rings at ss_cold, and its envelope decays in 2 R C_in C_node / (C_in + C_node), over 3 ns with 106 fF on IN. The tool widens the switch, with its dummy, until the slower root lies within the phase-1 ceiling of the clock split, (phase 1 - decision - early edge) / ln(2A/eps) = 2.03 ns, at ss_cold with both ends at the +A node. A wider switch carries more charge, so the capacitor is taken again at each step. Its length for injection then binds, at ff_cold, and the two settle at 2.2 um and 1.8 um, with 2.02 ns for the pair. tests/test_sizing.py holds the pair's time against a transient of the linear pair, underdamped and overdamped, within 10 %.

The memory cascode's search replaced L = 0.25 um. At 0.25 um the tables put the amplifier's load 5 mV into triode at ss_cold, at +A, and `python3 -m sokbern.headroom` gave it 23 mV of margin. At 0.35 um the tables give +27 mV and the headroom study +52 mV.

## Error and budget lines

For each stage the report then gives, at each of the six corners:

- headroom, the least VDS - VDSAT of every stack device at -A and +A;
- settling, tau = C_node / gm(J - A) and the number of time constants that the phase holds, against ln(2A/eps);
- transmission, (g_out,n + g_out,p) times the move of the cell node between sampling J + x and the next stage sampling J - x, and the same with the output switch's drop added, in % of A at -A, 0 and +A;
- charge injection at -A, 0 and +A without the dummy, Q gm / C, and what the dummy's 3 % residual leaves, with its signal-dependent gain and bow;
- the memory switch's on-resistance with both ends at the +A node, checked against 20 kOhm at ss_cold.

A check line ends in [meets] or [MISSES], and the report's last line lists the misses. The default report has seven. One is stage 2's headroom at ss_cold, below. The other six are stage 1's tau against the phase-1 ceiling of the clock split at every corner, 2.1 to 2.8 ns against 2.03 ns (tests/misses.md).

## Stage 2 and the B array

- N = ceil(1 / LSB_max) = 100, so the LSB is 0.01.
- K = round(N B / (g1 g2)) - 16 = 178, with g1 g2 = 0.9936 from the transmission and injection slopes at tt. The 5-bit code then spans B from 1.769 to 2.077, and the tool checks that 1.93 lies at least 3 LSB inside.
- Stage 2's tau ceiling is (phase 2b - early edge - non-overlap)/ln(A/eps) = 4.34 ns, since phase 2a has returned the stage to J2 and phase 2b moves it by at most A. The tool aims at 3.91 ns, the ceiling over 1.11, the largest ratio of simulated to predicted tau that th_stage showed.
- The unit study tries units of 0.4 to 0.6 um by 0.5 to 2 um with trim units of 1, 2 x 2 or 3 x 3 units in series-parallel, each at the least J2 from J1 upward whose node keeps tau under the target. The node counts N + K + 31 s^2 gates, 10 fF of stage wiring and 0.3 fF of array wiring per gate device, taken from the extracted array. It reports each candidate's area, VGS, gm/I, sigma_u from the kit's coefficients, carry spread, node and tau, and the share of 300 model dies of 40 samples that keep every neighbouring gap within 0.02 with the trim units at 1.2 times their predicted sigma.
- The choice is the least J2, then the fewest trim devices, then the least sigma_u among the candidates that hold in 99 % of the dies. None does at J2 = 36 uA, so the tool offers J2 the supply table's room, and the tap without a replica leaves enough for 38 uA. The choice is 0.6/0.75 um with 3 x 3 trim units at J2 = 38 uA, 99.7 % of dies. doc/array.md gives the study, the measured gap and the reason for trim units of chained units.
- J2 may rise from J1 in the steps of the J2 range while the supply table allows it, at 2.99 uA of supply per uA of J2. The inverters and the tap follow J2 beyond that slope, so a second sizing that overshoots 250 uA is retried with less room.
- Stage 2 has no hold capacitor, since unit area buys matching and a capacitor buys none.
- The trim switches pass MG to a bit's gates at W = 10 C_group/(tau g_on) at ss_cold, 2 x 3.5/0.13 um, and the pull-downs are the least device, 0.4/0.13 um.
- The array bench holds the array's drains at the memory drain's target at tt, 0.176 V. In the stage-2 cell the amplifiers set them instead (below).

The long unit sits near weak inversion, so its VGS at J2 - A is 0.23 to 0.35 V over the corners, too little for a saturated memory cascode under the node. The stage-2 cell's section of the report ("stage 2 cell") sizes what the cell adds around the array, and doc/stage2.md says why each is there:

- the amplifier as a long device at half the memory's current density at J2 - A, which sets the memory drain below the node by a drop that grows when hot, and its load at 1/32 of the source;
- the memory cascode for the output cascode's gate voltage at J2, in triode while sampling, and the hold cascode as the output cascode scaled to J2;
- the level shift for a VSG at J2 equal to stage 1's node at J1, in a well of its own;
- the output cascode at gm/ID = 20 for the top code's current at J2 + A, and the switches of J2's cascode gate and of the hold path.

Its headroom lines ask that the node stay 30 mV above the memory drain and the input above the node, and that the cascode's gate stay under VDD - VDSAT of the load - 100 mV. At ss_cold the tables put the cascode's gate 64 mV above that ceiling. The tables interpolate drain voltage linearly between 0.01 and 0.1 V, and the schematic has the gate at 0.72 V with 0.3 V to spare (tests/misses.md).

## Auto-zero loop, discriminator sources, tap and MON

- The auto-zero PMOS memory carries B J2 = 69.5 uA at gm/ID 8 /V and L = 0.5 um (4 x 3.95 um). Its gate needs C >= gm Q_res / 200 nA, with Q_res the dummy's residual of an 0.8/0.35 um switch. The memory's own 72 fF nearly suffices, and 12 fF is added.
- The loop crossover is w_u = 2 ln(8.1 uA / 20 nA) / (phase 2a - early edge) = 1.09 Grad/s, from three sigma of the review's 2.7 uA down to a fifth of the offset row. Both diode-loaded inverters put their poles at four times the crossover at ff_cold, where the PMOS memory's gm is highest, so each pole costs at most 14 degrees. The report gives 61.9 to 69.3 degrees of phase margin and 4.8 to 6.6 ns of settling over the six corners. The inverter gains come out at 0.36 each, below one, because the PMOS memory's gm over the discriminator input's estimated 58 fF is already far above the crossover.
- The discriminator's sources of A are a PMOS source and cascode and an NMOS sink and cascode with the stage's gm/ID choices.
- The discriminator's branch switches are transmission gates. The NMOS half is 4/0.13 um. The PMOS half is the least width on 0.5 um steps whose gate pair passes A from the negative branch into stage 1's input at +A within the room that the A source leaves, VDD less both its VDSAT, 50 mV and stage 1's input, at every corner. The drop comes from the tables by bisection, with each half's body effect, and ss_hot binds at 53 mV, giving 3 x 2.5/0.13 um.
- MON is a quarter of stage 1's memory with a quarter of its source. The tap's x[n+1] copy is the memory at s (1 - g1/B - g2/B^2) = 0.2056 of its width, drawn as one finger of 3.8/0.13 um, 0.47 % above its weight, against a PMOS source of the same share of J1. Its two steered sources carry s (g1/B + g2/B^2) A = 0.889 uA for D[n] and s |g2/B| A = 0.130 uA for D[n-1]. The tap has no copy of stage 2 (design review finding 26), and the PSD study finds the copy's rounding worth at most 0.02 dB (doc/noise.md).

## Other stacks

The report gives the headroom of the stacks outside the stages as the room left over the sum of their devices' VDSAT, at each corner. The discriminator input sits at its trip point, taken as VDD/2 until the inverters are drawn, and an output pin anywhere from 0.4 V to VDD - 0.4 V (architecture, "Ports"):

- the PMOS source of A under its cascode, down to the discriminator input;
- the NMOS sink of A under its cascode, up to it;
- the auto-zero PMOS memory, down to it;
- the array's units under their common cascode (12 x 3.8/0.35 um at gm/ID 20 /V), up to it;
- an output copy of stage 1's memory under its cascode (2 x 2.6/0.35 um), to a pin at 0.4 V;
- the PMOS source of s J under its cascode, to a pin at VDD - 0.4 V.

All keep at least 39 mV at every corner. The output pins hold their current from 0.4 V to VDD - 0.4 V, which leaves the PMOS pair 0.4 V at every supply (design review finding 25). A copy of the stage's PMOS source at gm/ID 7 /V still leaves no room there, so the tool takes the least gm/ID from 7 to 18 /V that leaves 50 mV at every corner. That is 18 /V (8 x 3.55/1 um under 4 x 3.85/0.5 um), with +74 mV at ss_hot. The earlier range to 0.8 V gave -46 mV there (design review finding 20).

## Supply current

| branch | uA |
|---|---|
| stage 1 bias J1 and its amplifier | 34.0 |
| stage 2 bias J2 and its two amplifiers | 40.4 |
| output array at the trimmed code, B J2 | 73.3 |
| discriminator source A, one branch at a time | 20.0 |
| discriminator inverters, diode-loaded in phase 2a | 43.2 |
| output tap | 7.6 |
| MON | 8.0 |
| reference IREF and two bias branches of J/8 | 18.0 |
| clock generator, counter and logic, the plan's bound | 5.0 |
| total, against the supply_current row's 250 | 249.5 |

J is capped against this table. Were the total over 250 uA, the tool would lower J to the value that meets it and report m = A/J against its 0.5 to 0.7. The inverters' 41.7 uA are not in the architecture's budget table, and the reference, bias branches and logic are estimates until those blocks exist.

## Against ngspice

These comparisons hold the tool's predictions against simulation. All are in tests/test_sizing.py and run in CI.

- **Operating points.** `python3 -m sokbern.operating_point` runs an operating point of the generated th_stage and its bench bias at each corner, sampling at the 0 input, and compares every device's predicted id, gm and VGS (for the switch its on-resistance, for the capacitor its gate capacitance) with PSP's. Of 282 figures one lies outside a factor of 1.3, the switch's on-resistance at ss_cold, 0.72 of the prediction (tests/misses.md). The operating point puts the memory gate 16 mV below the tables' node there, which raises the switch's VGS near its threshold. The next largest differences are the amplifier's current and gm (1.20 and 1.17 at ff_cold, the load's VDS differing from the source's) and the memory's VGS (0.96 at ss_hot). Devices that are off are held below 1 nA.
- **Time constant.** `python3 -m sokbern.time_constant` steps the input by 0.5 uA at -A and reads the 63 % point of the memory gate. The predicted tau lies within 4 to 7 % of the transient at all six corners (2.51 against 2.65 ns at tt). The test holds tt within 0.75 to 1.33.
- **Stage 2 operating points.** `python3 -m sokbern.operating_point --second` runs th_stage2 with its bench bias, sampling J2 at the 0 input with HOLD low, the trims at code 16 and OUT at VDD/2. The array is two entries. The memory is the sum of its 100 units, and the output is the 178 fixed units scaled to K + 16 = 194; the output cascode's current carries the trim chains as well. Of 402 figures, 7 lie outside a factor of 1.3, and tests/misses.md gives each with its reason. source_pass's on-resistance is 1.31 and 1.33 times the prediction at ss_cold and sf, and the four amplifier devices carry 1.31 times theirs at ff_cold. Both come from single narrow fingers (0.4 and 0.45 um) against the tables' 2 um finger. At ss_hot the memory switch carries 3.5 nA, the leakage of MG into the open trim switches. The memory cascode, which works in triode, stays within 1.17.
- **Stage 2 time constant.** `python3 -m sokbern.time_constant --second` steps the input of th_stage2 by 0.5 uA at -A and reads the 63 % point of MG. The trims are at code 31, since the sizing's node holds every trim unit. The transient lies within 0.99 to 1.05 of the predicted tau at all six corners (3.02 against 3.03 ns at tt). At code 16, with 135 fewer trim gates on MG, it is 0.78 to 0.83 of the prediction. The schematic has none of the 177 fF of wiring that the sizing counts, and the step is not a single pole: at tt it reaches 10 % at 0.61 ns where a single pole would take 0.32 ns, and 95 % at 7.3 ns against 9.0 ns. The test holds tt within 1/1.5 to 1.5.
- **Charge injection.** The predicted error without the dummy at the 0 input is 10.54 % of A at ss_hot, against 8.74 % from the hold-error transient (`python3 -m sokbern.hold_error`), a ratio of 0.83. The test holds the ratio within 0.67 to 1.5.
- **Switch and source.** The pair time of the switch's rule is held against a transient of the linear pair, a current step into C_in with R to C_node and gm drawing from IN, read from the decay of the gate's error. With 100 fF, 1 pF and 1 mS it gives 1.818 ns underdamped at 10 kOhm and 1.002 ns overdamped at 1 kOhm, against 1.818 and 1.000 ns predicted. The test holds both within 10 %.
- **Transmission.** The predicted error at +A at tt is 0.150 % of A against 0.12 % from `python3 -m sokbern.headroom`, a ratio of 0.8, held within 0.67 to 1.5. The prediction is 1.6 times the study's at ss_hot and 1.9 times at ss_cold, where the tables still overstate the PMOS source's output conductance near its knee.

The runs above were made on this release's netlist.

## Results with the generated cell

`signoff sim signoff/sokbern.toml` of the stage and settling benches with the sized th_stage, after extraction at six corners:

| figure | worst | corner | earlier hand-sized cell |
|---|---|---|---|
| stage_gain_drift | 0.237 % | ff_cold | 0.132 % (ff_cold) |
| stage_linearity | 0.138 % of A | ff_cold | 0.084 % of A |
| settling_stage1, fed by the drawn discriminator | 0.106 % of A | ss_hot | 0.041 % of A, fed by an ideal current |
| dummy_removed caught by stage_gain_drift | 1.19 % | ff_cold | 1.05 % (ff_cold) |
| memory_w_halved_stage1 caught by settling_stage1 | 6.57 % of A | ss_cold | 1.22 % of A |

The fault rows come from the `signoff run` of `.ci/run` on this release. DRC and LVS are clean and the cell is 618 um2. The sizes that changed against the hand-sized cell are the memory (4 x 4.6 against 4 x 4 um), its cascode (5 x 4.25/0.35 against 4 x 5/0.25 um), the amplifier (2 x 2.95 against 2 x 4 um), the hold capacitor's length (1.8 against 1.2 um), the PMOS source and cascode (6 x 1.95 and 4 x 3.8 against 6 x 2 and 4 x 4 um), the switch and dummy (2.2 and 1.1 against 1.5 and 0.75 um), the output switch (5 and 10 fingers of 1.7 against 4 and 8 of 2 um) and the bench bias's triode (3/0.75 against 2/0.6 um).

## Open items

- th_stage and th_stage2 with their bench biases are held against operating points, with seven stage-2 figures outside 1.3 listed in tests/misses.md. The auto-zero loop, the discriminator and the tap are sized and not drawn, and the proof:sizing_against_op pending row stays open for them.
- The auto-zero lines rest on estimates of the discriminator input's and inverter 2's capacitances (20 fF of wiring each, 10 fF of inverter gate). The transient of the discriminator cell at each corner that the architecture asks for comes with step 5.
- The dummy residual of 3 % is one figure from the hold-error study, used at every corner. The report's injection lines with the dummy are therefore estimates; the stage bench measures the real ones.
- Stage 2's memory cascode works in triode while sampling, where the tables are coarse (above).
- The output switch is weak at ss_cold, where both its devices sit near threshold. The tables give it 7.0 kOhm there against 0.23 kOhm at tt, so its drop at A, about 0.14 V, dominates the transmission line with the drop at ss_cold. The stage bench's gain drift is largest at ss_cold (0.143 %), and no run has separated the switch's share of it.
