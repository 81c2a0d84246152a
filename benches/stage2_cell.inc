.param vdd=1.2
* The supply goes to the control section as a vector, which spares an operating point.
.csparam corner_supply={vdd}
.csparam phase_end={1n + early + gap + phase1}
.param amp=20u
* Every operating point of the current-fed memory needs gmin stepping, so the first Newton attempt is skipped.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11 noopiter

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vbp vbpc vdd 0 th_stage2_bias
* The discriminator input sits at its trip point, taken as VDD/2.
vout out 0 {vdd/2}

* PHASES
* Each level is sampled at the operating point with the memory switch closed, a sampling phase of unbounded
* length, so this bench measures the held current and the settling bench the time it takes to get there. The
* switch opens at 1 ns on its early edge, stage 1's output stops as phase 2b ends, the hold cascode takes over
* after it, and the read-out takes the last nanosecond of phase 1 (benches/clock.inc).
vse se 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
vseb seb 0 pwl(0 0 1n 0 {1n + edge} {vdd})
vholdb holdb 0 pwl(0 {vdd} {1n + early + release} {vdd} {1n + early + release + edge} 0)

* INPUT
vlevel level 0 0
vgate gate 0 pwl(0 1 {1n + early} 1 {1n + early + edge} 0)
binput 0 in i = v(level)*v(gate)

* TRIM
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrimb0 trimb0 0 {vdd}
vtrimb1 trimb1 0 {vdd}
vtrimb2 trimb2 0 {vdd}
vtrimb3 trimb3 0 {vdd}
vtrimb4 trimb4 0 {vdd}

* STAGE
xstage in out se seb holdb trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vbp vbpc vdd 0 th_stage2
