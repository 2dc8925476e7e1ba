# Crossings

Each block's shortest bench ran once, outside CI, at the crossings that the specification's
ranges allow, from `crossings/kaudet_crossings.toml` (it includes `signoff/kaudet.toml` and
adds the corners below). The command for a row is
`signoff sim crossings/kaudet_crossings.toml BENCH --corner ss_hot,ff_cold,ff_low_hot,tt_low,tt_high,ss_bcs_cold,ff_wcs_hot`.
The corners tt, ss_cold and ff_hot are CI's and stand in the README.

| crossing | devices | supply | temperature | passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 70 C | wcs |
| ff_cold | ff | 1.32 V | 0 C | bcs |
| ff_low_hot | ff | 1.08 V | 70 C | bcs |
| tt_low | tt | 1.08 V | 27 C | typical |
| tt_high | tt | 1.32 V | 27 C | typical |
| ss_bcs_cold | ss | 1.08 V | 0 C | bcs |
| ff_wcs_hot | ff | 1.32 V | 70 C | wcs |

## Results

"Netlist" says which cells were simulated from a layout. A figure in bold missed its row
there.

| block, bench, figure (limit) | netlist, commit | ss_hot | ff_cold | ff_low_hot | tt_low | tt_high | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| detector, det, R_det in Mohm (3.0 to 6.0) | schematic, ed45524 | 4.31 | 3.83 | 4.27 | 4.14 | 4.10 | 3.71 | 4.25 |
| OTA, pm, f_u in MHz (≥ 25) | extracted OTA, Cf and switch, DAC and bias, 0a0b4c7 | 27.4 | 44.7 | 33.8 | 34.9 | 36.3 | 41.9 | 28.9 |
| OTA, pm, A0 in dB (≥ 90) | extracted OTA, Cf and switch, DAC and bias, 0a0b4c7 | 93.6 | 97.2 | 93.1 | 95.7 | 95.9 | 97.3 | 93.3 |
| OTA, pm, integrating loop margin in degrees, lowest of the DAC's states and OUT's levels (≥ 55) | extracted OTA, Cf and switch, DAC and bias, 0a0b4c7 | 60.5 | 57.6 | 57.3 | 59.4 | 59.4 | 57.8 | 61.0 |
| OTA, pm, reset loop margin in degrees, source array at full scale (≥ 55) | extracted OTA, Cf and switch, DAC and bias, 0a0b4c7 | 70.3 | 59.7 | 58.7 | 68.8 | 63.6 | 61.3 | 64.2 |
| OTA, ota_swing, highest output in V (≥ VREF + 0.5 = 0.875) | schematic, 1e3f625 | 1.005 | 1.272 | 1.007 | 1.025 | 1.268 | 1.034 | 1.248 |
| Cf and switch, cfb_sw, pedestal in mV (budget 1) | schematic, 1e3f625 | −0.21 | −0.32 | −0.26 | −0.23 | −0.30 | −0.29 | −0.22 |
| Cf and switch, cfb_sw, R_on in kohm (R8: ≤ 10) | schematic, 1e3f625 | 7.13 | 1.59 | 3.60 | 5.28 | 1.87 | 8.50 | 1.70 |
| Cf and switch, cfb_sw, pedestal in mV (row cfb_pedestal: −1 to 1) | extracted OTA, Cf and switch, 1a3ff9c | −0.24 | +0.02 | −0.18 | −0.26 | −0.10 | −0.35 | +0.02 |
| DAC, dac, largest step in pA (≤ 44) | extracted DAC and bias, e868518 | 26.3 | 26.2 | 27.9 | 25.5 | 25.7 | 25.3 | 29.0 |
| DAC, dac, LSB in pA (23 to 28) | extracted DAC and bias, e868518 | 25.4 | 26.0 | 26.7 | 25.2 | 25.6 | 24.5 | 27.4 |
| DAC, dac, half cell over LSB (0.4 to 0.6) | extracted DAC and bias, e868518 | 0.551 | 0.489 | 0.526 | 0.489 | 0.493 | 0.481 | 0.540 |
| DAC, dac, code-dependent current in pA (≤ 2) | schematic variant without units, with the extraction's wire loads, e868518 | 0.018 | 0.056 | 0.036 | 0.022 | 0.022 | 0.008 | 0.036 |
| DAC, dacloop, lower servo margin in degrees (≥ 45) | schematic variant of the DAC with the extraction's wire loads, e868518 | 61.6 | 58.1 | 59.9 | 59.9 | 59.6 | 58.8 | 61.2 |
| DAC, startup, full scale within 5% after a 1 us ramp, in us (≤ 50) | extracted DAC and bias, e868518 | 41.8 | 34.0 | 39.3 | 37.4 | 36.8 | 37.1 | 38.2 |
| comparator, cmp, offset σ over 20 seeds in mV (≤ 1.5) | schematic, cbb6cd5 | 0.746 | 0.883 | 0.856 | 0.753 | 0.852 | 0.718 | 0.941 |
| comparator, cmp, decides 1 mV before the edge (1) | schematic, cbb6cd5 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| delay cell, pixel (figure script), t_d range in us (0.2 to 1) | schematic, 05d8f37 | 0.51 to 0.69 | 0.27 to 0.41 | 0.24 to 0.36 | 0.40 to 0.56 | 0.39 to 0.56 | 0.31 to 0.40 | 0.47 to 0.70 |
| whole pixel, pixel, residual dark step in mV (≤ 40) | mixed (drawn cells extracted), cbb6cd5 | | | 9.3 | | | | |
| whole pixel, pixel, signal step in V (0.3825 to 0.5175) | mixed (drawn cells extracted), cbb6cd5 | | | 0.481 | | | | |
| whole pixel, pixel, DONE after release in us (≤ 1000) | mixed (drawn cells extracted), cbb6cd5 | | | 698.4 | | | | |

The pixel bench ran at ff_low_hot alone, as the specification's practice asks, in 17 min 15 s
(codes −15, +11 and +7 for the three calibrations, no SAT, 20.2 uW).

## What the crossings changed

- The cmp bench stopped ('timestep too small') for four of its 20 seeds at ss_hot, ff_cold
  and ff_wcs_hot. We gave the bench step limits around each rising edge
  (`doc/failures.md`, 19) and kept the case as the row `cmp_offset_temps` (ss and ff
  devices at 0 and 70 C, 20 seeds). The row runs on the `cmp_trip` bench since
  `doc/failures.md`, 48, the same fixture and bisection without the decision runs.
- On the drawn OTA before 77eee99 the pedestal was 1.05 mV at tt and 3.2 mV at ff_hot, from
  the phase lines beside pm and out (`doc/failures.md`, 36); the rows above on the
  extraction are after that change, and the row `cfb_pedestal` now holds it in CI.
- With the drawn DAC, its bias and the detector on INN in place of a 0.3 pF stand-in, the pm
  bench's integrating loop missed at ff_cold (54.2°), ff_low_hot (53.2°) and ss_bcs_cold
  (54.1°). Cin, 0.4 pF from INN to VREF in kaudet_cfb, mended it (`doc/failures.md`, 54); the
  table is after that change. The two fast cases are kept as the rows
  `integrator_pm_ff_low_supply` and `integrator_pm_ff_cold` (ff_hot's devices and passives
  with `at` on the supply or the temperature). ss_bcs_cold is listed here, as a row's `at`
  cannot set the passives' corner.
- The OTA's f_u was 24.9 MHz at ss_hot (wcs capacitors) in its first sizing. Cc went from
  11.5 to 11 um square (`doc/failures.md`, 23); the table is after that change.
- The pixel bench's step tables picked by supply alone stopped a hold-out run at
  ff_low_hot. Tables keyed on the run's whole condition held; then the delay cell lost its
  Schmitt feedback and the pixel bench needs no delay-cell windows at any condition
  (`doc/failures.md`, 16 and 26).
- The startup row missed at every crossing once the DAC was extracted, as at tt, ss_cold and
  ff_hot (83 to 114 us at eb0cfc3). After the DAC's layout and bias were mended
  (`doc/failures.md`, 33) it missed only at ss_hot (53.5 us at 81418e1); with xp's sink on
  IBIAS it meets at every crossing (e868518).
- At tt 1.32 V 70 C, a condition that the row `cmp_offset_temps` adds to the crossing
  tt_high, seed 17 of the cmp bench stopped inside its 1 ns step limits. Steps of 0.5 ns let
  it run and stopped seed 15 at ff_hot, which runs with 1 ns, so we kept 1 ns and listed the
  case in `signoff/pending`. With the comparator clocked through the delay cell (R19) and
  1 ns windows over the delay cell's switching (`doc/failures.md`, 41), all 60 seeds at
  tt_high (27, 0 and 70 C) ran through `signoff sim crossings/kaudet_crossings.toml cmp
  --corner tt_high --samples 20` at the commit of the R19 merge: cmp_decides 1, offset sigma
  1.08 mV, 1.07 and 1.10 mV at 0 and 70 C. The other crossings were not run again.
- The pixel bench's precharge windows are chosen by supply for the three corners
  (`doc/failures.md`, 44). A pixel run at a crossing needs its own entry in
  `scripts/gen_steps.py`; the figure script fails the run otherwise.
- The delay cell's own deck (nov_dev) does not run from this configuration: signoff refuses
  a deck that never uses {vdd} when the corners set it, and the cell runs on VDDD alone. Its
  t_d at the crossings comes from the pixel bench's figure script instead.
