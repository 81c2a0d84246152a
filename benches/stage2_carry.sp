* held current of stage 2 over plus and minus A at codes 16 and 15, the steps of the major carry
.include $ROOT/build/spice/th_stage2.spice
.include $ROOT/build/spice/th_stage2_bias.spice
.include $ROOT/benches/clock.inc
.include $ROOT/benches/stage2_cell.inc

.control
set noaskquit
* ngspice runs two OpenMP threads unless told otherwise, and OMP_NUM_THREADS does not change that.
set num_threads=1
* The read-out is the last nanosecond of phase 1. The run goes half a nanosecond past it with steps of at most
* 0.4 ns, since an average that finds fewer than two points in its window fails as out of interval.
let from = phase_end - 1e-9
let stop = phase_end + 0.5e-9
* Vectors made before the first run live in the constant plot and outlast every run, so the loop state is
* kept there and assigned by index. vector(n) counts from 0, so the codes are set one by one.
let amp = 20e-6
let inputs = amp*(vector(9)/4 - 1)
let held = vector(9)
* Cases: code 16 and code 15 at the corner.
let codes = vector(2)
let codes[0] = 16
let codes[1] = 15
let slopes = vector(2)
let residuals = vector(2)
let cases = 2
let supply = 0
let case = 0
let k = 0
let bit = 0
let on = 0
let high = 0
let low = 0
let now = 0
let supply[0] = corner_supply
while case < cases
  let bit[0] = 0
  while bit < 5
    let on[0] = floor(codes[case]/2^bit) - 2*floor(codes[case]/2^(bit + 1))
    let high[0] = supply*on
    let low[0] = supply*(1 - on)
    alter vtrim$&bit dc = $&high
    alter vtrimb$&bit dc = $&low
    let bit[0] = bit + 1
  end
  let k[0] = 0
  while k < 9
    let now[0] = inputs[k]
    alter vlevel dc = $&now
    tran 0.1n $&stop 0 0.4n
    meas tran reading avg i(vout) from=$&from to=$&phase_end
    let held[k] = -reading
    let k[0] = k + 1
  end
  let slopes[case] = (mean(inputs*held) - mean(inputs)*mean(held))/(mean(inputs*inputs) - mean(inputs)^2)
  let residuals[case] = 100*vecmax(abs(held - mean(held) - slopes[case]*(inputs - mean(inputs))))/amp
  let case[0] = case + 1
end
setplot const
let b_code16 = slopes[0]
let b_code15 = slopes[1]
let code15_linearity_pct = residuals[1]
* The step of the carry in units of 1/N, the array's LSB before the stage gains.
let b_step_lsb = 100*(b_code16 - b_code15)
print b_code16 b_code15 code15_linearity_pct b_step_lsb
.endc
.end
