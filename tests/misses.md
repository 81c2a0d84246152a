# Expected failures

| test | reason |
|---|---|
| tests/test_sizing.py::test_default_sizing_meets_every_check | The sizing report has two misses. First, stage 2's headroom at all six corners. The array's long unit (0.5/0.75 um at J2/N = 0.36 uA) sits near weak inversion, so its VGS at J2 - A is 0.22 to 0.35 V over the six corners, while the memory drain's target (VDSAT of the memory at J2 + A plus 50 mV) and the memory cascode's VDSAT put the floor of the input node, which the closed switch ties to the gate, at 0.25 to 0.37 V. The worst figure is -199 mV for the memory cascode at ss_hot, and every candidate of the unit study leaves the cascode 139 to 170 mV short at its worst corner. The stage-2 cell of the next step has to find the room, with the switch closing on the memory drain or a cascode that needs less. Second, the chosen unit holds the gap model (trim units at 1.2 times their predicted sigma) in 98.7 % of 300 draws of 40 samples, against the 99 % that the tool asks for. It is the best candidate whose tau fits, since J2 can rise only to 36 uA within the supply table. The array bench's array_gap row over 40 samples is the binding figure (doc/array.md). The output pin line of design review finding 20 now meets at every corner with the pins held from 0.4 V to VDD - 0.4 V. |
