# Behavioural Verilog-A model of bernoulli_noise

`views/bernoulli_noise.va` is a behavioural model of the whole macro. It runs the macro's cycle as the Python twin `noise_map.macro` does. It has the decision on B x[n], the clipped map step or the reseed in stage 1, the recovery counter on DOUT, the whitening tap on IOUT and the open-loop replica on TOUT. `python3 -m sokbern.verilog_a PATH` writes it, and every default comes from the sizing at the specification point. `make all` writes build/va/bernoulli_noise.va and compiles it with OpenVAF (OpenVAF-reloaded) into build/va/bernoulli_noise.osdi, which ngspice loads with `pre_osdi`. signoff's rebuilt check holds the committed view equal to the one that `make all` writes.

## Model

Every state of the macro is a charge on an internal node. Each memory is a capacitor of 1 pF charged towards its target through 1 mS, a time constant of 1 ns, and a switch factor of 0.5 (1 + tanh(...)) opens that conductance from V(CLK). A leak of 1 fS to VSS gives each node a DC path for the operating point. We keep no state in Verilog-A variables. Our one trial of a counter on a cross event failed its operating point in ngspice-45, and we did not find out why.

Phase 1 is CLK above 0.55 VDD and phase 2 is CLK below 0.45 VDD, with a tanh width of 2 mV. Between the two thresholds no memory tracks, so a master and its slave never see each other through an edge. Every other digital input switches at VDD/2.

The eight memories form master-slave pairs and copies.

- Stage 1 (`sampled`) tracks its input in phase 1 and holds in phase 2. With LOOP = 1 the input is clip(B x - A+) or clip(B x + A-) by the decision, or the reseed level once the counter holds run_limit. With LOOP = 0 it is the current into TIN.
- Stage 2 (`held`) takes stage 1's value in phase 2 and holds x[n] through phase 1.
- The decision master (`decided`) tracks +1 or -1 in phase 1 and holds D[n] through phase 2, and DOUT's latch (`latched`) takes it in phase 2.
- The counter master (`counting`) tracks the next count in phase 1 and its slave (`counted`) takes it in phase 2. The count is 0 on a reseed or while LOOP = 0, the held count plus one when the decision equals DOUT, and 1 otherwise.
- The tap's source for the decision before (`latched_copy`) tracks DOUT's latch in phase 1, where it still holds D[n-1], and holds in phase 2. The tap reads x[n+1] from stage 1 and D[n] from the decision master, so every term of IOUT holds from the falling CLK edge to the next rising edge. The tap has no copy of stage 2 (design review, finding 26).
- The replica (`replica`) tracks clip(f(x[n])) in phase 1 while LOOP = 0, and 0 while LOOP = 1.

B is gain (array_offset + code) / memory_units, which is g1 g2 (K + code) / N as the sizing's stage_two takes it. Code 16 gives B = 1.9276, the nearest to 1.93, and code 31 gives 2.0767.

## Ports

| pin | direction | model |
|---|---|---|
| VDD, VSS | supply | VDD draws supply_current. VSS is the reference of every internal node |
| CLK | in | phase 1 above 0.55 VDD, phase 2 below 0.45 VDD |
| IREF | in | a plain resistive load of iref_resistance to VSS |
| TRIM4 to TRIM0 | in | the B trim code, TRIM4 the MSB, each bit high above VDD/2 |
| LOOP | in | 1 above VDD/2 closes the loop |
| TIN | in | iin = (V(TIN) - tin_voltage) / tin_resistance flows into the pin and is stage 1's input while LOOP = 0 |
| TOUT | out | the replica's held current |
| IOUT | out | tap_next x[n+1] + tap_decision_now D[n] + tap_decision_before D[n-1] |
| MON | out | a quarter of stage 1's current while MON_EN is high, zero otherwise |
| MON_EN | in | high above VDD/2 |
| DOUT | out | VDD for +1 and VSS for -1, through dout_resistance |

The model has no bus ports, because OpenVAF has none, so TRIM[4:0] is five pins. An output value v means that v flows into the pin from outside, in the same sense as TIN. The output currents do not depend on the pin voltage.

## Parameters

| parameter | default | meaning |
|---|---|---|
| a_pos | 20 uA | A+, subtracted on the upper branch |
| a_neg | 20 uA | A-, added on the lower branch |
| breakpoint | 0 | d, the breakpoint offset at the discriminator input |
| clip | 32 uA | J, the most that stage 1 gives out |
| gain | 0.993630 | g1 g2, the sizing's "stage gain" line |
| memory_units | 100 | N, the units of stage 2's memory |
| array_offset | 178 | K, the array's units at code 0 |
| tap_next | 0.205558 | the tap's weight on x[n+1] |
| tap_decision_now | -0.888843 uA | the tap's steered current for D[n] = +1 |
| tap_decision_before | 0.129534 uA | the tap's steered current for D[n-1] = +1 |
| run_limit | 12 | equal decisions that start a reseed |
| reseed | 6.66667 uA | A/3, the current stage 1 samples on a reseed |
| supply_current | 239.504 uA | the current drawn from VDD |
| iref_resistance | 50 kOhm | IREF's load, 0.5 V at 10 uA |
| tin_voltage | 0.5 V | TIN's voltage with no current |
| tin_resistance | 1 kOhm | TIN's input resistance |
| dout_resistance | 1 kOhm | DOUT's output resistance |

The tap weights are `noise_map.Tap.from_gains(0.369, -0.050, 1.93, 20 uA)`. supply_current is the sizing's supply table total of 249.5 uA less the 10 uA of the IREF line, because the user's reference delivers that current through IREF. VDD and IREF together then draw the table's total.

## Timing

| pin | moves | held |
|---|---|---|
| MON | in phase 1, as stage 1 settles | from the falling CLK edge to the next rising edge |
| IOUT | in phase 1 | from the falling CLK edge to the next rising edge |
| TOUT | in phase 1 | from the falling CLK edge to the next rising edge |
| DOUT | just after the falling CLK edge | until the next falling edge, so through the next phase 1 |

Stage 2's value changes only in phase 2, so the decision, the map step and the replica's input are constant through phase 1. In the map case of `python3 -m sokbern.verilog_a_check`, IOUT comes within 1 pA of its held value 11 to 13 ns after the rising edge (build/verilog_a/map/pins.txt, cycles 10 to 12).

## Comparison with the Python twin

`sokbern/verilog_a_check.py` writes one deck per case and runs it in ngspice on one thread, in its own folder under build/verilog_a/. The deck drives CLK at 10 MHz with a 50 % duty cycle and 0.5 ns edges, so phase 1 lasts about 50 ns instead of the macro's 45 ns. It drives the TRIM pins, LOOP and MON_EN as voltages, and TIN from a current source. MON_EN gates MON at once, so it changes just after a rising edge, while every other input takes its new value in the middle of the phase 2 before the cycle it belongs to. MON, IOUT and TOUT sit on 0.6 V sources that read their currents. ngspice writes the pins with wrdata, and we read MON, IOUT, TOUT and DOUT 2 ns before each rising edge. A short, garbled or unnamed table, a missing .osdi and a failed ngspice run each fail the check.

Every case begins with three cycles of LOOP = 0, which preload stages 1 and 2 through TIN and latch the decision on the preload with the counter at 0.

| case | inputs |
|---|---|
| map | preload 0.3 A (6 uA), then 64 closed-loop cycles at code 16 |
| plus_j | preload +J, then 64 closed-loop cycles at code 16 |
| minus_j | preload -J, then 64 closed-loop cycles at code 16 |
| trim_step | preload 0.3 A (6 uA), then 32 closed-loop cycles at code 31 and 32 at code 16 |
| open_loop | LOOP = 0 with TIN at 0.01, 0.5, -0.5, 0.95, -0.95, 0.02, -0.02 and 0.3 times A, and at +J and -J, one value a cycle, then a last cycle with MON_EN low |

The comparison is one step at a time. The map is chaotic and doubles any difference about every cycle, so a model that differs from the twin by a few femtoamperes parts from a free-running twin within some 25 to 35 cycles. For each cycle n from 1 on, we therefore run `noise_map.macro` for one cycle from the model's own state at the end of cycle n - 1, which is x = 4 MON and dout = DOUT, with the map at cycle n's code. We carry the run count from cycle to cycle by the twin's rule and hand it to `macro` as its starting count. With LOOP = 0 the twin's stage 1 takes TIN, its IOUT is formed from the tap's weights, and its TOUT is what `macro` would sample from x. Cycle 0 follows the operating point, where x is exactly 0, and is not compared.

A case passes when every compared cycle meets these limits.

- x differs from the twin's sample by at most 1 nA.
- IOUT differs by at most 0.206 nA, which is 1 nA of the loop current at the tap's x[n+1] weight of 0.206.
- TOUT differs by at most 1 nA, since the replica is full scale.
- DOUT equals the twin's decision and does not move during phase 1.
- MON reads 0 on the cycle with MON_EN low, where the twin's sample is replaced by 0.
- IOUT read 2 ns after the falling edge differs from IOUT before the next rising edge by at most 0.206 nA.

`python3 -m sokbern.verilog_a_check` printed this table on this release.

| case | closed-loop cycles | worst x (nA) | worst IOUT (nA) | worst TOUT (nA) | IOUT phase 2 drift (nA) | DOUT misses | DOUT moves in phase 1 | reseeds | free-running twin within 1 nA (cycles) |
|---|---|---|---|---|---|---|---|---|---|
| map | 64 | 2.8e-06 | 5.1e-07 | 1.8e-07 | 2.2e-07 | 0 | 0 | 0 | 25 |
| plus_j | 64 | 2.9e-06 | 5.3e-07 | 1.6e-06 | 3.4e-07 | 0 | 0 | 1 | 35 |
| minus_j | 64 | 2.9e-06 | 5.3e-07 | 1.6e-06 | 2.6e-07 | 0 | 0 | 1 | 35 |
| trim_step | 64 | 4.1e-06 | 8.3e-07 | 2.7e-07 | 2.6e-07 | 0 | 0 | 2 | 62 |
| open_loop | 0 | 1.6e-06 | 3.9e-07 | 2.7e-06 | 3.5e-07 | 0 | 0 | 0 | 0 |

The worst difference is 4 fA, more than five decades inside the limit, with ngspice's default reltol and Gear's method at a maximum step of 0.5 ns. In the trim_step case the clip and the reseeds restart the orbit from exact values, which is why the free-running twin follows it for 62 cycles. tests/test_verilog_a.py also runs the comparison with a twin that is wrong in one respect, B raised by 0.2 %, A+ by 0.01 %, J lowered by 0.1 %, the tap's x[n+1] weight raised by 0.1 %, either steered current raised by 1 % or the D[n] source's sign swapped, and each is caught. The map and trim_step runs took 0.15 s and 0.12 s of wall time in ngspice alone, and the whole test file takes about 3.5 s, of which the sizing takes about 2 s.

## Hazards

- A held x exactly on the breakpoint decides by whatever femtoamperes the memory nodes carry, so the model and the twin can decide it differently. The open-loop case therefore starts from 0.01 A (200 nA), not 0. The operating point puts x at 0, which is why cycle 0 is not compared.
- Each held node droops by its leak, 5e-11 of its value over a 50 ns hold, and stage 1 settles to below e^-45 of a step in phase 1. Both stay far below 1 nA over 64 cycles.

## What the model leaves out

- The standing currents of the output copies. MON, IOUT and TOUT give only their signal, with no bias current and no offset between a copy and its PMOS source.
- The pin voltage. Each output is an ideal current, while the real copies hold their current only from 0.4 V to 0.8 V, and less at ss_hot (tests/misses.md).
- IREF scaling. A, J, the tap and the reseed are parameters, and IREF is a resistor that nothing reads.
- Supply and temperature. VDD sets only the input thresholds and DOUT's high level, and the supply current is a constant that does not follow MON_EN.
- The stage errors. Gain appears only as g1 g2 in B, and the stages have no offset, no signal-dependent error, no charge injection, no settling error and no noise.
- The clock generator's phases. Phase 2 is one phase, with no split into 2a and 2b and no auto-zero loop, and phase 1 is as long as CLK is high.
- The clip of TIN. Stage 1 takes any current into TIN while LOOP = 0, as the twin does.

## Not run

We have not held the model against a transistor-level macro, which does not exist yet. We have run it only in ngspice-45 at VDD = 1.2 V with the 10 MHz clock above, and in no other simulator. We ran no AC, noise or DC sweep analysis on it.
