# th_stage, the track-and-hold stage

th_stage is the second-generation current memory cell of both delay stages. An NMOS memory transistor under an NMOS cascode samples the current into the cell node IN while the memory switch ties its gate to IN. A PMOS source under a PMOS cascode supplies the bias J. When the switch opens, the gate holds, and the cell gives out J minus the held current, which is minus the sampled signal, through its output switch. The same transistor samples and gives out, so its own mismatch does not appear in the held current.

We size the cell by hand from our gm/ID tables. The netlist and the layout are generated from the one device list in `sokbern/th_stage.py`, so a size changes in one place.

## Ports

| port | direction | function |
|---|---|---|
| IN | in/out | cell node: the input current during sampling, the held current during output |
| OUT | out | the held current, through the output switch |
| SE | in | memory switch gate, the early copy of the sampling phase |
| SEB | in | dummy gate, the complement of SE |
| SO | in | NMOS output switch gate, the output phase |
| SOB | in | PMOS output switch gate, the complement of SO |
| VBP | in | gate of the PMOS source |
| VBPC | in | gate of the PMOS cascode |
| VBNC | in | gate of the NMOS memory cascode |
| VDD, VSS | supply | 1.2 V core supply |

## Devices

Every finger is at most 10 um wide, because the kit's PSP model gives wrong currents for wider single fingers.

| device | type | drain, gate, source | fingers x width (um) | L (um) |
|---|---|---|---|---|
| memory | sg13_lv_nmos | md, mg, VSS | 4 x 4 | 0.13 |
| memory_cascode | sg13_lv_nmos | IN, VBNC, md | 4 x 5 | 0.13 |
| source | sg13_lv_pmos | ps, VBP, VDD | 6 x 2 | 1.0 |
| source_cascode | sg13_lv_pmos | IN, VBPC, ps | 4 x 2 | 0.25 |
| switch | sg13_lv_nmos | IN, SE, mg | 1 x 1 | 0.13 |
| dummy | sg13_lv_nmos | mg, SEB, mg | 1 x 0.5 | 0.13 |
| output | sg13_lv_nmos | IN, SO, OUT | 2 x 2 | 0.13 |
| output_p | sg13_lv_pmos | IN, SOB, OUT | 4 x 2 | 0.13 |

## Sizing

The figures below come from the gm/ID tables in tests/cases/gmid, made by `python3 -m sokbern gmid --out tests/cases/gmid`, which sweep one 5 um finger with the bulk on the source. They are read at VDS = 0.2 V, near where the memory drain and the cascodes sit. The tables give about 10 % more current per um than a 2 um finger, which matters for the PMOS devices, so we use them for choices and check the result with operating points of the real netlist.

- **Bias J = 32 uA.** With A = 20 uA the modulation index m = A/J is 0.625, inside the 0.5 to 0.7 of the architecture, and J lies inside the 30 to 40 uA of the supply budget. The memory then carries J - A = 12 uA to J + A = 52 uA. A lower J would push m past 0.7 and starve the memory at -A; a higher J raises the memory node at +A, where the switch is already weakest.
- **Memory L = 0.13 um.** The lv NMOS has a reverse short-channel effect. At 1.2 uA/um and VDS = 0.4 V the tt table gives VGS = 0.405 V at L = 0.13 um against 0.294 V at 0.5 um. The short device lifts the cell node by about 0.1 V at the same gm/ID, which is room for the cascode below it. Matching does not decide L here, because the memory transistor cancels its own threshold.
- **Memory W = 4 x 4 um.** At 12 uA (0.75 uA/um) the device sits in moderate inversion with gm/ID of 23.7 at tt, 20.5 at ss_hot and 29.2 at ss_cold. gm is then 285 uS at tt and 246 uS at ss_hot, the least of the corners. Its VGS spans 0.402 to 0.472 V at tt and 0.505 to 0.564 V at ss_cold over the signal range, and cgg is 22 fF.
- **Settling.** The sampling node carries the memory gate (22 fF), the cascode and PMOS cascode drains, both switches and wiring, which we estimate at 45 fF. tau = C/gm at J - A is then 0.18 ns at ss_hot. A full-scale step of 2A settles to 0.2 % of A in ln(1000) = 6.9 tau, about 1.3 ns, against the 44 ns that the early-opening switch leaves of phase 1. The margin is in the node, not in the switch, which we size below.
- **Memory cascode 4 x 5 um, L = 0.13 um.** The cascode must stay saturated while IN falls to the next stage's input voltage. A wide short device keeps its VGS low: 0.375 to 0.460 V at ss_hot between 12 and 52 uA, with gm/ID of 16.8 to 21.0. A longer cascode gives more output resistance but, in operating points with L = 0.25 and 0.35 um, lost 112 to 131 mV of margin at ss_hot and made the transmission error worse there.
- **PMOS source 6 x 2 um, L = 1 um.** A long, strongly inverted source is quiet and stiff: gm/ID is 4.9 to 7.8, VSG 0.56 to 0.66 V, and gds 4.2 to 4.5 uS at VDS = 0.4 V.
- **PMOS cascode 4 x 2 um, L = 0.25 um.** VSG is 0.52 to 0.62 V at 32 uA, with gm of 266 to 370 uS and an intrinsic gain of about 10.
- **Memory switch 1 x 1 um, L = 0.13 um, dummy 0.5 um.** The switch only charges the memory gate, so it is kept small to keep its charge and overlap small. The dummy has half its width, with drain and source on the memory gate, to take the half of the channel charge that flows to that side. The switch is weakest where the memory node is highest: at ss_cold with both ends at 0.575 V its threshold, body effect included, is 0.584 V against a gate drive of 0.505 V, so it conducts in weak inversion with about 1 MOhm (`python3 -m sokbern.headroom`). Its conductance grows as the gate approaches from below, and the settling bench shows the cell settled at ss_cold. A 2 um switch with a 1 um dummy gave the settling row nothing it lacked and moved the held current at +A further from A on the schematic (-15.5 against -17.5 uA at ff_cold), so we kept 1 um.
- **Output switch, a transmission gate.** With an NMOS output switch alone, the first settling runs at ss_cold dropped 0.49 V across it while IN rose to 0.98 V, so the cell lost its current. The PMOS half (4 x 2 um) carries the current where IN sits high. This switch does not touch the memory gate, so its charge does no harm.

## Headroom and transmission

`python3 -m sokbern.headroom` biases the cell from the bench bias at each corner, samples -A, 0 and +A, and prints the least VDS - VDSAT of each stack device over that range (VDSAT as PSP reports it). It then holds each sample while IN is forced to the voltage at which the next stage samples the negated input, and prints the error of the held current. The switch column is the on-resistance of the memory switch with both ends at the +A memory node. The table below is that command's output for the sizes above.

| corner | IN at -A, +A (V) | memory (mV) | memory cascode (mV) | source (mV) | source cascode (mV) | transmission at -A, 0, +A (% of A) | switch at +A (kOhm) |
|---|---|---|---|---|---|---|---|
| tt | 0.406, 0.481 | +12 | +74 | +68 | +236 | -0.87, -0.00, +2.89 | 3.5 |
| ss_hot | 0.384, 0.470 | +51 | -32 | +69 | +38 | -1.18, -0.00, +3.63 | 10.1 |
| ss_cold | 0.511, 0.575 | +10 | +244 | +56 | +90 | -0.57, +0.00, +1.75 | 986.0 |
| ff_cold | 0.400, 0.468 | -8 | +125 | +65 | +433 | -0.69, -0.00, +2.52 | 1.5 |
| sf | 0.436, 0.509 | +18 | +108 | +66 | +210 | -0.79, -0.00, +2.55 | 5.3 |
| fs | 0.377, 0.453 | +9 | +46 | +68 | +263 | -0.89, -0.00, +3.01 | 2.5 |

- Every stack device keeps a positive margin at ss_cold (1.08 V, -40 C), and IN stays below the 0.55 to 0.6 V that leaves the PMOS source and cascode their room. tests/test_headroom.py holds this.
- Two margins are negative on PSP's VDSAT elsewhere: the memory cascode at ss_hot (-32 mV) and the memory at ff_cold (-8 mV). Both devices are in moderate inversion, where PSP's VDSAT overstates what the device needs, but the ss_hot cascode margin shows up in the transmission error.
- The transmission error at +A is 1.75 to 3.63 % of A. That is well above the fraction of a percent that the architecture expects from the cascodes, and it would fail the linearity row. The cause is the NMOS stack at high current with IN pulled down to the next stage's input voltage. The sizing tool (build order step 2) must budget it, and the cascode bias needs a better temperature coefficient than the bench bias below.

## Bench bias

The cell takes its bias as gate voltages. In the benches they come from `th_stage_bias`, written beside the cell netlist by `python3 -m sokbern netlist th_stage_bias`. It holds ideal 32 uA sinks and replicas of the cell's own devices, so J follows the reference current at every corner:

- VBP from a replica of the source and its cascode, with the diode taken at the cascode drain;
- VBPC from a replica of the PMOS cascode on a triode PMOS of 2/0.6 um, which sets the source's drain near VDD minus about 0.3 V;
- VBNC from a replica of the NMOS cascode on a triode NMOS of 1.2/0.5 um, which sets the memory drain at 0.13 to 0.27 V.

The triode drop rises with temperature, which is what costs the ss_hot cascode margin. The macro's own bias cell replaces this network.

## Settling bench

benches/settling.sp drives stage 1 and a second th_stage as its load. Stage 1 samples in phase 1 (45 ns, the memory switch opening 1 ns early) and gives out in phase 2b (30 ns), where the load samples. Phase 2a (12 ns) leaves stage 1 unconnected, as in the macro. The input current flows into stage 1 only during phase 1, -A, +A, -A on three cycles. Phase 1 is on at the operating point, so the run starts from -A sampled and settled.

The bench reads the current that stage 1 gives to its load over the last 2 ns of phase 2b, after the +A sample (rise) and after the following -A sample (fall). It runs twice: once as above and once with phase 1 ten times longer, every other phase unchanged, so that both runs hold for the same time before the read-out and the gate's leakage cancels. error1_pct is the larger of the two differences in percent of A. held_rise_ua and held_fall_ua print the held currents of the long run, which carry the injection and transmission errors.

We first stretched every phase ten times. That measured the gate's leakage over a ten-times-longer hold rather than settling, about 0.1 % of A at fs on the schematic, so we stretch the sampling phase alone. The deck sets reltol to 1e-4, because at ngspice's default the held current wandered by about 0.07 uA within one phase.

## Layout

`python3 -m sokbern.th_stage_layout build/gds/th_stage.gds` draws the cell with klayout.db from the same device list, with our own transistors and no kit cell. It is 48.5 x 10.2 um (495 um2 in signoff's figure).

- The devices stand in one row. From the left come the hold capacitor, the memory group, the memory cascode and the amplifier. Next is one NWell with an n+ ring on VDD, holding the amplifier load, the PMOS source, its cascode and the PMOS output switch. The NMOS output switch stands last. A closed p+ ring on VSS surrounds the whole cell.
- Gates are joined by poly bars under Metal1 straps. Every net but mg, md and cg rises on Metal2 into a Metal1 routing channel above the row, one track per net, with the clock tracks lowest and IN kept two tracks above any clock near it.
- The memory gate mg never enters the channel. The switch and the dummy stand side by side above the memory's gate strap and drop onto it in short Metal1 columns. They stand 0.4 um higher than in the last release, and their gate straps another 0.2 um, because their 0.35 um gates couple more to mg than the 0.13 um ones did. The capacitor lies on its side to the left of the memory, fingers across, with its gate bar facing the memory. A poly foot under the memory's VSS source strap joins the ends of the memory's fingers to that bar, away from the clocked pair. The capacitor's diffusion is strapped to the ring on the left, and a Metal1 wall on VSS stands between the group and the cascode.
- md and cg are wired beside their devices. The memory drain crosses the wall in Metal2 to the cascode's source strap, runs along it and rises beyond it to the amplifier's gate. The cascode's gate strap reaches over the amplifier in Metal1 to the amplifier's drain. From there a Metal2 strap runs under the load's VBP riser to the load's drain. Both nets stay more than 2.5 um from every clock shape.
- Every port is labelled on Metal1 in the top cell.

The first layout routed mg as a channel track. After extraction it had 2.0 fF of wiring to SEB, 1.3 fF to IN and 1.1 fF to SE, against about 25 fF of memory gate. The two clock edges then moved mg by tens of millivolts, the held currents moved by about 10 uA, and settling_stage1 read 0.45 to 1.48 % of A.

After extraction of this layout (`signoff extract signoff/sokbern.toml th_stage`) the wiring from mg to the clocks and to IN is under 0.04 fF against about 350 fF of capacitor and memory gate: 0.038 fF to SEB, 0.031 fF to SE and 0.017 fF to IN. To md, the memory's own drain, it is 0.089 fF, against 0.072 fF in the last release. With the pair at the last release's height SEB reached 0.054 fF. Joining the capacitor through a Metal1 bus under the dummy instead of the poly foot gave 0.065 fF. cg has no wiring to a clock. It has 1.04 fF to md, 0.51 fF to IN and 0.15 fF to VBP, nearly all of it between the gates and contact columns of the cascode, the amplifier and the load. IN's riser across the cascode's gate strap and its track above add about 0.08 fF of the IN figure. tests/test_layout.py keeps clock shapes at least 0.5 um from mg, md and cg, and checks that mg has no Metal2 and that none of the three reaches the channel.

## Results after extraction

`signoff run signoff/sokbern.toml` on this release gives drc, lvs and pex PASS for th_stage, with 38.4 fF of wiring capacitance, and these settling figures on the extracted netlist:

| corner | error1_pct (% of A) | held at +A (uA) | held at -A (uA) |
|---|---|---|---|
| tt | 0.021 | -17.74 | 19.42 |
| ss_hot | 0.022 | -17.13 | 18.93 |
| ss_cold | 0.046 | -16.92 | 19.17 |
| ff_cold | 0.016 | -17.87 | 19.72 |
| sf | 0.022 | -17.85 | 19.43 |
| fs | 0.019 | -17.68 | 19.45 |

The settling_stage1 row (at most 0.2 % of A) is met at all six corners, the worst at ss_cold. The planted fault memory_w_halved_stage1 raises the memory node, which cuts the switch's gate drive and, through the body effect, raises its threshold. It is caught at ss_cold alone with 27.3 % of A, the other corners staying within the row. That is the pattern of design review finding 8.

The held currents lie 2.1 to 3.1 uA short of A at +A and 0.3 to 1.1 uA short at -A. The DC transmission error accounts for 0.35 to 0.7 uA at +A. The rest comes from the switch's charge and from the memory drain and IN moving between sampling and output, which we have not yet separated.

## Open items

- The transmission error and the held-current error at +A (see above) are far from what the linearity row will need. The sizing tool must budget them, and we must find where the held-current error beyond the DC transmission error comes from, before the macro is built.
- settling_stage2 and error2_pct wait for the B array.
