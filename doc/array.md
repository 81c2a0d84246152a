# The B array

The B array is stage 2's memory and output in one cell. Its N memory units sample -x[n] on the memory gate MG, and its K fixed units and the selected trim units copy that gate onto the output drain OD, so the cell's current ratio is B = (K + r code)/N, with r the trim unit's current over a fixed unit's. The compiler writes one cell per width, b_array_2 to b_array_5, as a SPICE netlist (`sokbern/cells/array.py`), a GDS (`sokbern/cells/array_layout.py`) and a LEF written from the GDS (`sokbern/cells/lef.py`). Every size comes from the sizing tool.

## Circuit

| group | devices | drain | gate | source |
|---|---|---|---|---|
| memory | N = 100 units | MD | MG | VSS |
| fixed | K_b units (178 at 5 bits) | OD | MG | VSS |
| trim bit i | 2^i trim units, each 3 chains of 3 units in series | OD | GB i | VSS |
| pass switch of bit i | trim_switch, 2 x 3.6/0.13 um at 5 bits, one device a finger | GB i | TRIM i | MG |
| pull-down of bit i | trim_pulldown, 0.4/0.13 um | GB i | TRIMB i | VSS |
| dummies | units on every side of the grid | VSS | VSS | VSS |

- The unit is one sg13_lv_nmos of 0.6/0.75 um with ng=1. Every device is its own instance line and nothing carries m=.
- A set bit ties its group's gates to MG through the pass switch. A clear bit ties them to VSS through the pull-down, so unselected units carry nothing.
- Narrower widths keep N and the unit, and K_b = round(N B / (g1 g2)) - 2^(b - 1) puts the default B = 1.93 at the middle code. K_b is 192, 190, 186 and 178 for 2 to 5 bits.

## Ports

| port | direction | function |
|---|---|---|
| MG | inout | memory gate, stage 2's held node |
| MD | inout | the memory units' drains, held low by stage 2's regulated cascode |
| OD | inout | the output units' drains, held by stage 2's common cascode |
| TRIM0 to TRIM(b-1) | in | trim bits, high to select a group |
| TRIMB0 to TRIMB(b-1) | in | their complements |
| VSS | ground | sources, bulk, dummies and the guard ring |

## The unit

The unit is chosen by the sizing tool (doc/sizing_report.txt, section "stage 2: unit candidates", and doc/array_tables.md). It tries units of 0.4 to 0.6 um by 0.5 to 2 um, trim units of 1, 2 x 2 or 3 x 3 units, and J2 from J1 upward within the supply table, each at the least J2 whose time constant fits. For each it reports the area, VGS at J2 - A and J2 + A, gm/I, sigma_u from the kit's mismatch coefficients, the carry spread, the node's capacitance and tau at the slowest corner.

- Every unit's gate and, at code 31, every trim unit's gate sits on MG, so the node carries (N + K + 31 s^2) gates and their wiring. Stage 2's tau must stay under its ceiling of (phase 2b - early edge - non-overlap)/ln(A/eps) = 4.34 ns at ss_hot. The tool aims at 3.91 ns, the ceiling over 1.11, the largest ratio of simulated to predicted tau that th_stage showed.
- sigma_u^2 = (gm/I)^2 A_VT^2/(W L) + A_beta^2/(W L) + (dW/W)^2 + (dL/L)^2 with the kit's coefficients. A trim unit of s x s units has sigma_u/s.
- The gaps between neighbouring codes depend on the trim units alone. A numpy model draws 300 dies of 40 samples (seed 0) with the trim units at 1.2 times their predicted sigma, the factor by which the plan's own single-device runs exceeded the coefficients, and counts the dies on which every sample keeps its largest gap within 0.02.
- The tool takes the least J2, then the fewest trim devices, then the least sigma_u among the candidates that hold in 99 % of the dies. Up to J2 = 36 uA none does, and the best, 0.5/0.75 um with 3 x 3 trim units, holds in 98.7 %. The tap without a replica (design review, finding 26) left the supply table 23.1 uA, enough for 38 uA at 2.99 uA of supply a uA of J2. There 0.6/0.75 um with 3 x 3 trim units holds in 99.7 % and is the choice.
- Raising J2 from 32 to 38 uA costs 17.95 uA of supply, which brings the table to 249.5 uA against the specification's supply_current limit of 250 uA.
- The chosen unit's node is 1,280 fF with tau 3.74 ns at ss_hot. The separate stage-2 hold capacitor of the last release is gone, since unit area buys matching and a capacitor buys none.
- A long unit near weak inversion has its VGS at J2 - A at 0.23 to 0.35 V over the corners, which leaves a saturated memory cascode in stage 2 no room (146 mV short at ss_hot by the sizing). The stage-2 cell runs that cascode in triode while sampling and holds the input one VSG up with a level shift (doc/stage2.md).

### Why the trim unit is a chain of units

The architecture allowed trim units larger than the fixed units at the same W/L. `python3 -m sokbern.array_unit` holds both forms against the unit at every corner, with the drains at 0.2 V and J2/N a unit:

| form | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3 chains of 3 units in series | 0.931 | 0.941 | 0.918 | 0.924 | 0.929 | 0.933 |
| one 1.8/2.25 um device | 2.311 | 2.289 | 3.827 | 2.102 | 2.634 | 2.031 |

The unit works near weak inversion, where the threshold's fall with length sets the current, so a single larger device at the same W/L carries 2.0 to 3.8 units and that ratio moves with temperature. It enters B through r code/N, and would move B by several percent between 27 C and -40 C. A chain of s units in series carries 1/s of a unit, and s chains in parallel carry 0.918 to 0.941 of one unit over the corners. The spread of 0.023 moves B by about 16 x 0.023/193, 0.19 %, at the middle code. It is most of stage 2's b_drift at ss_cold (doc/stage2.md, "Error split at -A, 0 and +A").

### Predicted against measured

| figure | predicted | measured | run |
|---|---|---|---|
| sigma_u of the unit | 12.6 % | 11.9 % | `python3 -m sokbern.array_unit`, 40 copies at tt (doc/array_tables.md) |
| sigma of the trim unit | 4.19 % | 3.9 % | the same run |
| carry spread, sigma of (B(16) - B(15))/LSB - 1 | 0.233 LSB | 0.195 LSB | array bench, 40 samples at tt, `signoff sim signoff/sokbern.toml array --samples 40 --corner tt` on the extracted b_array_5 of this release |

tests/test_array_bench.py holds the unit's and the trim unit's sigma within a factor of 1.5 of the prediction.

## The array bench

benches/array.sp holds b_array_5 with its memory gate tied through a closed switch to the node that feeds it, and the memory carrying J2 = 38 uA. Stage 2's regulated cascode holds the memory drain where its common cascode holds the output drain, so the bench holds both at the memory drain's target, 0.176 V at tt from the sizing. It prints B of every code, b_code0, b_code15, b_code16, b_code31, lsb = (B(31) - B(0))/31 and carry_dnl_lsb = (B(16) - B(15))/lsb - 1. The post script `python3 -m sokbern.array_bench` sorts the 32 values and prints gap_max, the largest gap between neighbours.

A current source on the feeding node would make a diode of the memory, as in the cell. PSP then needed gmin stepping at nearly every operating point that started away from its nodeset, 39.9 core-seconds at ss_cold. So the bench drives the node with a voltage source and moves it by Newton's method on the log of the memory current until the memory carries J2 within 1e-4, which is the diode's own operating point. The inner nodes of unselected chains float between devices that are off, and rshunt gives each node 100 GOhm to ground, which moves carry_dnl_lsb by at most 1.3e-4 LSB. doc/runtime.md records 5.6 to 7.4 core-seconds a run on one thread for this release. The 0.5/0.75 um unit's floorplan that filled every empty slot with a dummy took 8.7 to 15.0 on two threads.

The bench steps the codes with alter on the trim sources, not with alterparam. Both keep the sample's mismatch. A trial of both on one mismatch sample of an earlier netlist gave equal B at each of the 17 codes compared. alterparam with reset re-reads the deck and starts each operating point from zero, about 1.2 s of one core a code, so 32 codes would pass the 30 core-seconds that a bench run may take.

Rows of our own configuration on the extracted cell of this release, from `signoff sim signoff/sokbern.toml array --samples 0` at the six corners and `signoff sim signoff/sokbern.toml array --samples 40 --corner tt` for the samples:

| row | limit | worst | where |
|---|---|---|---|
| array_carry, carry_dnl_lsb without mismatch | -0.5 to 0.5 LSB | -0.00011 LSB | ss_cold, six corners |
| array_gap, gap_max | at most 0.02 | 0.0136 | tt sample 39 of 40 |
| array_range_bottom, B(0) | at most 1.85 | 1.7807 | ss_hot |
| array_range_top, B(31) | at least 2.01 | 2.0711 | ss_cold |

- gap_max over the 40 samples has a median of 0.0108 and a largest value of 0.0136. array_gap was met on the first attempt with the 0.5/0.75 um unit (0.0145) and is met with the 0.6/0.75 um unit.
- carry_dnl_lsb over the same 40 samples spans -0.34 to +0.44 LSB. A plain carry row with mismatch would miss on some samples, which is why the array is held by its reachable set.
- B(0) over the 40 samples is 1.709 to 1.841, with a sigma of 0.027, from the memory and fixed units' mismatch. The trim search removes that.

## Floorplan

- Each unit is turned a quarter, so its gate poly runs along the row. Every stretch of units between empty slots shares one poly line of one gate net, with one gate contact a stretch.
- An empty spine column runs down the centre. Both half-rows bring their gate to it, and short Metal2 stubs lead to six Metal3 gate tracks, MG and GB0 to GB4, 0.84 um apart beside the spine, which run down to the switches.
- Drains leave at the outer ends of the rows on Metal2 to the MD and OD tracks at the two sides, far from the gate tracks. Sources run out on Metal1 across the empty slots at the row's end and the edge dummy to the guard ring.
- The rows above the centre are the half-turn images of the rows below, so every group's centroid lies at the centre. The compile report prints each group's offset, 0.0000 um in x and y for every group at every width.
- The trim chains run up the rows in bands of three. The odd trim group sits in a centred band.
- Substrate tie bands lie between groups of rows, and a segmented guard ring of pSD Activ under Metal1 closes around the whole.

### Dummies

Dummy units stand only at the grid's edge: the first and the last row, and the outermost column at both ends of every row. Each unit at the array's edge thus has a neighbour of the same kind. The slots between the edge dummy and the empty slot at a run's outer end stay empty, as do the half rows and the centre rows' sides that hold no run. Every dummy is a PSP instance of the extracted netlist and costs simulation time in every bench that holds the array.

- A dummy run's gate head is at its outer end, so every dummy run must touch column 0 or the last column. The edge dummies are single-unit runs that do.
- A row's VSS source strip runs from a run across any empty slots that hold no gate head to the edge dummy, and from there to the ring. A head in the way, or a missing edge dummy, stops the compile with a LayoutError.
- Every unit keeps the slot that it had when the padding was dummies too, and every group's centroid offset stays 0.0000 um.
- The tiler rule that needed the padding was only that strip, which bridged one empty slot. It now bridges any number, so no dummy stands inside the grid.

The compile reports of `make all` (build/array/b_array_N.txt) give these grids and counts for the 0.6/0.75 um unit, and the sizes come from the GDS of the same build.

| cell | grid with dummies (rows x columns) | dummies | empty slots | size (um) | area (um2) |
|---|---|---|---|---|---|
| b_array_2 | 17 x 39 | 108 | 236 | 37.53 x 41.95 | 1,574 |
| b_array_3 | 23 x 31 | 104 | 256 | 30.97 x 53.65 | 1,662 |
| b_array_4 | 23 x 39 | 120 | 356 | 37.53 x 54.49 | 2,045 |
| b_array_5 | 29 x 39 | 132 | 442 | 37.53 x 65.35 | 2,453 |

With the 0.5/0.75 um unit of the last release, b_array_5 was a grid of 23 x 55 and filled every empty slot with a dummy, 648 of them. We timed a transient of that extracted cell with a switch and a current into the memory gate (`tran 0.5n 300n` at tt, one thread, ngspice -b under /usr/bin/time). It took 8.1 to 8.4 core-seconds with 152 edge dummies against 13.8 to 14.4 with the 648, two runs of each in one session. We have not timed the 0.6/0.75 um cell this way.

The extracted wiring of b_array_5 is 62 fF on MG and 153 fF on MG and the five GB nets together, which join at code 31, in `signoff extract signoff/sokbern.toml` of this release. The sizing puts 0.3 fF of wiring on each of the 557 gate devices, 167 fF, and tests/test_array_bench.py holds that within 1.0 to 1.25 times the extraction. The first floorplan, with Metal1 tracks for every net beside every row, gave 453 fF on MG alone and 1,537 fF with the GB nets, and was 6,779 um2.

## Checks

- drc, lvs (ports and device sizes, no black box), pex and lef pass for all four widths and th_stage in `signoff run signoff/sokbern.toml --only drc,lvs,pex,lef` with dummies only at the edge. b_array_5 holds 704 devices.
- `make ring` runs our own check, `python3 -m sokbern.cells.ring_check`, on every cell. It proves that the tie under Metal1 is one closed loop with one hole and that every gate lies in the hole. A closed loop inside that hole, such as the array's own ring inside th_stage2's, is counted and allowed. Its tests cover an intact ring, a gap in each layer, a device outside, a ring inside a ring with a gap in either, and a missing file, cell or layer.

| fault | how it is planted | caught by |
|---|---|---|
| array_msb_doubled | patch to the compiler that gives bit 4 twice its trim units | the array bench's array_carry row |
| guard_ring_gap | build step that removes the ring's right side from the built b_array_5 | `make ring`, which says the guard ring is open |
| array_spacing_cut | build step that moves one unit into its neighbour's spacing | drc |

The entry of array_msb_doubled against the locked trim_carry row comes with the transfer bench, and stays in the pending list until then.

## Compiling another width

- `python3 -m sokbern.cells.array netlist BITS PATH` writes b_array_BITS for BITS from 2 to 5, and `python3 -m sokbern.cells.array layout BITS PATH` draws it and writes its compile report to build/array/b_array_BITS.txt. `make all` builds all four with their LEFs.
- A new width needs a [[cell]] entry with its ports in signoff/sokbern.toml and its name in [library] cells.
- A different unit or trim form comes from the sizing tool. The tiler has been run through drc and lvs for units of 0.4/0.13 to 1.0/2.0 um and trim forms of 1, 2 x 2 and 3 x 3. With dummies only at the edge, seven of these cells passed `signoff run signoff/sokbern.toml --only drc,lvs` in place of the cell of their width: 2 bits with 1 x 1 at 0.4/0.13 um and 3 x 3 at 1.0/2.0 um, 3 bits with 2 x 2 at 0.4/2.0 um, 4 bits with 3 x 3 at 1.0/0.13 um, and 5 bits with 1 x 1 at 0.4/0.13 um, 2 x 2 at 1.0/2.0 um and 3 x 3 at 0.4/0.13 um.

## Open items

- Stage 2's memory cascode has no room for saturation over the long unit, and the stage-2 cell runs it in triode while sampling (tests/misses.md lists the sizing's ss_cold point).
- The unit holds the gap model in 99.7 % of draws. The measured array_gap keeps 0.0064 to spare on the 40 samples.
- 442 of b_array_5's 1,131 slots are empty, most of them beside the centre band and the short bands of the low bits. A tighter arrangement of those bands would save area.
- The trim unit's ratio to the fixed unit, 0.918 to 0.941, sets the LSB at about 0.0095. Its drift with cold is most of stage 2's b_drift at ss_cold, which is still pending.
