* return of stage 2 to J2 in phase 2a after holding J2 - A and J2 + A, against a phase 2a ten times longer
.include $ROOT/build/spice/th_stage2.spice
.include $ROOT/build/spice/th_stage2_bias.spice
.include $ROOT/benches/clock.inc

.param vdd=1.2
.param amp=20u
.param sign=1
.param closing={1n + early + gap + phase1 + gap}
.csparam switch_closing={closing}
* Every operating point of the current-fed memory needs gmin stepping, so the first Newton attempt is skipped.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11 noopiter

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vbp vbpc vdd 0 th_stage2_bias
* The discriminator input sits near VDD/2 in phase 2a, where the copy holds it.
vout out 0 {vdd/2}

* PHASES
* The run starts in phase 2b with J2 + sign A sampled at the operating point. The switch opens on its early edge at
* 1 ns, stage 1's output stops at the end of phase 2b, and HOLDB falls after it, which turns J2 off and the hold
* cascode on through phase 1. HOLDB rises with the early edge of phase 1, so J2 is on for that edge and the non-overlap
* before the switch closes at the start of phase 2a (doc/clocking.md). The switch then stays closed through ten widths
* of phase 2a.
vse se 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0 {closing} 0 {closing + edge} {vdd})
vseb seb 0 pwl(0 0 1n 0 {1n + edge} {vdd} {closing} {vdd} {closing + edge} 0)
vholdb holdb 0 pwl(0 {vdd} {1n + early + release} {vdd} {1n + early + release + edge} 0
+ {closing - gap - early} 0 {closing - gap - early + edge} {vdd})

* INPUT
iinput 0 in pwl(0 {sign*amp} {1n + early} {sign*amp} {1n + early + edge} 0)

* TRIM
* Code 16, the array's nominal code.
vtrim trim 0 {vdd}
vtrimb trimb 0 0

* STAGE
xstage in out se seb holdb 0 0 0 0 trim vdd vdd vdd vdd trimb vbp vbpc vdd 0 th_stage2

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* Vectors made before the first run live in the constant plot and outlast every run.
let held = vector(2)
let errors = vector(2)
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let closing = switch_closing
let opening = closing + clock_phase2a
let reference = closing + 10*clock_phase2a
let stop = reference + 1e-9
let level = 0
let case = 0
while case < 2
  if case > 0
    let level[0] = signs[case]
    alterparam sign = $&level
    reset
  end
  tran 20p $&stop 0 0.2n
  * The held output before J2 turns on, then the return's envelope: the largest distance from the long run's
  * value at any time after phase 2a ends, so that a reading on a zero crossing of the ringing cannot pass.
  let at = closing - clock_gap - clock_early - 0.5e-9
  meas tran phase_one find i(vout) at=$&at
  meas tran settled find i(vout) at=$&reference
  meas tran highest max i(vout) from=$&opening to=$&reference
  meas tran lowest min i(vout) from=$&opening to=$&reference
  let held[case] = phase_one - settled
  let errors[case] = max(abs(highest - settled), abs(lowest - settled))
  let case[0] = case + 1
end
setplot const
* B A from the two held states themselves: the output moves by 2 B A between them.
let b_amp_ua = 1e6*abs(held[0] - held[1])/2
let return_positive_pct = 100*errors[0]/(b_amp_ua*1e-6)
let return_negative_pct = 100*errors[1]/(b_amp_ua*1e-6)
let return_error_pct = max(return_positive_pct, return_negative_pct)
print return_error_pct return_positive_pct return_negative_pct b_amp_ua
.endc
.end
