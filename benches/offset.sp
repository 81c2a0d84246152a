* discriminator threshold with auto-zero every cycle, stage 2 at the input and stage 1 as the branches' load: bisection, then slow ramps both ways
.include $ROOT/build/spice/th_stage.spice
.include $ROOT/build/spice/th_stage_bias.spice
.include $ROOT/build/spice/th_stage2.spice
.include $ROOT/build/spice/th_stage2_bias.spice
.include $ROOT/build/spice/discriminator.spice
.include $ROOT/build/spice/discriminator_bias.spice
.include $ROOT/benches/clock.inc
.param vdd=1.2
.param taking={phase2a + gap}
.param deciding={phase2a + 2*gap + phase2b}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias1 vbp1 vbpc1 vdd 0 th_stage_bias
xbias2 vbp2 vbpc2 vdd 0 th_stage2_bias
xbias vap vapc van vanc vmc vdd 0 discriminator_bias

* PHASES
* A cycle starts with phase 2a, then phases 2b and 1, with the widths of benches/clock.inc. Stage 2's switch is closed
* through 2a and 2b and opens early; in phase 1 its hold cascode takes over, and J2 turns on as stage 1 opens. Stage 1
* samples in phase 1 and opens early. Its output switch stays open, so stage 2 samples J2 with no signal every cycle.
vaz az 0 pulse({vdd} 0 {phase2a} {edge} {edge} {period - phase2a - 2*edge} {period})
vazb azb 0 pulse(0 {vdd} {phase2a} {edge} {edge} {period - phase2a - 2*edge} {period})
vse se 0 pulse({vdd} 0 {deciding - gap - early} {edge} {edge} {period - deciding + gap + early - 2*edge} {period})
vseb seb 0 pulse(0 {vdd} {deciding - gap - early} {edge} {edge} {period - deciding + gap + early - 2*edge} {period})
vholdb holdb 0 pulse({vdd} 0 {deciding - gap + release} {edge} {edge} {phase1 - early + gap - release - 2*edge} {period})
vph1 ph1 0 pulse(0 {vdd} {deciding} {edge} {edge} {phase1 - 2*edge} {period})
vph1b ph1b 0 pulse({vdd} 0 {deciding} {edge} {edge} {phase1 - 2*edge} {period})
vse1 se1 0 pulse(0 {vdd} {deciding} {edge} {edge} {phase1 - early - 2*edge} {period})
vse1b se1b 0 pulse({vdd} 0 {deciding} {edge} {edge} {phase1 - early - 2*edge} {period})

* TEST CURRENT
* It flows into the input node through phases 2b and 1, as the array's signal does, and never in phase 2a. Its level
* is the centre that the control section sets plus a staircase of 1 nA a cycle: two cycles at -20 nA, up to +20 nA by
* cycle 42 and back to -20 nA by cycle 82.
vcentre centre 0 0
vgate gate 0 pulse(0 1 {taking} {edge} {edge} {phase2b + gap + phase1 - 2*edge} {period})
vstair stair 0 0
btest 0 x i = (v(centre) + v(stair)*1e-9*(min(max(floor(time/{period}) - 2, 0), max(82 - floor(time/{period}), 0)) - 20))*v(gate)

* TRIM
* Code 16, the array's nominal code.
vtrim trim 0 {vdd}
vtrimb trimb 0 0

* CELLS
xstage2 in2 x se seb holdb 0 0 0 0 trim vdd vdd vdd vdd trimb vbp2 vbpc2 vdd 0 th_stage2
xdut x out ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator
xstage1 out s1out se1 se1b 0 vdd vbp1 vbpc1 vdd 0 th_stage
vs1out s1out 0 {vdd/2}

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* Vectors made before the first run live in the constant plot and outlast every run.
let low = -2e-6
let high = 2e-6
let middle = 0
let step = 0
let at = 0
let half = 0
let cycle = 0
let up = 1
let down = 1
let found_up = 0
let found_down = 0
let level = 0
* Three cycles a bisection step and 83 cycles of ramps, each read 0.5 ns before the next cycle starts.
let bisection_stop = 3*clock_period
let bisection_at = bisection_stop - 0.5e-9
let ramps_stop = 83*clock_period
* BISECTION
* Three cycles at each level, read after the third cycle's phase 1: DOUT high means the threshold lies below.
while step < 8
  let middle[0] = (low + high)/2
  alter vcentre dc = $&middle
  alter vstair dc = 0
  tran 0.1n $&bisection_stop 0 2n
  meas tran decision find v(dout) at=$&bisection_at
  let half[0] = 0.5*(v(vdd)[0])
  if decision > half
    let high[0] = middle
  else
    let low[0] = middle
  end
  let step[0] = step + 1
end
* RAMPS
let middle[0] = (low + high)/2
alter vcentre dc = $&middle
alter vstair dc = 1
tran 0.1n $&ramps_stop 0 2n
let cycle[0] = 2
while cycle < 83
  let at[0] = (cycle + 1)*clock_period - 0.5e-9
  meas tran decision find v(dout) at=$&at
  let level[0] = middle + 1e-9*(min(max(cycle - 2, 0), max(82 - cycle, 0)) - 20)
  if cycle <= 42
    if found_up = 0
      if decision > half
        let up[0] = level
        let found_up[0] = 1
      end
    end
  else
    if found_down = 0
      if decision < half
        let down[0] = level
        let found_down[0] = 1
      end
    end
  end
  let cycle[0] = cycle + 1
end
setplot const
let bisection_na = 1e9*middle
if found_up = 1
  if found_down = 1
    let offset_na = 1e9*(up + down)/2
    let hysteresis_na = 1e9*(up - down)
    print bisection_na offset_na hysteresis_na
  end
end
.endc
.end
