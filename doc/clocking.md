# Clocking

The loop runs three phases a cycle from CLK, a 10 MHz clock of 50 % duty. Phase 2b fills CLK low, and phase 1 and phase 2a share CLK high, with one delayed edge between them. The widths live in one file, benches/clock.inc. Every bench deck includes it, the sizing reads it for its section "clock split", and `python3 -m sokbern.clocking` prints it with its edges. The generator that makes these phases from CLK is the next step's cell; until then the benches drive ideal edges at these times, and the generator must give at least these widths at every corner.

## The split

| phase | width | what happens in it | starts | ends |
|---|---|---|---|---|
| phase 1 | 25 ns | stage 1 samples the discriminator's branch current, stage 2 holds | CLK rise + 3 ns | CLK rise + 28 ns, a delay |
| phase 2a | 20 ns | stage 2 returns to J2 and the discriminator's memory copies the array | CLK rise + 30 ns, a delay | CLK fall |
| phase 2b | 49 ns | stage 1 gives out, stage 2 samples, the discriminator's input integrates B x[n] | CLK fall + 2 ns | CLK rise + 1 ns |

The non-overlaps are 2 ns and each memory switch opens 1 ns before its phase ends. Phase 2b's width carries no delay. Phases 1 and 2a each carry one, the edge between them.

The edges, as `python3 -m sokbern.clocking` prints them:

| edge | hangs on | delay (ns) |
|---|---|---|
| stage 2's switch opens (early edge of phase 2b) | CLK rise | 0 |
| phase 2b ends, stage 1's output switch opens | CLK rise | 1 |
| HOLDB falls, J2 off and stage 2 holds | CLK rise | 1.5 |
| phase 1 starts | CLK rise | 3 |
| stage 1's switch opens (early edge of phase 1), HOLDB rises and J2 turns on | CLK rise | 27 |
| phase 1 ends, DOUT latched | CLK rise | 28 |
| phase 2a starts, stage 2's switch and the copy switch close | CLK rise | 30 |
| phase 2a ends, the copy switch opens | CLK fall | 0 |
| phase 2b starts, stage 1's output switch closes | CLK fall | 2 |

J2 turns on with phase 1's early edge, 3 ns before stage 2's switch closes. Stage 1 has sampled by then, and stage 2's output is held on its own gate, so the discriminator's latch sees no change.

## What each phase must hold

Each figure below is from `python3 -m sokbern.clock_study` on the extracted th_stage, th_stage2 and discriminator, written as doc/clocking_tables.md, unless another run is named.

| phase | must finish | row | least width found | margin at 25 / 20 ns |
|---|---|---|---|---|
| phase 1 | stage 1's settling to 0.2 % of A from a step of 2A | settling_stage1 | 24 ns at ss_cold (0.081 %; 23 ns gives 0.385 %) | 1 ns |
| phase 2a | stage 2's return within 0.25 % of B A when the copy is taken | return_2a | 19 ns at ss_hot (0.115 %; 18 ns gives 0.361 %) | 1 ns |
| phase 2b | stage 2's sampling to 0.2 % of A | settling_stage2 | not searched; 49 ns leaves error2_pct at 0.037 % or less | not searched; the sizing's ceiling is 7.4 ns against a tau of 4.0 ns at most |

- **Phase 1.** In the clock study, whose settling bench stepped an ideal current at the start of phase 1, error1 at ss_cold falls from 0.52 % at 22 ns to 0.39 % at 23 ns and 0.08 % at 24 ns, then scatters between 0.05 and 0.17 % from 24.5 to 27 ns. The other corners stay under 0.08 % from 22 ns on. With the drawn discriminator as its source stage 1 holds the row at the split, with 0.102 % at ss_cold ("The discriminator's delivery").
- **Phase 2a.** The return bench reads stage 2's output from the copy's opening on, against a phase 2a ten times longer, so a reading on a zero crossing of the ringing cannot pass. ss_hot and fs are the slowest corners, with 0.115 and 0.153 % at 19 ns and 0.361 and 0.245 % at 18 ns.
- **Phase 2b.** The sizing's section "clock split" puts stage 2's sampling ceiling at (49 - 1 - 2) ns / ln(A/eps) = 7.4 ns, against 2.4 to 4.0 ns of stage 2's tau.

## Rows at the split

The rows that depend on a width, after extraction at six corners, from `signoff run signoff/sokbern.toml` in `.ci/run` on a fresh clone of this release:

| row | limit | least | greatest | state |
|---|---|---|---|---|
| settling_stage1 (error1_pct), fed by the discriminator | at most 0.2 % of A | 0.070 (sf) | 0.106 (ss_hot) | met |
| settling_stage2 (error2_pct) | at most 0.2 % of A | 0.0012 (sf) | 0.086 (ff_cold) | met |
| return_2a (return_error_pct) | at most 0.25 % of B A | 0.0085 (ss_cold) | 0.096 (fs) | met |
| autozero_phase_margin | at least 60 degrees | 74.8 (ss_cold) | 85.9 (ss_hot) | met |
| autozero_residual | at most 20 nA | 0 (ff_cold) | 436 (ss_cold) | pending (design review, finding 40) |
| stage_gain_drift (gain_drift_pct) | at most 0.3 % | 0 | 0.237 (ff_cold) | met |
| stage2_linearity | at most 0.3 % of A | 0.057 (ss_hot) | 0.147 (ss_cold) | met |
| b_drift | at most 0.3 % | 0 | 0.346 (ss_cold) | pending, as with the first split (0.349 %) |

## The delay's allowance

The one delayed edge is phase 1's end, 28 ns after CLK rise, with phase 2a's start 2 ns after it. Phase 1 holds down to 24 ns at ss_cold and phase 2a down to 19 ns at ss_hot, so the edge may come 1 ns early or 1 ns late at any corner. That is about 3.6 % of the delay, where a delay 15 % off moves it by 4.2 ns (design review, finding 46). The generator must hold this edge within that window at every corner, and its bench will say whether it does. A faster stage 1 at ss_cold or a faster return at ss_hot would widen the window (design review, finding 49).

## Stage 2's return and J2's lead

The first split's return overshot by 18 to 30 % of B A and rang at ss_hot. We looked for what starts it on the schematic.

- In phase 1 J2 is off, and the memory cascode keeps drawing from the node until it sits near the memory drain. At ss_hot the node fell from 0.27 V to 0.15 V and the input from 0.44 V to 0.15 V during phase 1, in a run on the schematic that the repository does not keep. Phase 2a therefore starts with both far from their voltages at J2.
- With J2 on before the switch closes, J2 recharges the input and the node first. Where the memory holds J2 - A, the excess A then charges the array's gate of about 1.3 pF through the switch, the node rises about A times the switch's resistance above the gate, and the gate overshoots once. Where it holds J2 + A the overshoot is about 2 % of B A at ss_hot.
- The lead decides how much of that is left. At a 20 ns phase 2a it takes the error at ss_hot from 3.33 % with the switch closing as J2 turns on to 0.195 % with a 2 ns lead and 0.044 % with 3 ns (doc/clocking_tables.md, "J2's lead on stage 2's switch"). 3.5 ns gives 0.056 % at ss_hot and 0.033 % against 0.039 % at tt. We took 3 ns, which puts HOLDB's rise on phase 1's early edge.

Two cell changes were tried on hand-edited copies of the schematic netlist, which the repository does not keep, with a lead of 2.5 ns and read as the first time from which the output stays within 0.25 % of B A:

| change | tt | ss_hot | taken |
|---|---|---|---|
| none | 13.3 ns | 18.5 ns | yes |
| a switch in series with the memory cascode's drain, open in phase 1, so the node keeps its sampled voltage | 16.0 ns | 24.0 ns | no |
| stage 2's switch and dummy three times wider | 14.0 ns | 16.0 ns | no; it gains 2.5 ns at ss_hot and triples the switch's charge |

The same edges with a step of A/10 instead of A gave 12.0 ns at tt and 19.0 ns at ss_hot to 0.25 % of the step, so with the lead the full-scale return takes about its small-signal time. The return is set by stage 2's own time constant at J2, not by the edges.

## Why not phase 1 on CLK high

Phase 1 alone on CLK high would have 47 ns, and phases 2a and 2b would share the other 47. Phase 2a needs 19 ns at ss_hot, and stage 2's sampling left error2_pct at 0.291 % of A at ss_hot with phases 2a and 2b of 21 and 26 ns (the settling bench on the schematic with benches/clock.inc set to 47, 21 and 26 ns, a run that the repository does not keep). That split needs a faster stage 2, while the chosen one holds every row that depends on a width as the cells are.

## The discriminator's delivery

The settling bench feeds stage 1 through the drawn discriminator from cycle 1 on, with stage 2 as stage 1's load. It first bisects the cell's threshold, then holds B x[n] 2 uA below it for cycle 1 and 2 uA above it for cycle 2, so that the branches give stage 1 about +A and then about -A at every corner. The memory of the discriminator drifts through the long run's phase 1, by 1.5 uA per microsecond at ss_hot, which is its hold and not a settling. The bench therefore takes the long run's held current back along the line of the delivered current between the middle and the end of that phase 1, to the normal run's reading.

After extraction, in `signoff sim signoff/sokbern.toml settling` at each corner on this release, every corner holds 0.2 % of A, with 0.106 % at ss_hot and 0.102 % at ss_cold the largest. Stage 1's memory switch and hold capacitor are sized with the 106 fF that the closed branch and stage 1's own IN put on its input (doc/sizing.md, design review finding 53). Most of what remains at ss_cold is the discriminator's own delivery, whose input node comes back slowly after that excursion (doc/th_stage.md, "Open items").

| corner | error1_pct (% of A) | threshold (uA) | drift of the long run's delivered current (uA/us) |
|---|---|---|---|
| tt | 0.086 | 3.34 | 0.29 and 0.28 |
| ss_hot | 0.106 | 0.61 | -1.46 and -1.52 |
| ss_cold | 0.102 | 2.29 | 0.25 and 0.23 |
| ff_cold | 0.091 | 4.39 | 0.41 and 0.42 |
| sf | 0.070 | 2.60 | 0.25 and 0.24 |
| fs | 0.079 | 3.34 | 0.31 and 0.30 |

The clock study's tables in doc/clocking_tables.md were generated on the release before the transmission gates, with the settling bench's ideal input and the delivery run's stage 1 input held at 0.45 V. We did not run the study again for the transmission gates or for stage 1's new switch and capacitor.

## The discriminator's threshold

The split also moves the drawn discriminator's threshold without mismatch. The offset bench's bisection at tt on the schematic gives -273 nA at the split against +70 nA with the first split's widths, mostly from the longer phase 2a, in which the copy now settles. doc/discriminator.md ("The offset study") has the runs, and design review finding 51 the cause. The threshold's repair takes it on.

## The sizing at the split

The cells keep the sizes chosen for the first split of 45, 12 and 30 ns, which the sizing report names on its "phases" line. Its section "clock split" reads benches/clock.inc and holds each stage's tau at every corner against the ceiling that the narrowest width gives.

| ceiling | equation | value | held |
|---|---|---|---|
| stage 1 in phase 1 | (phase 1 - decision - early edge) / ln(2A/eps) | 2.03 ns | at no corner; stage 1's tau is 2.1 to 2.8 ns, since its capacitor is sized for injection (tests/misses.md) |
| stage 2 in phase 2b | (phase 2b - early edge - non-overlap) / ln(A/eps) | 7.4 ns | at every corner, 2.4 to 4.0 ns |
| stage 2's return in phase 2a | a single pole needs ln(1/0.0025) tau | 24 ns at ss_hot against 20 ns | reported; the return bench measures it |

A larger stage-2 unit chosen at the 7.4 ns ceiling would fail the return in phase 2a, so sizing the cells at the split needs the return as a ceiling of its own (design review, finding 50).
