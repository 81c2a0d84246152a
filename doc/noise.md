# The behavioural map and the noise spectrum

The loop iterates x[n+1] = B x[n] - A+ when B x[n] lies above the breakpoint offset d, and B x[n] + A- otherwise. sokbern/noise_map.py holds this map with the branch constants and offset that the transfer bench extracts, the second-order tap that the macro draws, and the macro's closed loop with its clip and recovery counter. sokbern/psd.py computes the psd_flatness figure from it. The study below is `python3 -m sokbern.noise_study`, whose output is committed as doc/noise_tables.md; every figure quoted here comes from that run.

## The map

We take d at the discriminator input, where the decision compares B x[n] with d. In that frame the box of the map is exactly [d - A+, d + A-], and the confinement margin of the architecture's "Benches" section is exact:

- top: A+ - (B - 1)(d + A-), the room left when the lower branch hands over the box's top edge;
- bottom: A- - (B - 1)(A+ - d);
- the margin is the smaller of the two, in % of A.

The transfer bench prints the offset referred to the map input, as map_offset_na, so the map takes d = B map_offset. Had we used the map-input offset in the formula, the box would be wrong by (B - 1) d at the breakpoint, and an orbit that is in fact confined would be stopped for leaving it.

An orbit that leaves the box stops the computation with an error naming the iterate, its value, the box and the margin. It is never clipped, since a clipped orbit would give a figure for a part that in fact diverges.

## The tap

The macro delivers s (x[n+1] - g1 x[n] - g2 x[n-1]) with s = 1/4. D[n] is the decision on x[n], +1 where B x[n] lies above d and the map subtracts A+, as noise_map.decisions() gives it. For A+ = A- = A the map is x[n+1] = B x[n] - A D[n], so x[n] = (x[n+1] + A D[n]) / B and x[n-1] = (x[n] + A D[n-1]) / B. The tap therefore needs no copy of stage 2, and its three weights are:

| term | what draws it | weight | at the specification point |
|---|---|---|---|
| x[n+1] | a copy on stage 1's memory gate | s (1 - g1/B - g2/B^2) | 0.20556 |
| D[n] | a source steered by the decision latched at the end of phase 1 | -s (g1/B + g2/B^2) A | -0.8888 uA |
| D[n-1] | a source steered by the decision before it | -s (g2/B) A | +0.1295 uA |

These are the three coefficients that the map's Tap takes (Tap.from_gains builds them from g1, g2, B and A), and that the transfer bench is to print as tap_next, tap_decision_now_ua and tap_decision_before_ua. The weights stay fixed when the trim moves B, because they are drawn devices. tests/test_noise_map.py holds the three weights against a hand calculation at B = 1.93, and the tap against s (x[n+1] - g1 x[n] - g2 x[n-1]) on an orbit, with and without an offset d.

With A+ and A- apart by 2h and the sources drawn for their mean A, the map is x[n+1] = B x[n] - A D[n] - h. The tap then reads x[n] low by h/B and x[n-1] low by h/B + h/B^2, which adds the same g1 h/B + g2 (h/B + h/B^2) to every sample. The estimator removes the record's mean, so the PSD figure does not see it.

A least-squares second-order predictor (Yule-Walker) fitted to 2^20 iterates at B = 1.93 gives g1 = 0.3681 and g2 = -0.0469, against the architecture's 0.369 and -0.050, which the sizing uses. tests/test_noise_map.py holds the fit within 0.005 of the sizing's values. The lag-1 correlation of the raw iterate is 0.287 at B = 1.88 and 0.440 at 1.98, as the architecture states.

## The PSD figure

`sokbern psd` runs the architecture's estimator:

- eight starts x[0] = (0.1234 + 0.0517 k) A, k = 0 to 7, each with 2^14 + 2 iterates;
- the tap o[n] for n = 1 to 2^14 and the raw iterate x[n+1] over the same n;
- the record's mean removed once, then scipy.signal.welch with a Hann window, 32-point segments, 16 points of overlap and detrend=False;
- the span in dB of bins 1 to 9, and the worst of the eight starts.

It prints `psd_flatness_db = value` and `psd_raw_flatness_db = value`. The map comes either as options or as a file of `name = value` lines. With neither, it reads $SIGNOFF_DIR/run.log, which is how it runs as the transfer bench's post script.

| figure read | meaning |
|---|---|
| b | map slope B |
| a_pos_ua, a_neg_ua | branch constants A+ and A- in uA |
| map_offset_na | breakpoint offset referred to the map input, in nA |
| tap_next | the tap's weight of x[n+1] |
| tap_decision_now_ua | the steered current for D[n] = +1, in uA |
| tap_decision_before_ua | the steered current for D[n-1] = +1, in uA |

A missing figure, a figure given twice with two values, a line of one of these names that does not hold one finite number, B at or below 1, a branch constant at or below zero and an escaping orbit each end the command with exit code 1 and one line on standard error. Other lines of the log are left alone.

### The estimator's own scatter

Over 50 seeds of uniform white noise of 2^14 samples, the span of bins 1 to 9 is 0.15 to 0.73 dB with a median of 0.38 dB. With scipy's per-segment detrending put back it is 0.50 to 1.36 dB with a median of 0.91 dB, so the detrending adds about half a decibel. A first-order sequence with coefficient 0.5 reads its closed-form span of 7.298 dB with a median error of -0.13 dB, the Hann window's smoothing of the peak at DC, and -0.42 to +0.38 dB over the seeds.

The tests in tests/test_psd.py use seed 0: the white sequence spans 0.54 dB against the 0.7 dB limit, and the first-order sequence reads 0.26 dB below its closed form against 0.3 dB. tests/cases/psd_detrend.patch puts the detrending back in a copy of the package, where the same white test reads 1.08 dB and fails, as it must. One seed in fifty of white noise would fail the 0.7 dB test by itself, and some seeds of the detrended estimator would pass it, so the patch test proves the fault for seed 0 only.

## Results

### Over the trim window

The tap keeps the sizing's weights for B = 1.93 while B moves over the 0.005 grid:

| B | raw iterate (dB) | tap (dB) |
|---|---|---|
| 1.880 | 2.93 | 1.79 |
| 1.900 | 3.46 | 1.49 |
| 1.910 | 3.79 | 1.09 |
| 1.920 | 4.00 | 0.78 |
| 1.930 | 4.59 | 1.06 |
| 1.940 | 4.79 | 1.05 |
| 1.950 | 4.79 | 1.25 |
| 1.960 | 5.45 | 1.37 |
| 1.980 | 6.02 | 1.98 |

- The binding row of 1.5 dB holds from B = 1.900 to 1.960 on the grid, and at 1.890 alone below that. The trim ends on the nearest code, 16, which is B = 1.9276 by the sizing's array, so the binding row has about 0.03 of B to spare on either side.
- The stretch row of 1.0 dB is missed at B = 1.93 itself, with 1.06 dB. It is met at 1.92, 1.925 and 1.935.
- The raw iterate spans 2.9 to 6.0 dB, so the raw figure can never meet the row, as the architecture says.

### How much of the figure is the orbit

The worst of eight starts is itself a noisy figure. At B = 1.93, sixteen sets of eight starts, each moved by a multiple of 0.003 A, give 0.78 to 1.30 dB with a median of 1.01 dB. An offset of 0.5 uA at the discriminator input, or A+ and A- 1 % apart, moves the figure at the specification point from 1.06 dB to between 0.69 and 0.93 dB. Small changes of g1 or g2 move it by less than that scatter. So the stretch row at 1.93 is as likely met as missed on any one part, while the binding row keeps about 0.2 dB over the worst start set.

The copy as drawn, one finger of 3.8/0.13 um against the memory's 18.4 um, is 0.47 % above its weight (the sizing report's line 'tap x[n+1] copy'). It moves the figure by at most 0.02 dB anywhere on the grid.

### What the tap without stage 2 moved

An earlier tap took x[n] from a replica on stage 2's held gate, o[n] = s x[n+1] - s (g1 + g2/B) x[n] - s (g2/B) A D[n-1]. Its switch shared charge between two gates and moved B x[n] by up to 6 % of A (design review, finding 26). The tap above reads x[n] from the map instead. At B = 1.93, where the weights are drawn, the two forms give the same samples, and the figure stays at 1.06 dB. tests/test_psd.py holds the two figures within 1e-9 dB on the same iterates, and within the same bound with A+ and A- 3 % apart.

Away from 1.93 the two forms differ, because the weights still divide by the drawn B while the map runs at the trimmed one. Over the grid the new tap reads up to 0.12 dB below the old one and nowhere above it, most at the ends (1.90 dB at B = 1.88 became 1.79 dB, 2.10 dB at 1.98 became 1.98 dB). The binding window therefore grows by one grid step at its bottom, from 1.905 to 1.900. The sensitivity table at 1.93 is unchanged. The replica as drawn was 4.9 % high and moved the figure by up to 0.28 dB, where the copy as drawn moves it by 0.02 dB.

### Confinement margin

| B | d = 0 | d = +-0.5 uA | d = +-1 uA | largest abs(d) for the 1 % row |
|---|---|---|---|---|
| 1.88 | 12.00 % | 9.80 % | 7.60 % | 2.50 uA |
| 1.93 | 7.00 % | 4.68 % | 2.35 % | 1.29 uA |
| 1.96 | 4.00 % | 1.60 % | -0.80 % | 0.63 uA |
| 1.98 | 2.00 % | -0.45 % | -2.90 % | 0.20 uA |

Each negative margin in the study's table is a map whose orbit left the box from one of the eight starts within 2^14 + 2 iterates. No map with a positive margin did. This is the second calculation of the margin; tests/test_noise_map.py also starts an orbit at the top of the box with a margin of plus and minus 2 nA and sees it stay or leave on the first step.

### Start-up and recovery

We reproduce finding 3 of the design review in the map. Stage 1 is clipped at J = 32 uA, the sizing's bias. A start at +J or -J is a fixed point of the clipped map at B = 1.93, since B J - A is 41.8 uA, and with the counter off it stays there for all 64 cycles. With the architecture's counter:

| case | reseed at cycle | back in the box from cycle | peak over cycles 17 to 64 | sign changes |
|---|---|---|---|---|
| power-up at +J | 13 | 13 | 95.9 % of A | 29 |
| power-up at -J | 13 | 13 | 95.9 % of A | 29 |
| code 31 to cycle 8, then code 16 | none | never left | 99.8 % of A | 22 |
| code 31 to cycle 16, then code 16 | 21 | 21 | 160 % of A | 27 |
| code 31 throughout | 21, 40, 59 | never stays | 160 % of A | 17 |

- After 12 equal decisions the counter makes stage 1 sample A/3, and the orbit stays in the box from then on. The counter counts the decisions of the closed loop. It is held at zero while LOOP = 0, so after a preload DOUT shows the preload's decision and then 12 more equal ones before the reseed.
- Code 31 is B = 2.077. From a start at 0.3 A the orbit leaves the box at cycle 10 and sits in the clip until the counter reseeds it. Back at code 16 it stays in the box.
- The reseed at A/3 keeps its next four iterates at least 0.174 A from the breakpoint for B from 1.88 to 1.98 (0.231 A at 1.93). A reseed at A/4 would give a second iterate of 24.5 nA at 1.93 and 2 nA at 1.98.
- Over 2^21 iterates the longest run of equal decisions is 4 at B = 1.88 and 6 at 1.98, so the counter's 12 never acts on a healthy orbit.

The startup bench of build order step 7 takes its rows over cycles 17 to 64. A trim step that comes late leaves the loop in the clip past cycle 16: in the study, code 31 held to cycle 12 or later gives a peak of 160 % of A there, against the startup_confined row's 110 %. The reseed comes about 12 cycles after the orbit leaves the box (cycles 10 and 21 in the study), and the orbit can leave on the last cycle at code 31. So the bench must step TRIM from 31 to the trimmed code by cycle 6, and it steps by cycle 5. Over 401 starts spread evenly over the box, a step after cycle 6 gives 100.0 % of A at most, and a step after cycle 7 already 160 %.

## Not done here

- The figure comes from the ideal map with the sizing's gains and B. The extracted map of each corner and sample waits for the transfer bench (build order step 6), so the psd_flatness and confinement_margin rows stay pending.
- The study's map is symmetric (A+ = A-) except in the sensitivity table, and the Monte Carlo spread of A+, A- and d is not yet known.
- The clip is taken as plus and minus J at both signs. The real stage may clip at a different level on each side.
