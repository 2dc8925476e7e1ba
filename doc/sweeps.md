# The model, its bench and its sweeps

The `model` bench, its rows (`dark_step_seeds`, `model_agreement`, `model_lsb`,
`model_rdet`) and the detector-replica fault's entry are in `signoff/kaudet.toml` since commit
877b7a0, and CI runs them. The runs below were made before that, with the same entries at
commit f7b9c8a. Commit 877b7a0 then changed two decks to save CI time (`doc/failures.md`,
51): the DAC deck's gmin stepping divides by 3 a step, and the comparator's bisection reads
q before the precharge. Seeds 1 and 2 at tt gave the same residuals after the change to
0.1 uV, and the same comparator offsets. Commit 7d427f5 set the step-limit corners of the
pixel and comparator decks 2 ns apart instead of 1 ns (`doc/failures.md`, 52): the 60 seeded
runs gave each residual within 0.1 uV and each comparator offset within one 31 uV bisection
step, and the three whole-pixel runs gave the same codes with each residual within 4 uV.
Commit cbad112 redrew the DAC's gate diodes with wide elements and set the pixel's
step-window corners 4 ns apart (`doc/failures.md`, 53). Its CI run drew other mismatch
samples, as the DAC has other devices: the 60 seeded runs' worst residuals are 16.6, 12.3
and 21.0 mV at tt, ss_cold and ff_hot, and model_agreement reads 0.106, 0.111 and 0.385 mV.
Commit 1a3ff9c added Cin to kaudet_cfb (`doc/failures.md`, 54). The CI run of 57c235b gives
worst seeded residuals of 16.7, 12.2 and 15.3 mV at tt, ss_cold and ff_hot, and
model_agreement of 0.132, 0.148 and 0.309 mV. The sweeps below were not run again on
cbad112's DAC or with Cin.

## The model

`model/kaudet_model.py` runs the start-up search frame by frame as `rtl/kaudet_sar.sv` does
it: an arming frame, a sign frame with every DAC unit at the dump, five magnitude frames with
the half cell off, and then the half cell on. Each frame integrates on Cf the current drawn
out of INN over 90 us less the delay cell's falling t_d. The comparator decides on OUT
against VREF, where OUT starts at the reset level plus the switch's pedestal. The residual
dark step is the OUT change over the dark frame after DONE, signed, pedestal included, as the
pixel bench reads it.

Every parameter comes from three block decks in `model/decks/`, which `model/run_model.py`
runs through signoff's header and netlist at the same corner and seed:

| deck | circuit | parameters |
|---|---|---|
| `inn.sp` | bias, detector, OTA, Cf and switch, comparator as OUT's load, the pixel's INN and OUT wire loads; PHI_R low, INN held by the OTA through a 10 Mohm DC path with an ammeter | current drawn out of INN at 13 VDET sources from VREF − 3 to VREF + 3 mV (the channel's curvature and every static current, R7), the OTA's offset, A(f) at the OTA's pins (A0 at 1 Hz, f_u as \|A\|·f at 10 kHz), the integrator's capacitance at 10 kHz, and the pedestal from a 6 us transient of PHI_R's falling edge |
| `dac.sp` | DAC and bias, INN and the dump at 0.37 V | current into INN with every unit at the dump, then each of the 12 groups alone |
| `cmp.sp` | comparator clocked through the delay cell, the cmp bench's fixture | offset from a 9-run bisection over ±8 mV (31 uV at the end), t_d at both CLK edges |

The model adds the terms that no deck gives. Finite f_u and gain move INN while OUT ramps,
and the channel takes that voltage back over R = 1/g: (Cf + g/ω_u)·dx/dt = I − x·g/A0. A
seeded run adds noise to each calibration frame from a numpy generator seeded by the run's
seed. The detector's noise is an estimate from 4kT·g_ds0 over the frame (g from the INN
table's slope), and kTC is sqrt(kT/Cf). Neither comes from a simulation, since ngspice's
devices are silent in transient. The dark frame's own noise is left out of the residual. We
model no comparator noise, no kick from the comparator's clock edges, and no clipping of OUT,
which moves no decision since only OUT's sign against VREF counts.

## The bench

The `model` bench in `signoff/kaudet.toml` is a command, `python3 model/run_model.py`. A
seeded run models its seed's pixel at VDET = VREF and prints `dark_step_mv` (row
`dark_step_seeds`). An unseeded run models the pixel bench's two test offsets noiseless, since
the transistors' transient has no device noise either. It also simulates the whole pixel in a
shortened copy of the pixel bench (`model/decks/pixel.sp`: one calibration per polarity, each
followed by a dark frame, 1.652 ms instead of 2.76 ms). It prints `error_mv`, the larger
absolute difference of the signed residuals polarity by polarity, and `code_match`. It exits 1
when the codes differ by more than one level (review C2). The rows `model_lsb` and
`model_rdet` read the model's DAC step and R_det at tt with `at = { agreement = 0 }`, which
leaves the whole pixel out, in one run of about 70 s.

### Runs

Unseeded, each corner once (`signoff sim signoff/kaudet.toml model --corner C --samples 0`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model residual, +1.5 mV case (code) | −4.45 mV (−15) | 8.99 mV (−17) | −5.22 mV (−15) |
| transistors, +1.5 mV case (code) | −4.55 mV (−15) | 9.05 mV (−17) | −5.30 mV (−15) |
| model residual, −1.5 mV case (code) | 11.22 mV (+12) | 7.23 mV (+15) | −10.26 mV (+10) |
| transistors, −1.5 mV case (code) | 11.32 mV (+12) | 7.34 mV (+15) | −10.65 mV (+10) |
| error_mv (limit 10) | 0.107 | 0.113 | 0.384 |
| code_match | 1 | 1 | 1 |
| run time, one core | 11.4 min | 13.8 min | 13.8 min |

The tt run is of commit 589a961 (`signoff sim signoff/kaudet.toml model --corner tt --samples 3
-j 3`). The ss_cold and ff_hot runs are of commit 01022f0, each in a clean copy beside the
other; the decks and the model are the same there, and only the command's reading of
ngspice's output and the bench's `as_printed` changed since. Without `as_printed`, signoff
took ss_cold's 0.113 mV for a figure printed without its unit's prefix and left the row
unmeasured. The machine was shared
with other runs throughout. Of each unseeded run, the block decks take about 70 s and the
whole pixel the rest. In the tt run the three seeds gave 6.35, 1.88 and 3.44 mV, as in the
20-seed run below.

Seeded, 20 seeds at tt (`make model-sweeps`, commit 3a67a01): every seed meets 40 mV.
A seeded run takes about 65 s of one core (inn 4 s, dac 45 s, cmp 29 s at tt, with the
machine shared), so 60 of them take about 65 core-minutes of CI.

| seed | residual, mV | code | OTA offset, mV | comparator offset, mV | R_det, Mohm |
|---|---|---|---|---|---|
| 1 | −6.35 | −0 | 0.009 | 0.766 | 4.48 |
| 2 | −1.88 | +0 | 0.113 | 0.734 | 3.27 |
| 3 | −3.44 | +0 | 0.119 | −0.359 | 3.63 |
| 4 | −2.62 | −1 | −0.119 | −1.172 | 6.04 |
| 5 | −16.42 | +2 | 0.224 | −1.922 | 3.25 |
| 6 | 1.73 | +5 | 0.659 | 0.078 | 4.03 |
| 7 | −6.19 | −1 | −0.089 | −0.297 | 3.96 |
| 8 | −7.36 | +2 | 0.305 | 0.078 | 3.91 |
| 9 | 1.11 | −2 | −0.207 | −0.016 | 5.02 |
| 10 | −12.24 | −3 | −0.233 | 1.516 | 2.99 |
| 11 | 1.47 | +5 | 0.604 | −0.641 | 3.67 |
| 12 | −5.88 | −3 | −0.428 | 2.266 | 5.81 |
| 13 | −3.47 | +0 | 0.142 | −0.641 | 4.76 |
| 14 | −11.61 | +1 | 0.238 | −0.453 | 5.22 |
| 15 | 9.82 | −2 | −0.060 | −0.859 | 2.41 |
| 16 | 16.12 | −2 | −0.129 | 1.703 | 5.66 |
| 17 | 10.87 | −3 | −0.226 | −0.016 | 4.12 |
| 18 | 5.50 | −3 | −0.190 | 1.391 | 3.29 |
| 19 | −11.54 | +4 | 0.577 | 0.422 | 4.78 |
| 20 | −10.34 | +1 | 0.235 | 0.172 | 4.91 |

The 20 seeds at ss_cold and ff_hot ran at commit 5634c0e (`signoff sim signoff/kaudet.toml
model --corner C --samples 20 -j 2 --at agreement=0`, 11.8 and 9.8 min on two cores). Every
seed meets 40 mV there too.

| corner | residual over 20 seeds, mV | worst (seed, code) |
|---|---|---|
| tt | −16.42 to 16.12 | 16.42 (5, +2) |
| ss_cold | −12.95 to 10.99 | 12.95 (6, +8) |
| ff_hot | −12.75 to 19.57 | 19.57 (15, −4) |

## Sweeps

`make model-sweeps` runs the bench's 20 seeds at tt and each corner unseeded without the
whole pixel, then draws mismatch in numpy around each corner's parameters (`model/sweeps.py`).
The block sigmas are those of the 20 seeded parameter files: the OTA's offset, the
comparator's offset, the channel's conductance, and one unit sigma an array, which scales as
1/sqrt(units) a group. We apply the tt sigmas at every corner. Noise is drawn as in a seeded
run. The results below are of commit 3a67a01 (the bias sweep reran on 589a961, which only
mended its paths), with 1000 pixels a point.

### Block sigmas from the 20 seeds at tt

| parameter | sigma | 20-seed bench of the same block (README) |
|---|---|---|
| OTA offset | 0.30 mV | span: 0.35 mV |
| comparator offset | 1.03 mV | cmp: 0.80 mV |
| channel conductance | 25% | |
| source unit current | 1.9% | |
| sink unit current | 2.1% | |

A unit sigma near 2% matches the dac bench's 20 seeds: a 31-unit carry then moves by
2.7 pA rms, and the largest step over 20 seeds reached 30.1 pA against a 25.4 pA LSB.

### Mismatch yield at each corner

| corner | pixels | residual ≤ 40 mV | mean | 99th percentile | worst | SAT |
|---|---|---|---|---|---|---|
| tt | 1000 | 100% | 6.3 mV | 17.7 mV | 22.2 mV | 0 |
| ss_cold | 1000 | 100% | 5.6 mV | 15.4 mV | 18.6 mV | 0 |
| ff_hot | 1000 | 100% | 7.7 mV | 21.7 mV | 28.8 mV | 0 |

### Residual and yield against detector bias

The INN deck runs again at tt with a current added to the replica's 25 nA, so that R_det
goes from 1 to 10 Mohm. The DAC and the comparator keep their unseeded tt parameters.

| R_det, Mohm | I_rep, nA | nominal residual | yield | mean | 99th percentile | worst | SAT |
|---|---|---|---|---|---|---|---|
| 1.03 | 102.9 | −4.9 mV | 98.8% | 9.7 mV | 97.0 mV | 333.9 mV | 19 |
| 1.53 | 68.6 | −0.3 mV | 100% | 7.6 mV | 23.7 mV | 28.7 mV | 0 |
| 2.03 | 51.4 | −4.8 mV | 100% | 6.9 mV | 20.8 mV | 27.4 mV | 0 |
| 3.02 | 34.3 | 7.7 mV | 100% | 6.7 mV | 18.7 mV | 24.0 mV | 0 |
| 4.00 | 25.7 | −9.6 mV | 100% | 6.4 mV | 17.7 mV | 25.0 mV | 0 |
| 5.95 | 17.1 | −6.3 mV | 100% | 6.0 mV | 16.7 mV | 18.8 mV | 0 |
| 7.87 | 12.9 | −5.1 mV | 100% | 6.1 mV | 15.0 mV | 18.6 mV | 0 |
| 9.79 | 10.3 | −4.5 mV | 100% | 6.0 mV | 15.1 mV | 19.6 mV | 0 |

At 1 Mohm the dark current of a 3σ offset passes the DAC's span and 1.9% of pixels end at
full scale (SAT). From 1.5 Mohm up every pixel meets 40 mV.

## The planted fault

`tests/faults/det_replica_copies.patch` leaves the detector's replica with one copy of its
top device instead of ten. The row `model_rdet` holds the model's R_det to 3 to 6 Mohm at tt,
in the same short run as `model_lsb`. In a patched copy of 589a961 with the rows of af213c6 (`signoff sim
signoff/kaudet.toml model --corner tt --samples 0 --at agreement=0`, 70 s) the model read
1.68 Mohm and missed the row, and its +1.5 mV case ended at code −31 with a 129 mV residual.
The clean run reads 4.12 Mohm. Under `signoff run signoff/kaudet.toml --only faults -j 3`
(commit 6e80f7c) the patched copy read the same 1.68 Mohm, but the check ended in error for
both faults: its clean baseline, which runs every row (the pixel bench at three corners, then
the model's seeds), had not finished after 60 minutes on three cores. So signoff has not yet
judged this fault as caught. We first tried the DAC reference's element count in
`scripts/gen_dac.py` and the drawn core: the extraction of the changed layout lost the DAC's
inner net names, the DAC deck's checks on vh and gn could not run, and the run failed
instead of missing the row, which is no catch.

## The DAC's superposition

The model sums the DAC's single groups. `make model-dac-check` runs, on one DAC instance in
one deck, the 12 groups alone and the 64 codes with the half cell on, as the dac bench does.
At tt (commit 6e80f7c, 4 min 55 s with its parameter run) the largest difference over the 64
codes was 0.017 pA, at code index 1, against the 0.1 pA allowed; the 64 codes' mean step was
25.42 pA.

## Failures met while building the model

| case | cause | fix |
|---|---|---|
| The first INN deck held INN and OUT with sources while PHI_R was low, and swept VDET and the DAC lines in one DC sweep with the DAC in place. Every point failed gmin and source stepping and fell back to a transient operating point, about 60 s each. | With INN and OUT held, the OTA's high-gain nodes had no loop to set them, and the drawn DAC never converges directly (the dac bench runs it with noopiter and retries). | The OTA holds INN itself through a 10 Mohm DC path with an ammeter, and the DAC runs alone in its own deck, one operating point a state as in the dac bench. The INN deck takes 4 s. |
| At tt the model's −1.5 mV case ended one code above the transistors' (13 against 12), so error_mv read 22.2 mV. | The decisive frame sat 0.07 mV below the comparator's trip point on transistors and 0.16 mV above it in the model, and the 0.21 mV pedestal was missing from the model. | The INN deck measures the pedestal, which the model adds to each frame's start and to the residual. The model then gives code 12 and 11.21 mV against 11.32 mV. |
| 3 of the first 20 seeds stopped with "no figure c_int". | ngspice writes its notes to stderr unbuffered, and a note split the line that printed c_int. | stdout and stderr go to files of their own, and figures are read from stdout alone. |
