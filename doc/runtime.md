# Bench run time

The architecture allows each bench run on the extracted netlist 30 seconds of one core, so that six corners, the Monte Carlo samples and the planted faults fit in CI. `make benchmark` (`python3 -m sokbern.benchmark`) runs the settling deck once at each corner on build/extracted/th_stage.spice, the netlist that `signoff extract` writes, with the bench bias beside it and the corner's models, temperature and supply as signoff sets them. It counts the user and system time of the ngspice process and writes build/benchmark/runtime.csv. It is a record, not a timed test.

One run is the whole deck: the normal transient and the one with a ten-times-longer sampling phase, three clock cycles each, with reltol at 1e-4.

| corner | core-seconds | error1_pct (% of A) |
|---|---|---|
| tt | 16.8 | 0.021 |
| ss_hot | 18.9 | 0.022 |
| ss_cold | 20.7 | 0.046 |
| ff_cold | 19.3 | 0.016 |
| sf | 20.1 | 0.022 |
| fs | 20.7 | 0.019 |

These figures come from one `make benchmark` run on this release, on an 8-core machine with no other simulation running. The error1_pct column equals signoff's figures for the same netlist, which checks that the benchmark assembles the deck as signoff does.

- Every corner stays under 30 core-seconds, the slowest with 9 seconds to spare.
- An earlier form of the deck with four cycles and reltol at 1e-5 took 47 core-seconds at tt. Starting the run from -A sampled at the operating point saved a cycle. With reltol at 1e-4 the schematic's settling figures stayed below 0.04 % of A at every corner, as they were at 1e-5.
- A whole `signoff run signoff/sokbern.toml` of this release took under two minutes of wall time, with drc 9 s, spec 24 s and the planted fault 25 s.
