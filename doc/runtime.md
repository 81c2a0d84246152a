# Bench run time

The architecture allows each bench run on the extracted netlist 30 seconds of one core, so that six corners, the Monte Carlo samples and the planted faults fit in CI. `make benchmark` (`python3 -m sokbern.benchmark`) first runs `signoff extract signoff/sokbern.toml th_stage b_array_5 th_stage2`, so that it never times a netlist left from an older layout. It then runs each bench deck once at each corner on the extracted cells with the bench biases beside them, and the array deck once more on a mismatch sample at tt, with the corner's models, temperature and supply as signoff sets them. It counts the user and system time of the ngspice process and writes build/benchmark/runtime.csv. It is a record, not a timed test.

| deck | cells | one run |
|---|---|---|
| settling | th_stage into th_stage2 | the normal transient, one with phase 1 ten times longer and one with phases 2a and 2b ten times longer, about three clock cycles each |
| stage | th_stage | nine levels at the corner and nine more at 27 C and 1.2 V, or the first nine alone where the corner is already there |
| array | b_array_5 | two to ten operating points that bring the memory to J2, then one for each of the 32 codes |
| stage2 | th_stage2 | nine levels at code 16, each an operating point and 45 ns of phase 1, at the corner and again at 27 C and 1.2 V |
| stage2_carry | th_stage2 | nine levels at code 16 and nine at code 15, at the corner |

## Figures of this release

Core-seconds of one run, from one `make benchmark` on this release, with a `signoff run` on five workers beside it on the other cores. The figure columns equal signoff's figures for the same netlists, which checks that the benchmark assembles the decks as signoff does.

| corner | settling | error2_pct | stage | gain_drift_pct | array | carry_dnl_lsb | stage2 | b_drift_pct | stage2_carry | b_step_lsb |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 46.7 | 0.0100 | 10.0 | 0.0000 | 6.3 | -0.0000 | 25.7 | 0.0000 | 45.5 | 0.926 |
| ss_hot | 41.0 | 0.0209 | 22.5 | 0.1030 | 7.0 | -0.0001 | 54.2 | 0.0863 | 33.3 | 0.788 |
| ss_cold | 50.7 | 0.0037 | 22.6 | 0.1435 | 6.5 | -0.0001 | 62.1 | 0.3491 | 53.9 | 0.908 |
| ff_cold | 52.5 | 0.0626 | 20.4 | 0.1272 | 5.8 | -0.0000 | 46.4 | 0.1836 | 39.5 | 0.891 |
| sf | 47.7 | 0.0093 | 9.5 | 0.0000 | 5.6 | -0.0000 | 23.5 | 0.0000 | 50.2 | 0.943 |
| fs | 55.8 | 0.0247 | 9.7 | 0.0000 | 7.4 | -0.0000 | 24.2 | 0.0000 | 46.4 | 0.883 |
| tt, one mismatch sample (seed 1) | | | | | 6.2 | -0.1256 | | | | |

- The stage and array decks stay under 30 core-seconds at every corner.
- **The settling deck and the stage-2 decks do not.** settling takes 41 to 56 core-seconds, stage2 takes 23 to 62 (over 30 at ss_hot, ss_cold and ff_cold, where it runs the reference at 27 C and 1.2 V too), and stage2_carry 33 to 54. signoff does not run stage2_carry, since no row uses it.
- The cost is stage 2's array. b_array_5 puts 704 PSP instances into every deck that holds th_stage2, 132 of them dummies, against 43 devices in th_stage. A stage-2 level costs about 2.3 core-seconds at ss_cold on the extracted cell, of which the operating point is 1.1 to 2.3 and the 45 ns of phase 1 about 1.3.

## The discriminator's decks

These were timed with `/usr/bin/time` on single runs on the schematic, outside `make benchmark`, which does not hold them yet.

| deck | core-seconds | note |
|---|---|---|
| autozero (residual) | 2 to 3 | the cell alone with a steady sink for the array |
| autozero_ac (loop gain) | about 3 | with stage 2 at the input |
| branches (study) | about 8 | the cell alone |
| offset (study) | 623 at tt | 107 cycles of 100 ns with stage 2 at the input |

The offset bench misses the 30 s by a factor of twenty. Its 81 cycles of ramps and 24 of bisection each carry stage 2's 704 devices, and 40 samples would take about 7 hours of one core. It is therefore not in signoff/sokbern.toml yet, and its row stays on the pending list (doc/discriminator.md).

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

- The previous release's settling deck, on th_stage's own load, took 17.4 to 22.6 core-seconds and its stage deck 12.3 to 27.4, on two threads.
- The first form of the stage deck had a tenth cycle before the nine levels, to let the load settle from the floating gate that the operating point leaves it. It took 27.5 to 29.6 core-seconds at every corner. Closing the load's memory switch at the operating point instead, and running the reference pass only where the corner differs from 27 C and 1.2 V, brought it under 23.
- On that first form, a maximum time step of 200 ps would have cut the stage run to about 18 core-seconds, but moved gain_drift_pct at ff_cold from 0.136 to 0.177 %. At 50 ps it read 0.161 %, so the figure carries about 0.03 % of numerical scatter at the 100 ps that the deck uses.
- The array deck's first form fed the memory from a current source through the switch, as a diode, and PSP needed gmin stepping at nearly every operating point at ss_cold, 39.9 core-seconds. Driving the node and giving the floating inner nodes of unselected chains 100 GOhm to ground (rshunt) took that run to 8.7.
- On the schematic, the settling deck through both stages took 37 core-seconds at tt, and one stage-2 level 1.25.
- The whole `signoff run` of this release took 433 s of wall time for its spec check and 403 s for its faults with five workers, with the benchmark beside it.
