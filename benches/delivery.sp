* current that the discriminator delivers into stage 1's input in phase 1, at x = -A, just below and above 0, and +A
.include $ROOT/build/spice/th_stage.spice
.include $ROOT/build/spice/th_stage_bias.spice
.include $ROOT/build/spice/discriminator.spice
.include $ROOT/build/spice/discriminator_bias.spice
.include $ROOT/benches/clock.inc
.param vdd=1.2
.param amp=20u
.param b=1.93
.param near=0.5u
.csparam near={near}
.csparam amp={amp}
.csparam b={b}
.param taking={phase2a + gap}
.param deciding={phase2a + 2*gap + phase2b}
.csparam deciding={deciding}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias1 vbp1 vbpc1 vdd 0 th_stage_bias
xbias vap vapc van vanc vmc vdd 0 discriminator_bias

* PHASES
* A cycle starts with phase 2a, then phases 2b and 1, with the widths of benches/clock.inc. Stage 1 samples in phase 1
* and opens early, and its output switch stays open.
vaz az 0 pulse({vdd} 0 {phase2a} {edge} {edge} {period - phase2a - 2*edge} {period})
vazb azb 0 pulse(0 {vdd} {phase2a} {edge} {edge} {period - phase2a - 2*edge} {period})
vph1 ph1 0 pulse(0 {vdd} {deciding} {edge} {edge} {phase1 - 2*edge} {period})
vph1b ph1b 0 pulse({vdd} 0 {deciding} {edge} {edge} {phase1 - 2*edge} {period})
vse1 se1 0 pulse(0 {vdd} {deciding} {edge} {edge} {phase1 - early - 2*edge} {period})
vse1b se1b 0 pulse({vdd} 0 {deciding} {edge} {edge} {phase1 - early - 2*edge} {period})

* INPUT
* The array's B J2 at code 16 as a steady sink, and B x[n] into the input through phases 2b and 1, never in phase 2a,
* as the array gives it. The sink falls below 0.1 V at the input, as the array's does when its output cascode leaves
* saturation, so that an input driven past the A source by -B A stays above VSS. A run of the bisection holds one
* level, centre, over one cycle. The run of the figures holds B x[n] = +B A, -B A, the threshold less near, the
* threshold plus near and +B A in cycles 0 to 4; cycle 0 only leaves stage 1 holding a large current before cycle 1.
vgate gate 0 pulse(0 1 {taking} {edge} {edge} {phase2b + gap + phase1 - 2*edge} {period})
vsolo solo 0 1
vcentre centre 0 0
vfar far 0 pwl(0 {b*amp} {period} {b*amp} {period + edge} {-b*amp} {2*period} {-b*amp} {2*period + edge} 0
+ {4*period} 0 {4*period + edge} {b*amp})
vnear sign 0 pwl(0 0 {2*period} 0 {2*period + edge} -1 {3*period} -1 {3*period + edge} 1 {4*period} 1 {4*period + edge} 0)
vmask mask 0 pwl(0 0 {2*period} 0 {2*period + edge} 1 {4*period} 1 {4*period + edge} 0)
blevel level 0 v = v(solo)*v(centre) + (1 - v(solo))*(v(far) + v(mask)*v(centre) + v(sign)*{near})
barray x 0 i = (73.72u - v(level)*v(gate))*(1 - exp(-max(v(x), 0)/45m))
* A DC step for the copy's gm.
istep 0 x 0

* CELLS
xdut x out ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator
vmeter out in1 0
xstage1 in1 s1out se1 se1b 0 vdd vbp1 vbpc1 vdd 0 th_stage
vs1out s1out 0 {vdd/2}

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* Vectors made before the first run live in the constant plot and outlast every run.
let low = -10e-6
let high = 10e-6
let middle = 0
let threshold = 0
let step = 0
let given = vector(4)
let decided = vector(4)
let levels = vector(4)
let copied = vector(4)
let gates = vector(4)
let gm = 0
let before = 0
let cycle = 1
let at = 0
let stop = clock_period
let latched_at = clock_period - clock_gap + 1.5e-9
* The copy's gm: with phase 2a at the operating point the memory is a diode on the input, so 1 uA more into the
* input lowers its current by 1 uA and moves its gate by 1 uA / gm.
op
let before[0] = v(xdut.pg)
alter istep dc = 1e-6
op
let gm[0] = 1e-6/(v(xdut.pg) - before)
alter istep dc = 0
* THRESHOLD
* Bisection on the decision latched after one cycle, to 40 nA of B x[n]: DOUT high means the threshold lies below.
while step < 9
  let middle[0] = (low + high)/2
  alter vcentre dc = $&middle
  tran 0.1n $&stop 0 0.4n
  meas tran decision find v(dout) at=$&latched_at
  if decision > 0.6
    let high[0] = middle
  else
    let low[0] = middle
  end
  let step[0] = step + 1
end
let threshold[0] = (low + high)/2
* FIGURES
alter vsolo dc = 0
alter vcentre dc = $&threshold
let stop[0] = 5*clock_period
tran 0.1n $&stop 0 0.4n
* The current into stage 1 0.5 ns before its switch opens in phase 1, and the decision latched 1.5 ns after phase 1.
while cycle < 5
  let at[0] = cycle*clock_period + deciding + clock_phase1 - clock_early - 0.5e-9
  meas tran reading find i(vmeter) at=$&at
  let given[cycle - 1] = reading
  meas tran held find v(level) at=$&at
  let levels[cycle - 1] = held
  meas tran gate find v(xdut.pg) at=$&at
  let gates[cycle - 1] = gate
  let at[0] = cycle*clock_period + clock_phase2a - 0.1e-9
  meas tran gate find v(xdut.pg) at=$&at
  let copied[cycle - 1] = gate
  let at[0] = (cycle + 1)*clock_period - clock_gap + 1.5e-9
  meas tran decision find v(dout) at=$&at
  let decided[cycle - 1] = decision
  let cycle[0] = cycle + 1
end
setplot const
* The map on the net current that the input holds at the reading: B x[n], plus the change of the memory's current
* since its copy, gm times its gate's fall, less A of the branch that the latch chose. This leaves out the held
* gate's coupling and injection (design review, finding 40), which move the threshold and not the branches.
let net = levels - gm*(gates - copied)
let branch = (decided - 0.5)/abs(decided - 0.5)
let wanted = net - amp*branch
let error = 100*abs(given - wanted)/amp
let delivery_full_scale_pct = vecmax(error[0, 2])
let delivery_high_pct = error[3]
let threshold_ua = 1e6*threshold
let given_low_ua = 1e6*given[0]
let given_below_ua = 1e6*given[1]
let given_above_ua = 1e6*given[2]
let given_high_ua = 1e6*given[3]
let wanted_low_ua = 1e6*wanted[0]
let wanted_below_ua = 1e6*wanted[1]
let wanted_above_ua = 1e6*wanted[2]
let wanted_high_ua = 1e6*wanted[3]
let error_low_pct = error[0]
let error_below_pct = error[1]
let error_above_pct = error[2]
let error_high_pct = error[3]
let decided_low = decided[0]
let decided_below = decided[1]
let decided_above = decided[2]
let decided_high = decided[3]
print threshold_ua
print given_low_ua given_below_ua given_above_ua given_high_ua
print wanted_low_ua wanted_below_ua wanted_above_ua wanted_high_ua
print error_low_pct error_below_pct error_above_pct error_high_pct
print decided_low decided_below decided_above decided_high
let memory_gm_us = 1e6*gm
print delivery_full_scale_pct delivery_high_pct memory_gm_us
.endc
.end
