# Modulator loop

The sampler feeds the first integrator of a second-order 1-bit delta-sigma modulator at 5 MHz and OSR 64. Before any transistor-level loop is run, the loop itself is chosen on an ideal discrete-time model, because the ideal second-order 1-bit loop at OSR 64 and −6 dBFS lies near the 74 dB SNDR row (review finding DR1). This document records that study, the loop it chose (design/loop.tcl) and what that loop asks of the circuit.

## Loop model

loop/model.tcl runs the loop one clock at a time. Both integrators are delaying, the quantizer is a sign and the DAC gives ±1, which is the full scale (±0.8 V differential at the sampler).

| step | equation |
|---|---|
| decision | v[n] = sgn(x2[n]) |
| first integrator | x1[n+1] = x1[n] + a1 (u[n] − v[n]) − g x2[n] |
| second integrator | x2[n+1] = x2[n] + a2 (x1[n] − v[n]) |

The resonator feedback g places the zeros of the noise transfer function at 1 ± j√(a2 g), at an angle of atan √(a2 g), so g = tan²(ω0)/a2 for a zero at ω0. A sign quantizer does not see the scale of x2, so a2 alone changes nothing as long as a2 g is kept. a2 is therefore free for the second integrator's swing, and only a1 and the zero are design choices.

The model also takes white noise at the input with a fixed seed (Box-Muller on Tcl's generator), a finite DC gain of the first integrator, a settling error of the first integrator, and a linear quantizer (a gain and added white noise) for the check below. With a DC gain A the first integrator leaks: x1 ← p x1 + b (a1 (u − v) − g x2), with p = (1 + 1/A)/(1 + (1 + a1)/A) and b = 1/(1 + (1 + a1)/A), the charge balance at the summing node of a switched-capacitor integrator. A settling error ε scales each update by 1 − ε.

## Scoring

benches/post/sndr.tcl gives the SNDR of a record of N outputs: a periodic Hann window, the signal in bins J − 1 to J + 1, and noise and distortion in bins 3 to N/(2 OSR), which is 32 at N = 4096. Bins 0 to 2 and everything above the band are left out. The modulator bench will run it as its post script on sndr.record, and the loop study calls the same procedure.

The modulator's row is scored at J = 7 of 4096 points (8.545 kHz), so the second to fourth harmonics (bins 14, 21 and 28) lie in band. The input is at −6 dBFS, an amplitude of half the DAC's full scale, and 16 start-up cycles are dropped before the record, as in the sampler's fft bench. The start phase is the sine's phase at the first kept sample. It is chosen on the chosen loop: of 16 phases 2πk/16, the one with the highest 4096-point figure that is not above the loop's 65536-point figure, so that the record does not flatter the loop (review case 7.1). For the chosen loop this is k = 5, with 73.85 dB against 73.97 dB. J, the amplitude, the start-up and the phase index are written to design/loop.tcl.

The SNDR script is tested on synthetic records (tests/bench/sndr.test, 42 cases). A coherent sine plus seeded white noise of known variance at OSR 2 reads within 0.5 dB of the hand value A²N/(4Mσ²), 54.00 dB, with M the number of noise bins. Records built to 74.05 and 73.95 dB read within 0.01 dB of those values. A third harmonic at bin 21 counts in full. Near the edges of the band the tests place tones whose counted share is known by hand, so that bins 2 and 33 are shown to be left out and bins 3 and 32 counted. Short, garbled and missing records fail.

The linear model is the second computation of the figure. With the quantizer replaced by a gain of 4 and white noise of variance 1/3 (a uniform error of a ±1 quantizer), the SNDR from the script agrees with the hand sum over the script's noise bins of the noise transfer function, smoothed by the Hann window, within 0.48 dB for the plain loop (72.65 against 73.13 dB) and 0.55 dB for the resonator loop with its zero at fB/√3 (76.15 against 76.70 dB), at 65536 points and J = 113 (tests loop-3.2 and loop-3.4, bound 1 dB).

## Three attempts

Each attempt is given by its 4096-point figure at J = 7 and phase index 5, the spread of that figure over the 16 start phases (power mean, least and greatest), one 65536-point record at J = 113 (8.621 kHz), and the averaged figure, the power mean of eight 65536-point records at J = 113 with start phases 2πk/8. The power mean is the SNDR of the mean noise power. The averaged figure is the one by which the loops are compared, because single records scatter by far more than the differences between loops.

| attempt | a1 | a2 | g | NTF zero | 4096 points, k = 5 | 16 phases: mean, least, greatest | 65536 points | averaged |
|---|---|---|---|---|---|---|---|---|
| 1, plain | 0.50 | 0.50 | 0 | DC | 68.15 dB | 70.11, 67.33, 74.45 dB | 70.06 dB | 70.16 dB |
| 2, optimised zeros | 0.50 | 0.50 | 0.0016072 | 22.55 kHz (fB/√3) | 75.31 dB | 74.02, 70.25, 76.70 dB | 73.51 dB | 73.67 dB |
| 3, a1 and the zero searched | 0.45 | 0.50 | 0.0017359 | 23.44 kHz (0.60 fB) | 73.85 dB | 74.45, 72.20, 78.20 dB | 73.97 dB | 73.94 dB |

The band edge fB is 39.06 kHz. The figures are from `make loop-study` on the working tree of 266c095 with the loop files of this document (12.9 minutes on one core). Its output is design/loop.tcl as committed. The study rounds g to five digits before it runs a loop, so that it runs the coefficients that design/loop.tcl keeps.

The plain loop gives 70 dB, as review finding DR1 found. Moving the zeros to fB/√3 gains 3.5 dB, and that loop's single records run from 70.25 to 76.70 dB over the start phases. An earlier run of the study, which kept g unrounded (0.00160724), gave this loop 73.93 dB on its 65536-point record and 73.55 dB averaged, against 73.51 and 73.67 dB with g = 0.0016072. A change in the sixth digit of g moved even the long record by 0.4 dB, so no single record settles the choice. The third attempt therefore searched the two free choices together on the averaged figure: a1 from 0.40 to 0.60 and the zero from 0.45 to 0.70 of fB, in steps of 0.05. The best point is a1 = 0.45 with the zero at 0.60 fB, 73.94 dB. Around it the figure stays within 0.35 dB for a1 of 0.45 to 0.50 with the zero at 0.55 to 0.60 fB, and it falls to 71.25 dB at a1 = 0.60 with the zero at 0.70 fB. Attempt 3 has the highest averaged figure and is the loop of design/loop.tcl. It is 0.27 dB above attempt 2, about twice the 0.12 dB by which the sixth digit of g moved attempt 2's averaged figure.

The ideal second-order 1-bit loop at OSR 64 and −6 dBFS thus gives about 73.9 dB, under the 74 dB row and far under the 80 dB stretch, before any circuit error. The modulator row stays in signoff/pending with these figures, and no limit moves.

## Scatter of a single record

A 1-bit loop's bit stream leaves the ideal path at the first decision that noise, finite gain or extraction changes, so the start phase fixed on the ideal loop does not fix the circuit's figure. For the chosen loop, `make loop-scatter` runs 16 start phases by 8 noise seeds of 4096 points at J = 7, with the sampled noise 4kT/Cs at 125 C and the low-capacitance Cs (1.729 pF), 1.41e-4 of full scale rms at the input.

| loop | records | power mean | least | greatest |
|---|---|---|---|---|
| chosen (attempt 3), with noise | 128 | 73.95 dB | 70.02 dB | 80.20 dB |
| chosen, no noise, 16 phases | 16 | 74.45 dB | 72.20 dB | 78.20 dB |
| the single record that the row judges, no noise | 1 | 73.85 dB | | |

A single 4096-point record anywhere inside 70.0 to 80.2 dB proves nothing by itself. Both a pass and a fail of the 74 dB row lie inside that spread, so the modulator bench must report the power mean and spread of its own records beside the judged one. `make loop-scatter LOOP=FILE` does the same for any file that sets `loop` with a1, a2 and g. The 128 records take about 12 s.

## What the loop asks of the circuit

The figures are from the same study run. Swings are the largest over the 65536-point record, in units of the full scale and in volts differential.

| quantity | value |
|---|---|
| first integrator output, largest | 1.217 of full scale, 0.974 V |
| second integrator output, largest | 0.868 of full scale, 0.695 V |
| largest step of the first integrator in one transfer | 0.676 of full scale, 0.541 V |
| first integrator feedback capacitor Cf1 = Cs/a1 | 4.371 pF for Cs = 1.967 pF |
| resonator capacitor Cg = g Cf1, from the second output to the first summing node | 7.59 fF |
| second integrator input capacitor Cs2 = Cs/4 | 0.492 pF |
| second integrator feedback capacitor Cf2 = Cs2/a2 | 0.984 pF |

The second integrator's capacitor is a quarter of Cs because its noise and mismatch are shaped by the first integrator. The resonator capacitor of 7.59 fF is small to match. Halving a2 halves the second swing and doubles g, so a2 = 0.125 would give 30.4 fF at the same noise transfer function.

The averaged figure of the chosen loop against the first integrator's DC gain and against its settling error:

| DC gain | 30 dB | 40 dB | 50 dB | 60 dB | 70 dB | 80 dB | ideal |
|---|---|---|---|---|---|---|---|
| SNDR | 72.70 dB | 73.56 dB | 73.75 dB | 73.84 dB | 73.69 dB | 73.77 dB | 73.94 dB |

| settling error | 0.1 | 0.03 | 0.01 | 0.001 | 0.0001 |
|---|---|---|---|---|---|
| SNDR | 73.61 dB | 73.93 dB | 73.96 dB | 73.70 dB | 73.90 dB |

From 40 dB of gain and at every swept settling error the figure stays within 0.5 dB of the ideal loop, and the remaining differences are of the size that the sixth digit of g gave (about ±0.2 dB). With 4kT/Cs at 125 C and the low-capacitance Cs the averaged figure is 73.61 dB, 0.33 dB under the noiseless loop, so the sampled noise costs little next to the quantization noise.

For the finite-gain OTA of the modulator bench this gives:

| OTA figure | stated | from |
|---|---|---|
| DC gain | at least 46 dB | 40 dB found, with 6 dB margin |
| settling error in the transfer window | at most 0.033 | 0.1, the largest swept, with a margin of 3 |
| unity-gain bandwidth | at least 11.1 MHz | linear settling to 0.033 in three quarters of p2e (94.3 ns), feedback factor Cf1/(Cf1 + Cs + Cg) = 0.689 |
| slew rate | at least 22.9 V/us differential | the 0.541 V step within the first quarter of p2e |
| output swing | 0.974 V differential peak at the first integrator | the largest swing above |

The settling model is linear, a fraction of each update lost, which a 1-bit loop tolerates because it acts as a gain error. Slewing distorts, and that is not in the model, so the stated slew rate ends slewing in the first quarter of the window.

## Commands

| command | what it does | cost |
|---|---|---|
| `make loop` | the 4096-point figure of design/loop.tcl at its J and start phase | 0.2 s |
| `make loop-study` | the three attempts, the search, the scatter and the circuit's figures, typed out to design/loop.tcl | 12.9 min on one core |
| `make loop-scatter LOOP=FILE` | 16 start phases by 8 noise seeds of a loop file | 12 s |

tests/loop/loop.test runs the three attempts' 4096-point records in CI and requires the figures written in design/loop.tcl within 0.005 dB, the chosen attempt to have the highest averaged figure, and its record to satisfy the start-phase rule. It also holds the model's errors, the linear-model check and the study's power mean, spread and start-phase choice with values in both orders.

## Not built yet

The modulator bench around the extracted sampler, with the finite-gain OTA macro and the behavioural second integrator, is not built yet. It stands in signoff/pending with the ideal loop's figures.
