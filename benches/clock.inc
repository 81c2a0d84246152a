* CLOCK SPLIT
* Phase 2b fills CLK low, and phase 1 and phase 2a share CLK high (doc/clocking.md). The widths are the least that
* the generator may give at any corner. Every bench deck reads them from here, and the sizing holds its time
* constants against them.
.param period=100n
.param edge=0.2n
.param gap=2n
.param early=1n
.param release=0.5n
.param phase1=25n
.param phase2a=20n
.param phase2b={period - phase1 - phase2a - 3*gap}

* The control sections read the same widths as vectors.
.csparam clock_period={period}
.csparam clock_gap={gap}
.csparam clock_early={early}
.csparam clock_phase1={phase1}
.csparam clock_phase2a={phase2a}
.csparam clock_phase2b={phase2b}
