# KAUDET: the project's review table

The plan's review (findings R1 to R10, summarised in the architecture's section 4 and cited
beside the devices) is answered here: each finding with the bench, run or test that shows
its fix and its status in this repository. "Run" names a `signoff` bench in
`signoff/kaudet.toml`; every figure quoted is from the schematic (transistor) netlists, with
no layout extracted. The second review's cases are in `doc/design_review.rst`.

| # | finding | fix in the design | shown by | status |
|---|---|---|---|---|
| R1 | DAC span against the detector-resistance window | LSB 25 pA from a 25 nA reference; detector gate from a current-biased self-cascode replica, R_det ≈ (U_T/I_rep)·(W/L) ratio (`ip/kaudet_det.sp`, `ip/kaudet_bias.sp`) | `det` bench, row `det_resistance` (3.0 to 6.0 Mohm at tt, ss_cold, ff_hot); `span` bench, locked row `dac_span` (20 seeds at tt) | R_det done for part 1 (figures in the README); span over corners and seeds closes in part 2 |
| R2 | DAC noise counted on net, not gross, current | sign-magnitude DAC: a steered pMOS source array and a steered nMOS sink array; at most 31.5 LSB reaches INN (`ip/kaudet_dac.sp`) | `noise` bench, both full-scale codes, the worse kept; locked row `readout_noise` | done at tt (README) |
| R3 | DNL undercounted; units too small | pMOS unit 0.5 um × 72 um = 36 um²; nMOS unit 8 × 0.5 um × 28 um = 112 um² (`scripts/gen_dac.py`) | `dac` bench, locked row `dac_step`; 3σ DNL over seeds | sized here; `dac_step` misses at ff_hot (pending); the seeded DNL closes in part 2 |
| R4 | calibration time and bench length | the sign is taken from a frame integrated whole with the DAC off (arm at the first SCLK edge after release, sign at the second: second review, case 1); six decisions; `rtl/kaudet_sar.sv` | `pixel` bench: RST_N released at 52 us, 1.5 us after an SCLK edge at tt, 2.8 ms, `t_done_us`; locked row `cal_time` | done at tt: DONE 698.5 us after release (README); corners with the pixel rows |
| R5 | pMOS StrongARM evaluates on the wrong clock level | the comparator takes CLK through an inverter inside its cell and evaluates while CLK is high (`ip/kaudet_cmp.sp`) | `cmp` bench: 1 mV applied only before the rising edge, both signs; own row `cmp_decides` at every corner | done |
| R6 | residual budget closed at tt only | LSB, DNL, comparator and reset-level terms budgeted per corner (architecture section 4) | `pixel` bench, locked rows `dark_step_tt` and `dark_step` (three corners); the model's 20-seed row `dark_step_seeds` | tt in part 1; other corners listed in `signoff/pending` until met; seeds in part 3 (model) |
| R7 | model against transistors | the model's detector deck measures INN current at the pixel's own V_D, V_S with OTA, switch and DAC attached | model command, locked row `model_agreement` | not built yet (part 3), in `signoff/pending` |
| R8 | reset switch against phase margin | T-switch with R_on 8.5 kohm at ss_cold (`ip/kaudet_cfb.sp`) | `pm` bench with the switch in the reset loop; locked row `integrator_pm` | done (README) |
| R9 | nulling resistor too small to null | Rz as a folded rsil strip of about 1090 squares, above 1/gm2 (`ip/kaudet_ota.sp`) | `pm` bench, row `integrator_pm` | done |
| R10 | finite-gain error misstated in the reference | no circuit change; A0 ≥ 90 dB budgeted (96.5 dB at tt in the OTA's own bench) | OTA's own bench `benches/ota_ac.sp` (not a signoff bench) | done in the reference; nothing to build |
