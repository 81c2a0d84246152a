* loop gain of phase 2a broken at the auto-zero memory's gate, with stage 2 and its array at the input
.include $ROOT/build/spice/th_stage2.spice
.include $ROOT/build/spice/th_stage2_bias.spice
.include $ROOT/build/spice/discriminator_open.spice
.include $ROOT/build/spice/discriminator_bias.spice
.param vdd=1.2
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear rshunt=1e11

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
xbias2 vbp vbpc vdd 0 th_stage2_bias
xbias vap vapc van vanc vmc vdd 0 discriminator_bias

* PHASE 2A
* Stage 2's memory is a diode at J2 with no input, so its array carries B J2 at code 16. The discriminator's
* diode loads are on, the auto-zero switch is closed and the branch switches are open.
vse se 0 {vdd}
vseb seb 0 0
vholdb holdb 0 {vdd}
vaz az 0 {vdd}
vazb azb 0 0
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vtrim trim 0 {vdd}
vtrimb trimb 0 0
vstage1 out 0 {vdd*0.375}
xstage2 in2 x se seb holdb 0 0 0 0 trim vdd vdd vdd vdd trimb vbp vbpc vdd 0 th_stage2

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for the AC run, where the capacitor drives
* the memory's gate alone.
xdut pgm x out ph1 ph1b az azb dout doutb vap vapc van vanc vmc vdd 0 discriminator_open
lbreak xdut.pg pgm 1e9
cbreak pgm drive 1
vdrive drive 0 dc 0 ac 1

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
op
let input_v = v(x)
let first_v = v(xdut.n1)
let gate_v = v(pgm)
print input_v first_v gate_v
ac dec 40 1e5 1e11
let loop = -v(xdut.pg)/v(pgm)
let magnitude = abs(loop)
let phase = 180*cph(loop)/pi
meas ac gain_low find magnitude at=1e5
print gain_low
* A loop that found no operating point near the trip point has no crossing to measure.
if gain_low > 1
  meas ac unity_hz when magnitude=1 fall=1
  meas ac phase_unity find phase when magnitude=1 fall=1
  let phase_margin_deg = 180 + phase_unity
  print unity_hz phase_margin_deg
end
.endc
.end
