# The discriminator

The discriminator takes B x[n] at its input node, decides its sign, and passes B x[n] - A sgn(x[n]) into stage 1. With the drawn stage 2 at its input it does not do so yet (signoff/pending). In phase 2a it matches the PMOS memory that supplies the array's bias B J2 to the drawn array at the input node itself. The cell is `discriminator` in sokbern/cells/discriminator.py, and every size comes from the sizing tool's sections "discriminator cell: sizes", "discriminator sources of A" and "discriminator branch switches". `make` writes build/spice/discriminator.spice, a bench bias (discriminator_bias, replicas of the sources on ideal currents) and an open-loop copy whose memory gate is a port of its own.

## Normal operation

- **Phase 2a.** AZ closes a transmission gate from the input node to the memory's gate, so the memory and its cascode form a diode that carries whatever the array draws. The branch sources are off, their cascode gates pulled to the rails, and both branch nodes are tied to the input, so the current switch can pass no charge into the node while the memory copies.
- **Phase 2b.** The gate opens and holds. The branch sources turn on. The array follows stage 2 as it samples, so the input integrates the next B x[n], and the current switch carries any excess to a branch node until the input sits at the edge of its dead zone. Where |B x[n]| exceeds A, the branch node holds only the A sink or source while both branch switches are open, so the input runs to a rail until phase 1.
- **Phase 1.** Inverter 1 drives the gates of the current switch, a PMOS in its own well on IN and an NMOS, as in the reference's PWL discriminator (section "Noise generation algorithm and circuit concept"). A positive current raises IN and turns the PMOS on, which passes it to the positive branch. There a cascoded sink of A draws from it and the branch switch passes B x[n] - A to OUT. A negative current turns the NMOS on and the negative branch adds A from a cascoded source. Each branch switch is a transmission gate. Its NMOS half sits on a NOR of the decision and PH1B and its PMOS half on that NOR's complement, so only one branch reaches stage 1.
- **The latch.** DOUT follows inverter 2 while PH1 is high and holds from its falling edge. DOUTB is its complement.

Inverter 1's PMOS is chosen so that its trip point lies at the input's voltage in phase 2a at tt, VDD - VSG of the memory at B J2 (0.593 V against a trip point of 0.590 V). A PMOS capacitor of 3 x 3/2 um on the input slows the copy against the transmission gate's pole.

## Layout

`python3 -m sokbern.cells.discriminator_layout PATH` draws the cell with our own generator, which reads every size from `discriminator.devices()` and refuses a size it can't draw with a LayoutError. `make` writes build/gds/discriminator.gds and build/lef/discriminator.lef.

- The cell has two tiers, each drawn as th_stage is, with an NMOS row on the substrate ring and the PMOS in a well inside its own n+ ring under a channel of Metal1 tracks. The upper tier is turned over, so that the two channels meet in the middle.
- The lower tier holds the memory and its cascode, the copy switch and its dummies, the input capacitor, inverter 1, the current switch, the branch switches' NMOS halves, the branch clamps and the A sink. The upper tier holds the branch switches' PMOS halves and their drivers, the A source, the negative branch's PMOS clamp, the gate switches of both A cascodes, inverter 2, the NOR gates, the latch and the complement.
- The nets of both tiers run in Metal2 columns left of the devices. The two VDD wells are joined in Metal3. switch_p stands in a well of its own on IN, 1.8 um from the VDD well.
- The held gate pg, the input IN and the memory drain mc keep 0.5 um from clock and logic metal, as th_stage keeps its hold pair. The branch clamps break this for IN, since their AZ gates sit on IN's own devices (tests/misses.md).

| figure | value | from |
|---|---|---|
| size | 66.18 by 21.56 um | the LEF |
| area | 1,427 um2 | `signoff run signoff/sokbern.toml --only drc,lvs,pex,lef -j 4` on this release |
| drc, lvs | no violation, 52 devices and 15 ports match | the same run |
| pex | 297.5 fF of wiring | the same run |
| guard ring | one closed ring around all 77 gates | `make ring` |

## Why the memory copies as a diode

The plan closes the loop of phase 2a through both inverters, diode-loaded, onto the memory's gate. We built that first and it did not work (design review, finding 37). The memory's gm over the input's capacitance is about 3 Grad/s, so the inverters may give only A1 A2 of about 0.1 for a crossover that the memory gate's pole allows. The loop then has almost no authority at DC. In the loop-gain run with stage 2 on the input (`python3 -m sokbern.autozero_study` on the first cell) the input settled 0.1 to 0.2 V from the trip point where the loop had a crossover, too slow at 0.14 Grad/s, and at ss_hot and ss_cold it found no operating point near the trip point at all. A second attempt, with inverter 2 loaded by a replica of the memory and two copies of the A sink, had every corner near the trip point only while the array drew exactly k x 2 A. Any other current, a trim step for instance, moved the input by k dI / (w_u C_x), 60 mV per uA.

A memory that copies as a diode has one pole and no such error. It matches the array at the node where the decision is made, at the voltage it sat at in phase 2a. What the plan wanted from the inverter loop, the input at the trip point, we get at tt by choosing inverter 1's PMOS. At the other corners the input sits where the memory's VSG puts it, 0.08 to 0.12 V from the trip point at ss and ff_cold, and the threshold moves with it (see "Branches").

## Ports

| port | function |
|---|---|
| IN | the input node: the array draws B (J2 - x) from it, the memory supplies B J2 |
| OUT | to stage 1's input, through the branch switches in phase 1 |
| PH1, PH1B | phase 1 and its complement: the branch switches and the latch |
| AZ, AZB | phase 2a and its complement: the copy, the branch clamps and the sources' cascode gates |
| DOUT, DOUTB | the decision latched at the end of phase 1 |
| VAP, VAPC | the A source and its cascode |
| VAN, VANC | the A sink and its cascode |
| VMC | the memory cascode's gate |
| VDD, VSS | supply |

## Devices

| group | devices | drawn |
|---|---|---|
| memory | memory, memory_cascode (PMOS) | 7 x 1.75/0.35 um each |
| copy switch | NMOS and PMOS halves, half-width dummies | 2/0.13 and 1/0.13 um |
| input capacitor | PMOS to VDD | 3 x 3/2 um |
| inverters | inverter1, inverter2 | 0.3/0.13 NMOS each, PMOS 0.4/0.13 and 0.6/0.13 um |
| current switch | switch_p (own well on IN), switch_n | 2/0.13 um each |
| A source and sink | cascoded, from the sizing's "discriminator sources of A" | 4 x 1.85/1 with 3 x 3.15/0.5 um, 1.85/1 with 3 x 3.75/0.25 um |
| source switches | two pass and two off switches on the cascode gates | 0.4/0.13 um |
| branch clamps | NMOS on each branch, PMOS half on the negative one | 1/0.13 um |
| branch switches | NMOS halves pass_p, pass_n, PMOS halves pass_p_pmos, pass_n_pmos | 4/0.13 um and 3 x 2.5/0.13 um |
| logic | two NOR gates, the inverters that drive the PMOS halves, the latch and its keeper, the complement | 0.3 to 1 um |

## The loop of phase 2a

We hold the sizing's loop lines against an AC run of the cell with the loop broken at the memory gate (benches/autozero_ac.sp). A copy of the memory with its channel on VDD keeps the gate's load on the broken side. Stage 2 sits at the input as a diode at J2 with code 16. `python3 -m sokbern.autozero_study` on the schematic gave:

| corner | input (V) | gain at 100 kHz | crossover (Grad/s) | margin (degrees) | sizing |
|---|---|---|---|---|---|
| tt | 0.595 | 298 | 0.965 | 80.9 | 1.46 Grad/s, 82.1 degrees |
| ss_hot | 0.459 | 202 | 0.82 | 84.4 | 1.25 Grad/s, 81.0 degrees |
| ss_cold | 0.417 | 398 | 1.06 | 73.2 | 1.69 Grad/s, 74.3 degrees |
| ff_cold | 0.753 | 310 | 1.12 | 78.1 | 1.63 Grad/s, 84.3 degrees |
| sf | 0.621 | 272 | 0.942 | 80.7 | 1.46 Grad/s, 80.9 degrees |
| fs | 0.570 | 323 | 0.953 | 84.8 | 1.45 Grad/s, 83.5 degrees |

The sizing computes the crossover as gm / C_x. C_x counts the drains on the input at 0.61 fF/um (NMOS) and 0.68 fF/um (PMOS) from single-device AC runs (`sokbern.autozero_study.drain_capacitance`), the input capacitor, inverter 1's gate, and half the current switch's gates and inverter 1's overlap times inverter 1's gain, since inverter 1 is unloaded in phase 2a. The margin comes from the transmission gate's pole on the memory gate. With a sink in place of stage 2 the cell alone crosses over at 1.53 Grad/s against the sizing's 1.86, with 72.5 against 80.0 degrees of margin, and tests/test_discriminator.py holds both within a factor of 1.5 and 10 degrees. With stage 2 the ratio is 0.66, just outside 1.5, and that test stays as an expected failure (tests/misses.md). The run needs about 565 fF on the input where the sizing counts 374 fF, so the sizing misses about 190 fF of stage 2's output, which it counts as 81 fF. The margins agree within 6.2 degrees at every corner.

The rows autozero_phase_margin (at least 60 degrees, of our own configuration) and autozero_residual (at most 20 nA) run in signoff. benches/autozero.sp swings the input by B A into and out of the node through phases 2b and 1 of two cycles, against a steady sink of B J2 with stage 2's 98 fF beside it, so that the run holds the loop alone. It reads the memory gate 0.1 ns before each phase 2a ends and compares it with a run whose phase 2a is ten times longer, times the copy's gm from two operating points. `signoff sim signoff/sokbern.toml autozero --schematic` gave 14.8 nA at tt, 2.6 at ss_hot, 6.6 at ss_cold, 0 at ff_cold (both runs read the same gate voltage to five digits), 9.8 at sf and 1.8 nA at fs. The largest part comes from inverter 1's output, which is unloaded in phase 2a and still slews toward the trip point at its end, and couples into the input through the current switch's gates. A copy of inverter 1 as its diode load in phase 2a took the residual under 2 nA at every corner, but moved the threshold of the offset bench's run without mismatch from 24.9 to 189 nA, so we left it out. After extraction, in `signoff run signoff/sokbern.toml` on this release, the same bench leaves 213 nA at tt, 596 at ss_hot, 549 at ss_cold, 0.59 at ff_cold, 272 at sf and 135 nA at fs, and the row stays pending. The extracted memory gate takes 0.49 fF of wiring from inverter 1's output, 1.26 fF from the input and about 0.5 fF from each of AZ and AZB, against 58 fF, and inverter 1's output still slews at the end of phase 2a (design review, finding 40). autozero_phase_margin is met after extraction with 74.8 (ss_cold) to 85.9 degrees (ss_hot), at 0.78 to 1.06 Grad/s, from the schematic's open-loop copy of the cell with the extracted stage 2.

Those figures were taken with the first split's 12 ns phase 2a. The clock split gives phase 2a 20 ns (doc/clocking.md). In `signoff run signoff/sokbern.toml` on this release, with the transmission gates, the residual after extraction is 436 nA at ss_cold, 98 at ss_hot, 90 at tt, 68 at sf, 59 at fs and 0 at ff_cold, so the longer phase 2a does not cure it, and the memory's shift as the gate opens is still 1.55 to 3.96 uA. The coupling into the held gate is the cause, and the threshold's repair, with a capacitor of the held gate's own and its shield, takes it on.

## Injection on the memory gate

benches/autozero.sp also prints injection_na, the change of the memory's current from the end of phase 2a to 8 ns into phase 2b with no test current. It is 43.8 nA at tt, 38.6 at sf and 47.9 at fs, inside the 50 nA of design review finding 27, but 232 at ss_hot, 225 at ss_cold and -132 nA at ff_cold (single runs of the deck on this netlist). The sizing's line, 0.03 of the difference of the two halves' charges over the gate's 58 fF, gives 57 nA at tt, and tests/test_discriminator.py holds the transient within a factor of 2 of it. The PMOS half barely conducts where the input sits low, at ss, so the halves no longer cancel.

After extraction the same figure is 1.55 to 3.96 uA at the six corners, since inverter 1's output swings rail to rail in phase 2b beside the held gate (finding 40). The shift is the same every cycle, so it moves the threshold by a fixed current at each corner. It enters the map offset as a constant that the transfer bench's breakpoint offset reads, and the offset row's 3 sigma about the mean does not see it.

## Branches

Each branch switch is a transmission gate. At ss_cold stage 1's input sits at 0.57 V for +A, and an NMOS whose gate goes to 1.08 V is nearly off there, so the PMOS half carries the current at that corner. The sizing's section "discriminator branch switches" takes the least PMOS width, on 0.5 um steps, that passes A from the negative branch into stage 1's input at +A within the room that the A source leaves, VDD less both its VDSAT, 50 mV and the input. ss_hot binds, at 53 mV against 53 mV, and ss_cold needs 106 mV against 113 mV. An operating point of the two halves at ss_cold agrees with the sizing's drop within a factor of 1.5 (tests/test_discriminator.py).

benches/delivery.sp holds the drawn cell with th_stage on OUT, as the branches' load, and an ideal sink of B J2 at the input whose current falls below 0.1 V, as the array's does. It first bisects the cell's threshold over single cycles. It then runs five cycles with B x[n] at +B A, -B A, 0.5 uA below the threshold, 0.5 uA above it and +B A, and reads the current into stage 1 0.5 ns before stage 1's switch opens. The map is taken on the net current at the input when it is read, B x[n] plus the memory's change since its copy (gm times its gate's move), less A of the branch that the latch chose. The held gate's coupling (finding 40) thus moves the threshold, which the offset row holds, and not these figures. Two rows of our own configuration judge it: delivery_full_scale at -B A and either side of the threshold, at most 5 % of A, and delivery_high at +B A, at most 20 % of A. `signoff run signoff/sokbern.toml` on the extracted cells of this release gave:

| corner | threshold (uA) | at -B A (uA) | below the threshold (uA) | above the threshold (uA) | at +B A (uA) | delivery_full_scale (% of A) | delivery_high (% of A) |
|---|---|---|---|---|---|---|---|
| tt | 3.26 | -22.12 | 19.26 | -14.61 | 18.99 | 1.18 | 1.56 |
| ss_hot | 0.61 | -18.81 | 18.55 | -15.90 | 16.79 | 1.70 | 11.47 |
| ss_cold | 2.29 | -20.68 | 19.16 | -13.71 | 14.49 | 1.93 | 16.42 |
| ff_cold | 4.43 | -26.02 | 16.10 | -17.81 | 16.66 | 2.06 | 0.38 |
| sf | 2.56 | -21.18 | 19.50 | -14.82 | 19.95 | 1.12 | 1.26 |
| fs | 3.11 | -23.27 | 18.14 | -15.30 | 17.60 | 1.20 | 1.63 |

- At +B A the input rises to about 0.79 V at ss_cold (a run of the deck with its waveforms written, which the repository does not keep), stage 1's input and the drops of the branch switch and the current switch above it, and the memory and its cascode run short of headroom. The memory then gives less than it copied, 16 % of A at ss_cold and 11 % at ss_hot, which the delivery_high row leaves room for (finding 39).
- Above the threshold every corner delivers 14 to 18 uA, not about 20 uA. The memory's gate steps as inverter 1's output swings low for a positive decision (finding 40), and the memory's extra current flows through the positive branch. The map taken on the memory's own current accounts for it, and the transfer bench will see it as a different threshold for each decision.

benches/branches.sp runs the cell alone with a steady sink of B J2 and stage 1's input held at 0.45 V. After a phase 2a it sweeps the input over plus and minus A at 21 levels and reads the current into stage 1 at the end of phase 1, fits a line to each branch beyond A/10 of the breakpoint, and bisects the latched decision to 16 nA. Its level turns on 1 ns before phase 1, so its threshold is the cell's response to a level that has no phase 2b to settle in. `python3 -m sokbern.autozero_study --branches` on the schematic of this release gave:

| corner | A+ (uA) | A- (uA) | slope, positive | slope, negative | threshold (nA) | A over the pin's 0.2 V (% of A) |
|---|---|---|---|---|---|---|
| tt | 20.07 | 20.33 | 0.9908 | 0.9962 | 148 | 2.24 |
| ss_hot | 20.01 | 19.92 | 0.9282 | 0.9875 | 680 | 5.94 |
| ss_cold | 20.37 | 19.79 | 0.9372 | 0.9834 | 1102 | 1.27 |
| ff_cold | 19.73 | 20.81 | 0.9969 | 0.9982 | -523 | 0.73 |
| sf | 20.09 | 20.43 | 0.9945 | 0.9958 | 273 | 2.29 |
| fs | 20.04 | 20.26 | 0.9839 | 0.9966 | -39 | 2.30 |

These feed the transfer bench of step 6, and three of them are not good enough yet (design review, finding 39).

- The positive branch loses 6 to 7 % of its slope at ss, from the memory stack's headroom as above.
- The A sink and source change by 0.7 to 5.9 % of A when stage 1's input moves by 0.2 V, which its input does over the signal range.
- The threshold of the cell alone is 148 nA at tt and up to 1102 nA at ss_cold, from the input's distance to the trip point in phase 2a and the injection. The offset bench, with stage 2, reads the threshold at tt as the row asks.

## The offset study

benches/offset.sp drives the cell with stage 2 at its input, sampling J2 with no signal every cycle, and th_stage on OUT as the branches' load. The test current flows into the input through phases 2b and 1 and never in phase 2a. Eight steps of bisection, three cycles each, find the threshold within 16 nA, and then a staircase of 1 nA a cycle runs from 20 nA below it to 20 nA above and back over 81 cycles. offset_na is the mean of the two levels where DOUT changed, hysteresis_na the up level less the down level.

The run without mismatch at tt gave offset_na = 24.9 nA and hysteresis_na = -13 nA, in 623 s of one core. A negative hysteresis means that DOUT changed earlier on both ramps than a fixed threshold would allow. We have not traced it. A copy that keeps a little of the previous cycle's test current would do this.

`python3 -m sokbern.offset_study --samples 12 --jobs 6` ran twelve mismatch samples on the schematic at tt, seeds 1 to 12, on this release's netlists. A first start with 40 samples ended when sample 6 failed and took the study with it, and the study now keeps a failed sample as its error. Sample 6 failed again with "Timestep too small" at 5.2 us, in the ramps, at stage 1's bench bias.

| figure | mean (nA) | sigma (nA) | 3 sigma (nA) | least (nA) | greatest (nA) | samples |
|---|---|---|---|---|---|---|
| offset_na | -17.8 | 116.8 | 350.4 | -164.9 | 135.8 | 11 |
| hysteresis_na | -5.6 | 9.3 | 27.8 | -20.0 | 10.0 | 11 |

The offset row asks for 100 nA at 3 sigma over 40 samples, and eleven samples give 350 nA, so the row is far from met (design review, finding 41). The auto-zero cancels the array against the memory, but the copy leaves the input where the memory's own VSG puts it, not at inverter 1's trip point. Each sample's threshold voltage of the memory and of inverter 1 moves the input from the trip point, and the test current must charge the input's 560 fF through that difference within phase 2b and phase 1. About 10 mV at one sigma explains the spread. The input capacitor that the copy loop needs for its margin makes it worse.

These runs used the first split. At the clock split (doc/clocking.md) the same bench without mismatch at tt bisects to -273 nA, and its ramps of 20 nA either side find no change of DOUT, so it prints no offset_na. Bisections alone, on copies of the bench with other widths (runs that the repository does not keep), show which width moves it:

| phase 1 (ns) | phase 2a (ns) | phase 2b (ns) | threshold by bisection (nA) |
|---|---|---|---|
| 45 | 12 | 30 | +70 |
| 25 | 12 | 49 | -55 |
| 45 | 20 | 49 | -164 |
| 25 | 20 | 30 | -258 |
| 25 | 20 | 49 | -273 |

A phase 2a of 20 ns instead of 12 moves the threshold by about -220 nA, and a phase 1 of 25 ns instead of 45 by about -110 nA. With 12 ns the copy had not settled (the residual bench's 14.8 nA at tt), and its error happened to offset the input's distance from inverter 1's trip point. With the copy settled, the threshold shows that distance and the injection (design review, finding 51). The threshold's repair, with inverter 1 auto-zeroed on a coupling capacitor, removes the distance from the threshold.

## Run times

A run of the offset bench takes about 620 s of one core on the schematic: 107 cycles of 100 ns with the 704 devices of stage 2's array. That is twenty times the architecture's 30 s, and 40 samples would take about 7 hours of one core, which CI's hour on two cores cannot hold. The bench therefore is not in signoff/sokbern.toml, and the offset row stays on the pending list. The loop-gain run takes about 3 s, the residual run 2 to 3 s and the branch run 8 s. The delivery bench takes 33 to 40 core-seconds a run on the extracted cells (doc/runtime.md).

## What is left

- The memory stack's headroom on the positive branch at ss, the A sources' output resistance, and the threshold's distance from the trip point at ss and ff_cold (finding 39).
- Stage 2's return to J2 in phase 2a, which the copy stores (finding 38), is held by the return bench at the clock split (doc/clocking.md).
- The supply table still carries the first plan's inverter loop, 43 uA, and not the drawn cell, whose inverters draw only near their trip point. J2 and stage 2 stay as they are until the table takes the drawn cell.
- The offset bench's run time, and its spread over samples (finding 41), which needs the input at the trip point after phase 2a on every sample.
