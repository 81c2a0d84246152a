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

- the gm/ID tables of both devices, now swept with one 2 um finger at VDS of 0.01, 0.1, 0.2, 0.4 and 0.6 V, with PSP's VDSAT as a column;
- the threshold-rise tables, the rise of PSP's threshold with source-bulk voltage from 0 to 1.4 V for every length;
- the kit's Pelgrom coefficients, read from its mismatch model file (3.9 mV um and 0.5 % um for the NMOS).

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
| memory switch | L = 0.35 um, R_on at most 20 kOhm at ss_cold | from the stage study: 1 um (27 kOhm by the tables) left the load unsettled after extraction, 2 um injected too much at ff_cold |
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
| switch | W = 1 / (R_max g_on) at ss_cold with both ends at the +A node | 1 x 1.4/0.35 um |
| dummy | half the switch's width at its length | 1 x 0.7/0.35 um |
| output, output_p | W_n = A / (dV_max (g_n + 2 g_p)) at tt, W_p = 2 W_n | 5 x 1.7 and 10 x 1.7/0.13 um |
| capacitor | C = tau gm(J - A) less the memory, the switch pair and 10 fF of wiring, at the corner of least gm (ss_hot); L = C / (40 um x gate capacitance per um2) | 4 x 10/1.35 um |
| ptriode (bench bias) | W = J / id(VGS = drop + VGS(cascode), VDS = drop), drop = VDSAT(source) + 50 mV | 1 x 3/0.75 um |

The time constant is set as long as the phases allow, since the error that the switch's charge leaves is Q/tau (architecture, "Budgets"). Its target is (phase 2b - early edge) / (2 ln(2A/eps)), 2.1 ns. Phase 2b is the shorter of the two phases in which a cell of this kind samples, and the factor of 2 leaves half of the phase for the previous stage's output to settle into the cell.

The memory cascode's search replaced L = 0.25 um. At 0.25 um the tables put the amplifier's load 5 mV into triode at ss_cold, at +A, and `python3 -m sokbern.headroom` gave it 23 mV of margin. At 0.35 um the tables give +27 mV and the headroom study +52 mV.

## Error and budget lines

For each stage the report then gives, at each of the six corners:

- headroom, the least VDS - VDSAT of every stack device at -A and +A;
- settling, tau = C_node / gm(J - A) and the number of time constants that the phase holds, against ln(2A/eps);
- transmission, (g_out,n + g_out,p) times the move of the cell node between sampling J + x and the next stage sampling J - x, and the same with the output switch's drop added, in % of A at -A, 0 and +A;
- charge injection at -A, 0 and +A without the dummy, Q gm / C, and what the dummy's 3 % residual leaves, with its signal-dependent gain and bow;
- the memory switch's on-resistance with both ends at the +A node, checked against 20 kOhm at ss_cold.

A check line ends in [meets] or [MISSES], and the report's last line lists the misses. The default report has one, in the output stacks below.

## Stage 2 and the B array

- N = ceil(1 / LSB_max) = 100, so the LSB is 0.01.
- K = round(N B / (g1 g2)) - 16 = 178, with g1 g2 = 0.9942 from the transmission and injection slopes at tt. The 5-bit code then spans B from 1.770 to 2.078, and the tool checks that 1.93 lies at least 3 LSB inside.
- The unit is the one of least current mismatch at J2/N among W of 0.4 to 4 um and L of 0.13 to 1 um, whose 100 units keep the stage-2 node under the PMOS ceiling at J2 + A and above its regulated cascode's floor at J2 - A at every corner, and whose N + K + 31 gates keep tau under its target. Only the smallest unit, 0.4/0.13 um, passes the floor, because each unit carries 0.32 uA.
- Stage 2's remaining devices follow stage 1's equations with that memory. The array's gates take part of the hold capacitance, so its capacitor is 4 x 10/1.15 um.

The unit's current mismatch is 40 % at one sigma by the kit's Pelgrom coefficients, which puts the code 15 to 16 step at 2.2 LSB at one sigma. The trim_carry row is judged without mismatch, but the trim search and b_trimmed run with 40 samples, so this is the array compiler's first problem (step 4). Ways out are a shorter N with a half-size LSB unit, or a larger J2 with the supply budget reworked.

## Auto-zero loop, discriminator sources, tap and MON

- The auto-zero PMOS memory carries B J2 = 62 uA at gm/ID 8 /V and L = 0.5 um (4 x 3.5 um). Its gate needs C >= gm Q_res / 200 nA, with Q_res the dummy's residual of an 0.8/0.35 um switch; the memory's own 64 fF nearly suffices, and 11 fF is added.
- The loop crossover is w_u = 2 ln(8.1 uA / 20 nA) / (phase 2a - early edge) = 1.09 Grad/s, from three sigma of the review's 2.7 uA down to a fifth of the offset row. Both diode-loaded inverters put their poles at four times the crossover at ff_cold, where the PMOS memory's gm is highest, so each pole costs at most 14 degrees. The report gives 61.9 to 69.3 degrees of phase margin and 4.8 to 6.6 ns of settling over the six corners. The inverter gains come out at 0.36 each, below one, because the PMOS memory's gm over the discriminator input's estimated 58 fF is already far above the crossover.
- The discriminator's sources of A are a PMOS source and cascode and an NMOS sink and cascode with the stage's gm/ID choices.
- MON and the tap's x[n+1] copy are each a quarter of stage 1's memory with a quarter of its source. The tap's x[n] replica is round(N s (g1 + g2/B)) = 9 units, which draws g1 + g2/B 4.9 % high; the step 3 PSD study has to say whether that matters.

## Other stacks

The report gives the headroom of the stacks outside the stages as the room left over the sum of their devices' VDSAT, at each corner. The discriminator input sits at its trip point, taken as VDD/2 until the inverters are drawn, and an output pin anywhere from 0.4 to 0.8 V (architecture, "Ports"):

- the PMOS source of A under its cascode, down to the discriminator input;
- the NMOS sink of A under its cascode, up to it;
- the auto-zero PMOS memory, down to it;
- the array's units under their common cascode (11 x 3.7/0.35 um at gm/ID 20 /V), up to it;
- an output copy of stage 1's memory under its cascode (2 x 2.6/0.35 um), to a pin at 0.4 V;
- the PMOS source of s J under its cascode, to a pin at 0.8 V.

All but the last keep at least 39 mV at every corner. A copy of the stage's PMOS source at gm/ID 7 /V leaves no room for a pin at 0.8 V at 1.08 V, so the tool takes the least gm/ID from 7 to 18 /V that leaves 50 mV at every corner. None does: at ss_hot, 1.08 V and 125 C, the tables give a PMOS no less than about 0.15 V of VDSAT even in weak inversion, while the pair has 0.28 V. At 18 /V (8 x 3.55/1 um under 4 x 3.85/0.5 um) the stack has -46 mV at ss_hot and +69 to +308 mV elsewhere. This is the default report's one miss, and tests/misses.md lists the test that expects none. The pin range has to narrow at low supply, or the output copies lose their cascode there (design review finding 20).

## Supply current

| branch | uA |
|---|---|
| stage 1 bias J1 and its amplifier | 34.0 |
| stage 2 bias J2 and its amplifier | 34.0 |
| output array at the trimmed code, B J2 | 61.8 |
| discriminator source A, one branch at a time | 20.0 |
| discriminator inverters, diode-loaded in phase 2a | 38.6 |
| output tap | 11.0 |
| MON | 8.0 |
| reference IREF and two bias branches of J/8 | 18.0 |
| clock generator, counter and logic, the plan's bound | 5.0 |
| total, against the supply_current row's 250 | 230.3 |

J is capped against this table. Were the total over 250 uA, the tool would lower J to the value that meets it and report m = A/J against its 0.5 to 0.7. The inverters' 38.6 uA are not in the architecture's budget table, and the reference, bias branches and logic are estimates until those blocks exist.

## Against ngspice

Three comparisons hold the tool's predictions against simulation. All are in tests/test_sizing.py and run in CI.

- **Operating points.** `python3 -m sokbern.operating_point` runs an operating point of the generated th_stage and its bench bias at each corner, sampling at the 0 input, and compares every device's predicted id, gm and VGS (for the switch its on-resistance, for the capacitor its gate capacitance) with PSP's. Of 282 figures none lies outside a factor of 1.3. The largest differences are the amplifier's current and gm (1.20 and 1.17 at ff_cold, the load's VDS differing from the source's), the switch's on-resistance (0.80 at ss_cold) and the memory's VGS (0.96 at ss_hot). Devices that are off are held below 1 nA.
- **Time constant.** `python3 -m sokbern.time_constant` steps the input by 0.5 uA at -A and reads the 63 % point of the memory gate. The predicted tau lies within 4 to 11 % of the transient at all six corners (1.91 against 2.00 ns at tt). The test holds tt within 0.75 to 1.33.
- **Charge injection.** The predicted error without the dummy at the 0 input is 8.80 % of A at ss_hot, against 7.23 % from the hold-error transient (`python3 -m sokbern.hold_error`), a ratio of 0.82. The test holds the ratio within 0.67 to 1.5.
- **Transmission.** The predicted error at +A at tt is 0.150 % of A against 0.12 % from `python3 -m sokbern.headroom`, a ratio of 0.8, held within 0.67 to 1.5. The prediction is 1.6 times the study's at ss_hot and 1.9 times at ss_cold, where the tables still overstate the PMOS source's output conductance near its knee.

The runs above were made on this release's netlist.

## Results with the generated cell

`signoff run signoff/sokbern.toml` with the sized th_stage, after extraction at six corners:

| figure | worst | corner | earlier hand-sized cell |
|---|---|---|---|
| stage_gain_drift | 0.143 % | ss_cold | 0.132 % (ff_cold) |
| stage_linearity | 0.057 % of A | ff_cold | 0.084 % of A |
| settling_stage1 | 0.0065 % of A | ff_cold | 0.041 % of A |
| dummy_removed caught by stage_gain_drift | 0.89 % | ss_cold | 1.05 % (ff_cold) |
| memory_w_halved_stage1 caught by settling_stage1 | 0.37 % of A | ss_cold | 1.22 % of A |

DRC and LVS are clean and the cell is 576 um2. The sizes that changed against the hand-sized cell are the memory (4 x 4.6 against 4 x 4 um), its cascode (5 x 4.25/0.35 against 4 x 5/0.25 um), the amplifier (2 x 2.95 against 2 x 4 um), the hold capacitor's length (1.35 against 1.2 um), the PMOS source and cascode (6 x 1.95 and 4 x 3.8 against 6 x 2 and 4 x 4 um), the switch and dummy (1.4 and 0.7 against 1.5 and 0.75 um), the output switch (5 and 10 fingers of 1.7 against 4 and 8 of 2 um) and the bench bias's triode (3/0.75 against 2/0.6 um).

## Open items

- Only th_stage and its bench bias are generated cells, so only their devices are proven against operating points. Stage 2, the array, the auto-zero loop, the discriminator and the tap are sized but not drawn, and the proof:sizing_against_op pending row stays open for them.
- The array unit's mismatch gives 2.2 LSB of carry spread at one sigma (above).
- The auto-zero lines rest on estimates of the discriminator input's and inverter 2's capacitances (20 fF of wiring each, 10 fF of inverter gate). The transient of the discriminator cell at each corner that the architecture asks for comes with step 5.
- The dummy residual of 3 % is one figure from the hold-error study, used at every corner. The report's injection lines with the dummy are therefore estimates; the stage bench measures the real ones.
- Stage 2's memory cascode keeps only 4 mV of predicted margin at ss_hot.
- A cascoded PMOS output copy cannot reach a pin at 0.8 V at ss_hot (above).
- The output switch is weak at ss_cold, where both its devices sit near threshold. The tables give it 7.0 kOhm there against 0.23 kOhm at tt, so its drop at A, about 0.14 V, dominates the transmission line with the drop at ss_cold. The stage bench's gain drift is largest at ss_cold (0.143 %), and no run has separated the switch's share of it.
