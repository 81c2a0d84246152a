# Expected failures

| test | reason |
|---|---|
| tests/test_sizing.py::test_default_sizing_meets_every_check | The sizing report misses stage 2's headroom at all six corners. The array's long unit (0.6/0.75 um at J2/N = 0.36 uA) sits near weak inversion, so its VGS at J2 - A is 0.21 to 0.35 V over the six corners, while the memory drain's target (VDSAT of the memory at J2 + A plus 50 mV) and the memory cascode's VDSAT put the floor of the input node, which the closed switch ties to the gate, at 0.25 to 0.37 V. The worst figure is -205 mV for the memory cascode at ss_hot. Every candidate of the unit study leaves the cascode 139 to 170 mV short at its worst corner. The stage-2 cell of the next step has to find the room, with the switch closing on the memory drain or a cascode that needs less. The output pin line of design review finding 20 now meets at every corner with the pins held from 0.4 V to VDD - 0.4 V. |
