# sokbern

sokbern sizes and lays out `bernoulli_noise`, a switched-current chaotic noise source on IHP SG13G2 with the 1.2 V core devices. The loop iterates the Bernoulli map x[n+1] = B x[n] - A sgn(x[n]) and delivers the iterates, whitened, as a white analogue noise current for dither and built-in self-test. The Python package `sokbern` holds the gm/ID tables, the sizing tool, the B array compiler, the cell netlists and our own klayout.db layout generators.

This release holds build order steps 1 to 4. They are the gm/ID tables, the track-and-hold stage cell `th_stage`, and the sizing tool, which sizes every device of the loop from A, B, fclk and the settling target and explains each choice. th_stage takes all its sizes from the tool. It has a settling bench and a stage bench, which measures its held-current gain, its drift from 27 C and 1.2 V and its linearity. Step 3 adds the behavioural map of the loop, the PSD figure that the psd_flatness row is computed with, a study of the noise spectrum, confinement and recovery, and a Verilog-A model of the macro. Step 4 adds the compiler of stage 2's B array for 2 to 5 bits, cells b_array_2 to b_array_5, with the unit chosen for matching by the sizing tool, a common-centroid tiler, our own guard-ring check, a LEF writer and an array bench. Its second part adds stage 2, th_stage2, drawn around b_array_5 with its level shift, regulated and hold cascodes and the output's common cascode, the settling bench through both stages and the stage-2 bench of B's drift after one trim. The output tap now takes x[n] from the map instead of a copy of stage 2. Step 5 adds the discriminator with its auto-zeroed memory of the array's bias, and the clock split that every deck reads from benches/clock.inc: phase 2b on CLK low, phases 1 and 2a sharing CLK high, with a return bench that holds stage 2 back at J2 when the copy is taken. Its branch switches are transmission gates, and a delivery bench holds the current that they pass into stage 1's own input. The design notes are in doc/, the sizing tool's in doc/sizing.md, the map's in doc/noise.md, the array's in doc/array.md, stage 2's in doc/stage2.md, the discriminator's in doc/discriminator.md and the clock split's in doc/clocking.md.

## Set-up

We need the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models, OpenVAF (`openvaf`), KLayout's Python module, Magic, Netgen and the sign-off command `signoff`. The package imports NumPy, SciPy (for the PSD estimator's Welch) and klayout, which pip installs from PyPI into a virtual environment.

```
make          # the sizing report, every netlist, layout and view for the default specification, into build/
make check    # rebuild from source, run pytest and signoff run signoff/sokbern.toml, print signoff/pending
```

`.ci/run` installs what it uses and runs `make check`. The Python packages go into a virtual environment of its own, .venv, because a system Python that is externally managed (PEP 668) refuses pip. Python's venv module comes from Debian's python3-venv where it is missing.

## Sign-off

`signoff` is a tool the project needs and does not ship. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sokbern.toml` is signed off. signoff/sokbern.limits.toml is an exact copy of the specification's locked limits. What the specification asks for and is not met yet stands in signoff/pending, a row each with its reason, and `make check` prints that list together with our own expected test failures in tests/misses.md.

## Layout of the repository

| folder | contents |
|---|---|
| sokbern/ | the package: kit access, gm/ID sweeps, the sizing tool, the behavioural map and PSD figure, the Verilog-A model's writer, the array bench's post script, the studies and the benchmark |
| sokbern/cells/ | the cells: th_stage's netlist and layout, the B array's netlister and tiler, stage 2's layout around the array, the layout primitives, the LEF writer and the guard-ring check |
| benches/ | ngspice decks: settling.sp, stage.sp, array.sp, stage2.sp, stage2_carry.sp, return.sp, autozero.sp, autozero_ac.sp, delivery.sp, and the studies' branches.sp and offset.sp, with the clock split in clock.inc and stage 2's shared sources in stage2_cell.inc |
| signoff/ | sokbern.toml, the locked limits and the pending list |
| tests/ | pytest; tests/cases holds own inputs, the gm/ID tables and the patch that plants a bug in the PSD estimator, tests/faults the planted faults |
| doc/ | design notes, the sizing notes and the default sizing report, the noise study and its tables, the array's note and tables, the Verilog-A model's note, the design review table and the run-time record |
| views/ | committed views: the macro's Verilog-A model, which signoff's rebuilt check holds equal to the built one |

Other commands:

| command | what it does |
|---|---|
| `make gmid` | sweeps both devices at the six corners and rewrites tests/cases/gmid/ (gm/ID and threshold-rise tables) |
| `python3 -m sokbern size` | sizes the loop and writes build/sizing/report.txt; `--help` lists the specification's options |
| `make benchmark` | core-seconds of one run of each bench on the extracted netlists at each corner, and of one array mismatch sample |
| `python3 -m sokbern netlist th_stage PATH` | writes a cell's netlist |
| `python3 -m sokbern.cells.th_stage2 netlist\|bias PATH` | writes stage 2's netlist, with the array's before it, or its bench bias |
| `python3 -m sokbern.cells.discriminator netlist\|bias\|open PATH` | writes the discriminator's netlist, its bench bias, or the copy with the memory gate on a port of its own for the loop-gain run |
| `python3 -m sokbern.clocking [PATH]` | reads the clock split, benches/clock.inc unless PATH names another, and prints its widths and the edge that each hangs on |
| `python3 -m sokbern.clock_study [PATH] [--jobs J]` | stage 1's settling and stage 2's return at other widths of phases 1 and 2a, the return against J2's lead and the discriminator's delivery in phase 1, on the extracted cells, written as doc/clocking_tables.md unless PATH names another; run `make benchmark` or `signoff extract` first |
| `python3 -m sokbern.autozero_study [--branches]` | the loop of phase 2a at the six corners, from benches/autozero_ac.sp, against the sizing's loop lines; with `--branches`, the branch constants and the cell's threshold from benches/branches.sp |
| `python3 -m sokbern.offset_study --samples N --jobs J` | the offset bench, benches/offset.sp, over N mismatch samples at tt with seeds 1 to N, about 10 minutes of one core a sample |
| `python3 -m sokbern.cells.th_stage_layout PATH` | draws th_stage's layout |
| `python3 -m sokbern.cells.th_stage2_layout PATH` | draws stage 2's layout, th_stage2, around an instance of b_array_5 |
| `python3 -m sokbern.cells.array netlist BITS PATH` | writes the B array's netlist for 2 to 5 bits, cell b_array_BITS |
| `python3 -m sokbern.cells.array layout BITS PATH` | draws the B array's layout and writes its compile report, build/array/b_array_BITS.txt unless `--report` names another |
| `python3 -m sokbern.cells.lef GDS CELL PORTS... --out PATH` | writes a cell's LEF from its GDS; `make all` writes build/lef/CELL.lef for every cell |
| `make ring` | our own guard-ring check, `python3 -m sokbern.cells.ring_check GDS CELL`, on every cell |
| `python3 -m sokbern.array_unit` | the array unit and its trim forms at every corner and over 40 mismatch copies at tt |
| `python3 -m sokbern.array_study [PATH]` | the array's tables, committed as doc/array_tables.md |
| `python3 -m sokbern.array_bench [LOG]` | gap_max from the array bench's log; as the bench's post script it reads $SIGNOFF_DIR/run.log |
| `python3 -m sokbern.headroom` | headroom, transmission error and switch resistance of th_stage at each corner |
| `python3 -m sokbern.stage2_error` | stage 2's held-current error at -A, 0 and +A split into the copy, the hold step, the droop and the dummy's share, at ss at 27 C and 1.2 V, ss_hot and ss_cold |
| `python3 -m sokbern.hold_error` | th_stage's held-current error at -A, 0 and +A split into its causes, at ss at 27 C and 1.2 V, ss_hot and ss_cold |
| `python3 -m sokbern.operating_point [--second]` | every device of th_stage and its bench bias, or with `--second` of th_stage2, its array and its bias, the sizing's id, gm and VGS against ngspice, at each corner |
| `python3 -m sokbern.time_constant [--second]` | th_stage's sampling time constant, or with `--second` th_stage2's at code 31, from a transient against the sizing's, at each corner |
| `python3 -m sokbern psd --figures FILE` | psd_flatness_db and psd_raw_flatness_db from a map given as `name = value` lines, or as options (`--help`); as a bench's post script it reads $SIGNOFF_DIR/run.log |
| `python3 -m sokbern.noise_study [PATH]` | the noise study's tables, committed as doc/noise_tables.md |
| `python3 -m sokbern.verilog_a PATH` | writes the macro's Verilog-A model from the sizing; `make all` writes build/va/bernoulli_noise.va and compiles it with OpenVAF |
| `python3 -m sokbern.verilog_a_check [CASE ...]` | runs the model in ngspice for 64 cycles per case and prints its worst differences from the Python twin |
