# Expected failures

| test | reason |
|---|---|
| tests/test_sizing.py::test_default_sizing_meets_every_check | The sizing report misses one check: at ss_hot (1.08 V, 125 C) a cascoded PMOS output copy has 0.28 V between VDD and a pin at 0.8 V, while the least VDSAT that the tables give a PMOS there is about 0.15 V per device. The best figure is -46 mV of headroom at gm/ID 18 /V. The architecture's pin range of 0.4 to 0.8 V for TOUT, MON and IOUT has to narrow at low supply, or the copies lose their cascode (design review finding 20). |
