# Bench run time

The architecture allows each bench run on the extracted netlist 30 seconds of one core, so that six corners, the Monte Carlo samples and the planted faults fit in CI. `make benchmark` (`python3 -m sokbern.benchmark`) first runs `signoff extract signoff/sokbern.toml th_stage b_array_5 th_stage2 discriminator`, so that it never times a netlist left from an older layout. It then runs each bench deck once at each corner on the extracted cells with the bench biases beside them, and the array deck once more on a mismatch sample at tt, with the corner's models, temperature and supply as signoff sets them. It counts the user and system time of the ngspice process and writes build/benchmark/runtime.csv. It is a record, not a timed test.

| deck | cells | one run |
|---|---|---|
| settling | the discriminator into th_stage into th_stage2 | nine single-cycle runs of the bisection of the discriminator's threshold, then the normal transient, one with phase 1 ten times longer and one with phases 2a and 2b ten times longer, about three clock cycles each, all on a step of at most 1 ns |
| stage | th_stage | nine levels at the corner and nine more at 27 C and 1.2 V, or the first nine alone where the corner is already there |
| array | b_array_5 | two to ten operating points that bring the memory to J2, then one for each of the 32 codes |
| stage2 | th_stage2 | nine levels at code 16, each an operating point and 29 ns of hold to the end of phase 1, at the corner and again at 27 C and 1.2 V |
| stage2_carry | th_stage2 | nine levels at code 16 and nine at code 15, at the corner |
| return | th_stage2 | an operating point with J2 + A or J2 - A sampled, phase 1, then ten widths of phase 2a, for each sign |
| autozero | discriminator | two operating points for the copy's gm, then two cycles with phase 2a at its width and two with it ten times longer |
| autozero_ac | th_stage2, the discriminator's open-loop copy | an operating point and an AC sweep of the loop of phase 2a |
| delivery | the discriminator into th_stage | two operating points for the copy's gm, nine single-cycle runs of the bisection, then five cycles |

## Figures of this release

The settling and delivery decks changed with the discriminator's transmission gates, and we timed only those two again, with `sokbern.benchmark.run_corner` on three threads beside a `signoff run` and pytest on the other cores.

| corner | settling | error2_pct | delivery | delivery_full_scale_pct |
|---|---|---|---|---|
| tt | 424.1 | 0.0019 | 37.2 | 1.18 |
| ss_hot | 423.4 | 0.0085 | 34.7 | 1.70 |
| ss_cold | 455.0 | 0.0009 | 35.0 | 1.93 |
| ff_cold | 478.1 | 0.0020 | 36.0 | 2.06 |
| sf | 398.8 | 0.0106 | 33.3 | 1.12 |
| fs | 440.2 | 0.0226 | 39.6 | 1.20 |

- settling now takes 399 to 478 core-seconds, four times the 77 to 108 before, with the discriminator's devices in all of its runs and the nine runs of the bisection. delivery takes 33 to 40.
- The other decks did not change. Their figures below come from one `make benchmark` on the release before the transmission gates, whose settling column the table above replaces.

Core-seconds of one run, from one `make benchmark` on the release before the transmission gates, with the clock study and `signoff sim` runs beside it on the other cores. The figure columns equal signoff's figures for the same netlists, which checks that the benchmark assembles the decks as signoff does.

| corner | settling | error2_pct | stage | gain_drift_pct | array | carry_dnl_lsb | stage2 | b_drift_pct | stage2_carry | b_step_lsb |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 97.5 | 0.0017 | 9.9 | 0.0000 | 8.0 | -0.0000 | 30.4 | 0.0000 | 66.0 | 0.940 |
| ss_hot | 96.7 | 0.0045 | 23.7 | 0.1090 | 6.9 | -0.0001 | 53.9 | 0.1177 | 49.9 | 0.859 |
| ss_cold | 107.8 | 0.0121 | 22.8 | 0.1515 | 6.4 | -0.0001 | 72.5 | 0.3456 | 66.9 | 0.909 |
| ff_cold | 102.7 | 0.0374 | 23.7 | 0.0982 | 7.3 | -0.0000 | 54.2 | 0.2190 | 52.9 | 0.914 |
| sf | 96.5 | 0.0070 | 10.0 | 0.0000 | 7.3 | -0.0000 | 34.0 | 0.0000 | 69.5 | 0.947 |
| fs | 77.2 | 0.0097 | 11.9 | 0.0000 | 7.8 | -0.0000 | 30.6 | 0.0000 | 55.9 | 0.917 |
| tt, one mismatch sample (seed 1) | | | | | 6.0 | -0.1256 | | | | |

| corner | return | return_error_pct | autozero | autozero_residual_na | autozero_ac | phase_margin_deg |
|---|---|---|---|---|---|---|
| tt | 29.0 | 0.0389 | 2.6 | 76.39 | 7.8 | 81.97 |
| ss_hot | 28.5 | 0.0444 | 2.7 | 29.05 | 6.8 | 85.85 |
| ss_cold | 30.3 | 0.0085 | 2.7 | 415.11 | 7.5 | 74.69 |
| ff_cold | 57.6 | 0.0162 | 3.7 | 0.00 | 7.7 | 78.80 |
| sf | 34.3 | 0.0102 | 2.8 | 64.18 | 7.2 | 81.78 |
| fs | 28.5 | 0.0965 | 2.8 | 50.41 | 6.8 | 85.59 |

- The stage, array, autozero and autozero_ac decks stay under 30 core-seconds at every corner.
- **The settling deck, the stage-2 decks, the return deck and the delivery deck do not.** settling took 77 to 108 core-seconds before the transmission gates, twice the first split's 41 to 56, since its long runs keep the 1 ns step that the clock study asked for (doc/clocking.md). stage2 takes 30 to 73 and stage2_carry 50 to 70, with a step of at most 0.4 ns so that their averages find points in phase 1's last nanosecond. return takes 29 to 58, two operating points of stage 2 and 230 ns of transient each.
- The cost is stage 2's array. b_array_5 puts 704 PSP instances into every deck that holds th_stage2, 132 of them dummies, against 43 devices in th_stage. A stage-2 level costs about 2.3 core-seconds at ss_cold on the extracted cell, of which the operating point is 1.1 to 2.3.

## The discriminator's study decks

These were timed with `/usr/bin/time` on single runs on the schematic with the first split, outside `make benchmark`.

| deck | core-seconds | note |
|---|---|---|
| branches (study) | about 8 | the cell alone |
| offset (study) | 623 at tt | 107 cycles of 100 ns with stage 2 at the input |

The offset bench misses the 30 s by a factor of twenty. Its 81 cycles of ramps and 24 of bisection each carry stage 2's 704 devices, and 40 samples would take about 7 hours of one core. It is therefore not in signoff/sokbern.toml yet, and its row stays on the pending list (doc/discriminator.md).

## The benches of steps 5 to 7

CI runs on this machine's 8 cores. Finding 47 of the design review sets its budget at 60 minutes on 8 cores with a third spare, 19,200 core-seconds. The whole `signoff run` of the release before the transmission gates took 863 s of wall time for its spec check and 1,102 s for its faults on three workers, about 5,900 core-seconds. On this release the spec check took 1,897 s on four workers with other runs beside it, most of it the settling deck's 400 to 480 core-seconds at each corner. The benches of steps 5 to 7 come on top:

| step | bench | runs in CI | core-seconds a run | core-seconds in CI | from |
|---|---|---|---|---|---|
| 5 | return | 6 corners | 28.5 to 57.6 | 208 | the table above |
| 5 | autozero | 6 corners | 2.6 to 3.7 | 17 | the table above |
| 5 | autozero_ac | 6 corners | 6.8 to 7.8 | 44 | the table above |
| 5 | offset | 40 samples at tt | 623 with the whole stage 2 | 24,920 | the study deck above |
| 5 | offset, with the stage-2 fixture of "Benches" | 40 samples at tt | 30, the target | 1,200 | an estimate |
| 6 | transfer | 40 samples at tt | about 200 | 8,100 | design review, finding 47, an estimate |
| 6 | clock generator, bias, tap, outputs, open loop | 6 corners each | not built | not estimated | |
| 7 | startup | 4 cases | 1,536 cycles in all | 4,150 | design review, finding 47, an estimate |
| 7 | divergence | | not built | not estimated | |

- With the offset bench's fixture at its target, steps 5 to 7 add about 13,700 core-seconds, and with today's 5,900 CI would need about 19,600, just over the budget before the step-6 cells' own benches.
- With today's offset deck they add about 37,400, nearly three times the budget. The offset bench's fixture is therefore the first lever, and the array's instance count the next.

## Attempts at the stage-2 decks

| attempt | effect | taken |
|---|---|---|
| one OpenMP thread per run (`set num_threads=1`) | 9.9 against 10.9 and 12.1 core-seconds for an operating point and two 45 ns transients at ss_cold, with equal figures | yes, in every deck and in our own runs |
| the supply read by `.csparam` instead of a first operating point | one operating point less a run, about 1 to 2 core-seconds | yes, in stage2 and stage2_carry |
| codes 15 and 16 in a deck of their own | stage2 from 18 levels a case to 9 | yes, in the last release |
| dummies at the grid's edge only | 152 instead of 648 dummies with the 0.5/0.75 um unit, a 300 ns transient of the array from 13.8 to 8.1 core-seconds | yes, in the last release |
| KLU in place of the sparse solver (`option klu`) | 6.6 against 6.3 core-seconds for two operating points and a 45 ns transient at ss_cold, with other runs beside it | no |
| fewer gmin steps (`option gminsteps=3`) | gmin stepping fails, source stepping finishes the first operating point and fails on the second | no |
| a longer maximum time step or a looser reltol | 10 to 18 % less on the schematic | no, as it moves gain_drift_pct by about as much as its own scatter |

What is left would change what the decks measure. One long transient through nine sampling and hold cycles could replace the operating point of each level. A 450 ns hold costs about 3.4 core-seconds more than a 45 ns one, so by our estimate that saves about 40 %, still over 30 core-seconds at ss_cold. Fewer levels in the reference case would bias b_drift_pct by the curvature between the two fits. We did not try a shorter form of the settling deck. These decks stay over the limit, and this note records it.

## ngspice threads

ngspice built with OpenMP evaluates devices on two threads unless the variable num_threads says otherwise, and OMP_NUM_THREADS does not change that. Our runs set it, kit.prepare_run in the .spiceinit that it writes beside each deck, and every bench deck in its control section. tests/test_kit.py reads the thread count of an ngspice run from /proc and checks that it is one, and that the kit's own .spiceinit alone gives two. The figures of earlier releases counted both threads.

| run | two threads | one thread |
|---|---|---|
| stage2 at ss_cold, extracted | 72.8 core-seconds, in the first `make benchmark` of this release with array runs beside it | 50.4, on an otherwise idle machine |
| an operating point and two 45 ns transients at ss_cold, extracted, two runs of each one after another on an otherwise idle machine | 10.9 and 12.1 core-seconds, 6.3 and 6.8 s of wall time | 9.9 core-seconds twice, 9.9 s of wall time |

## Earlier figures

- The release before the clock split, on the first split with a long-run step that grew with the phases, took settling 41.0 to 55.8 core-seconds, stage2 23.5 to 62.1 and stage2_carry 33.3 to 53.9, with the stage and array figures within two core-seconds of these.
- The previous release's settling deck, on th_stage's own load, took 17.4 to 22.6 core-seconds and its stage deck 12.3 to 27.4, on two threads.
- The first form of the stage deck had a tenth cycle before the nine levels, to let the load settle from the floating gate that the operating point leaves it. It took 27.5 to 29.6 core-seconds at every corner. Closing the load's memory switch at the operating point instead, and running the reference pass only where the corner differs from 27 C and 1.2 V, brought it under 23.
- On that first form, a maximum time step of 200 ps would have cut the stage run to about 18 core-seconds, but moved gain_drift_pct at ff_cold from 0.136 to 0.177 %. At 50 ps it read 0.161 %, so the figure carries about 0.03 % of numerical scatter at the 100 ps that the deck uses.
- The array deck's first form fed the memory from a current source through the switch, as a diode, and PSP needed gmin stepping at nearly every operating point at ss_cold, 39.9 core-seconds. Driving the node and giving the floating inner nodes of unselected chains 100 GOhm to ground (rshunt) took that run to 8.7.
- On the schematic, the settling deck through both stages took 37 core-seconds at tt, and one stage-2 level 1.25.
- The whole `signoff run` of this release took 433 s of wall time for its spec check and 403 s for its faults with five workers, with the benchmark beside it.
