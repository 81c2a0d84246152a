* branch constants of the discriminator: the current it passes to stage 1's input over plus and minus A, and the threshold
.include $ROOT/build/spice/discriminator.spice
.include $ROOT/build/spice/discriminator_bias.spice
.include $ROOT/benches/clock.inc
.param vdd=1.2
.param pin=0.45
.param level_on={phase2a + gap}
.param deciding={phase2a + gap + 1n}
.csparam phase_end={phase2a + gap + 1n + phase1}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vap vapc van vanc vmc vdd 0 discriminator_bias

* PHASES
* Phase 2a with no input, the input level on one non-overlap later, and phase 1 from 1 ns after that, with the
* widths of benches/clock.inc.
vaz az 0 pwl(0 {vdd} {phase2a} {vdd} {phase2a + edge} 0)
vazb azb 0 pwl(0 0 {phase2a} 0 {phase2a + edge} {vdd})
vph1 ph1 0 pwl(0 0 {deciding} 0 {deciding + edge} {vdd})
vph1b ph1b 0 pwl(0 {vdd} {deciding} {vdd} {deciding + edge} 0)

* INPUT AND LOAD
* The array's B J2 at code 16 as a steady sink, the level after phase 2a, and stage 1's input held at the pin voltage.
iarray x 0 73.72u
vlevel level 0 0
vgate gate 0 pwl(0 0 {level_on} 0 {level_on + edge} 1)
binput 0 x i = v(level)*v(gate)
vout out 0 {pin}
xdut x out ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
let amp = 20e-6
let levels = amp*(vector(21)/10 - 1)
let given = vector(21)
let k = 0
let now = 0
let low = -2e-6
let high = 2e-6
let middle = 0
let step = 0
let pins = vector(2)
* Readings 1.5 ns before phase 1 ends, and the latched decision 1.5 ns after it.
let reading_at = phase_end - 1.5e-9
let latched_at = phase_end + 1.5e-9
let latched_stop = phase_end + 2e-9
* SWEEP
* Delivered current into stage 1's input at the end of phase 1, at 21 levels from -A to +A.
while k < 21
  let now[0] = levels[k]
  alter vlevel dc = $&now
  tran 0.1n $&phase_end 0 1n
  meas tran reading find i(vout) at=$&reading_at
  let given[k] = reading
  let k[0] = k + 1
end
* THRESHOLD
* Bisection on the latched decision to 16 nA.
while step < 8
  let middle[0] = (low + high)/2
  alter vlevel dc = $&middle
  tran 0.1n $&latched_stop 0 1n
  meas tran decision find v(dout) at=$&latched_at
  if decision > 0.6
    let high[0] = middle
  else
    let low[0] = middle
  end
  let step[0] = step + 1
end
* PIN RANGE
* The positive branch at +A/2 with stage 1's input 0.1 V below and above the pin voltage.
let now[0] = amp/2
alter vlevel dc = $&now
let k[0] = 0
while k < 2
  let middle[0] = 0.35 + 0.2*k
  alter vout dc = $&middle
  tran 0.1n $&phase_end 0 1n
  meas tran reading find i(vout) at=$&reading_at
  let pins[k] = reading
  let k[0] = k + 1
end
setplot const
* Least-squares lines per branch, leaving out the points within A/10 of the breakpoint.
let positive = levels[12,20]
let delivered_positive = given[12,20]
let negative = levels[0,8]
let delivered_negative = given[0,8]
let slope_positive = (mean(positive*delivered_positive) - mean(positive)*mean(delivered_positive))/(mean(positive*positive) - mean(positive)^2)
let slope_negative = (mean(negative*delivered_negative) - mean(negative)*mean(delivered_negative))/(mean(negative*negative) - mean(negative)^2)
let a_pos_ua = -1e6*(mean(delivered_positive) - slope_positive*mean(positive))
let a_neg_ua = 1e6*(mean(delivered_negative) - slope_negative*mean(negative))
let threshold_na = 1e9*(low + high)/2
let pin_change_pct = 100*abs(pins[1] - pins[0])/amp
print a_pos_ua a_neg_ua slope_positive slope_negative threshold_na pin_change_pct
.endc
.end
