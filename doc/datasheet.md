# KAUDET datasheet

## The design

KAUDET is one readout pixel on IHP SG13G2 (1.2 V core devices) for a 300 GHz FET detector. A
100 fF charge integrator reads the detector's self-mixing current over 90 us of each 100 us
frame. At start-up a successive-approximation search over six frames trims a sign-magnitude
current DAC, which cancels at the integrator input the dark current that the OTA's offset
drives through the detector channel. The pixel then raises DONE and integrates the radiation
alone. The blocks and their design are in the README and `doc/design-notes.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | analog supply |
| VDDD | supply | supply of the search logic, the delay cell and the DAC's switch drivers |
| VSS | supply | ground and substrate |
| VREF | input | integrator reference and the DAC's dump, shared by a column later |
| VDET | input | detector source, shared by a column later |
| IBIAS | input | bias current into the pin, shared by a column later |
| CLK | input | frame clock, high during the reset phase |
| RST_N | input | asynchronous reset, active low, restarts the calibration whenever it falls |
| ANT | analog | detector drain and integrator input (INN), where the antenna connects |
| OUT | output | integrator output, rises for radiation |
| DONE | output | calibration finished, code final |
| SAT | output | the search ended at full magnitude, the dark current at or beyond the DAC's span |
| CODE5 to CODE0 | output | the DAC code, CODE5 the sign (1 sources current into INN) |

## Operating conditions

The corners of the specification span these ranges. VDDD follows VDDA at every corner. The
benches drive every input through a real source impedance, and the table gives what they
apply.

| Quantity | Value |
|---|---|
| VDDA, VDDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | 0 to 70 °C |
| IBIAS | 1 uA into the pin |
| VREF | about 0.37 V through 1 kohm, at most 1 nA drawn after DONE |
| VDET | at VREF, carrying the detector's current and the replica's 25 nA |
| CLK | 100 us period, high for 10 us, VDDD levels, 2 ns edges through 50 ohm |
| RST_N | VDDD levels, released at any time |
| OUT load | 0.5 pF and the comparator |
| digital output load | 10 fF each |
| OUT swing | up to VREF + 0.5 V at 1.08 V |

## Operation

### The frame

Each frame starts when CLK rises. At that edge the comparator decides OUT against VREF, at
the end of the integration. The delay cell raises PHI_R and SCLK t_d later (0.2 to 1 us by
the architecture's budget), which resets the integrator and clocks the logic, so the decision
is latched before the reset and the DAC code changes inside the reset phase. CLK falls 10 us
after it rose, and PHI_R falls t_d later, which starts the next integration. The integration
therefore lasts 90 us less t_d, and OUT steps by about 0.9 mV for each pA into the integrator
at tt.

### Calibration

The search runs on SCLK's rising edges after RST_N is released. While RST_N is low the DAC is
off, with every unit steered to the dump.

| SCLK edge after release | What the logic does |
|---|---|
| 1 | arms the search only, as the frame it ends was partly integrated with the old code |
| 2 | takes the sign from the frame integrated with the DAC off, and tries magnitude 16 in that polarity |
| 3 to 7 | decides magnitude bits 4 to 0 from the top down |
| 7 | also turns the half-LSB cell on and raises DONE, and SAT if the magnitude ends at 31 |

DONE therefore rises on the seventh SCLK edge after the release, at most 701 us later. A
release inside an SCLK edge's recovery window arms the search on that edge or on the next one
(review F17), so the bound holds. There are no re-tests. From the next frame on the pixel
integrates the detector's self-mixing current alone, and the dark output left is the residual
step in the results table.

### Reset and saturation

RST_N low at any time, mid-search too, turns the DAC off and clears DONE and SAT, and its
release starts the search again from the arming edge. The code holds while RST_N stays high
after DONE. SAT rises with DONE when the magnitude ends at 31. The dark current then lies at
or beyond the DAC's span, and the residual step is not bounded.

## Results

Every figure below is from the `.ci/run` run on a clean clone of commit 0a0b4c7 with an empty
HOME (`signoff run` on `signoff/kaudet.toml` and `signoff/kaudet_core.toml`). A blank cell is
a corner that the row does not name. The rows come from the locked limits
(`signoff/kaudet.limits.toml`,
`signoff/kaudet_core.limits.toml`) and from the project's own rows in `signoff/kaudet.toml`
and `signoff/kaudet_core.toml`.

In the netlist column, *extracted* means the drawn cells (OTA, Cf and switch, DAC, bias) came
from their layout's extraction, *schematic* means transistor netlists with junction areas and
estimated wire loads, and a row naming both used both. *Model* is the Python model, *RTL* the
logic in Icarus, *routed* the logic after the kit's stock OpenROAD flow, and *layout* the
drawn core's GDS.

### Locked rows

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| dark_step_tt | residual dark step, 90 us, worst of the bench's calibrations | ≤ 40 mV | 11.3 mV | | | extracted, schematic | pixel |
| dark_step | the same, every corner | ≤ 40 mV | 11.3 mV | 8.4 mV | 14.3 mV | extracted, schematic | pixel |
| dark_step_stretch | the same, stretch | ≤ 20 mV | 11.3 mV | 8.4 mV | 14.3 mV | extracted, schematic | pixel |
| dark_step_seeds | residual dark step, each of 20 seeds | ≤ 40 mV | 15.7 mV, worst of 20 | 17.8 mV, worst of 20 | 20.4 mV, worst of 20 | model on extracted and schematic block decks | model |
| cal_time | DONE after RST_N release | ≤ 1000 us | 698.6 us | 698.8 us | 698.4 us | extracted, schematic | pixel |
| signal_step | output step for 500 pA after calibration | 0.3825 to 0.5175 V | 0.440 V | 0.400 V | 0.488 V | extracted, schematic | pixel |
| integrator_pm | phase margin, lowest of the integrator's loops, with the drawn DAC on INN | ≥ 55° | 59.4° | 61.5° | 57.5° | extracted, schematic | pm |
| readout_noise | readout over detector noise, 100 Hz to 5.6 kHz, estimate from .noise | ≤ 0.5 | 0.468 | | | extracted, schematic | noise |
| readout_noise_stretch | the same, stretch | ≤ 0.3333 | 0.468 | | | extracted, schematic | noise |
| analog_power | VDDA power after calibration | ≤ 60 uW | 25.4 uW | | | extracted, schematic | pixel |
| dac_step | largest step between adjacent DAC codes | ≤ 44 pA | 25.6 pA | 25.3 pA | 29.1 pA | extracted | dac |
| dac_span | dark current over the DAC's full scale, mean ± 3σ of 20 seeds | −1 to 1 | −0.37 to 0.31 (mean ± 3σ) | | | extracted, schematic | span |
| model_agreement | model against transistors, residual dark step | ≤ 10 mV | 0.144 mV | 0.130 mV | 0.309 mV | model, extracted, schematic | model |
| logic_bench | failed checks of the logic's self-checking bench | 0 | 0 | | | RTL | logic |
| logic_reset | unknown outputs after reset | 0 | 0 | | | RTL | logic |
| flow_routed | routing and DRC violations | 0 | 0 | | | routed | flow |
| flow_slack | worst slack at the flow's slow and fast corners, 5% derate | ≥ 0 ns | 0.081 ns | | | routed | flow |
| DRC, LVS | drawn core | 0, match | 0, match | | | layout | kaudet_core |
| core_pm | phase margin on the extracted OTA, Cf and switch, DAC and bias | ≥ 55° | 59.4° | 61.5° | 57.5° | extracted, schematic | pm |
| core_dac_step | largest DAC step on the extracted DAC | ≤ 44 pA | 25.6 pA | 25.3 pA | 29.1 pA | extracted | dac |

### Project rows

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|---|
| cmp_decides | comparator decides 1 mV, both signs | 1 | 1 | 1 | 1 | schematic | cmp |
| cmp_offset | comparator offset σ, 20 seeds | ≤ 1.5 mV | 1.03 mV | | | schematic | cmp |
| cmp_offset_temps | the same at 0 and 70 °C | ≤ 1.5 mV | | 0.94 mV at 0 °C, 0.97 mV at 70 °C | 1.10 mV at 0 °C, 1.14 mV at 70 °C | schematic | cmp_trip |
| det_resistance | detector channel resistance at V_DS = 0 | 3.0 to 6.0 Mohm | 4.12 Mohm | 3.71 Mohm | 4.25 Mohm | extracted, schematic | det |
| ota_fu | OTA f_u = gm1/(2π Cc) while integrating | ≥ 25 MHz | 35.6 MHz | 34.7 MHz | 34.9 MHz | extracted, schematic | pm |
| integrator_pm_dac | integrating loop's margin, lowest of the DAC's states on INN and OUT's two levels | ≥ 55° | 59.4° | 61.5° | 57.5° | extracted, schematic | pm |
| integrator_pm_ff_low_supply | phase margin, lowest loop, ff devices and bcs passives at 1.08 V 70 °C | ≥ 55° | | | 57.3° | extracted, schematic | pm |
| integrator_pm_ff_cold | phase margin, lowest loop, ff devices and bcs passives at 1.32 V 0 °C | ≥ 55° | | | 57.6° | extracted, schematic | pm |
| ota_gain | OTA DC gain while integrating | ≥ 90 dB | 95.8 dB | 97.3 dB | 93.3 dB | extracted, schematic | pm |
| ota_offset | OTA offset σ in the reset loop, 20 seeds | ≤ 0.6 mV | 0.35 mV | | | extracted, schematic | span |
| dac_lsb | DAC LSB, mean step | 23 to 28 pA | 25.4 pA | 24.5 pA | 27.5 pA | extracted | dac |
| dac_half | half cell over the LSB | 0.4 to 0.6 | 0.491 | 0.481 | 0.538 | extracted | dac |
| dac_step_seeds | largest DAC step, each of 20 seeds | ≤ 44 pA | 25.7 to 29.3 pA | | | extracted | dac |
| dac_code_leak | code-dependent current other than the units, from a copy of the DAC without units | ≤ 2 pA | 0.025 pA | 0.006 pA | 0.090 pA | extracted, schematic | dac |
| dac_noise | DAC noise at the worse full scale, estimate from .noise | ≤ 20 fA/√Hz | 21.6 fA/√Hz | | | extracted | dac_noise |
| dacloop_pm | DAC source servos, lower phase margin | ≥ 45° | 54.9° | 55.5° | 55.1° | extracted, schematic | dacloop |
| reset_settle | OUT − VREF before PHI_R falls | −0.5 to 0.5 mV | -0.005 mV | +0.086 mV | -0.088 mV | extracted, schematic | pixel |
| vref_current | static current from VREF after DONE | ≤ 1 nA | 0.39 nA | 0.44 nA | 0.43 nA | extracted, schematic | pixel |
| startup | DAC full scale and OUT settled after 1 ms and 1 us supply ramps | 1 | 1 | 1 | 1 | extracted, schematic | startup |
| cfb_pedestal | reset pedestal on OUT | −1 to 1 mV | -0.21 mV | -0.27 mV | +0.13 mV | extracted, schematic | cfb_sw |
| model_lsb | the model's DAC LSB from its own DAC deck | 23 to 28 pA | 25.6 pA | | | extracted | model (short run) |
| model_rdet | the model's R_det from its own detector deck | 3 to 6 Mohm | 4.12 Mohm | | | schematic | model (short run) |

## Curves

The curves below, all but the layout picture, come from runs on 57c235b's layout, before the
substrate ties of 2bd6584. In the CI run of 0a0b4c7 the pixel bench gave the README's pixel
figures to the same digits at the three corners, and the pm bench's margins, read to one
decimal, moved by 0.1° or less from 57c235b's.

![OUT, RST_N, DONE, the radiation gate and the DAC code over the pixel bench](figures/pixel_tt.png)

The pixel bench at tt, drawn by `scripts/pixel_plot.py`. Its title names the run and the
cells that were extracted. The plot comes from the CI run of 57c235b.

![Output step against the radiation current, integrator with its detector](figures/transfer_tt.png)

The transfer bench (`benches/transfer.sp`) integrates the EKV self-mixing current of the
pixel bench's radiation model, at 0 to 500 pA in steps of 100 pA, for one frame each. It
holds the pixel's analog path with no DAC and no logic. The OTA, Cf and switch and the bias
are extracted, and the detector, comparator and delay cell are schematics. A 0.3 pF
capacitor on INN stands in for the DAC with every unit at the dump, and VDET sits at VREF.
Each point is the frame's step less the dark frame's. We ran `signoff sim
signoff/kaudet.toml transfer --corner tt,ss_cold,ff_hot` on the decks of 1a3ff9c, whose
circuits are those of 57c235b. At tt the steps lie on a line of 0.880 mV/pA within 0.03 mV,
and 500 pA gives 0.440 V. The runs at ss_cold and ff_hot, not plotted, give 0.800 mV/pA and
0.975 mV/pA, with 0.400 V and 0.488 V for 500 pA.

![Loop gain and phase of the integrator's three loops](figures/loop_gain_tt.png)

The pm bench's loop gains, broken at OUT, with the OTA, Cf and switch, the DAC and the bias
extracted and the detector and comparator on the schematic, from the pm bench's tt run in
the CI run of 57c235b. The two integrating loops have every unit of the DAC at the dump, the
integrating loop's worst state, and the reset loop has the source array at full scale, INN's
largest capacitance. The bench also runs either half cell alone on INN, whose margins are
higher and not plotted. The legend gives each loop's crossover and margin, read as the bench
reads them.

![DAC current against its level, and its DNL and INL](figures/dac_tt.png)

The dac bench's 64 codes with the DAC and the bias extracted, from its tt run in the CI run
of 57c235b. The source array's steps are about 1.5% larger than the sink array's at tt, so the
end-point INL bows to about −0.22 LSB at the sign change while the DNL stays near 0.01 LSB.

![The drawn core: Cf and switch, OTA, DAC, bias](figures/layout_core.png)

The drawn core from `layout/kaudet_core.py` (`make layout PNG=doc/figures/layout_core.png`),
at 2bd6584's layout as the README says. It is a picture of the layout, not of a simulation.

![Code after DONE and residual dark step against VDET − VREF, from the model](figures/residual_tt.png)

The model at tt without mismatch, from the parameter file of the model bench's unseeded tt
run in the CI run of 57c235b (`make residual-plot
MODEL_RUN=build/signoff/kaudet/spec/model/tt`, `model/residual_plot.py`). It calibrates the
model noiseless at each VDET source from VREF − 3 to VREF + 3 mV, 50 uV apart, the span of
the INN table that the model's deck simulates. An offset across the detector stands for the
OTA's offset, which drives the same dark current. Inside the span the residual stays within
11.2 mV, about half an LSB's ramp (25 pA over 89.5 us on 100 fF is 22 mV a whole LSB). The
source at VREF + 3 mV lies beyond the span and ends in SAT, which the plot marks. It is a
model figure, not a simulation of the transistors; the model_agreement row compares the two
at ±1.5 mV.

`make datasheet-plots` draws the transfer, loop and DAC plots from the run folders that `make
datasheet-runs` makes. To draw the loop and DAC plots from the final CI run instead, as here,
we pass its folders as PM_RUN and DAC_RUN (for example `build/signoff/kaudet/spec/pm/tt`). CI
does not run the transfer bench, which has no row.

## Detector responsivity and NEP

These are estimates from the EKV model of architecture section 8, not simulations. With
x = (V_GS − V_th)/(2ηU_T), the self-mixing current is I_det = (k_n W/(4ηL)) V_rf² F², where
F = eˣ/(1 + eˣ). The antenna's power is P_rf = V_rf²/(2 Z_ant), so the current responsivity is
R_I = I_det/P_rf = k_n (W/L) Z_ant F²/(2η). The detector's noise is i_n = √(4kT/R_det), and
NEP = i_n/R_I.

We take the device at its bias from the kit's model. The transfer bench's run at tt prints the
detector's V_GS, the temperature and the PSP model's own figures at that point (`vgs_det`,
`temp_c`, `vth_kit`, `rdet_kit_mohm`, `betn_kit`, `cox_kit_ff`, `weff_um`, `leff_um`), and
`scripts/datasheet_plots.py` makes the estimate from them and prints it (`detector_*`). The
bench's own V_th of 0.40 V and η of 1.3 shape its radiation current, but with the kit's k_n
they would give this EKV channel 56 kohm, far from the kit's 4.12 Mohm. So we keep η from the
bench and k_n from the kit, and fit V_th so that the EKV's channel conductance at V_DS = 0,
2η k_n (W/L) U_T ln(1 + eˣ) F, equals the kit's.

| Parameter | Value | Source |
|---|---|---|
| T, U_T | 300.15 K, 25.86 mV | 27 °C |
| η | 1.3 | the pixel bench's radiation model |
| k_n (W/L) | 11.8 mA/V² | the kit's model at the detector's bias, BETN (0.956 m²/Vs) times C_ox (1.78 fF) over W_eff L_eff (2.02 um by 0.071 um) |
| k_n | 417 uA/V² | the same over W_eff/L_eff |
| V_GS | 0.2805 V | the transfer bench at tt, in the frame before radiation |
| R_det | 4.12 Mohm | the kit's g_ds at V_DS = 0 there, as the det bench reads |
| V_th | 0.552 V | fitted as above (the PSP model's own threshold there is 0.489 V) |
| Z_ant | 50 ohm | the antenna impedance that the thesis assumes (section 2.1.3) |

| Estimate | KAUDET, tt | Thesis, Table 3.1.1 |
|---|---|---|
| device | 2 um by 0.13 um, V_GS 0.28 V, x = −4.0 | 4 um by 0.35 um, V_GS 0.655 V |
| current responsivity R_I | 69 uA/W | 6.72 A/W |
| detector noise i_n | 63 fA/√Hz | |
| NEP | 0.92 nW/√Hz | 24.56 pW/√Hz |
| P_rf for the bench's 500 pA | 7.3 uW | |

The same estimate from the transfer runs at ss_cold and ff_hot gives R_I of 84 and 58 uA/W and
an NEP of 0.76 and 1.14 nW/√Hz.

The thesis's figures are from its own process and device in moderate inversion, where its
NEP is lowest (section 3.1.3), and from its own power and noise conventions (section 2.1.3),
so we quote them for scale and do not compare them one to one. Our detector sits in weak
inversion, where R_det of 4 Mohm keeps the dark current from the OTA's offset inside the
DAC's span. There F is close to ln(1 + eˣ), and the estimate reduces to
R_I ≈ Z_ant/(4η² U_T R_det), whatever k_n and V_th are. Responsivity then falls as 1/R_det
while the noise falls only as 1/√R_det, so the NEP grows as √R_det.

## References

- "Design and realisation of a terahertz sensor" (translated subject), a master's thesis from
  the Smart Optical Sensors and Interfaces group of Fondazione Bruno Kessler: sections 2.1.3,
  3.1.3 and Table 3.1.1.
- The project's specification, and its architecture (sections 2, 4 and 8).
