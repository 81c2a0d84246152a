* held current of one th_stage over plus and minus A, at the corner and at 27 C and 1.2 V
.include $ROOT/build/spice/th_stage.spice
.include $ROOT/build/spice/th_stage_bias.spice
.include $ROOT/benches/clock.inc

.param vdd=1.2
.param amp=20u
.param sink=0.45
.param sample={phase1}
.param hold={phase1 + 2*gap + phase2a}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vbp vbpc vdd 0 th_stage_bias

* PHASES
* The phases are those of benches/clock.inc, as in the settling bench at its normal length.
vp1e p1e 0 pulse({vdd} 0 {sample - early} {edge} {edge} {period - sample + early - 2*edge} {period})
vp1eb p1eb 0 pulse(0 {vdd} {sample - early} {edge} {edge} {period - sample + early - 2*edge} {period})
vp1 p1 0 pulse({vdd} 0 {sample} {edge} {edge} {period - sample - 2*edge} {period})
vp1b p1b 0 pulse(0 {vdd} {sample} {edge} {edge} {period - sample - 2*edge} {period})
* The load's memory switch is also closed at the operating point, so its gate starts from a sampled
* state rather than floating, and opens in the first edge time.
vp2e p2e p2e_start pulse(0 {vdd} {hold} {edge} {edge} {phase2b - early} {period})
vp2e_start p2e_start 0 pwl(0 {vdd} {edge} 0)
vp2eb p2eb p2eb_start pulse({vdd} 0 {hold} {edge} {edge} {phase2b - early} {period})
vp2eb_start p2eb_start 0 pwl(0 {-vdd} {edge} 0)
vp2 p2 0 pulse(0 {vdd} {hold} {edge} {edge} {phase2b} {period})
vp2b p2b 0 pulse({vdd} 0 {hold} {edge} {edge} {phase2b} {period})

* INPUT
* Nine levels from -A to +A in steps of A/4, one a cycle, flowing only in phase 1.
iinput 0 in1 pwl(0 {-1*amp} {sample} {-1*amp} {sample+edge} 0
+ {1*period} 0 {1*period+edge} {-0.75*amp} {1*period+sample} {-0.75*amp} {1*period+sample+edge} 0
+ {2*period} 0 {2*period+edge} {-0.5*amp} {2*period+sample} {-0.5*amp} {2*period+sample+edge} 0
+ {3*period} 0 {3*period+edge} {-0.25*amp} {3*period+sample} {-0.25*amp} {3*period+sample+edge} 0
+ {4*period} 0 {4*period+edge} {0*amp} {4*period+sample} {0*amp} {4*period+sample+edge} 0
+ {5*period} 0 {5*period+edge} {0.25*amp} {5*period+sample} {0.25*amp} {5*period+sample+edge} 0
+ {6*period} 0 {6*period+edge} {0.5*amp} {6*period+sample} {0.5*amp} {6*period+sample+edge} 0
+ {7*period} 0 {7*period+edge} {0.75*amp} {7*period+sample} {0.75*amp} {7*period+sample+edge} 0
+ {8*period} 0 {8*period+edge} {1*amp} {8*period+sample} {1*amp} {8*period+sample+edge} 0)

* STAGES
xstage1 in1 out1 p1e p1eb p2 p2b vbp vbpc vdd 0 th_stage
vmeter out1 in2 0
xstage2 in2 out2 p2e p2eb p1 p1b vbp vbpc vdd 0 th_stage
vsink out2 0 {sink}

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
let amp = 20e-6
let level = amp*(vector(9)/4 - 1)
let held = vector(9)
let gains = vector(2)
* Figures live in the plot made before the first run, so the second run keeps them.
let offset_ua = 0
let stage_linearity_pct = 0
let held_neg_ua = 0
let held_pos_ua = 0
let pass = 0
let passes = 2
while pass < passes
  * The second pass keeps the process and the sample and moves to 27 C and 1.2 V.
  * reset restores the deck's .temp, so the temperature is set after it.
  if pass = 1
    alterparam vdd = 1.2
    reset
    option temp = 27
  end
  let hold = clock_phase1 + 2*clock_gap + clock_phase2a
  let stop = 8*clock_period + hold + clock_phase2b
  tran 50p $&stop 0 100p
  let k = 0
  while k < 9
    * Two nanoseconds that end half a nanosecond before the load's switch opens.
    let start = k*clock_period + hold + clock_phase2b - clock_early - 2.5e-9
    let finish = start + 2e-9
    meas tran reading avg i(vmeter) from=$&start to=$&finish
    let held[k] = reading
    let k = k + 1
  end
  let slope = (mean(level*held) - mean(level)*mean(held))/(mean(level*level) - mean(level)^2)
  let gains[pass] = -slope
  if pass = 0
    let intercept = mean(held) - slope*mean(level)
    let offset_ua[0] = 1e6*intercept
    let stage_linearity_pct[0] = 100*vecmax(abs(held - intercept - slope*level))/amp
    let held_neg_ua[0] = 1e6*held[0]
    let held_pos_ua[0] = 1e6*held[8]
    * A corner already at 27 C and 1.2 V is its own reference.
    let supply = v(vdd)[0]
    if $temp = 27
      if abs(supply - 1.2) < 1e-9
        let gains[1] = gains[0]
        let passes = 1
      end
    end
  end
  let pass = pass + 1
end
setplot const
let gain = gains[0]
let gain_reference = gains[1]
let gain_drift_pct = 100*abs(gain - gain_reference)/gain_reference
print gain gain_reference offset_ua stage_linearity_pct gain_drift_pct held_neg_ua held_pos_ua
.endc
.end
