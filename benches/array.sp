* B of the 5-bit array at every trim code, memory diode-connected and fed with J2, drains held at one voltage
.include $ROOT/build/spice/b_array_5.spice

.param vdd=1.2
* J2 and the output drain come from the sizing report (stage 2's J2 and its memory drain target at tt);
* tests/test_array_bench.py holds both equal to the tool.
.param bias=38u
.param drain=0.176
* The inner nodes of an unselected chain float between devices that are off, which sent ngspice into gmin
* stepping at most operating points of a cold or mismatched run. rshunt gives each node 100 GOhm to ground and
* moves carry_dnl_lsb by at most 1.3e-4 LSB against a run without it.
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 rshunt=1e11

* SUPPLY AND BIAS
* Stage 2's regulated cascode holds the memory drain where its common cascode holds the output drain, so both
* sources hold their drains at one voltage. The closed switch ties the memory gate to the node that feeds it. A
* current source there would make a diode of the memory, and PSP needs gmin stepping for every operating point of
* such a diode that starts away from its nodeset (40 core-seconds at ss_cold). So the control section drives that
* node with vfeed and moves it until the memory carries J2, which is the diode's own operating point.
vsupply vdd 0 {vdd}
vbias bias 0 {bias}
vfeed in 0 0.3
xswitch in vdd mg 0 sg13_lv_nmos w=0.8u l=0.35u ng=1
vmemory md 0 {drain}
voutput od 0 {drain}

* TRIM
* The control loop sets each code with alter, so the sample keeps its mismatch. alterparam with reset re-reads
* the deck each time, about 1.2 s of one core a code against the 30 core-seconds that a bench run may take.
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

* ARRAY
xarray mg md od trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 0 b_array_5

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* Vectors made before the first run live in the constant plot and outlast every operating point, so the
* loop state is kept there and assigned by index.
let b = vector(32)
let k = 0
let supply = 0
let now = 0
let feed = vector(2)
let current = vector(2)
let step = 0
let miss = 1
let target = 0
* FEED THE MEMORY WITH J2
* Newton's method on the log of the memory current, from two points 10 mV apart, to 1e-4 of J2,
* which moves B by far less than the operating point's own tolerance.
let feed[0] = 0.3
let feed[1] = 0.31
op
let current[0] = -i(vmemory)
let supply[0] = v(vdd)
let target[0] = v(bias)
alter vfeed dc = 0.31
op
let current[1] = -i(vmemory)
while step < 8
  let slope = (ln(current[1]) - ln(current[0]))/(feed[1] - feed[0])
  let next = feed[1] + (ln(target) - ln(current[1]))/slope
  let feed[0] = feed[1]
  let current[0] = current[1]
  let feed[1] = next
  alter vfeed dc = $&next
  op
  let current[1] = -i(vmemory)
  let miss[0] = abs(current[1]/target - 1)
  if miss < 1e-4
    break
  end
  let step[0] = step + 1
end
echo feed_error = $&miss
* A feed that did not converge prints no B, so the run gives no figures and fails.
if miss > 1e-4
  let k[0] = 32
end
while k < 32
  let on0 = supply*(floor(k/1) - 2*floor(k/2))
  let off0 = supply - on0
  alter vtrim0 dc = $&on0
  alter vtrimb0 dc = $&off0
  let on1 = supply*(floor(k/2) - 2*floor(k/4))
  let off1 = supply - on1
  alter vtrim1 dc = $&on1
  alter vtrimb1 dc = $&off1
  let on2 = supply*(floor(k/4) - 2*floor(k/8))
  let off2 = supply - on2
  alter vtrim2 dc = $&on2
  alter vtrimb2 dc = $&off2
  let on3 = supply*(floor(k/8) - 2*floor(k/16))
  let off3 = supply - on3
  alter vtrim3 dc = $&on3
  alter vtrimb3 dc = $&off3
  let on4 = supply*(floor(k/16) - 2*floor(k/32))
  let off4 = supply - on4
  alter vtrim4 dc = $&on4
  alter vtrimb4 dc = $&off4
  op
  let now[0] = i(voutput)/i(vmemory)
  let b[k] = now
  echo b_code_$&k = $&now
  let k[0] = k + 1
end
setplot const
if miss > 1e-4
  echo the memory feed did not reach J2
  quit 1
end
let b_code0 = b[0]
let b_code15 = b[15]
let b_code16 = b[16]
let b_code31 = b[31]
let lsb = (b[31] - b[0])/31
let carry_dnl_lsb = (b[16] - b[15])/lsb - 1
print b_code0 b_code15 b_code16 b_code31 lsb carry_dnl_lsb
.endc
.end
