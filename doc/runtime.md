# Bench run time

The architecture allows each bench run on the extracted netlist 30 seconds of one core, so that six corners, the Monte Carlo samples and the planted faults fit in CI. `make benchmark` (`python3 -m sokbern.benchmark`) first runs `signoff extract signoff/sokbern.toml th_stage b_array_5`, so that it never times a netlist left from an older layout. It then runs the settling deck and the stage deck once at each corner on build/extracted/th_stage.spice, with the bench bias beside it, and the array deck once at each corner and once on a mismatch sample at tt on build/extracted/b_array_5.spice, with the corner's models, temperature and supply as signoff sets them. It counts the user and system time of the ngspice process and writes build/benchmark/runtime.csv. It is a record, not a timed test.

A settling run is the whole deck: the normal transient and the one with a ten-times-longer sampling phase, three clock cycles each. A stage run is nine clock cycles at the corner and nine more at 27 C and 1.2 V, or the first nine alone where the corner is already at 27 C and 1.2 V. Both decks use reltol 1e-4 and Gear's method.

| corner | settling (core-seconds) | error1_pct (% of A) | stage (core-seconds) | gain_drift_pct (%) | array (core-seconds) | carry_dnl_lsb (LSB) |
|---|---|---|---|---|---|---|
| tt | 23.7 | 0.0030 | 11.6 | 0.0000 | 11.5 | -0.0000 |
| ss_hot | 21.1 | 0.0000 | 22.5 | 0.1030 | 12.5 | -0.0001 |
| ss_cold | 22.7 | 0.0005 | 22.7 | 0.1435 | 8.7 | -0.0001 |
| ff_cold | 19.4 | 0.0065 | 22.7 | 0.1272 | 9.9 | -0.0000 |
| sf | 18.9 | 0.0030 | 11.0 | 0.0000 | 10.8 | -0.0000 |
| fs | 19.0 | 0.0010 | 11.1 | 0.0000 | 15.0 | -0.0000 |
| tt, one mismatch sample (seed 1) | | | | | 12.0 | -0.4787 |

These figures come from one `make benchmark` run on this release, with a signoff run and file edits beside it on the other cores. The figure columns equal signoff's figures for the same netlist, which checks that the benchmark assembles the decks as signoff does.

- Every run stays under 30 core-seconds. The settling runs are the slowest, with 6 to 11 seconds to spare.
- An array run is two to ten operating points that move the memory's gate node until it carries J2, then one for each of the 32 codes. Its first form fed the memory from a current source through the switch, as a diode, and PSP needed gmin stepping at nearly every operating point at ss_cold, 39.9 core-seconds. Driving the node and giving the floating inner nodes of unselected chains 100 GOhm to ground (rshunt) took that run to 8.7.
- The previous release's cell, with no other load on the machine, took 17.4 to 22.6 core-seconds for settling and 12.3 to 27.4 for the stage deck.
- The first form of the stage deck had a tenth cycle before the nine levels, to let the load settle from the floating gate that the operating point leaves it. It took 27.5 to 29.6 core-seconds at every corner. Closing the load's memory switch at the operating point instead, and running the reference pass only where the corner differs from 27 C and 1.2 V, brought it to the figures above.
- On the first form of the deck, a maximum time step of 200 ps would have cut the stage run to about 18 core-seconds, but moved gain_drift_pct at ff_cold from 0.136 to 0.177 %. At 50 ps it read 0.161 %, so the figure carries about 0.03 % of numerical scatter at the 100 ps that the deck uses.
- The settling deck once took 47 core-seconds at tt with four cycles and reltol at 1e-5. Starting the run from -A sampled at the operating point saved a cycle.

## Stage 2

`make benchmark` now also times the stage-2 bench and its carry deck on build/extracted/th_stage2.spice, and the settling deck runs stage 1 into the extracted stage 2. We did not run it on this release, so the table above is still the previous release's, with the settling deck on th_stage's own load. What we measured on the schematic, one thread, with other runs beside it:

| run | core-seconds |
|---|---|
| settling deck, normal run and two long runs, tt | 37 |
| stage-2 deck, code 16 at the corner and at 27 C and 1.2 V, ss_hot, before codes 15 and 16 moved to a deck of their own | 47 |
| one level of the stage-2 deck: an operating point by gmin stepping and 45 ns of transient | 1.25 |
| the deck's start, parsing and the first operating point | 1.7 |
| a transient of 300 ns of b_array_5 with its 648 dummies, against 152 dummies at the edge only | 15.6 against 6.6 (8.1 to 8.4 in the helper's rerun) |

- The settling deck and the stage-2 deck both exceed the 30 core-seconds that the architecture allows a bench run, on the schematic already. The stage-2 deck's 18 levels cost about 24 core-seconds before the start and the reset, and codes 15 and 16 run in benches/stage2_carry.sp for that reason.
- Every stage-2 transient is slow because the array puts 724 PSP instances on the node. The dummies at the grid's edge only (doc/array.md) took half of them out. A longer maximum time step or a looser reltol saved 10 to 18 % and was not taken.
- The whole `signoff run` of this release took 301 s for its spec check and 333 s for its faults, wall time with six workers.
