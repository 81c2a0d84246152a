* settling of stage 1 fed by the discriminator into stage 2 and of stage 2 into the discriminator input, full-scale steps against ten-times-longer phases
.include $ROOT/build/spice/th_stage.spice
.include $ROOT/build/spice/th_stage_bias.spice
.include $ROOT/build/spice/th_stage2.spice
.include $ROOT/build/spice/th_stage2_bias.spice
.include $ROOT/build/spice/discriminator.spice
.include $ROOT/build/spice/discriminator_bias.spice
.include $ROOT/benches/clock.inc

.param vdd=1.2
.param amp=20u
.param near=2u
.param first=1
.param second=1
.param sample={phase1*first}
.param zero={phase2a*second}
.param take={phase2b*second}
.param cycle={sample + zero + take + 3*gap}
.param zeroing={sample + gap}
.param hold={zeroing + zero + gap}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias1 vbp1 vbpc1 vdd 0 th_stage_bias
xbias2 vbp2 vbpc2 vdd 0 th_stage2_bias
xbias3 vap vapc van vanc vmc vdd 0 discriminator_bias
* The discriminator input sits at its trip point, taken as VDD/2.
vout out 0 {vdd/2}

* PHASES
* Phase 1 (stage 1 samples), phase 2a (stage 2's memory is a diode with no input and returns to J2) and phase 2b
* (stage 1 gives out and stage 2 samples) have the widths of benches/clock.inc at normal length. One long run
* stretches phase 1 for stage 1's error, the other phases 2a and 2b for stage 2's, so that in each the stage under
* test holds for as long as in the normal run before it is read. Stage 2's switch is closed through 2a and 2b and
* opens early, and in phase 1 its hold cascode feeds the memory while J2 is off. J2 turns on as stage 1's switch opens.
* Phase 1 is on at the operating point, which starts the run with -A sampled in stage 1 and J2 in stage 2, whose
* switch is also closed there and opens in the first edge.
vp1e p1e 0 pulse({vdd} 0 {sample - early} {edge} {edge} {cycle - sample + early - 2*edge} {cycle})
vp1eb p1eb 0 pulse(0 {vdd} {sample - early} {edge} {edge} {cycle - sample + early - 2*edge} {cycle})
vp2 p2 0 pulse(0 {vdd} {hold} {edge} {edge} {take - 2*edge} {cycle})
vp2b p2b 0 pulse({vdd} 0 {hold} {edge} {edge} {take - 2*edge} {cycle})
vse se se_start pulse(0 {vdd} {zeroing} {edge} {edge} {zero + gap + take - early - 2*edge} {cycle})
vse_start se_start 0 pwl(0 {vdd} {edge} 0)
vseb seb seb_start pulse({vdd} 0 {zeroing} {edge} {edge} {zero + gap + take - early - 2*edge} {cycle})
vseb_start seb_start 0 pwl(0 {-vdd} {edge} 0)
vholdb holdb holdb_start pulse({vdd} 0 {hold + take + release} {edge} {edge} {cycle - zero - take - 2*gap - release - early - 2*edge} {cycle})
vholdb_start holdb_start 0 pwl(0 0 {2*edge} 0 {3*edge} {-vdd} {sample - early} {-vdd} {sample - early + edge} 0)

* INPUT
* Stage 1 takes -A from an ideal current in cycle 0, and from the discriminator's branches in cycles 1 and 2. The
* discriminator copies in phase 2a from the operating point on and in every later phase 2a, and its branch switches
* close in phase 1 from cycle 1. Its input takes B x in phases 2b and 1: near below the cell's threshold for cycle 1
* and near above it for cycle 2, so that its branches give stage 1 about +A and then about -A, whatever the cell's
* threshold. A run of the bisection holds one level, centre, through cycle 0's phase 2b and cycle 1's phase 1. The
* array's B J2 is a steady sink that falls below 0.1 V at the input, as the array's does when its output cascode leaves
* saturation.
iinput 0 in1 pwl(0 {-amp} {sample} {-amp} {sample+edge} 0)
vaz az 0 pulse({vdd} 0 {zeroing + zero} {edge} {edge} {cycle - zero - 2*edge} {cycle})
vazb azb 0 pulse(0 {vdd} {zeroing + zero} {edge} {edge} {cycle - zero - 2*edge} {cycle})
vph1 ph1 0 pulse(0 {vdd} {cycle} {edge} {edge} {sample - 2*edge} {cycle})
vph1b ph1b 0 pulse({vdd} 0 {cycle} {edge} {edge} {sample - 2*edge} {cycle})
vgate gate 0 pulse(0 1 {hold} {edge} {edge} {take + gap + sample - 2*edge} {cycle})
vsolo solo 0 1
vcentre centre 0 0
vsign sign 0 pwl(0 -1 {cycle + zeroing} -1 {cycle + zeroing + edge} 1)
blevel level 0 v = v(centre) + (1 - v(solo))*v(sign)*{near}
barray x 0 i = (73.72u - v(level)*v(gate))*(1 - exp(-max(v(x), 0)/45m))
xdiscriminator x branch ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator
vdelivered branch in1 0

* TRIM
* Code 16, the array's nominal code.
vtrim trim 0 {vdd}
vtrimb trimb 0 0

* STAGES
xstage1 in1 out1 p1e p1eb p2 p2b vbp1 vbpc1 vdd 0 th_stage
vmeter out1 in2 0
xstage2 in2 out se seb holdb 0 0 0 0 trim vdd vdd vdd vdd trimb vbp2 vbpc2 vdd 0 th_stage2

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
let amp = 20e-6
* Vectors made before the first run live in the constant plot and outlast every run.
* Runs: normal, phase 1 ten times longer, phases 2a and 2b ten times longer.
let fed = vector(9)
let given = vector(6)
let delivered = vector(6)
let middle = vector(2)
let firsts = vector(3)
let seconds = vector(3)
let firsts[0] = 1
let firsts[1] = 10
let firsts[2] = 1
let seconds[0] = 1
let seconds[1] = 1
let seconds[2] = 10
let run = 0
let period = 0
let sample = 0
let taking = 0
let stop = 0
let at = 0
let cycle = 0
let factor = 0
let low = -10e-6
let high = 10e-6
let trial = 0
let threshold = 0
let step = 0
* THRESHOLD
* Bisection on the decision latched after cycle 1's phase 1, to 40 nA of B x: DOUT high means the threshold lies below.
let stop[0] = clock_period + clock_phase1 + 2e-9
let at[0] = clock_period + clock_phase1 + 1.5e-9
while step < 9
  let trial[0] = (low + high)/2
  alter vcentre dc = $&trial
  tran 50p $&stop 0 1n
  meas tran decision find v(dout) at=$&at
  if decision > 0.6
    let high[0] = trial
  else
    let low[0] = trial
  end
  let step[0] = step + 1
end
let threshold[0] = (low + high)/2
while run < 3
  if run > 0
    let factor[0] = firsts[run]
    alterparam first = $&factor
    let factor[0] = seconds[run]
    alterparam second = $&factor
    reset
  end
  * A reset takes back every alter, so each run sets its levels again.
  alter vsolo dc = 0
  alter vcentre dc = $&threshold
  let sample[0] = clock_phase1*firsts[run]
  let period[0] = sample + (clock_phase2a + clock_phase2b)*seconds[run] + 3*clock_gap
  let taking[0] = sample + 2*clock_gap + clock_phase2a*seconds[run]
  let stop[0] = 2*period + taking + clock_phase2b*seconds[run]
  * The long runs keep the 1 ns step too: a step that grew with their phases left a floor of 0.058 % at ss_hot.
  tran 50p $&stop 0 1n
  * Stage 1's held current 1.5 ns before stage 2's switch opens in phase 2b of cycles 0 to 2, and stage 2's output
  * 1.5 ns before the end of phase 1, before J2 turns on, in cycles 1 and 2: a step of A from J2, then the
  * full-scale swing through phase 2a.
  * Each is read at one time, since an average over 2 ns finds no time point in a long run's flat phases.
  let cycle[0] = 0
  while cycle < 3
    let at[0] = cycle*period + taking + clock_phase2b*seconds[run] - clock_early - 1.5e-9
    meas tran reading find i(vmeter) at=$&at
    let fed[3*run + cycle] = reading
    if cycle > 0
      let at[0] = cycle*period + sample - clock_early - 0.5e-9
      meas tran reading find i(vout) at=$&at
      let given[2*run + cycle - 1] = -reading
      meas tran reading find i(vdelivered) at=$&at
      let delivered[2*run + cycle - 1] = reading
      if run = 1
        let at[0] = cycle*period + sample/2
        meas tran reading find i(vdelivered) at=$&at
        let middle[cycle - 1] = reading
      end
    end
    let cycle[0] = cycle + 1
  end
  let run[0] = run + 1
end
setplot const
* Stage 1's own error and the discriminator's delivery: the normal run against the long one, whose held current is
* taken back along the line of the discriminator's drift to the normal run's reading. The discriminator's memory gate
* drifts through the long phase 1, about 1.5 uA per microsecond at ss_hot. That drift is its hold, not a settling,
* and the line through the delivered current at the middle and the end of the long phase 1 carries it.
let normal_at = clock_phase1 - clock_early - 0.5e-9
let long_at = 10*clock_phase1 - clock_early - 0.5e-9
let drift = (delivered[2, 3] - middle)/(long_at - 5*clock_phase1)
let settled = delivered[2, 3] - drift*(long_at - normal_at)
let reference = fed[4, 5]*settled/delivered[2, 3]
let error1_rise_pct = 100*abs(fed[1] - reference[0])/amp
let error1_fall_pct = 100*abs(fed[2] - reference[1])/amp
let drift_rise_ua_us = drift[0]
let drift_fall_ua_us = drift[1]
let error1_pct = max(error1_rise_pct, error1_fall_pct)
let held_rise_ua = fed[4]*1e6
let held_fall_ua = fed[5]*1e6
* Stage 2's own error: the change of its output between the normal run and the one with long phases 2a and 2b,
* less the change of what stage 1 gave it, referred to the memory by the ratio of output to input in that run.
let ratio_2 = abs((given[5] - given[4])/(fed[7] - fed[6]))
let error2_step_pct = 100*abs((given[0] - given[4]) - ratio_2*(fed[0] - fed[6]))/(ratio_2*amp)
let error2_swing_pct = 100*abs((given[1] - given[5]) - ratio_2*(fed[1] - fed[7]))/(ratio_2*amp)
let error2_pct = max(error2_step_pct, error2_swing_pct)
let given_step_ua = given[4]*1e6
let given_swing_ua = given[5]*1e6
let threshold_ua = 1e6*threshold
print error1_rise_pct error1_fall_pct error1_pct held_rise_ua held_fall_ua drift_rise_ua_us drift_fall_ua_us threshold_ua error2_step_pct error2_swing_pct error2_pct ratio_2 given_step_ua given_swing_ua
.endc
.end
