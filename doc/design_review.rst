Design review table
===================

Every finding of the plan's reviews and of the runs since, in one table. The first review
found R1 to R10 before any circuit; R11 to R18 came from the first circuit and from the
review of the plan's revision 2, R19 to R26 from the review of the drawn core; C1 and C2 are the second review's cases; F1 onward were met
while closing the corners. "Covered by" names the bench and row of ``signoff/kaudet.toml``
(or of ``signoff/kaudet_core.toml``), the test, or the run that shows the fix. Figures are
from the schematic unless a row says extracted. What is still unmet stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ff_hot, R_det 1.5 Mohm, VDET = VREF - 2 mV: dark current 1.33 nA against a 1.197 nA span, SAT, residual about 135 mV
     - serious
     - LSB 25 pA (23 to 28 pA at every corner) from a 25 nA reference; R_det from a current-biased replica, 4 Mohm at tt and 3.0 to 6.0 Mohm at every corner; static INN currents counted
     - ``det`` bench, row ``det_resistance`` (every corner and the seven crossings); ``span`` bench, locked row ``dac_span`` (20 seeds); ``dac`` bench, row ``dac_lsb``
   * - R2
     - An offset-binary DAC puts 3.6 nA through INN at code 63: noise ratio 0.55 (limit 0.5)
     - serious
     - Sign-magnitude DAC with steered pMOS source and nMOS sink arrays: at most 31.5 LSB reaches INN
     - ``noise`` bench at both full-scale codes, locked row ``readout_noise``; ``dac_noise`` deck
   * - R3
     - 10 um² units: 3σ DNL 0.49 LSB at the 31-to-32 carry, residual 48 mV
     - serious
     - Sign-magnitude (worst carry 15 to 16), larger units, 3σ DNL counted in full
     - ``dac`` bench, locked row ``dac_step`` and row ``dac_step_seeds`` (20 seeds, DNL printed)
   * - R4
     - RST_N released just after an SCLK edge, t_d 1 us, three majority frames: DONE at 1001 us
     - serious
     - Arm at the first SCLK edge after release, sign at the second, six decisions, no re-tests
     - ``pixel`` bench, locked row ``cal_time``
   * - R5
     - A pMOS StrongARM wired to CLK evaluates while CLK is low and compares the reset level: every code ends at a rail
     - serious
     - The comparator evaluates while CLK is high (inverter inside the cell)
     - ``cmp`` bench, row ``cmp_decides`` (1 mV applied only before the rising edge, both signs)
   * - R6
     - ff_hot: half LSB 22 mV, DNL 11 mV, noise 9 mV rms: about 60 mV
     - serious
     - Residual budget per corner (architecture section 4) with the R1 and R3 bounds
     - ``pixel`` bench, locked rows ``dark_step_tt`` and ``dark_step``; ``model`` bench, locked row ``dark_step_seeds`` (every one of 20 seeds at every corner)
   * - R7
     - tt, R_det 3 Mohm: a model of (Vos ± 2 mV)/R_det misses the channel's curvature and static INN currents by 11 to 23 mV
     - serious
     - The model's detector deck takes the INN current at the pixel's own V_D and V_S
     - ``model`` bench, locked row ``model_agreement``
   * - R8
     - ss_cold: a near-minimum reset switch puts a pole near the crossover, 45° in the reset loop
     - serious
     - R_on ≤ 10 kohm at ss_cold, sized with the pedestal; the pm bench includes the switch
     - ``pm`` bench, locked row ``integrator_pm``
   * - R9
     - Rz ≤ 2 kohm lies below 1/gm2 and nulls nothing
     - minor
     - Rz as an rsil strip above 1/gm2
     - ``pm`` bench; the planted fault ``rz_shorted``
   * - R10
     - The reference note gave 0.5% finite-gain loss at A0 90 dB and 1.5 Mohm; it is 0.95%
     - minor
     - None in the circuit: the plan's equation was corrected, A0 ≥ 90 dB kept
     - ``pm`` bench, row ``ota_gain``
   * - R11
     - First circuit, pixel bench at tt: 500 pA gave 0.340 V (window 0.3825 to 0.5175 V); f_u 1.4 MHz, the 4 Mohm channel took back 22%
     - serious
     - OTA reworked for f_u = gm1/(2π Cc) ≥ 25 MHz while integrating (31.8 to 42.4 MHz over corners and crossings); pixel signal step 0.443 / 0.402 / 0.492 V at tt / ss_cold / ff_hot on the schematic; on the drawn core 0.435 / 0.395 / 0.482 V after F7 and F10
     - ``pixel`` bench, locked row ``signal_step``; ``pm`` bench, row ``ota_fu``
   * - R12
     - First circuit, dac bench at ff_hot: 106 pA step; an ON nMOS switch with its gate at VDDD over a channel at VREF tunnels 26 pA, as much as a unit
     - serious
     - All 24 steering switches nMOS 0.15/0.13 um with gates between 0 and vh = VREF + V_GS of a matched diode, so an on switch has 0.28 to 0.5 V across its oxide; vh's inverters pull down through thick-oxide devices. Code-dependent current 0.008 to 0.056 pA at every corner and crossing (limit 2); largest step 28.7 pA at ff_hot on the extraction
     - ``dac`` bench, locked row ``dac_step``, rows ``dac_half``, ``dac_lsb`` and the printed ``code_leak_pa``
   * - R13
     - At f_u 25 MHz and β ≈ 1 the reset switch's pole (R_on with Cf + C_INN) sits near 8 MHz inside the reset loop
     - serious
     - Answered by R15's fix: the reset loop crosses near 2 MHz
     - ``pm`` bench, ``pm_rst_deg`` inside locked row ``integrator_pm``
   * - R14
     - The DAC's two one-transistor source servos are feedback amplifiers whose stability and start-up no bench showed
     - serious
     - dacloop bench (each servo opened by double injection): 58.1 to 61.6° at every corner and crossing, on the DAC's schematic variant with the extraction's wire loads. startup bench (1 ms and 1 us ramps): on the extracted DAC the full scale settles in 34 to 42 us after the 1 us ramp at every corner and crossing, after F7's repair
     - ``dacloop`` bench, row ``dacloop_pm``; ``startup`` bench, row ``startup``
   * - R15
     - ss_cold, R_on 2 kohm, C_INN 1.5 pF: the reset loop crosses at 21 MHz with 34 to 46°
     - serious
     - 1.5 pF of extra Miller capacitance (Cx) joins the compensation node through a transmission gate while PHI_R is high; released, Cx is held at a replica of that node, so the release moves the frame's start by under 0.31 mV. Reset loop 58.2 to 70.3°, integrating loop 57.3 to 61.5° at the corners and crossings, extracted with the drawn DAC on INN (F21)
     - ``pm`` bench (both loops, and at ss devices with bcs passives at 0 C in the crossings); ``ota_release`` deck
   * - R16
     - A 2 kohm switch raises the pedestal to 2.3 mV and the INN current past 50 pA; a quarter-size input pair gives a noise ratio of 0.73
     - serious
     - Switch and input pair kept; the noise ratio is 0.463 at tt and the pedestal −0.26 mV
     - ``noise`` bench, locked row ``readout_noise``; ``cfb_sw`` and ``cfb_inn`` decks
   * - R17
     - Step windows over the whole t_d range cost about 35 min a corner; tables picked by supply alone took the slow corner's windows at ff 1.08 V 70 C and stopped (hold-out run)
     - serious
     - The delay cell lost its Schmitt feedback (doc/failures.md, 26): the pixel bench needs no delay-cell windows and runs in about 6 min a corner at every corner and crossing; the comparator's windows stay
     - ``pixel`` bench at tt, ss_cold, ff_hot and the seven crossings; the figure script's PHI_R checks
   * - R18
     - Two re-tests push DONE to about 950 us, into the signal frame, and three calibrations past the 2.76 ms bench
     - serious
     - No re-tests; six decisions; DONE at 698.4 to 698.8 us
     - ``pixel`` bench, locked row ``cal_time``
   * - R19
     - ff_hot: the comparator precharged on CLK falling, t_d = 0.235 us before PHI_R fell; every frame started 3.1 mV off VREF (pixel bench, schematic) and the residual read 16.8 mV
     - serious
     - The comparator's clock is CLK while PHI_R is low, a NOR in ``kaudet_nov`` (port ``cmpclk``), so it is precharged as PHI_R rises, about 10 us before PHI_R falls. The precharge's step windows moved with it (doc/failures.md, 41, 42 and 44)
     - project row ``reset_settle`` (pixel bench, every corner); the cmp bench prints the kick at both clock edges
   * - R20
     - The DAC's 200 nA switch-gate bias returned through an nMOS diode into dump = VREF: VREF sat 0.21 mV high and the bench's test offsets were +1.3 and -1.7 mV
     - serious
     - vh is the source of a pMOS follower whose gate is on dump, so the 200 nA goes to VSS. MS1's off current still draws on VREF while OUT sits near VSS with the DAC off (2.65 nA at ff_hot, doc/failures.md, 40), which is not after DONE; not mended
     - project row ``vref_current`` (pixel bench, every corner); the dac bench prints the dump's current at every code (``dump_max_na``)
   * - R21
     - The wires between the drawn cells were modelled nowhere: hundreds of um of INN and OUT absent from every pixel run
     - serious
     - Estimated wire loads in ``ip/kaudet_pixel.sp`` from the cells' pin positions and the floorplan in the README (INN 111 fF, OUT 31 fF, VREF 133 fF, PHI_R 35 fF, each switch line 2.8 fF), until the pixel is drawn whole
     - ``pixel`` bench at every corner
   * - R22
     - Phase lines crossed INN four times in kaudet_cfb; INN's diffusions had no guard; the folded sinks were 0.62 um apart in centroid with no end dummies; the DAC's tie rows put every bit's centroid 0.6 to 0.8 um off; links ordered by net name
     - serious
     - Redrawn by rule in ``layout/kaudet_core.py``: INN shielded by VSS on both sides with its pins on the bottom edges, its diffusions in their own p+ rings, MN1/MN2 and MP3/MP4 common-centroid with end dummies, DAC tie rows symmetric (every bit's centroid offset printed, 0.000 um), links in the circuit's order
     - ``signoff/kaudet_core.toml``: DRC, LVS, ``core_pm``, ``core_dac_step``, ``cfb_pedestal`` and the planted layout fault
   * - R23
     - pm loaded OUT with 19 fF for the comparator, whose input is 100 kohm and 0.6 pF; with the real cell and OUT at VREF + 0.45 V the integrating loop kept 56.7 deg at ff_hot
     - serious
     - pm loads OUT with ``kaudet_cmp`` and runs the integrating loop at OUT = VREF and VREF + 0.45 V; ``pm_deg`` is the lowest of its loops. cfb_sw, ota_release and startup carry the same load. No OTA change was needed
     - locked rows ``integrator_pm`` and ``core_pm``
   * - R24
     - cmp at tt 1.32 V 70 C, seed 17: a bisection run stopped with 'timestep too small' and its q was read as a decision
     - serious
     - cmp, span, dac and dac_tran check every run's end or status and print no figure after a stopped one; startup already did. Seed 17 at that crossing runs with the new step windows (raw ngspice on a signoff deck, not through ``signoff sim``)
     - the benches' stop checks, each shown once with a deliberately short run in a scratch copy
   * - R25
     - ``dark_before_mv`` read 367 mV at ff_hot because OUT clipped 7 mV above VSS, and it stood beside a residual in other units
     - minor
     - The pixel figure script gives the dark current before trim (the sign frame's slope before OUT clips) and after trim (the residual step) in pA, through the Cf that the run's own 500 pA frames give, and as input-referred mV through R_det from a copy of the det bench's fixture in the deck
     - ``pixel`` bench (``dark_before_pa``, ``dark_after_pa``, ``dark_before_in_mv``, ``dark_after_in_mv``, ``cf_ff``, ``rdet_mohm``); tests/test_pixel_figures.py
   * - R26
     - The core covers about 0.38 mm², more than a whole chopper pixel with its antenna in the published readout cited in the architecture
     - minor
     - Left for a later issue: the DAC's units are to be packed at their pitch (core 0.15 mm², DAC 0.08 mm²). The redrawing of R22 kept the area at 0.383 mm²
     - not covered yet
   * - C1
     - A short RST_N pulse takes the sign from a frame integrated with the old code; after a same-polarity drift every bit is rejected
     - serious
     - Arm at the first SCLK edge after release, sign at the second (``rtl/kaudet_sar.sv``)
     - ``pixel`` bench, third calibration (``dark3_mv`` inside ``dark_step_mv``)
   * - C2
     - ``dark_step_mv`` is the worse magnitude of two polarities, so a difference of magnitudes can read zero while model and transistors stop on opposite sides of a bin
     - serious
     - ``error_mv`` from signed residuals per polarity; the model command fails when codes differ by more than one
     - ``model`` bench, locked row ``model_agreement``
   * - F1
     - Pixel bench: the 500 pA ran from 852 to 948 us but the frame is read from PHI_R falling to CLK rising at 950 us; an ideal integrator read 0.438 V
     - serious
     - Radiation on and off inside the resets; the figure script fails a run whose radiation misses a signal frame's window
     - ``tests/test_pixel_figures.py``; ``pixel`` bench
   * - F2
     - ``make pixel`` in a fresh clone stopped with make's error after the run, because ``signoff sim`` exits non-zero while a row misses, so the figure was never drawn
     - minor
     - The main job draws its figure, names the rows missed and then exits with signoff's status
     - ``make pixel`` (README)
   * - F3
     - Without the Schmitt trigger's hysteresis a disturbance near the delay cell's trip point could give a double PHI_R or SCLK edge
     - minor
     - None in the circuit: the edge is about 100 ns at ff_hot behind 30 fF; the figure script fails any run with other than one PHI_R edge after a CLK edge. A noisy supply is not simulated
     - ``scripts/pixel_figures.py`` and its tests
   * - F4
     - The cmp bench stopped ('timestep too small') for four seeds at ss 1.08 V 70 C, ff 1.32 V 0 C and ff with wcs passives 70 C
     - minor
     - Step limits around each rising edge in the bench (doc/failures.md, 19)
     - row ``cmp_offset_temps`` (ss and ff at 0 and 70 C, 20 seeds)
   * - F5
     - Project files cited a reference document by a file name that is gone
     - minor
     - The pixel and noise benches cite the terahertz sensor thesis, section 2.1.3
     - reading the benches
   * - F6
     - DAC noise at the positive full scale: 21.2 fA/√Hz at tt against the budget of 20 (R2's split)
     - minor
     - None drawn: the kit's pMOS thermal-noise coefficient (1.85) holds in weak inversion. Three attempts recorded (doc/failures.md, 32); the third, nMOS-set source units, reaches 15.3 on the schematic but leaves the positive LSB 0.34 pA inside its floor at ss_cold and moving 4% per mV of V(inn) − V(dump), so it is not drawn. The locked readout noise row is met
     - row ``dac_noise``, pending
   * - F7
     - Extracted DAC: the full scale settled 74 to 114 us after a 1 us ramp (limit 50). Tracks linked right of the whole cell put 0.4 pF on each switch gate line, charged by vh's 25 nA, and xp carried 0.76 pF of wiring besides its 0.3 pF pole capacitor
     - serious
     - Links beside the sections, 200 nA to vh, reference rows sharing bars (xp 0.35 pF), no xp capacitor, MSP l = 40 um, 2 uA gate diodes, xp's sink on IBIAS (doc/failures.md, 33): 37 to 42 us at tt, ss_cold, ff_hot and every crossing on the extraction; the dacloop variants carry the extraction's wire loads (58 to 62° for the pMOS loop)
     - row ``startup``; row ``dacloop_pm``
   * - F8
     - The DAC and bias draw 2.2 uA and 1 uA more than the plan's 0.2 uA, since 25 nA gate diodes left the DAC off 150 us after a 1 us ramp
     - minor
     - Accepted: the pixel draws 22.6 uW at tt on the extracted core (row 60 uW)
     - locked row ``analog_power``
   * - F9
     - A layout slip that DRC and LVS pass but a row on the extraction fails: LVS here compares the rsil's length, and the OTA keeps 55.6° at tt with 1 pF more at o1
     - minor
     - Built with F13: ``tests/faults/ota_switch_row_end.patch`` appends the Cx switch's pMOS half (MSXP, MSTP) at the far end of the OTA's pMOS row. DRC and LVS pass; the pedestal is 1.52 mV at tt and 3.69 mV at ff_hot on the extraction (0.70 mV at ss_cold). Tried before: Rz 10 x 7 um (LVS), the DAC reference rows upright (startup 46.4 us, under its 50 us)
     - ``[[fault]]`` in ``signoff/kaudet_core.toml``, row ``cfb_pedestal``
   * - F10
     - ss_cold, pixel bench on the drawn core: the first signal frame reads 0.374 V and the second 0.425 V (window from 0.3825 V), since the dark current drifts between the dark frame and the signal frame the figure subtracts
     - serious
     - Fixed with F7: the DAC's servos settle before the frames the figure reads. 0.435 / 0.395 / 0.482 V at tt / ss_cold / ff_hot on the drawn core (CI run of 6ba62d2)
     - locked row ``signal_step``
   * - F11
     - Crossing tt 1.32 V 70 C: one of the cmp bench's 20 seeds stops inside its 1 ns step limits; 0.5 ns limits let it run and stop another seed at ff_hot
     - minor
     - Not mended: the stop is chaotic (doc/failures.md, 16 and 19)
     - ``doc/crossings.md``; listed in ``signoff/pending``
   * - F12
     - A read-through of the previous stop's benches and scripts: dacloop could print a passing margin with one loop unmeasured; the dac bench took an operating point that failed outright as good; startup did not check that each run reached its stop time and hid the current's sign with abs(); pixel_plot called an empty or unreadable cells.spice "schematic"; a figure test used codes of the opposite sign to the bench's; dac_noise set the negative full scale to a literal 1.2 V; several device comments gave no reason for a size or a wrong one
     - serious
     - Mended in the benches, scripts, tests and comments (branch fixes and the DAC commits of this stop). Not mended yet: no test for scripts/gen_dac.py, startup's limits written inside its .control, and the style findings, which go to the style pass
     - tests/test_pixel_plot.py, tests/test_pixel_figures.py; dacloop, dac, startup and dac_noise benches
   * - F13
     - Drawn OTA, cfb_sw deck on the extraction: reset pedestal 1.05 mV at tt and 3.2 mV at ff_hot (the architecture's budget for kaudet_cfb is 1 mV; schematic -0.19 to -0.25 mV). The phase lines ran beside pm and out from the cell's left edge to devices at the far ends of their rows
     - minor
     - Phase-driven devices first in their rows beside the links, phase links in their own group (doc/failures.md, 36): -0.26 / -0.20 / -0.34 mV at tt / ss_cold / ff_hot. The dark-step rows were met with the earlier layout too (CI run of 6ba62d2: 7.3 / 8.5 / 17.5 mV)
     - row ``cfb_pedestal`` in ``signoff/kaudet_core.toml`` (every corner, extracted)
   * - F14
     - ``.ci/run`` took 36 min 42 s on a clean clone of 6ba62d2, over the 30 minutes it is to stay within
     - minor
     - The dac bench goes straight to gmin stepping (noopiter; 4.5 to 3.0 min a run at tt, every figure the same) and the two configurations run side by side (doc/failures.md, 37): 22 min 35 s on a clean clone of 6ef4097
     - ``.ci/run``, which prints each configuration's time
   * - F15
     - The detector's replica comment counted 5 and 20 fingers where the netlist has 4 and 10, so its 4.1 Mohm did not follow from what is drawn; R_det spans 2.44 to 6.11 Mohm over the span bench's 20 seeds at tt, which ``det_resistance`` (nominal only) does not see
     - minor
     - Comment mended: the formula gives 2.96 Mohm and the det bench reads 4.12, and we size by the reading. The seed spread is carried seed by seed in ``dac_span`` (each seed's dark current over its own full scale) and written in the README; it is not a row
     - ``det`` bench, row ``det_resistance``; ``span`` bench, locked row ``dac_span``
   * - F16
     - The pixel bench took 34 min a corner beside the other runs on the extracted core (40 min 6 s of CI on a1bd983), and the comparator's precharge windows over the whole t_d range would have doubled it
     - minor
     - KLU and a 1 us maximum step (21.5 to 14.1 min at tt, figures within 0.01 mV), and precharge windows around the rising t_d at each corner's supply, from a table in ``scripts/gen_steps.py`` (doc/failures.md, 38 and 44)
     - ``.ci/run``, which prints each configuration's time
   * - F17
     - Synthesis re-encoded the SAR's state one-hot (the flow's netlist): IDLE to ARMED flipped two flops, so a release of RST_N inside an SCLK edge's recovery window could leave no state flop set, and the search would never start and DONE never rise until the next reset (read from the netlist, not simulated at gate level)
     - serious
     - ``(* fsm_encoding = "none" *)`` on the state register keeps the binary code as written, so that edge flips one flop and a late release leaves IDLE or ARMED, one frame apart at most (two state flops in the flow's netlist, 16 in all)
     - The ``flow`` bench's netlist, read once after the change (two state flops); no CI check reads the encoding, and RTL simulation cannot show a recovery-window release
   * - F18
     - CI of c887ded took 37 min 17 s against its 30 (283 core minutes): cmp 95, dac 71, pixel 58 and span 49 minutes of run time
     - minor
     - The cmp bisection reads q before the precharge, the offset rows at the temperature ends run the bisection alone (``cmp_trip``), and the span bench runs on KLU; every figure the same (doc/failures.md, 48). A DC sweep in the dac bench was tried and taken out again after it voided a seed
     - ``.ci/run``, which prints each configuration's time
   * - F19
     - The datasheet's EKV estimate at tt gives a current responsivity of 69 uA/W and an NEP of 0.92 nW/√Hz, against 6.72 A/W and 24.56 pW/√Hz in the terahertz sensor thesis's Table 3.1.1 (its own device in moderate inversion); 500 pA needs about 7.3 uW at the antenna
     - serious
     - None in this issue. R_det of 4 Mohm (R1) puts the detector in weak inversion, where R_I ≈ Z_ant/(4η² U_T R_det) and the NEP grows as √R_det; a lower R_det needs a wider DAC span or a smaller offset, which is a change of the architecture for its own review
     - ``doc/datasheet.md``, detector responsivity and NEP (estimate from the transfer bench's bias, not a simulation of radiation)
   * - F20
     - With the model bench in CI, CI took 30 min 46 s on a clean clone of 877b7a0 and 33 min 2 s on 7d427f5 (255 core minutes: model 77, pixel 65, dac 61) against its 30
     - minor
     - The model's DAC deck divides gmin by 3 a step and its bisection reads q before the precharge (doc/failures.md, 51); the step-window corners sit 4 ns apart (52, 53); MPC1, MNGB and MNGT are eight wide elements each, 835 devices in the DAC against 1,051, gn within −6 to +10 mV of before (53): 21 min 52 s and 170 core minutes on a clean clone of cbad112, every row that was met still met
     - ``.ci/run``, which prints each configuration's time
   * - F21
     - pm with the drawn DAC, not 0.3 pF, on INN: 53.4° at ff_hot, 53.2° at ff 1.08 V 70 C
     - minor
     - Cin, 0.4 pF from INN to VREF in kaudet_cfb (doc/failures.md, 54): 57.5° and 57.3° (CI run of 0a0b4c7)
     - rows ``integrator_pm_dac``, ``integrator_pm_ff_low_supply``, ``integrator_pm_ff_cold``
   * - F22
     - Parts of N+ active outside NWell 22.3 to 26.4 um from a substrate tie in kaudet_bias, kaudet_ota and kaudet_dac (LU.b, 20 um), passed by the kit's per-polygon deck
     - serious
     - A tie beside every 20 um element, MN9 in two halves, a tie strip along any section with a device over 30 um long (doc/failures.md, 55): 14.3 um at most
     - a scratch KLayout reading, not in CI; DRC and LVS of ``signoff/kaudet_core.toml``
