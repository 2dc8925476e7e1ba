# Design failures and their fixes

Each entry: what failed, in which run, the cause and the fix. Newest last.


All entries below come from schematic (transistor) simulations of the first circuit, at the
corner named, in the block's own bench under `benches/`.

## Detector (kaudet_det)

1. **R_det 8.7 Mohm at tt with a plain diode replica** (det bench, tt; limit 3.0 to 6.0).
   Cause: the replica nFET, a diode at V_DS = V_GS, sat at a V_DS where drain-induced barrier
   lowering raised its current against the detector's at V_DS = 0, so the gate it set was too
   low. Fix: a self-cascode replica (two stacked devices, the lower one at small V_DS), which
   copies the detector's V_DS ≈ 0 condition: 4.12 / 3.71 / 4.25 Mohm at tt / ss_cold / ff_hot.

## OTA, Cf and reset switch (kaudet_ota, kaudet_cfb)

2. **No output headroom with the output near VREF + 0.5 V** (ota_swing bench, ss_cold). Cause:
   the folded cascode's output common mode drove the second stage's gate too close to its
   source. Fix: a level-shift source follower (MN8) between the first stage and the common
   source stage.
3. **Wide-swing mirror in triode** (ota_op bench, ss_cold). Cause: the fixed cascode bias did
   not track the mirror's V_GS over corners. Fix: a self-biased cascode mirror.
4. **Phase margin short from the mirror pole** (pm bench, ff_hot). Cause: large mirror devices
   MP3/MP4 put a pole near the unity-gain frequency. Fix: smaller MP3/MP4 and Cc from 2.4 to
   4.7 pF: pm_deg 64.2 / 65.4 / 60.5 at tt / ss_cold / ff_hot (limit 55).
5. **Gate leakage into INN** (ota_leak bench, ff_hot). Cause: a long, wide input pair with thin
   gate oxide tunnels tens of pA into INN. Fix: a shorter input pair (150 um / 1.5 um): 18.7 /
   7.4 / 35 pA at tt / ss_cold / ff_hot, inside the 50 pA budget of static INN currents.
6. **Reset pedestal spread** (cfb_sw bench). Cause: the T-switch's outer devices opened
   together, so channel charge split unpredictably. Fix: the inner device MS2 opens first; the
   pedestal is at most 0.47 mV (limit 1 mV).
7. **Dummy and switch leakage into INN** (cfb_inn bench, ff_hot). Cause: oversized MS2 and its
   dummy. Fix: smaller MS2 (0.8 um) and dummy (0.42 um): 9.2 pA at ff_hot.

20. **Phase margin 52.6° in the integrating loop at tt** (pm bench, first sizing of the
   25 MHz OTA). Cause: with 0.64 uA cascode legs the mirror's pole-zero pair sat near 0.6 MHz,
   inside the 1.7 MHz crossovers; a fast mirror needs small devices whose flicker breaks the
   noise row. Fix: a slow mirror, MP3 and MP4 12/18 um with a 5 pF pMOS capacitor on its gate
   (pole 100 to 126 kHz, a decade below both crossovers): 63.8 to 65.7° integrating.
21. **A0 82.6 dB at ff_hot** (pm bench). Cause: o1 = Vgs8 + Vgs6 fell to 0.34 V and left the
   output cascode MN4 and the follower's sink MN9 in triode. Fix: a narrower MN6 (10/1 um) and
   MN8 (2/1 um) lift o1 to 0.45 V: 93.2 dB.
22. **MP3 and MP4 in triode after their overdrive was cut to 0.15 V** (ota_op deck, every
   corner). Cause: the self-biased cascode leaves MP3 only Vsg3 - Vsg9 of drain-source
   voltage. Fix: MP9 and MP10 40 um wide with bulk on source; the margin is 5 to 20 mV, equal
   in both halves.
23. **f_u 24.9 MHz at ss 1.08 V 70 C with wcs capacitors** (pm deck at the crossing ss_hot;
   25.2 MHz at ff_wcs_hot). Fix: Cc from 11.5 to 11 um square: f_u at least 27.1 MHz at every
   crossing.
36. **Reset pedestal 1.05 mV at tt and 3.2 mV at ff_hot on the drawn OTA** (cfb_sw deck on
   the extraction, 1e369f4; budget 1 mV; schematic -0.19 to -0.25 mV). Cause: the OTA's
   phase lines, which drive Cx's switch and its tracking switches, ran from the links at the
   cell's left edge to devices at the far ends of their rows, beside pm (24 fF from phib to
   pm) and, through the links, beside out (5 fF from phi). With the schematic OTA and the
   extracted Cf and switch the pedestal was -0.21 mV; removing only the phase lines'
   couplings to pm took it to 0.00 mV, and only those to out, to 0.56 mV. Fix: the
   phase-driven devices (MIN, MI2N, MSXN, MSTN, MSXP, MSTP, MIP, MI2P) first in their rows,
   beside the links, and the phase links in their own group 2.8 um clear of the others:
   -0.26 / -0.20 / -0.34 mV at tt / ss_cold / ff_hot. The pm bench then gives 60.9 / 61.7 /
   60.7 deg (62.5 / 63.1 / 62.3 before) and f_u 34.3 / 34.1 / 33.0 MHz. The row
   cfb_pedestal in signoff/kaudet_core.toml now holds the budget on the extraction; putting
   MSXP and MSTP back at the end of their row is the planted layout fault (1.12 mV at tt,
   2.47 mV at ff_hot).

## DAC (kaudet_dac)

8. **Reference diode unsaturated in weak inversion** (dac bench, ss_cold). Cause: at 25 nA the
   diode-connected reference ran at a V_DS too small against its unit copies, so the copies
   and the reference saw different V_DS. Fix: regulated (cascoded) unit sources.
9. **Gate tunnelling in 2 um-wide unit elements** (dac bench, ff_hot). Cause: the gate current
   of large-area elements was a visible fraction of a 25 pA unit. Fix: 0.5 um-wide elements,
   long channels.
10. **25 nA nMOS copy with a V_DS error** (dac bench, ss_cold). Cause: the plain nMOS copy of
   the reference current ran at a different V_DS. Fix: a self-cascode copy.
11. **The smallest nMOS groups did nothing at ff_hot** (dac bench, ff_hot: step_max_pa 106
   against 44, DNL 3.47 LSB). Cause: gate tunnelling in the nMOS steering switches. An
   sg13_lv_nmos 0.3/0.2 um switch that is on, gate at VDDD (1.32 V) over a channel at VREF,
   tunnels 26.6 pA into its channel at ff 70 C, about one unit, so each nMOS group delivered
   a unit less and bit 0 and the half cell almost nothing. Fix: nMOS 0.15/0.13 um switches
   whose gates swing between 0 and vh = VREF + V_GS of a matched diode fed 25 nA, so an on
   switch has 0.28 to 0.5 V across its oxide. The same cell with its units left out moves inn
   by at most 0.036 pA over all codes at ff_hot (row dac_code_leak), and step_max_pa is 28.9 /
   25.3 / 23.8 pA at ff_hot / tt / ss_cold.
29. **vh collapsed** (dac bench, ff_hot, first cut of the switch drive). Cause: the vh
   inverters' thin-oxide pull-downs leak 2 to 3 nA each at V_GS = 0 whatever their length,
   and twelve of them drained vh's 25 nA; vh sat at 0.30 V, below VREF. Fix: thick-oxide
   sg13_hv_nmos pull-downs (2 pA off at ff_hot).
30. **DAC still off 150 us after a 1 us supply ramp** (startup bench, tt). Cause: the unit
   gates gp and gn carry tens of pF and were charged by 25 nA; gp is also pulled up with
   VDDA through the n-well. Fix: 1 uA gate diodes (kaudet_bias's ib_dac 1:1) and 0.3 pF servo
   poles: settled within 5% 29 to 40 us after the ramp at every corner, loop margins above
   70 degrees. The DAC now draws 2.2 uA from VDDA where the architecture budgeted 0.2 uA.
31. **Silent operating-point failures in the dac bench** (ss_cold at code +9.5 LSB, a 927 pA
   step; one tt seed with 68 pA into the unitless cell). Cause: gmin and source stepping
   failed and ngspice kept the unconverged values. Fix: each code gets its own operating
   point, checked (vh and gn not collapsed, under 5 pA in the unitless cell) and redone with
   gmin 1e-14 then 1e-13; the bench prints op_retries and op_failed and no figures when a
   point fails three times. One DC sweep instead took over 15 minutes a corner.
32. **DAC noise 21.2 fA/rtHz at the positive full scale** (dac_noise deck, tt; budget 20,
   15.1 at the negative full scale). Cause: the kit's pMOS model has a thermal-noise
   coefficient of 1.85 (the nMOS 1.0), applied in weak inversion too: one pMOS gives 1.38
   times shot noise, flat from 100 Hz to 10 kHz, at 3 to 70 pA, so 31.5 pMOS units cannot
   reach 20 fA/rtHz at any LSB of 23 pA or more. Attempts: units from 36 to 108 um^2 (21.2
   to 21.4: the excess was never flicker); units in moderate inversion (single-device test:
   2 to 5 times shot above 1 kHz, rejected). Attempt 3 (branch dac_noise, 631b440, schematic
   only): nMOS-set source units, stacks of eight 0.5/28 um elements from xp to the group
   nodes, their gate gp driven by an nMOS follower, the reference's source at dump. It gives
   15.3 fA/rtHz at the positive full scale and keeps every DAC row at tt, ss_cold and ff_hot,
   but the positive LSB now spans 22.9 to 27.9 pA (0.34 pA inside the floor at ss_cold, 0.39
   pA inside the ceiling at ff_hot), since a single element's current moves 3 to 4% per
   100 mV of V_DS and the reference's V_DS runs from 0.48 to 0.16 V over the corners; the
   positive LSB also moves 4% per mV of V(inn) - V(dump), and the source side needs a switch
   per unit. We did not draw it in this stop. A reference held at a replica of VREF by an
   amplifier would remove the V_DS spread; that is the next step. The pixel's readout noise
   row is met (README); the budget line stays open in signoff/pending.
33. **The drawn DAC settled 74 to 114 us after a 1 us supply ramp** (startup bench on the
   extraction, every corner; limit 50 us, 31 to 40 us on the schematic). Cause, read from
   the waveforms: the layout script linked every net's tracks right of the whole cell, so
   each switch gate line carried 0.4 pF and vh's 25 nA took 40 us to charge the lines of the
   switches that were on; and xp, the pMOS servo's node, carried 0.76 pF of wiring beside its
   0.3 pF pole capacitor (each reference row had drain and source bars of its own, 0.35 um
   apart). While gn waits for the gate diodes, MPR drives xp up, and the 25 nA sink then
   slews it back for 30 us. Fix: links beside the sections, vh fed 200 nA, reference rows
   alternately upside down so that two rows share each bar (xp 0.35 pF), no xp pole
   capacitor, MSP l = 40 um, 2 uA in both gate diodes, and xp's 25 nA sink as a chain of
   bias elements on IBIAS (a new DAC port), which is there from the ramp instead of 15 us
   after it. The full scale now settles in 37 to 42 us at tt, ss_cold, ff_hot and every
   crossing, and the pMOS loop keeps 58 to 62 degrees with the extraction's loads. Tried on
   the way: rows 3 um apart instead of sharing bars (57 us at tt), MSP l = 20 um (48.5 us at
   ss_cold but 50 degrees), a 0.3 pF capacitor from xp to ib_dac (53 us at ss_hot) and a
   diode clamp on xp (it took half the reference current). Before the IBIAS sink the
   crossing ss 1.08 V 70 C still missed with 53.5 us. A chain of ten elements, the ratio's
   count, gave 7% less than the IBIAS diode at xp's lower V_DS; the chain has nine.
35. **DRC and LVS errors while redrawing the DAC** (kaudet_core.toml, drc and lvs only, while
   mending note 33). Each was seen once and mended before any bench ran on the layout:
   - Reference rows flipped by swapping their bars ran the first source column up past the
     gate contact (M1.b, and a short from vsp to ib_dac). Fix: an upside-down row also has
     its gate strap and contact below.
   - MNH drawn as one device of eight 0.15 um fingers broke M1.b and M2.b between the
     dogbone contacts. Fix: eight separate devices.
   - The bias row with four 20 um elements between ties broke LU.b. Fix: a tie every two
     (now a tie beside every element, note 55).
   - MPC3 as eight 40 um fingers made its section 330 um wide, into the gate diodes' column,
     and the diodes' rows, grown to 80 elements, rose into the sections' height: their tracks
     shorted ib_dac to sp1 and sp2. Fix: MPC3 among the gate diodes, the diodes' nets linked
     between the nMOS array and the diodes, and an array bus never joins a gate diode's track.
   - Two tracks of one net 0.6 um apart on one link left a 0.2 um notch between their via
     pads (M2.b, M3.b). Fix: one pad over both.
   - An array bus that joined the nearest track of its net could land a via among its own
     rows (M2.b with the upright reference rows). Fix: it joins the nearest track above its
     last row.

## Comparator and delay cell (kaudet_cmp, kaudet_nov)

12. **Kickback into OUT and VREF** (cmp bench, tt). Cause: the StrongARM's regeneration coupled
   straight back into its inputs. Fix: 100 kohm rhigh and 0.6 pF input filters.
13. **Offset sigma 5.2 mV in the first sizing** (cmp bench, 5 seeds, tt; budget 1.5 mV). Cause:
   a small input pair. Fix: a larger input pair: 0.95 / 0.79 / 1.2 mV over 5 seeds at tt /
   ss_cold / ff_hot.
14. **A stiff clock node stopped the cmp bench** (timestep too small). Cause: an ideal edge
   straight onto the clock gate. Fix: the bench drives CLK through 50 ohm with 2 ns edges.
15. **Unequal rise and fall delays in the delay cell** (nov bench, tt: 0.51 / 0.35 us). Cause:
   the Schmitt trigger's feedback devices set unequal trip points. Fix: P3 0.22 um, N3 0.4 um:
   0.50 / 0.43 us at tt.

19. **The cmp bench stopped at three crossings** (cmp bench with 20 seeds: 2 seeds at ss 1.08 V
   70 C, one at ff 1.32 V 0 C, one at ff with wcs passives 70 C; 'timestep too small' 32 ns
   after a rising edge, in the latch's regeneration). Cause: the same as note 16, Newton
   failing once on a long step into a regenerative moment with the kit's OSDI models. Fix: a
   step-limit source in the bench with corners 1 ns apart from 5 ns before to 60 ns after each
   rising edge. All 20 seeds then run at the seven crossings and at tt, ss_cold and ff_hot.

24. **The pixel bench stopped without delay-cell windows** (pixel bench, tt, with the Schmitt
   delay cell: 'timestep too small' at 250.481 us, 19 ns before the cell switched). Cause: the
   Schmitt trigger flips within a few ns at the end of a slow RC ramp; ngspice takes one long
   step across the flip, Newton fails, and ngspice's OSDI loader retries from the failed
   iterate (it reads the previous right-hand side and makes no prediction). Fix: note 26.
25. **nov_dev stopped once it drove its real loads** (kaudet_cfb on PHI_R, the logic's input
   buffer on SCLK, the supply through 1 ohm: ss_cold at 220.72 us and tt 1.32 V
   at 30.444 us, even with a 10 ns maximum step). Cause and fix: as note 24; the two-second
   deck reproduces the stop.
26. **Delay cell without hysteresis** (the recorded attempt at note 16's cause). The Schmitt
   trigger's feedback pair is removed, the stage is a long-channel inverter, the RC capacitor
   grows to 1.22 pF and 4.5 um of cap_cmim on the inverter's output gives it an edge of about
   100 ns at ff_hot. t_d is 0.23 to 0.79 us over the three corners and seven crossings
   (budget 0.2 to 1 us), and the pixel bench runs to its end everywhere with no delay-cell
   windows, in about 5.5 min a corner instead of 11.5. The price: no hysteresis, so a
   disturbance on the ramp near the trip point could give a double edge; the figure script
   fails a run with other than one PHI_R edge after each CLK edge (review table, F3).

## Whole pixel (benches/pixel.sp)

16. **'Timestep too small' at a clock edge** (pixel bench: tt at 360.4 us in one run and at
   1850.46 us in CI; in later tries at every corner, at the moment the delay cell or the
   comparator switches). What the runs showed: the stop comes just as the delay cell's
   high-gain stage starts to move after a step of 50 to 70 ns; the step is then cut down to
   ngspice's floor (2.5e-19 s). It is deterministic for one deck, and a small change (another
   device size, option or corner) moves it to another edge or removes it: Newton's iteration
   fails once on the long step and no shorter step converges afterwards. Read in ngspice's
   transient loop (not tested further): a retry starts from the failed iterate, which the
   kit's OSDI models take as their previous solution, while ngspice's own models predict from
   their stored states. Tried without success, one at a time:
   the logic's co-simulation replaced by buffers or removed (still stops: not the logic); the
   d_cosim delay 10 or 200 ns (back at 10 ns); the input bridges' delay; reltol 1e-3, 1e-4; abstol, vntol,
   chgtol, itl4 = 100, trtol, xtrtol, pivrel, KLU, cshunt, maxord 1, trap; tmax 100 ns;
   supply decoupling; the Schmitt trigger's feedback removed (then t_d at ff_hot falls to
   0.17 us, under the 0.2 us budget); a weaker PHI_R buffer; the reset dummy removed; 5 and
   10 ns steps near the edges. What holds: steps of 0.25 ns (ss_cold, whole bench, 22 min)
   near each switching moment, set by a step-limit source in the bench
   (`scripts/gen_steps.py`, generated into build/pixel/). The bench uses 0.5 ns steps
   from 120 ns before to 40 ns after the delay cell's t_d at the run's corner, and 1 ns for
   60 ns after CLK rises: the whole bench then completes at tt, ss_cold and ff_hot (CI run,
   about 13 min a corner, in parallel). The stop is a property of the simulation, not of the
   circuit, and a later change to any block could bring it back at another edge: the step
   windows must then follow the delay cell's t_d. Later: per-condition tables picked by supply
   and temperature gave the crossing ff 1.08 V 70 C the slow corner's windows, and it stopped
   (R17); keyed on the run's process and passives too, the tables held, and a condition with
   no table stopped the run on purpose (ss 1.08 V 70 C, a failed run). The recorded attempt at
   the cause (note 26) then removed the delay-cell windows; the comparator's remain.
17. **Signal step 24% low** (pixel bench, tt: 0.34 V for 500 pA; window 0.3825 to 0.5175 V).
   Cause: while OUT ramps, INN is not a virtual ground. For a Miller OTA the input error is
   V_err = (dV_OUT/dt)/ω_u; the detector's channel, R_det ≈ 4 Mohm from INN to VDET, takes
   back V_err/R_det, a fraction 1/(1 + ω_u R_det C_f) of the signal. The run shows INN
   stepping 0.44 mV down while 500 pA flows and staying there while OUT ramps at 3.9 mV/us:
   ω_u = 8.8e6 rad/s (f_u 1.4 MHz), ω_u R_det C_f = 3.5, loss 22%. The plan's budget counted
   the OTA's DC gain only (R10). Fix (part 2): ω_u R_det C_f ≥ 50 at R_det = 3 Mohm, i.e.
   f_u ≥ 27 MHz, with the reset loop's margin kept; the power row (60 uW) leaves room (the
   pixel draws about 17 uW at tt). Fixed by the OTA's rework (notes 20 to 23): f_u 32 to 42 MHz
   while integrating; the pixel bench then reads 0.435 V at tt on the extracted core.

27. **Signal frame 2 us short** (pixel bench, every corner). The radiation went off at 948 us
   but the frame is read until CLK rises at 950 us; even an ideal integrator read 0.438 V.
   Fix: the radiation turns on and off inside the resets (852 and 952 us, 1852 and 1952 us),
   and the figure script fails a run whose radiation misses any part of a signal frame's
   window or touches a dark or sign frame (tests in tests/test_pixel_figures.py).
28. **The figure script's PHI_R check tripped at start-up** (pixel bench, ss_cold). While the
   supplies ramp, PHI_R follows them to 0.65 V and falls back. The check was too strict; the
   reset is closed and RST_N holds the logic then. Fix: PHI_R edges before CLK's first rising
   edge are left out, with a test.

## Benches

18. **Noise bench stopped with 'indexing a scalar (g)'** (noise bench, tt, in CI). Cause: the
   one-point AC sweep gave a scalar, and the deck indexed it. Fix: the deck takes the mean of
   the magnitude; the bench then ran (ratio 0.483 at tt).
34. **The span bench hung on one seed** (CI run of 09d458e, tt seed 11). The first operating
   point converged, but the next one, after VDET moved by 0.5 mV, failed gmin and source
   stepping with a singular matrix on two of the extracted OTA's nets, and ngspice's
   transient operating point was still running 25 minutes later. Fix: each measurement is
   a DC sweep (VDET over +-0.5 mV, then each DAC control line up to the logic supply), so
   each point starts from the last; the bench checks that each sweep reached its end. Seed 1
   gives the same figures as before within 0.1%, and seed 11 now runs.
37. **CI took 36 min 42 s against its 30** (.ci/run on a clean clone of 6ba62d2). Cause: each
   of the dac bench's 65 operating points a run first tried a direct solve, up to 100
   iterations that never converged on the drawn DAC (1,084 devices), before gmin stepping;
   23 dac runs in kaudet.toml and 3 in kaudet_core.toml spent a third of their time there,
   and kaudet_core.toml ran only after kaudet.toml. Tried: one DC sweep over the codes with
   the control lines moving linearly from code to code (about 300 iterations a point, slower
   than the operating points), a transient stepping through the codes (3.3 s a code against
   2.7 s, with errors of 0.05 to 0.2 pA), and node sets from a typical run (fewer iterations
   at tt, more at ss_cold and ff_hot). Fix: noopiter in the dac bench (4.5 to 3.0 min a run
   at tt, every figure the same), and the two configurations side by side in .ci/run: CI
   took 22 min 35 s on a clean clone of 6ef4097.
38. **The pixel bench took 34 min a corner beside the other runs** (CI run of a1bd983 for the
   drawn core's review: kaudet.toml 39 min 39 s, .ci/run 40 min 6 s). Cause: each accepted
   time point costs about 31 ms, since the extracted core has 1,263 devices (1,058 of them in
   the DAC) and 2,722 capacitors, and the 200 ns maximum step forced about 420 points into
   each 80 us of integration where OUT only ramps (40,318 points a run at tt, 21.5 min
   alone). Fix: a 1 us maximum step and the KLU solver (KLU alone 19.1 min): 14.1 min at tt,
   and every figure within 0.01 mV and 0.1 ns of the 200 ns run. KLU breaks .noise here,
   which the pixel bench does not run.
39. **The startup bench stopped at tt with vh's pMOS follower** (startup, tt, schematic, after
   4b6f139). The 1 us ramp's run stopped with 'timestep too small' at 8.32 us, as vh rose
   through 0.35 V on a 0.23 us step. The nMOS diode before it followed the same path and
   passed, so it was Newton's luck on a long step, not the circuit. ss_cold and ff_hot passed.
   With the deck's 1 us runs limited to 0.1 us steps (a scratch copy) every run reached its end
   at tt, settled = 1, full scale 807 / 795 pA at 20 / 34 us. Fix: the 1 us ramp's runs take
   steps of at most 0.1 us.
40. **MS1's off current draws on VREF while OUT sits near VSS** (kaudet_cfb, one .op, phi low,
   INN at 0.37 V). With OUT at 10 mV MS1 sits at V_GS = 0 with 0.36 V across it, and MS3
   carries its current from VREF to OUT. That is 2.65 nA at ff_hot and 68 pA at tt, falling
   to 0.19 nA at OUT = 0.1 V and 6 pA at 0.2 V. OUT sits there when the dark current drives
   it down with the DAC off (RST_N low, the sign frame; 7 mV above VSS at ff_hot, R25), not
   after DONE, where the bound is 1 nA. A column of 128 pixels would draw 0.34 uA then. Fix: none
   yet. A longer MS1 or a gate below VSS would cut it, but each moves the pedestal.

41. **The cmp bench stopped, or its latch flipped, at the delay cell's switching** (cmp bench
   with the comparator clocked through kaudet_nov, schematic, tt with 20 seeds at 27, 0 and
   70 C: 23 of 60 runs stopped with 'timestep too small' about 10 ns before PHI_R rose,
   10.50 to 10.59 us; with a 10 ns maximum step three of 12 still stopped, and seed 19 read
   decided_ok = 0 because its SR latch flipped at 220.39 us, with every input static, just as
   the delay cell began to switch after CLK fell). Cause: as note 16, Newton fails once on a
   long step into a switching moment with the kit's OSDI models, and the retry, from the
   failed iterate, can land a bistable node on its other state. Fix: the bench builds its
   step-limit PWL in .control, 1 ns corners from 5 ns before to 1.1 us after each CLK rising
   edge and from 0.15 to 1.1 us after each falling edge (the whole t_d range); the failing
   seeds then run, and seed 19 decides right.
42. **The pixel bench stopped at the comparator's precharge** (pixel bench, ss_cold, schematic,
   new clocking: 'timestep too small' at 250.785 us, as PHI_R rose t_d after CLK). Cause: as
   note 41; the comparator's precharge now comes at the delay cell's switching. Fix:
   `scripts/gen_steps.py` adds a window of 1 ns corners from 0.15 to 1.1 us after each CLK
   rising edge, over the whole t_d range so that it holds at every corner and crossing
   (951 more corners a frame).
43. **The frame started 3.09 mV off VREF at ff_hot** (pixel bench, ff_hot, schematic, 4b6f139's
   clocking; review R19). Cause: the comparator was clocked by CLK, so its precharge kick
   (21 mV on OUT and 2.7 mV on VREF in the cmp bench at ff_hot) came t_d = 0.235 us before
   PHI_R fell, and the reset loop had not settled it. Fix: kaudet_nov makes the comparator's
   clock, CLK while PHI_R is still low, so the precharge comes when PHI_R rises, about 10 us
   before it falls: OUT − VREF 20 ns before each falling PHI_R edge reads −0.086 mV at ff_hot
   and −0.004 mV at tt.
45. **DRC, LVS and a short while redrawing the core by rule** (kaudet_core.toml, drc and
   `signoff extract` only, while mending review R22). Each was seen once and mended before
   any bench ran on the layout:
   - The INN pins of kaudet_cfb and kaudet_ota were open: their Metal2 stubs down to the
     bottom edge had a via at the pin but none at INN's track. Fix: a via at both ends.
   - The guard rings' VSS stubs in kaudet_cfb and kaudet_dac came 0.05 um from the first
     device's INN stub (M2.b, M3.b). Fix: the stub leaves at the ring's inner corner.
   - The mirror MP3/MP4 with a dummy next to each end device and no tie between them put
     the end devices more than 20 um from a well tie (LU.a). Fix: a tie between each dummy
     and its neighbour (DTATBTBTATD).
   - In kaudet_dac vh and gn were one net: vh's via on its link beside the gate diodes landed
     on gn's track of the last MNGT row, which runs past that link (also an M3.b error),
     after the steering section had grown by two tracks. Fix: the sections start 1.7 um
     above the arrays instead of 2.0, so that no via of a section's track lands within
     0.5 um of a gate diode track. The tracks of the two stacks are on unrelated grids, so a
     change to either can bring this back; DRC's M3.b finds it.
44. **Precharge windows over the whole t_d range doubled the pixel bench** (pixel bench, tt,
   extracted core with the old DAC drawing: 44 min against 14 with the comparator's windows
   alone). Cause: 951 corners a frame, 26,600 more time points at 31 ms each. Tried: a short
   pre-run to the first CLK edge that reads t_d and then places narrow windows for the main
   run (the d_cosim logic does not start again for a second transient in one ngspice process:
   'mismatched XSPICE/co-simulator input counts: 3/0', and the run hung), the same windows
   altered into the PWL while the run was paused (ngspice sets a PWL's breakpoints when the
   transient starts, so they were ignored), and a 10 MHz sine on its own capacitor whose
   amplitude followed the delay cell's st swing (the truncation-error control took far
   shorter steps than 1 ns: ss_cold on the schematic passed 16 min before we stopped it).
   Fix: `scripts/gen_steps.py` writes a window of t_d - 100 ns to t_d + 50 ns for each of the
   specification's supplies, picked in the deck by `.if` on vdd, and the figure script fails
   a run whose PHI_R rises outside it. A crossing needs its own entry (R17's rule).
46. **The span bench's operating points fail on most seeds** (CI run of 6c3a15c on a clean
   clone, tt seeds: 8 of the first 10 fell to ngspice's transient operating point after gmin
   and source stepping failed, and ran past 20 minutes, where a seed took about 4 minutes
   before). The first sweep's point converges on some seeds, and each later `dc` starts again
   from nothing. Cause not found: the changes since the last good run are vh's pMOS follower
   (R20) and the redrawn OTA, Cf and DAC (R22). Tried on seed 2's deck: a node set for vh
   alone (no help), gminsteps and srcsteps of 200 (no help), node sets for INN, OUT and vh
   (the first point converged, the second sweep's first point still failed gmin stepping).
   The CI run of 97b0095 then ran 78 min, 12 of 20 span seeds stopped by signoff's time-out.
   Cause: the deck's abstol of 0.1 fA: with it, seed 2's one-sweep deck still fell to the
   transient operating point; with 10 fA and nothing else changed it converged at every
   point (other values were not tried). Fix: one DC
   sweep of an index source walks VDET's three points, the pMOS lines up and down and the
   nMOS lines up (B-sources on the index), so only its first point starts from nothing, and
   abstol is 10 fA, a thousandth of the smallest figure's scale. Seed 2 ran in 132 s with no
   transient operating point.
47. **A cmp seed stopped just before its first edge** (CI run of 97b0095, cmp bench at ss_cold,
   0 °C, seed 9 and one more: 'timestep too small' at 9.99968 us, trouble at xnov.clkb). Cause:
   the decision run's operating point put the SR latch at its balanced point (qi 0.529 V, qib
   0.541 V), which fell over just before the clock edge. A .nodeset of qi low was lost in
   gmin stepping (qi still 0.529 V). Fix: `.ic` holds qi low and qib high while the operating
   point is found, and only then; seed 9 now runs (offset 0.160 mV, decided_ok 1). The CI run
   of c887ded then stopped two ff_hot seeds at 0 C (5 and 16) at 210.018 us, in the third
   decision's regeneration, and seed 5 stopped there again when run alone. Tried on seed 5:
   itl4 = 100 (stopped), and reltol 1e-5, trapezoidal integration or chgtol 1e-16 (each ran).
   A second run at reltol 1e-5 inside the deck after a stop gave figures, but signoff voids a
   run whose log holds an ngspice error, as it should. Fix: reltol 1e-5 for the whole deck.
   All 103 cmp runs of CI ran (`signoff sim signoff/kaudet.toml cmp`, 28 s a run on
   average); the tt seeds' offsets moved by at most 3 uV.
48. **CI took 37 min 17 s against its 30** (.ci/run on a clean clone of c887ded, 283 core
   minutes on 8 cores). Run time by bench: cmp 95 min (103 runs), dac 71 (23), pixel 58 (3),
   span 49 (20). Causes: each cmp bisection run went on to 11.5 us, through 1,100 short steps
   over the delay cell's switching, to read q; the span bench ran on ngspice's default
   solver; the dac bench solved each code from nothing. Fixes, each with the figures
   unchanged: the bisection reads q at 10.15 us, when the latch holds the decision and before
   the precharge (tt: 55 -> 24 s a run, offset the same to 5 digits; 28 s on average over
   CI's 103 runs with note 47's reltol); KLU in the span bench
   (tt seed 1: 169 -> 38 s); one DC sweep over the codes first in the dac bench, with an
   operating point only for a code whose point fails the checks (tt: 175 -> 126 s, every
   figure the same). KLU in the dac bench was slower (its sweep and its operating points
   both past 290 s, stopped). The next CI run (1b54173, 41 min 34 s with helpers' runs
   beside it, 229 core minutes) voided one dac seed: its sweep's 13th point failed gmin and
   source stepping, and ngspice's error voids the run even where the deck goes on with an
   operating point. Every point of the sweep had needed gmin stepping too. We took the sweep
   out again (the operating points have run every seed of every CI run since note 37), and
   moved the offset rows at the temperature ends (80 runs) to a `cmp_trip` bench: the cmp
   bench's fixture and bisection in shared include files, without the decision and kick
   runs, which only the nominal rows read.
49. **The model's first cut: three failures** (model bench, tt, on the model's branch). The
   INN deck with the DAC in place and INN and OUT held fell to a transient operating point at
   every point (the OTA now holds INN through 10 Mohm and the DAC runs in its own deck). The
   model ended one code off at tt's -1.5 mV case, error_mv 22.2 mV, without the reset
   switch's 0.21 mV pedestal (the INN deck now measures it). An ngspice note split a figure's
   line in 3 of 20 seeds (figures are now read from stdout alone). Details in doc/sweeps.md.
50. **The model's bench would take CI past 30 minutes** (model bench runs, commits f7b9c8a
   and earlier). 60 seeded runs of about 65 s and three whole-pixel comparisons of 11 to 14
   min add about 105 core minutes to the 172 of the CI run of e7a524e. Not mended: the bench
   entry waits in commit f7b9c8a, and signoff/pending says so. Cheaper seeded decks (the
   DAC deck takes 40 to 45 s of the 65 on the extracted DAC) are the next step.
51. **The model's bench still did not fit CI's 30 minutes** (note 50). Where the time went, at
   tt on the extracted DAC: each of the model DAC deck's 13 operating points took about 420
   Newton iterations, nearly all in gmin stepping whose failed steps cost 50 iterations each;
   the model's comparator deck read each bisection run after the precharge. Tried on the
   model's DAC deck (tt, seed 1): a DC sweep that ramps each switch line up and down in 0.1 V
   steps, so that each point starts from the last (17,694 iterations against 5,512: the
   points where a switch turns over still fell to gmin stepping); source stepping alone
   (1,233 iterations, but on the dac bench it failed every point); gmin divided by 2, 3, 4,
   5 or 6 a step instead of 10 (2,379, 2,056, 4,019, 4,045, 4,258 iterations); the same with
   itl2 = 20 or 30. Fix: `option gminfactor=3` in the dac bench and the model's DAC deck.
   Seven dac runs side by side (tt, ss_cold, ff_hot, tt seeds 1 to 4) took 863 s against
   1,191, one of them slower (seed 2: 157 against 123 s), every figure within 2e-4 LSB. The
   model's bisection now reads q 150 ns after CLK rises, as the cmp bench does, with the same
   offsets. A seeded model run took 33 s against 62. The comparator's 20 offset seeds at tt
   moved from the cmp bench to cmp_trip (the same fixture and bisection, 11 s a run against
   27). The span bench's sweep was not faster with gminfactor 3 (4 seeds, 122 against 128 s).
52. **CI took 30 min 46 s against its 30** (.ci/run on a clean clone of 877b7a0, with the
   model's bench: every row met but dac_noise, all four faults caught; 230 core minutes on 8
   cores, the model 74 of them, the pixel bench 61, the dac bench 51). Cause, found in the
   model's pixel deck at tt: 24,248 of its 29,016 time points were steps under 2 ns, about
   1,450 a frame where the step-limit windows force only 210 corners. After each PWL corner
   ngspice cuts its next step to a tenth of the distance to the next corner and its order to
   one, so a corner every 1 ns gave about four time points a ns. The XSPICE logic also sets
   trtol to 1; trtol 15 and 30 left the run unchanged to the bit. Fix: the windows' corners
   sit 2 ns apart in `scripts/gen_steps.py`, the cmp fixture and the model's comparator deck,
   and the comparator bisection stops after 12 runs (4.9 uV) instead of 16 (0.3 uV). The
   model's pixel deck took 21,738 points against 29,016, with every code the same and each
   residual within 4 uV. The pixel bench took 35,174 against 42,223 at tt, with every printed
   figure the same to the digits printed but one at 1e-6. All 100 cmp_trip runs ran, each
   offset within 4.1 uV. The cmp bench decided at every corner, its decision times within
   0.05 ns and its kicks within 0.01 mV. The model's 60 seeded runs ran, each residual within
   0.1 uV and each comparator offset within one 31 uV bisection step.
53. **CI took 33 min 2 s against its 30** (.ci/run on a clean clone of 7d427f5, 255 core
   minutes on 8 cores: the model 77, the pixel bench 65, the dac bench 61). Cause: the drawn
   DAC's 1,051 devices, in every DAC and pixel simulation. Tried: one 224 um device for each
   nMOS unit instead of eight 28 um elements in series (the nMOS LSB read 63 pA against 25:
   the kit's model does not scale a 224 um channel like eight 28 um ones, so the units stay
   chains of the reference's element); spice3 gmin stepping in 12 to 24 decades (every point
   failed), source stepping first (no faster), and a transient through the 65 codes held 0.1
   or 1 ms each (25,000 iterations against 17,000, levels still moving by up to 18 pA); no
   step windows at all (the model's deck stopped at ss_cold at 850.786 us, PHI_R's rise). Fix:
   MPC1, MNGB and MNGT as eight wide elements each instead of 80 narrow ones (MPG keeps its
   80, which MPC2 and MPC3 copy), sized so that gn stays within -6 to +10 mV of the old diode
   over corners, 835 devices in the DAC: DRC and LVS pass, the DAC's figures move by at most
   0.8% (the nMOS LSB at ff_hot), start-up and both servo loops as before; and the pixel's
   step-window corners 4 ns apart. The dac bench at tt took 163 s against 182 side by side.
   The pixel bench ran every corner in 711 to 725 s and the model's deck in 423 to 433 s with
   six runs side by side (the CI run of 7d427f5: about 1,300 s and 760 s with eight or
   more). At tt the pixel's figures match the run of 7d427f5 to 3 uV. At ff_hot the
   short-reset calibration, a near tie, now ends one code higher (code 6, residual -14.8 pA
   against +12.8 pA; dark step 14.4 mV against 12.5). At ss_cold the dark step reads 8.45 mV
   against 9.05; that run's codes were not kept, so they were not compared.
54. **Integrator phase margin 53.4° at ff_hot with the drawn DAC on INN** (pm bench, extracted
   OTA, Cf and switch, DAC and bias, with the detector and INN's wire load in place of the
   bench's 0.3 pF stand-in: 55.6° at tt, 57.8° at ss_cold, and at the crossings 53.2° at
   ff 1.08 V 70 C, 54.2° at ff 1.32 V 0 C and 54.1° at ss with bcs passives at 0 C; limit
   55°). The lowest loop is the integrating one with every unit at the dump and OUT at
   VREF + 0.45 V; either half cell alone reads 0.7 to 1.4° more, and the reset loop 60.9° at
   ff_hot. Cause: the drawn DAC puts 90 fF on INN with every unit at the dump and 124 and
   148 fF with a half cell on, where the stand-in put 300 fF. The feedback factor rose and
   the loop's crossover moved from 1.42 to 1.66 MHz at ff_hot, where the OTA already lags
   27° beyond its dominant pole. Most of that lag is the fold nodes' poles: the cascodes MN3
   and MN4 carry 0.64 uA in weak inversion (16.5 uS), and the extraction puts 82 and 103 fF
   of wiring on fa and fb. With those wiring capacitors taken out of the extracted netlist
   the margin read 57.3°. The second stage at 1.5 and 2 times its current read 53.3 and
   52.8° (its pole is not the limit), and Rz two and three times longer 53.3 and 53.6°.
   Tried with an ideal capacitor from INN to VSS at ff_hot: 0.2, 0.4 and 0.6 pF gave 55.7,
   57.5 and 59.0° in the integrating loop, and 59.8, 58.7 and 57.6° in the reset loop at the
   source array's full scale, whose switch pole the capacitor moves down. Fix: Cin, 0.4 pF of
   cap_cmim (32.8 by 8.1 um) from INN to VREF in kaudet_cfb, drawn beside Cf with its top
   plate on INN's track. It takes the feedback factor from 0.13 to 0.09 at tt and the
   crossover at ff_hot from 1.66 to 1.24 MHz, whatever the DAC's state. The pm bench then
   reads 59.4 / 61.6 / 57.6° at tt / ss_cold / ff_hot, 57.4 to 61.1° at the seven crossings,
   and the reset loop 58.4° at ff_hot, its lowest. The pedestal (cfb_sw, -0.21 / -0.27 /
   +0.13 mV) and the pixel bench's signal step (0.440 / 0.400 / 0.488 V) read as before, the
   readout noise 0.4677 against 0.4674 at tt, the dark step 11.3 / 8.4 / 14.3 mV against
   11.3 / 8.4 / 14.4, and the planted layout fault is still caught (1.52 and 3.69 mV at tt
   and ff_hot, 0.70 mV at ss_cold).
   The pm bench now solves 14 operating points of the drawn DAC a run, about 70 s at ff_hot
   against 12 s with the stand-in. KLU, 20 points a decade and the reset loop at the source
   array's full scale alone took a quarter off, with every margin within 0.07° at the ten
   corners and crossings. With every unit at the dump the reset loop had read 0.75 and 0.96°
   more at tt and ff_hot and 0.005° less at ss_cold. Source stepping alone would have taken
   more off but failed its operating point in 22 of those 30 runs. The CI run of 57c235b
   took 44 min 56 s (the pm bench 6 core minutes in each configuration), against 21 min 52 s
   for cbad112. `make pixel` in fresh clones of 57c235b and 22bb262, side by side, took
   21 min 42 s and 21 min 59 s, where cbad112's had taken 14 min 9 s, so most of that is the
   machine's speed on the day. Not mended in this issue.
55. **N+ active more than 20 um from a substrate tie** (issue 21, on e157545: a per-point
   reading of LU.b, which signoff's DRC does not make). The kit's LU.b deck flags an
   N+ active polygon only if no part of it lies within 20 um of a tie, so long elements
   passed with their far parts 22.3 um (kaudet_bias mirror, two 20 um elements between
   ties), 23.3 um (kaudet_ota MN9, two 20 um fingers, ties at its ends), 22.4 um (MN1/MN2
   row, two elements between ties) and 26.4 um (kaudet_dac MNGT, eight 10 um fingers, one
   tie at its end) from a tie. Fix: a tie beside every 20 um element in the bias mirror and
   the MN1/MN2 row, MN9 in two halves with a tie between, and the tie strip along a
   section whenever a device is over 30 um long. The largest distance, read with a scratch
   KLayout script outside the project, is now 14.3 um; that reading is not a CI check.
