* settling of stage 1 into a th_stage load, full-scale steps against a ten-times-longer sampling phase
.include $ROOT/build/spice/th_stage.spice
.include $ROOT/build/spice/th_stage_bias.spice

.param vdd=1.2
.param amp=20u
.param stretch=1
.param edge=0.2n
.param sink=0.45
.param sample={45n*stretch}
.param period={55n + sample}
.param hold={sample + 16n}
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias vbp vbpc vdd 0 th_stage_bias

* PHASES
* Stage 1 samples in phase 1 and gives out in phase 2b, where its load samples.
* Only phase 1 is stretched, so both runs hold for the same time before the read-out.
* Phase 1 is on at the operating point, which starts the run with -A sampled and settled.
vp1e p1e 0 pulse({vdd} 0 {sample - 1n} {edge} {edge} {period - sample + 1n - 2*edge} {period})
vp1eb p1eb 0 pulse(0 {vdd} {sample - 1n} {edge} {edge} {period - sample + 1n - 2*edge} {period})
vp1 p1 0 pulse({vdd} 0 {sample} {edge} {edge} {period - sample - 2*edge} {period})
vp1b p1b 0 pulse(0 {vdd} {sample} {edge} {edge} {period - sample - 2*edge} {period})
vp2e p2e 0 pulse(0 {vdd} {hold} {edge} {edge} 29n {period})
vp2eb p2eb 0 pulse({vdd} 0 {hold} {edge} {edge} 29n {period})
vp2 p2 0 pulse(0 {vdd} {hold} {edge} {edge} 30n {period})
vp2b p2b 0 pulse({vdd} 0 {hold} {edge} {edge} 30n {period})

* INPUT
* The input current flows only in phase 1, as through the discriminator's switch: -A, +A, -A.
iinput 0 in1 pwl(0 {-amp} {sample} {-amp} {sample+edge} 0
+ {period} 0 {period+edge} {amp} {period+sample} {amp} {period+sample+edge} 0
+ {2*period} 0 {2*period+edge} {-amp} {2*period+sample} {-amp} {2*period+sample+edge} 0)

* STAGES
xstage1 in1 out1 p1e p1eb p2 p2b vbp vbpc vdd 0 th_stage
vmeter out1 in2 0
xstage2 in2 out2 p2e p2eb p1 p1b vbp vbpc vdd 0 th_stage
vsink out2 0 {sink}

.control
set noaskquit
let amp = 20e-6
foreach stretch 1 10
  alterparam stretch = $stretch
  reset
  let period = 55e-9 + 45e-9*$stretch
  let readout = 44.5e-9 + 45e-9*$stretch
  let stop = 2*period + readout
  let rise_from = period + readout - 2e-9
  let rise_to = period + readout
  let fall_from = 2*period + readout - 2e-9
  let fall_to = 2*period + readout
  tran 50p $&stop 0 100p
  meas tran held_rise avg i(vmeter) from=$&rise_from to=$&rise_to
  meas tran held_fall avg i(vmeter) from=$&fall_from to=$&fall_to
  if $stretch = 1
    set short_rise = $&held_rise
    set short_fall = $&held_fall
  else
    set long_rise = $&held_rise
    set long_fall = $&held_fall
  end
end
let error1_rise_pct = 100*abs($short_rise - $long_rise)/amp
let error1_fall_pct = 100*abs($short_fall - $long_fall)/amp
let error1_pct = max(error1_rise_pct, error1_fall_pct)
let held_rise_ua = $long_rise*1e6
let held_fall_ua = $long_fall*1e6
print error1_rise_pct error1_fall_pct error1_pct held_rise_ua held_fall_ua
.endc
.end
