# th_stage, the track-and-hold stage

th_stage is the second-generation current memory cell of both delay stages. An NMOS memory transistor samples the current into the cell node IN while the memory switch ties its gate to IN, and holds it on a hold capacitor of about 650 fF when the switch opens. A regulated cascode keeps the memory drain still, and a PMOS source under a long PMOS cascode supplies the bias J. In the output phase the cell gives out J minus the held current, which is minus the sampled signal, through its output switch. The same transistor samples and gives out, so its own mismatch does not appear in the held current.

The sizing tool (doc/sizing.md) sizes the cell from our gm/ID tables. `sokbern/cells/th_stage.py` holds the cell's connections, and its netlist and layout take every size from the tool's output, so no size is set by hand. This release redesigns the cell of the first release for the stage accuracy budget of the architecture (design review finding 17). The section "Stage accuracy" below records why and how.

## Ports

| port | direction | function |
|---|---|---|
| IN | in/out | cell node: the input current during sampling, the held current during output |
| OUT | out | the held current, through the output switch |
| SE | in | memory switch gate, the early copy of the sampling phase |
| SEB | in | dummy gate, the complement of SE |
| SO | in | NMOS output switch gate, the output phase |
| SOB | in | PMOS output switch gate, the complement of SO |
| VBP | in | gate of the PMOS source and of the amplifier's load |
| VBPC | in | gate of the PMOS cascode |
| VDD, VSS | supply | 1.2 V core supply |

The first release had a port VBNC for the memory cascode's gate. The regulated cascode drives that gate inside the cell, so the port is gone.

## Devices

Every finger is at most 10 um wide, because the kit's PSP model gives wrong currents for wider single fingers.

| device | type | drain, gate, source | fingers x width (um) | L (um) |
|---|---|---|---|---|
| memory | sg13_lv_nmos | md, mg, VSS | 4 x 4.6 | 0.13 |
| memory_cascode | sg13_lv_nmos | IN, cg, md | 5 x 4.25 | 0.35 |
| amplifier | sg13_lv_nmos | cg, md, VSS | 2 x 2.95 | 0.5 |
| amplifier_load | sg13_lv_pmos | cg, VBP, VDD | 1 x 0.75 | 1.0 |
| capacitor | sg13_lv_nmos | VSS, mg, VSS | 4 x 10 | 1.8 |
| source | sg13_lv_pmos | ps, VBP, VDD | 6 x 1.95 | 1.0 |
| source_cascode | sg13_lv_pmos | IN, VBPC, ps | 4 x 3.8 | 0.5 |
| switch | sg13_lv_nmos | IN, SE, mg | 1 x 2.2 | 0.35 |
| dummy | sg13_lv_nmos | mg, SEB, mg | 1 x 1.1 | 0.35 |
| output | sg13_lv_nmos | IN, SO, OUT | 5 x 1.7 | 0.13 |
| output_p | sg13_lv_pmos | IN, SOB, OUT | 10 x 1.7 | 0.13 |

## Sizing

The sizes in the table are the output of `python3 -m sokbern size` for the default specification. doc/sizing.md gives every equation, and doc/sizing_report.txt every number put into it. The previous release sized the cell by hand, and the tool's choices keep that reasoning:

- **Bias J = 32 uA.** With A = 20 uA the modulation index m = A/J is 0.625, inside the 0.5 to 0.7 of the architecture, and the supply table stays under 250 uA. The memory carries J - A = 12 uA to J + A = 52 uA.
- **Memory at L = 0.13 um.** The lv NMOS has a reverse short-channel effect, so the short device lifts the cell node by about 0.1 V against a long one at the same current. That is room for the cascode below it. Its width is the least that keeps VGS(J + A) under the ceiling that the PMOS source and cascode leave, at every corner. The short device has little gate capacitance, so the hold capacitance comes from the capacitor.
- **Hold capacitor.** An NMOS with its gate on mg and its diffusion on VSS, inverted because the memory gate sits above the threshold of a long device. The capacitor cuts every charge that reaches mg by the same ratio: the switch's charge, clock coupling and the memory's own gate-drain coupling. The tool takes the longer of two lengths. One sets tau = C/gm at J - A to 2.1 ns at ss_hot, the corner of least gm, which asks for 1.35 um. The other keeps the signal-dependent gain that the dummy's residual leaves within 0.25 % at every corner, which asks for 1.8 um at ff_cold, where the switch carries most charge. tau is then 2.1 to 2.8 ns.
- **Regulated memory cascode.** The amplifier senses md and drives the cascode's gate cg. It runs on a sixteenth of J, set by a load on VBP that is a sixteenth of the source. Its width holds md 50 mV above the memory's VDSAT at J + A at ss_hot, and md falls with temperature as the memory node does. The cascode's length is the shortest that keeps every stack device saturated at every corner: at 0.25 um the amplifier's load had 23 mV left at ss_cold, at 0.35 um it has 52 mV (`python3 -m sokbern.headroom`).
- **PMOS source at L = 1 um under a cascode at L = 0.5 um.** The longer cascode halves the PMOS side's share of the transmission error against a 0.25 um one (see "Stage accuracy").
- **Memory switch at L = 0.35 um, dummy of half its width.** The memory node is highest at ss_cold, where a switch at L = 0.13 um conducts in weak inversion. The reverse short-channel effect lowers the threshold of a 0.35 um device by about 0.12 V. The tool first takes the least width with at most 20 kOhm at ss_cold by the tables, 1.4 um. Stage 1 samples through the discriminator's closed branch, which with the cell's own IN puts 106 fF beside the memory gate's node. IN and the gate then form a pair that rings at ss_cold, and the tool widens the switch until the pair's slower root lies within the clock split's phase-1 ceiling of 2.03 ns (doc/sizing.md), which gives 2.2 um. `python3 -m sokbern.headroom` gives it 7.1 kOhm at the +A node at ss_cold. The dummy has its drain and source on mg and takes back the half of the channel charge that flows to mg and the switch's overlap charge.
- **Output switch, a transmission gate with twice the NMOS width in PMOS.** Its drop at A at tt is a tenth of the node's move over the signal range, since the drop adds to the move that the transmission error scales with. This switch does not touch the memory gate, so its charge does no harm.

## Stage accuracy

B is g1 g2 (K + code)/N, where g1 and g2 are the held-current gains of the two stages. A part is trimmed once, at 27 C and 1.2 V, so the architecture's budget allows each stage's gain to move by at most 0.3 % from there to any corner's temperature and supply, with the same process and sample. The signal-dependent part of its error, the residual from a straight line through its held currents, must stay below 0.3 % of A. Two rows of our own configuration, stage_gain_drift and stage_linearity, hold both at six corners after extraction. They are our derived budget, not rows of the locked limits.

### Where the error came from

`python3 -m sokbern.hold_error` samples one cell at -A, 0 and +A, opens its switch and forces IN, through an ideal switch, either back to the voltage at which the cell sampled or to the voltage at which the next stage samples the negated input. It prints the error of the held current in percent of A, split into these parts:

- switch charge: the held error with IN at the sampling voltage, less the clock feedthrough;
- clock feedthrough: the same run with the memory switch made ideal and only the switch's and the dummy's overlap capacitances (from PSP at the off state) left on mg;
- PMOS source: the change of the source's current when IN moves, with the gate held (an operating point);
- memory drain: the rest of the error of the ideal-switch cell when IN moves, which is the memory's drain moving, through its output conductance and through its gate-drain capacitance onto the held gate.

For this release the parts add up to the total within 0.001 % of A at every point, and tests/test_hold_error.py holds them within 0.03 % of A. For the first release, whose errors are ten to a hundred times larger, the parts overshoot the total by up to 0.8 % of A at +A, so they interact there. These are schematic runs.

On the first release's cell (commit 46e2832, with this release's hold_error script copied into a checkout of it), the error was almost all memory drain:

| point | input | total | switch charge | clock feedthrough | PMOS source | memory drain |
|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | -A | -2.51 | +0.56 | -0.36 | -0.08 | -2.87 |
| ss, 27 C, 1.2 V | 0 | +0.16 | +1.76 | -1.60 | 0.00 | 0.00 |
| ss, 27 C, 1.2 V | +A | +7.73 | +2.93 | -2.86 | +0.08 | +8.12 |
| ss_hot | -A | -4.07 | +0.40 | -0.16 | -0.12 | -4.56 |
| ss_hot | +A | +11.84 | +2.09 | -1.99 | +0.12 | +12.46 |
| ss_cold | -A | -2.22 | +0.19 | -0.27 | -0.14 | -2.16 |
| ss_cold | +A | +5.51 | +1.99 | -2.31 | +0.14 | +6.03 |

The memory gate then carried about 19 fF, most of it the overlaps of a 0.13 um device, which PSP's cgg leaves out. A transient probe of that cell at tt and +A, with its switch made ideal, showed the mechanism. From sampling to output IN fell by 77 mV, md by 4 mV and the held gate by 1.7 mV, so the gate followed the drain by about 0.4. At about 900 uS of gm at J + A that is 1.5 uA. The switch charge and its feedthrough were each 1 to 3 % of A but cancelled each other through the dummy. This is why an ideal capacitor on mg helped in the experiment of finding 17, and why it did not help enough alone.

For this release, at the same points:

| point | input | total | switch charge | clock feedthrough | PMOS source | memory drain | no dummy |
|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.2 V | -A | +0.390 | +0.418 | +0.043 | -0.049 | -0.021 | +5.383 |
| ss, 27 C, 1.2 V | 0 | +0.680 | +0.584 | +0.096 | 0.000 | 0.000 | +10.812 |
| ss, 27 C, 1.2 V | +A | +0.884 | +0.627 | +0.141 | +0.049 | +0.067 | +14.779 |
| ss_hot | -A | +0.225 | +0.312 | +0.038 | -0.076 | -0.050 | +4.304 |
| ss_hot | 0 | +0.507 | +0.416 | +0.092 | 0.000 | 0.000 | +8.735 |
| ss_hot | +A | +0.809 | +0.427 | +0.141 | +0.076 | +0.166 | +11.982 |
| ss_cold | -A | -0.002 | +0.059 | +0.032 | -0.080 | -0.013 | +3.951 |
| ss_cold | 0 | +0.132 | +0.061 | +0.072 | 0.000 | 0.000 | +7.718 |
| ss_cold | +A | +0.281 | +0.050 | +0.105 | +0.080 | +0.046 | +10.479 |

- The injection is mostly a constant offset of 0.13 to 0.68 % of A, whose signal-dependent part is under 0.16 % of A.
- The PMOS source gives plus and minus 0.05 to 0.08 % of A, a gain term that moves with supply. The memory drain gives up to 0.17 % of A at +A, the bow of the cell.
- Without the dummy the injection would be 4 to 15 % of A, with 3 to 5 % of A of signal dependence.

**Injection against a hand calculation.** With no dummy, at the 0 input point, the error is half the switch's channel charge plus its overlap charge, over tau: W L Cox (VDD - Vmg - Vth) / 2 + Cov VDD, divided by C/gm. At ss, 27 C and 1.2 V the script's hand calculation gives Q = 2.85 fC, C = 787 fF and tau = 1.13 ns, so 12.6 % of A, against 10.8 % of A from the transient. Cox comes from a 10 x 10 um device in inversion, Vth and gm from the sampling operating point. tests/test_hold_error.py holds the two within a ratio of 0.6 to 1.4, which a factor of 2 in either would break.

### Attempts

Each attempt but the fourth was run with the stage bench at all six corners. The schematic figures come from decks that a scratch script assembled from a changed device list; that script is not in the repository. The extracted figures come from `signoff run signoff/sokbern.toml` or `signoff sim signoff/sokbern.toml stage --corner X`.

| attempt | change | netlist | worst gain_drift_pct | worst stage_linearity_pct | worst error1_pct |
|---|---|---|---|---|---|
| first release | | schematic | 4.62 (ss_cold) | 3.43 (ss_cold) | 0.081 (ff_cold) |
| 1 | hold capacitor 4 x 10/1.2 um on mg, switch and dummy at L = 0.35 um | schematic | 1.50 (ss_cold) | 1.18 (ss_cold) | 0.010 (fs) |
| 2 | regulated cascode (amplifier 2 x 4/0.5 um on 2 uA), output switch twice as wide | schematic | 0.27 (ss_cold) | 0.08 (ss_cold) | 0.023 (ff_cold) |
| 3 | cascode at L = 0.25 um, PMOS cascode 4 x 4/0.5 um | schematic | 0.12 (ss_hot) | 0.07 (ff_cold) | 0.004 (fs) |
| 3 | the same | extracted | 0.25 (ss_cold) | 0.11 (ss_cold) | 0.014 (ss_cold) |
| 4 | switch 1 x 2/0.35 um, dummy 1 um | extracted | 0.34 (ff_cold) | 0.14 (ff_cold) | not run |
| 5 | switch 1 x 1.5/0.35 um, dummy 0.75 um | extracted | 0.13 (ff_cold) | 0.08 (ff_cold) | 0.041 (ff_cold) |
| 6 | every size from the sizing tool (doc/sizing.md) | extracted | 0.14 (ss_cold) | 0.06 (ff_cold) | 0.0065 (ff_cold) |
| 7 | switch and capacitor sized for the capacitance of stage 1's source | extracted | 0.24 (ff_cold) | 0.14 (ff_cold) | 0.106 (ss_hot) |

Attempt 6 was the previous release. Attempt 7 is this release, and its row comes from the runs of the results below. Its error1_pct is that of the settling bench that feeds stage 1 through the drawn discriminator, where the earlier rows had an ideal current at stage 1's input. Attempts 1 to 4 ran on the first form of the stage deck, which had one more cycle at -A before the nine levels (see doc/runtime.md). Attempt 4 was run at ss_hot, ss_cold and ff_cold only.

- Attempt 1 cut the drift threefold. With its switch made ideal the drift stayed at 1.52 % at ss_cold, so the rest was transmission, which the split above puts in the memory drain.
- Attempt 2 met both rows on the schematic but left ss_cold at 0.27 %, too close to the row for extraction.
- After extraction, attempt 3 lost its margin at ss_cold. A run of the same extracted deck with phase 2b twice as long gave 0.15 % and 0.04 % of A, so the load, sampling in phase 2b through a 1 um switch that conducts weakly at ss_cold, had not settled. When the switch is weak, that loop decays at about the switch's conductance over the capacitance of IN, and we take the wiring that extraction adds to IN (60 fF of wiring in the whole cell) to be what slowed it.
- A 2 um switch settled the load but injected too much at ff_cold. 1.5 um was the balance.
- Attempt 6 takes every size from the sizing tool. Its switch rule (at most 20 kOhm at ss_cold by the tables) encodes attempts 3 to 5 and gives 1.4 um. The memory, its cascode, the hold capacitor and the PMOS devices moved by 5 to 20 %, and the cascode went from L = 0.25 to 0.35 um for the amplifier load's headroom at ss_cold.
- Attempt 7 widens the switch to 2.2 um for the 106 fF that stage 1's source and its own IN put beside the memory gate, and lengthens the capacitor to 1.8 um to hold the injection's signal-dependent gain within 0.25 % (doc/sizing.md). The wider switch raises the gain drift at ff_cold from 0.10 to 0.24 %.

### How the scheme carries over to stage 2

Both corrections act at the memory transistor, not in the PMOS source, so they reach B. Stage 2's array copies its memory gate in phase 1. Its gate carries the same switch, dummy and hold capacitance, plus every gate of the array and the tap replica. So the voltage that injection leaves on that gate is no larger than in stage 1, and its signal-dependent part reaches the array as the same small fraction of gain. Stage 2's memory gets the same regulated cascode, and its J2 source the same long PMOS cascode. The array's own drains sit under one common cascode at the discriminator input, which is a different node. Its transmission error has to be budgeted by the sizing tool (build order step 2) and measured by the transfer bench, and is not covered here.

## Headroom and transmission

`python3 -m sokbern.headroom` biases the cell from the bench bias at each corner, samples -A, 0 and +A, and prints the least VDS - VDSAT of each stack device over that range (VDSAT as PSP reports it). It then holds each sample while IN is forced to the voltage at which the next stage samples the negated input, and prints the error of the held current. The switch column is the on-resistance of the memory switch with both ends at the +A memory node. The table below is that command's output for this release.

| corner | IN at -A, +A (V) | memory (mV) | memory cascode (mV) | amplifier (mV) | amplifier load (mV) | source (mV) | source cascode (mV) | transmission at -A, 0, +A (% of A) | switch at +A (kOhm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.393, 0.462 | +107 | +28 | +454 | +336 | +40 | +286 | -0.07, +0.00, +0.12 | 1.3 |
| ss_hot | 0.380, 0.459 | +49 | +18 | +356 | +220 | +37 | +82 | -0.12, +0.00, +0.23 | 3.0 |
| ss_cold | 0.492, 0.550 | +234 | +55 | +685 | +52 | +37 | +138 | -0.09, +0.00, +0.12 | 7.1 |
| ff_cold | 0.385, 0.447 | +131 | +34 | +482 | +490 | +41 | +482 | -0.05, +0.00, +0.08 | 0.7 |
| sf | 0.422, 0.488 | +136 | +34 | +508 | +283 | +39 | +261 | -0.07, +0.00, +0.11 | 1.6 |
| fs | 0.367, 0.435 | +83 | +23 | +404 | +385 | +40 | +311 | -0.07, +0.00, +0.13 | 1.1 |

- Every stack device keeps a positive margin at all six corners. The least are the memory cascode at ss_hot and fs (+18 and +23 mV) and the PMOS source (+37 to +41 mV, against the 50 mV that the sizing tool's tables promise). tests/test_headroom.py holds the ss_cold column.
- In the first release the memory cascode had -32 mV at ss_hot and the memory -8 mV at ff_cold, and the DC transmission error at +A was 1.75 to 3.63 % of A. It is now 0.07 to 0.23 % of A.
- The memory cascode's margin no longer depends on a bias line. The amplifier sets md, 50 mV above the memory's VDSAT at J + A at ss_hot by the tables, which leaves the memory +49 mV there.

## Bench bias

The cell takes VBP and VBPC as gate voltages. In the benches they come from `th_stage_bias`, written beside the cell netlist by `python3 -m sokbern netlist th_stage_bias`:

- VBP from a replica of the source and its cascode, with the diode taken at the cascode drain, fed by an ideal 32 uA sink;
- VBPC from a replica of the PMOS cascode on a triode PMOS of 3/0.75 um, fed by a second ideal 32 uA sink. The sizing tool sizes the triode so that the source's drain sits 50 mV above the source's VDSAT at tt, about 0.29 V below VDD.

The two ideal sinks are bench-only: in the macro they become NMOS mirrors of IREF in the reference and bias cell. The replicas and the triode PMOS go into that cell as they are, so that J and the PMOS cascode's bias follow the cell's own devices. The amplifier's load is a mirror of the source on VBP and needs no line of its own. The first release also had a VBNC line from a replica of the NMOS cascode on a triode NMOS, whose drop rose with temperature and cost the cascode 32 mV at ss_hot. The regulated cascode replaces it.

## Benches

### Settling bench

benches/settling.sp drives stage 1 and a second th_stage as its load. Stage 1 samples in phase 1 (45 ns in the first split, the memory switch opening 1 ns early) and gives out in phase 2b (30 ns), where the load samples. Phase 2a (12 ns) leaves stage 1 unconnected, as in the macro. The bench now drives stage 2 as its load, feeds stage 1 through the drawn discriminator and reads every width from benches/clock.inc (doc/clocking.md, "The discriminator's delivery"); this section describes its first form and that form's figures. The input current flows into stage 1 only during phase 1, -A, +A, -A on three cycles. Phase 1 is on at the operating point, so the run starts from -A sampled and settled.

The bench reads the current that stage 1 gives to its load over 2 ns that end 0.5 ns before the load's own memory switch opens (1 ns before the end of phase 2b), after the +A sample (rise) and after the following -A sample (fall). It runs twice: once as above and once with phase 1 ten times longer, every other phase unchanged, so that both runs hold for the same time before the read-out and the gate's leakage cancels. error1_pct is the larger of the two differences in percent of A. held_rise_ua and held_fall_ua print the held currents of the long run.

- We first stretched every phase ten times. That measured the gate's leakage over a ten-times-longer hold rather than settling, so we stretch the sampling phase alone.
- The deck sets reltol to 1e-4, because at ngspice's default the held current wandered by about 0.07 uA within one phase.
- It integrates with Gear's method. With the hold capacitor, trapezoidal integration rang on the held current by about 0.25 uA from one time point to the next while every node voltage stood still. error1_pct at tt then read anywhere from 0.02 to 0.16 % of A for cells that differed only in the amplifier's width.
- The read-out window used to end at the end of phase 2b and so took in the load's switch opening. It now ends before it.

### Stage bench

benches/stage.sp has the same stages, phases and read-out as the settling bench at its normal length. The input steps through nine levels from -A to +A in steps of A/4, one a cycle. The bench fits a least-squares line to the nine held currents and prints:

| figure | meaning |
|---|---|
| gain | minus the slope of the held current against the input |
| gain_reference | the same, from a second pass at 27 C and 1.2 V |
| gain_drift_pct | the change of gain from the reference, in percent of it, as a magnitude |
| stage_linearity_pct | the largest residual from the line, in percent of A |
| offset_ua | the line's held current at zero input |
| held_neg_ua, held_pos_ua | the held currents at -A and +A |

The second pass keeps the corner's process and sample: `alterparam vdd = 1.2` and `reset`, then `option temp = 27`, because `reset` brings back the deck's `.temp`. A corner that is already at 27 C and 1.2 V is its own reference and runs once. The load's memory switch is closed at the operating point and opens at the first edge, since its gate would otherwise start from a floating value that the load did not settle from at ss_cold within one phase 2b. The load then steps by A to its first sample, and by A/4 after that.

## Faults

| fault | how it is planted | row it fails | where it was caught |
|---|---|---|---|
| memory_w_halved_stage1 | tests/faults/memory_w_halved_stage1.patch halves the memory's finger width in the sizes that the sizing tool hands to th_stage, after every other size is taken | settling_stage1 | ss_cold, 6.57 % of A |
| dummy_removed | tests/faults/dummy_removed.patch removes the dummy from the netlist and the layout, and labels the port SEB on a Metal1 stub | stage_gain_drift | ff_cold 1.19 %, and two other corners past 0.3 % |

Both figures come from the `signoff run signoff/sokbern.toml` of `.ci/run` on a fresh clone of this release. Without the dummy the injection is 4 to 15 % of A (the split above), and its part that moves with supply moves the gain. Without the dummy, the schematic of attempt 3 (1 um switch) gave 0.42 to 0.78 % of drift at ss_hot, ss_cold and ff_cold, so the study pointed at stage_gain_drift. Its stage_linearity reached 0.48 % of A at ff_cold, so on the schematic the fault broke both rows. The fault's entry names stage_gain_drift, the row that it breaks at three corners.

Halving the memory still fails settling at ss_cold alone, the pattern of design review finding 8: the narrower memory raises the memory node, which is highest, and the switch weakest, at ss_cold.

## Layout

`python3 -m sokbern.cells.th_stage_layout build/gds/th_stage.gds` draws the cell with klayout.db from the same device list, with our own transistors and no kit cell. It is 51.4 x 12.0 um (618 um2 in signoff's figure), against 260 um2 for the first release. The hold capacitor takes most of the growth.

- The devices stand in one row. From the left come the hold capacitor, the memory group, the memory cascode and the amplifier. Next is one NWell with an n+ ring on VDD, holding the amplifier load, the PMOS source, its cascode and the PMOS output switch. The NMOS output switch stands last. A closed p+ ring on VSS surrounds the whole cell.
- Gates are joined by poly bars under Metal1 straps. Every net but mg, md and cg rises on Metal2 into a Metal1 routing channel above the row, one track per net, with the clock tracks lowest and IN kept two tracks above any clock near it.
- The memory gate mg never enters the channel. The switch and the dummy stand side by side above the memory's gate strap and drop onto it in short Metal1 columns. They stand 0.4 um higher than in the last release, and their gate straps another 0.2 um, because their 0.35 um gates couple more to mg than the 0.13 um ones did. The capacitor lies on its side to the left of the memory, fingers across, with its gate bar facing the memory. A poly foot under the memory's VSS source strap joins the ends of the memory's fingers to that bar, away from the clocked pair. The capacitor's diffusion is strapped to the ring on the left, and a Metal1 wall on VSS stands between the group and the cascode.
- md and cg are wired beside their devices. The memory drain crosses the wall in Metal2 to the cascode's source strap, runs along it and rises beyond it to the amplifier's gate. The cascode's gate strap reaches over the amplifier in Metal1 to the amplifier's drain. From there a Metal2 strap runs under the load's VBP riser to the load's drain. Both nets stay more than 2.5 um from every clock shape.
- Every port is labelled on Metal1 in the top cell.

The first layout routed mg as a channel track. After extraction it had 2.0 fF of wiring to SEB, 1.3 fF to IN and 1.1 fF to SE, against about 25 fF of memory gate. The two clock edges then moved mg by tens of millivolts, the held currents moved by about 10 uA, and settling_stage1 read 0.45 to 1.48 % of A.

After extraction of this layout (the netlist that `signoff sim` extracted) the wiring from mg to the clocks and to IN is under 0.08 fF, against about 790 fF on the memory gate (the hand calculation of `python3 -m sokbern.hold_error`): 0.073 fF to SEB, 0.034 fF to SE and 0.029 fF to IN. To md, the memory's own drain, it is 0.091 fF. With the 1.4 um switch of the previous release it was 0.038 fF to SEB. While the switch was 1 um wide, the pair at the last release's height gave 0.054 fF to SEB. Joining the capacitor through a Metal1 bus under the dummy instead of the poly foot gave 0.065 fF. cg has no wiring to a clock. It has 1.07 fF to md, 0.71 fF to IN and 0.14 fF to VBP, nearly all of it between the gates and contact columns of the cascode, the amplifier and the load. IN's riser across the cascode's gate strap and its track above add about 0.08 fF of the IN figure. tests/test_layout.py keeps clock shapes at least 0.5 um from mg, md and cg, and checks that mg has no Metal2 and that none of the three reaches the channel.


## Results after extraction

`signoff run signoff/sokbern.toml --only drc,lvs,pex,lef` on this release gives drc, lvs and pex PASS for th_stage, with 67.6 fF of wiring capacitance. The figures below come from `signoff sim signoff/sokbern.toml settling` and `signoff sim signoff/sokbern.toml stage` at each corner on the extracted netlists, and the `signoff run` of `.ci/run` on this release gave the same rows. error1_pct is stage 1's error with the drawn discriminator as its source.

| corner | error1_pct (% of A) | gain | gain at 27 C, 1.2 V | gain_drift_pct (%) | stage_linearity_pct (% of A) | offset (uA) | held at -A, +A (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.086 | 0.9970 | 0.9970 | 0 | 0.037 | 0.142 | 20.074, -19.801 |
| ss_hot | 0.106 | 0.9975 | 0.9987 | 0.117 | 0.051 | 0.041 | 19.996, -19.898 |
| ss_cold | 0.102 | 0.9975 | 0.9987 | 0.122 | 0.040 | -0.017 | 19.938, -19.971 |
| ff_cold | 0.091 | 0.9914 | 0.9938 | 0.237 | 0.138 | 0.452 | 20.258, -19.403 |
| sf | 0.070 | 0.9980 | 0.9980 | 0 | 0.021 | 0.088 | 20.046, -19.873 |
| fs | 0.079 | 0.9956 | 0.9956 | 0 | 0.036 | 0.211 | 20.117, -19.708 |

- settling_stage1 (at most 0.2 % of A) is met at all six corners with the drawn discriminator as stage 1's source, the worst 0.106 % of A at ss_hot and 0.102 % at ss_cold.
- stage_gain_drift (at most 0.3 %) is met at all six corners, the worst 0.237 % at ff_cold, where the wider switch carries most charge. The first release drifted by 1.4 to 4.6 % on the schematic (see "Attempts").
- stage_linearity (at most 0.3 % of A) is met at all six corners, the worst 0.138 % of A at ff_cold.
- The gain is 0.991 to 0.998 against 0.89 to 0.94 in the first release on the schematic, and the held currents lie within 0.6 uA of A.
- memory_w_halved_stage1 is caught (see "Faults").

With B = g1 g2 (K + code)/N and both stages drifting alike, a trimmed B of 1.93 would move by about 0.47 % at ff_cold, to 1.921. The tap needs it within 0.02 of 1.93.

## Open items

- The study of the error (`python3 -m sokbern.hold_error`) runs on the schematic. Its ideal-switch variants need the netlist's device lines, which the extracted netlist renames.
- The figures of the stage bench carry about 0.03 % of numerical scatter (see doc/runtime.md), a tenth of the rows' limit.
- The stage bench's two-pass runs take 25.8 to 27.7 core-seconds against the 30 that the architecture allows (doc/runtime.md).
- In phase 2a stage 1 is connected to nothing, so IN runs to a rail and the regulated cascode's gate follows. Both recover within phase 2b, but at ss_cold a cell acting as the load needed about 15 ns of its 29 ns to settle (schematic, with the 1 um switch of attempt 3). Stage 2's settling with its array (error2_pct) is not measured yet.
- The schematic figures of attempts 1 to 3 come from decks that a scratch script assembled, which is not in the repository.
- mg couples 0.073 fF to SEB with the 2.2 um switch and its dummy, against 0.038 fF with the 1.4 um pair of the previous release.
- settling_stage2 and error2_pct wait for the B array.
- Most of what remains of error1_pct at ss_cold is the discriminator's delivery. Its input node is pulled down while stage 1's IN sits high at the start of phase 1, and it comes back through the current switch's small gm, so the delivered current still rises by about 0.02 uA at the read-out (a scratch copy of the settling deck with waveforms written, at ss_cold). The same copy with a maximum step of 0.1 ns instead of the deck's 1 ns gives 0.129 % at ss_cold, against the bench's 0.102 %.
