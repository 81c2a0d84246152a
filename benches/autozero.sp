* settling of the auto-zero copy in phase 2a after full-scale phase-1 swings of the input, against a ten-times-longer phase 2a
.include $ROOT/build/spice/discriminator.spice
.include $ROOT/build/spice/discriminator_bias.spice
.include $ROOT/benches/clock.inc
.param vdd=1.2
.param zero=1
.param length={phase2a*zero}
.param cycle={period + phase2a*(zero - 1)}
.param sample={length + gap}
.param decide={length + 2*gap + phase2b + phase1}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vap vapc van vanc vmc vdd 0 discriminator_bias

* PHASES
* Each cycle starts with phase 2a, then phases 2b and 1, with the widths of benches/clock.inc.
vaz az 0 pulse({vdd} 0 {length} {edge} {edge} {cycle - length - 2*edge} {cycle})
vazb azb 0 pulse(0 {vdd} {length} {edge} {edge} {cycle - length - 2*edge} {cycle})
vph1 ph1 0 pulse(0 {vdd} {decide - phase1} {edge} {edge} {phase1 - 2*edge} {cycle})
vph1b ph1b 0 pulse({vdd} 0 {decide - phase1} {edge} {edge} {phase1 - 2*edge} {cycle})

* ARRAY
* The array's B J2 at code 16 (J2 = 38 uA, (K + 16) / N = 1.94) as a steady sink with stage 2's output capacitance
* beside it (doc/discriminator.md), so that the run holds the loop alone. Stage 2's own return to J2 in phase 2a is
* design review finding 38.
iarray x 0 73.72u
carray x 0 98f

* INPUT
* B A into the input through phases 2b and 1 of cycle 0 and out of it in cycle 1; none in phase 2a.
.param swing=38.6u
itest 0 x pwl(0 0 {sample} 0 {sample + edge} {swing} {decide} {swing} {decide + edge} 0
+ {cycle + sample} 0 {cycle + sample + edge} {-swing} {cycle + decide} {-swing} {cycle + decide + edge} 0)
* A DC step for the copy's gm.
istep 0 x dc 0
* Stage 1's input as the branches' load, at the voltage it takes near zero current.
vstage1 out 0 {vdd*0.375}
xdut x out ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* Vectors made before the first run live in the constant plot and outlast every run.
let gate_before = 0
let gm = 0
let gates = vector(4)
let opened = vector(2)
let run = 0
let at = 0
let factor = 0
let stop = 0
let length = 0
let cycle = 0
* The copy's gm: with phase 2a at the operating point the memory is a diode on the input, so 1 uA more into the
* input lowers its current by 1 uA and moves its gate by 1 uA / gm.
op
let gate_before[0] = v(xdut.pg)
alter istep dc = 1e-6
op
let gm[0] = 1e-6/(v(xdut.pg) - gate_before)
alter istep dc = 0
while run < 2
  if run > 0
    let factor[0] = 10
    alterparam zero = $&factor
    reset
  end
  * The gate 0.1 ns before phase 2a ends in cycles 1 and 2, after the swing up and the swing down.
  let length[0] = clock_phase2a*(1 + 9*run)
  let cycle[0] = clock_period + clock_phase2a*9*run
  let at[0] = cycle + length - 0.1e-9
  let stop[0] = 2*cycle + length + 10e-9
  tran 50p $&stop 0 1n
  meas tran reading find v(xdut.pg) at=$&at
  let gates[2*run] = reading
  let at[0] = at + cycle
  meas tran reading find v(xdut.pg) at=$&at
  let gates[2*run + 1] = reading
  * The gate 8 ns after phase 2a of cycle 2 ends, with no test current: the switch's charge moves it from the reading above.
  let at[0] = at + 8.1e-9
  meas tran reading find v(xdut.pg) at=$&at
  let opened[run] = reading
  let run[0] = run + 1
end
setplot const
let residual_up_na = 1e9*abs(gm*(gates[0] - gates[2]))
let residual_down_na = 1e9*abs(gm*(gates[1] - gates[3]))
let autozero_residual_na = max(residual_up_na, residual_down_na)
let autozero_gm_us = 1e6*abs(gm)
* The injection's shift of the memory's current, positive where the memory gives less, in the normal run.
let injection_na = 1e9*gm*(opened[0] - gates[1])
print residual_up_na residual_down_na autozero_residual_na autozero_gm_us injection_na
.endc
.end
