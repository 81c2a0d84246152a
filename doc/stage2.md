# Stage 2 with the B array

Stage 2 is the second track-and-hold stage of the loop. Its memory is the N = 100 memory units of the B array cell b_array_5, and its output is the array's K + code units on one common cascode. It samples -x[n] in phase 2b and, in phase 1, its output draws B (J2 - x[n]) from the discriminator input. The cell is th_stage2 in sokbern/cells/th_stage2.py, drawn around an instance of b_array_5 by sokbern/cells/th_stage2_layout.py. Every size comes from the sizing tool's sections "stage 2 cell: sizes" and "stage 2: sizes" (doc/sizing_report.txt).

## Normal operation

- **Phase 2a.** The memory switch is closed and stage 1's output is open, so the memory is a diode with no input and returns to J2. The array meanwhile carries B J2 for the auto-zero loop of step 5.
- **Phase 2b.** Stage 1 gives out -x[n] into IN. The level shift passes J2 - x[n] to the memory's node, and the memory samples it. The switch opens 1 ns before stage 1's output switch.
- **Phase 1.** HOLDB is low. J2 is off (its cascode's gate goes to VDD), the memory draws its held current from VDD through the hold cascode, and the array's output gives B (J2 - x[n]) into OUT as long as OUT stayed within the output cascode's range through phase 2b.

The output cascode's amplifier is a copy of the memory's, so OD sits where MD sat while the memory sampled, and the array copies the memory at one drain voltage.

## Ports

| port | function |
|---|---|
| IN | input current from stage 1 in phase 2b; it sits at one VSG of the level shift, near where stage 1 sampled |
| OUT | output array's current, B (J2 - x), drawn from the discriminator input |
| SE, SEB | memory switch and its dummy, high through phases 2a and 2b, opening 1 ns early |
| HOLDB | low in phase 1: J2 off, the hold cascode on |
| TRIM0 to TRIM4, TRIMB0 to TRIMB4 | the trim code and its complement, to the array's pass switches and pull-downs |
| VBP, VBPC | J2's source and cascode bias; the amplifiers' loads are copies of the source on VBP |
| VDD, VSS | supply |

## Devices

| device | type | drawn (um) | function |
|---|---|---|---|
| source, source_cascode | PMOS | 7 x 2/1, 5 x 3.6/0.5 | J2 = 38 uA into IN |
| source_pass, source_off | NMOS, PMOS | 0.4/0.13 each | the cascode's gate to VBPC in sampling, to VDD in phase 1 |
| level_shift | PMOS, own well on IN | 7 x 4.9/0.35 | common gate on VSS from IN to the memory's node |
| memory_cascode | NMOS | 15 x 5/0.13 | regulated cascode from the node to MD, in triode while sampling |
| hold_cascode, hold_switch | NMOS, PMOS | 6 x 4.95/0.13, 0.8/0.13 | the memory's current from VDD in phase 1, on the same gate cg |
| amplifier, amplifier_load | NMOS, PMOS | 8.15/0.75, 0.45/1 | regulation of MD |
| switch, dummy | NMOS | 0.8/0.35, 0.4/0.35 | memory switch from the node to MG and its half-width dummy |
| output_cascode | NMOS | 13 x 4.95/0.13 | common cascode from OUT to OD |
| output_amplifier, output_amplifier_load | NMOS, PMOS | 8.15/0.75, 0.45/1 | regulation of OD, copies of the memory's |
| array | b_array_5 | 0.6/0.75 unit | 100 memory units on MD, 178 fixed and 31 trim units of 3 x 3 on OD |

## How the cell carries the long unit

The array's unit works near weak inversion (0.6/0.75 um at 0.18 to 0.58 uA), so the memory's VGS at J2 - A is only 0.23 to 0.35 V over the corners (design review, finding 32). Three choices follow from it.

- **A level shift at the input.** Stage 1's output gives into a node at 0.25 V only with its own cascode near triode. The PMOS level shift in common gate holds IN at one VSG above VSS, 0.41 to 0.56 V, and passes J2 + x to the node unchanged. We ran the settling bench on the schematic with the level shift shorted. Stage 1 then gave -19.01 uA for its -A step at ff_cold and -19.52 uA at ss_cold, against -19.42 and -19.94 uA with it, and error2_pct at ss_hot was 0.243 % of A against 0.019 %.
- **A memory cascode in triode while sampling.** The node sits 60 to 100 mV above the memory drain on the schematic, too little for a saturated cascode. The regulation still holds MD, since the amplifier raises cg until the cascode passes the current. The amplifier is a long device at half the memory's current density at J2 - A, so MD falls below the node by n kT/q ln 2 plus the amplifiers' difference, a drop that grows when hot as the memory's saturation voltage does.
- **A hold path of its own.** The memory gives out nothing in phase 1, so its held current must come from somewhere at the drain voltage where it sampled. A pull-up of the input first took IN to VDD, and closing the switch at the start of phase 2a then put 0.2 V on MG and 1 mA through the array. Now J2 stops in phase 1, IN and the node float at their sampled voltages, and the hold cascode on the same gate cg feeds MD from VDD. No gate of the regulation is switched. The hold cascode is the output cascode scaled to J2, so that all three cascodes ask for one gate voltage at J2.

Nothing but the switch, the dummy and the array's gates sits on MG. The tap no longer copies stage 2 (design review, finding 26).

## Settling

The settling bench (benches/settling.sp) drives stage 1 (th_stage) into stage 2 with full-scale steps, -A from an ideal current and then about +A and -A from the drawn discriminator's branches, against a run with phase 1 ten times longer for error1_pct and one with phases 2a and 2b ten times longer for error2_pct, so that each stage holds as long as in the normal run before it is read. error2_pct is the change of stage 2's output between the runs, less the change of what stage 1 gave it, referred to the memory through the ratio of output to input of the long run. The worse of the step from J2 (cycle 1) and the full swing through phase 2a (cycle 2) is printed.

| corner | error1_pct, schematic | error2_pct, schematic | error1_pct, extracted | error2_pct, extracted |
|---|---|---|---|---|
| tt | 0.0115 | 0.0085 | 0.0861 | 0.0202 |
| ss_hot | 0.0091 | 0.0045 | 0.1064 | 0.0086 |
| ss_cold | 0.0103 | 0.0007 | 0.1024 | 0.0076 |
| ff_cold | 0.0576 | 0.0012 | 0.0911 | 0.0857 |
| sf | 0.0156 | 0.0023 | 0.0695 | 0.0012 |
| fs | 0.0070 | 0.0260 | 0.0790 | 0.0240 |

The bench feeds stage 1 through the drawn discriminator (doc/clocking.md, "The discriminator's delivery"). The schematic columns come from `signoff sim signoff/sokbern.toml settling --schematic`, the extracted ones from `signoff sim signoff/sokbern.toml settling`, at each corner on this release. settling_stage2 is met after extraction with 0.086 % of A at worst, and settling_stage1 with 0.106 %.

The sizing's tau at J2 - A is 2.41 to 4.01 ns against the 4.34 ns ceiling. `python3 -m sokbern.time_constant --second` steps the schematic's input by 0.5 uA on top of -A with every trim bit set, as the sizing counts every trim gate, and reads tau on MG. The simulated tau is 0.99 to 1.05 of the prediction at the six corners, 1.00 at tt. At code 16, with 135 fewer trim gates on MG, it is 0.78 to 0.83.

## B after one trim

The stage-2 bench (benches/stage2.sp, with the cell and its sources in benches/stage2_cell.inc) samples each of nine levels from -A to +A at the operating point with the switch closed, then opens the switch, hands the memory to the hold cascode and reads OUT in the last nanosecond of phase 1 (benches/clock.inc, 25 ns since the clock split). The figures of this note were taken with the first split's 45 ns, except the error split, which was run again. It does this at code 16 at the corner and again at 27 C and 1.2 V with the same process and sample. It prints b_stage2 (the least-squares slope, the array's B times stage 2's gain), stage2_linearity_pct (the largest residual in % of A, at the output) and b_drift_pct. benches/stage2_carry.sp does the same at codes 16 and 15 at the corner and prints the carry's step in stage 2's held current.

| corner | b_stage2, schematic | stage2_linearity_pct, schematic | b_drift_pct, schematic | stage2_linearity_pct, extracted | b_drift_pct, extracted |
|---|---|---|---|---|---|
| tt | 1.9311 | 0.121 | 0 | 0.111 | 0 |
| ss_hot | 1.9302 | 0.067 | 0.094 | 0.058 | 0.086 |
| ss_cold | 1.9215 | 0.160 | 0.353 | 0.152 | 0.349 |
| ff_cold | 1.9278 | 0.139 | 0.208 | 0.131 | 0.184 |
| sf | 1.9300 | 0.126 | 0 | 0.121 | 0 |
| fs | 1.9317 | 0.119 | 0 | 0.107 | 0 |

The schematic columns come from `signoff sim signoff/sokbern.toml stage2 --schematic --samples 0`, the extracted ones from `signoff run signoff/sokbern.toml` on this release. stage2_linearity is met. b_drift misses its 0.3 % at ss_cold, and over 20 mismatch samples at ss_cold b_drift_pct runs from 0.006 to 0.892 %, with a median of 0.36 % and 11 samples above 0.3 %, so b_drift_mismatch misses too. Both stay on the pending list with their attempts. The split below shows why.

The planted fault memory_w_halved_stage2 halves the W of the memory units alone. It is not caught: error2_pct reaches 0.133 % of A at ff_cold and 0.108 % at ss_hot against 0.2 %. Near weak inversion the memory's gm hardly depends on its W, so tau does not grow, while the array's ratio moves to 3.1 to 4.3, which the transfer bench's B rows will see.

## Error split at -A, 0 and +A

`python3 -m sokbern.stage2_error` runs the schematic at ss at 27 C and 1.2 V, ss_hot and ss_cold, with and without the dummy. It reads the output at the end of phase 1 of benches/clock.inc, 25 ns, and the table is from its run on this release. Each error is in % of A, referred to the memory through the nominal (K + 16)/N.

| point | input | copy in sampling | hold step | droop over phase 1 | the dummy's share of the step |
|---|---|---|---|---|---|
| ss_27c_1v2 | -A | -0.848 | -0.042 | -0.092 | +2.700 |
| ss_27c_1v2 | 0 | -1.413 | -0.048 | -0.158 | +3.943 |
| ss_27c_1v2 | +A | -1.786 | -0.063 | -0.211 | +4.781 |
| ss_hot | -A | -0.343 | +0.001 | -0.216 | +1.946 |
| ss_hot | 0 | -0.595 | -0.008 | -0.367 | +2.787 |
| ss_hot | +A | -0.794 | -0.051 | -0.480 | +3.299 |
| ss_cold | -A | -1.204 | +0.016 | -0.128 | +2.350 |
| ss_cold | 0 | -2.096 | +0.009 | -0.208 | +3.369 |
| ss_cold | +A | -2.749 | -0.030 | -0.270 | +4.053 |

- **Copy.** The output against (K + 16)/N times the memory's own current, at the operating point. It grows with the signal, so it is a ratio: 0.47 % low at 27 C, 0.23 % at ss_hot and 0.77 % at ss_cold. Most of it is the trim chains, whose 3 x 3 units carry 0.918 to 0.941 of a unit over the corners (design review, finding 31), and at code 16 sixteen of them stand in B. Its change from 27 C to ss_cold, 0.30 % of B, is most of b_drift there.
- **Hold step.** What opening the switch and handing the memory to the hold cascode leave on the held current, at most 0.06 % of A. Without the dummy it would be 2 to 5 % of A.
- **Droop.** The output falls at a constant rate in phase 1 (the first split's runs found it equal over 45 to 90 ns and 90 to 135 ns at ss_hot, +A), which is leakage from MG, most of it into the open trim switches of the unselected bits. It is 0.48 % of A at ss_hot and +A over the clock split's 25 ns phase 1, against 0.75 % over the first split's 45 ns, and grows with the signal.

## Run times

`make benchmark` timed each deck once a corner on the extracted cells, one thread a run (doc/runtime.md).

| deck | core-seconds over the six corners | over 30 at |
|---|---|---|
| settling, stage 1 into stage 2 | 41.0 to 55.8 | every corner |
| stage2, code 16 at the corner and at 27 C and 1.2 V | 23.5 to 62.1 | ss_hot, ss_cold, ff_cold |
| stage2_carry, codes 16 and 15 | 33.3 to 53.9 | every corner |

The architecture allows 30, so these runs miss it. The array puts 704 PSP instances into every deck that holds th_stage2, and a stage-2 level costs about 2.3 core-seconds at ss_cold after extraction, an operating point that PSP reaches only by gmin stepping, then 45 ns of phase 1. doc/runtime.md lists the attempts. Codes 15 and 16 have a deck of their own for this reason.

## What is left

- b_drift at ss_cold, and b_drift_mismatch, wait for a trim form whose ratio holds over temperature (signoff/pending).
- The settling deck and both stage-2 decks take more than the 30 core-seconds a run that the architecture allows ("Run times").
- benches/stage2_carry.sp gates no row, so signoff does not run it; its figures come with the transfer bench's trim_carry.
- The array's current at the end of phase 2a, which the auto-zero of step 5 balances, must settle from the memory's own step of up to A within phase 2a. The clock split gives it 20 ns, and the return bench holds it (doc/clocking.md).
- The droop at hot is a signal-dependent error of up to 0.48 % of A at the end of the 25 ns phase 1, inside the stage's linearity figure on the schematic.
