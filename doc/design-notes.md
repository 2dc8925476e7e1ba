# KAUDET design notes

These notes explain how the pixel works and why its blocks look the way they do. They hold the
derivations that used to sit in the netlists' comments. The comments now keep a short label
beside each device, and point here for the longer story. The limits themselves are in the
specification and the locked limits files, and the measured figures in the README and
`doc/design_review.rst`, so we quote a figure here only where it explains a choice.

## The design

One pixel reads a 300 GHz FET detector with a charge-sensitive integrator (100 fF feedback
capacitor, a 100 us frame that integrates for about 90 us). At start-up a successive
approximation search trims a sign-magnitude current DAC, which cancels at the integrator input
the dark current that the OTA's offset drives through the detector channel. The pixel then
raises DONE and integrates the detector's self-mixing current alone.

| Pin | Function |
|---|---|
| VDDA, VDDD, VSS | analog supply, logic supply, ground and substrate |
| VREF | integrator reference and the DAC's dump, shared by a column later |
| VDET | detector source, shared by a column later |
| IBIAS | 1 uA bias current, shared by a column later |
| CLK | frame clock, high during the reset phase |
| RST_N | active-low reset, restarts calibration whenever it falls |
| ANT | detector drain and integrator input (INN) |
| OUT | integrator output |
| DONE, SAT | search finished, magnitude ended at full scale |
| CODE5 to CODE0 | the DAC code, CODE5 the sign (1 sources current into INN) |

| Cell | What it does |
|---|---|
| kaudet_bias | mirrors IBIAS to the OTA, the DAC and the detector replica |
| kaudet_det | detector nFET with its current-biased replica gate bias |
| kaudet_ota | pMOS-input folded cascode and common-source stage, Miller compensated |
| kaudet_cfb | Cf, the input capacitor Cin and the reset switch with a charge-injection dummy |
| kaudet_dac | sign-magnitude steered current DAC, 31.5 LSB a side |
| kaudet_cmp | StrongARM comparator with an SR latch |
| kaudet_nov | delays CLK by t_d into PHI_R and SCLK, and makes the comparator's clock |
| kaudet_logic | simulation view of `rtl/kaudet_sar.sv` with kit buffers on its pins |

`ip/kaudet_pixel.sp` wires these together. The bench's radiation model injects its current
between ANT and VDET.

## Normal operation

Each frame starts when CLK rises. At that edge the comparator decides OUT against VREF, at the
end of the integration. The delay cell raises PHI_R and SCLK t_d later, so the decision is
latched before the integrator is reset and the DAC code changes inside the reset phase. CLK
falls 10 us after it rose, and PHI_R falls t_d after that, which starts the next integration.

The search runs on SCLK's rising edges after RST_N is released.

| SCLK edge after release | What the logic does |
|---|---|
| 1 | arms the search only, as the frame it ends was partly integrated with the old code |
| 2 | takes the sign from cmp (that frame was integrated with the DAC off) and tries magnitude 10000 in that polarity |
| 3 to 7 | decide magnitude bits 4 to 0, keeping the trial bit while cmp still equals the sign, and try the next bit |
| 7 | also turns the half-LSB cell on and raises DONE, and SAT if the magnitude is 31 |

cmp = 1 means OUT above VREF, so net current was drawn out of the integrator input and the DAC
must source it (sign 1). Keeping a bit while cmp equals the sign adds current in the same
direction. The half cell moves the output from a bin edge to the bin centre. The code holds
until RST_N falls, and RST_N low at any time, mid-search too, turns the DAC off and clears
DONE and SAT. d_cosim maps the module's ports by their declaration order, so that order must
stay as `ip/kaudet_logic.sp` lists it.

## Detector and its replica bias

The detector is one sg13_lv nFET, 2 um by 0.13 um, with its drain on ANT near VREF and its
source on VDET, so it sits at V_DS = 0. The minimum length keeps the gate-channel RC and the
plasma-wave roll-off above 300 GHz. The 2 um width divides sigma(Vth) by sqrt(2) against a
1 um gate (7.6 mV instead of 10.8 mV at an Avt of 3.9 mV um).

We want R_det to be set by a current and not by Vth or mobility. In weak inversion a device's
forward current is I = I_S exp((V_P - V_S)/U_T), and the detector at V_DS = 0 has a channel
conductance g_ds0 = I_S,det exp((V_P - V_S)/U_T) / U_T. A replica made of the detector's own
finger, on the same source VDET and body, carries I_rep and sets the gate voltage. Both share
the exponential, so

    R_det = (U_T / I_rep) (W/L)_rep / (W/L)_det

and Vth and mobility drop out. R_det follows U_T / I_rep, so it rises with temperature and
falls with the replica current, and the replica's source must sit on the detector's own
source for the ratio to hold.

A plain diode replica read 8.7 Mohm at tt (doc/failures.md, 1). The diode sits at V_DS = V_GS,
where drain-induced barrier lowering raises its current against the detector's at V_DS = 0.
We made the replica a self-cascode instead. MRB, four detector fingers, sits under MRT, ten
fingers, on a common gate. In weak inversion the pair acts as one device of
(W/L)_eq = 4 x 10 / (4 + 10) = 2.86 fingers, and MRB works at V_DS = U_T ln(1 + 10/4), about
32 mV instead of a V_GS of about 0.25 V. So the short channel's DIBL hardly enters MRB, and
MRT's enters with weight 4/14.

By the formula R_det = 25.9 mV / 25 nA x 2.86 = 2.96 Mohm. The det bench reads 4.12 Mohm at
tt, 3.71 at ss_cold and 4.25 at ff_hot, and the span and noise sums use that reading. We have
not broken the 1.39 ratio down.

| Part | Size | Why |
|---|---|---|
| XRG, gate isolation | rhigh 0.5 x 40 um, about 110 kohm | carries the replica's gate voltage to g with no DC current and isolates the antenna-driven gate from the low-impedance replica node. Gate leakage under 1 pA moves g by under 0.1 mV |
| XMP1, XMP2, I_rep mirror | 4 um / 10 um | 40 um2 for about 1.5% sigma(I), and a long L against CLM between the diode (V_SD about 0.4 V) and the output (about 0.6 V) |
| kaudet_bias, irep | ten elements in series | 25 nA from the 1 uA IBIAS, so the cell draws 50 nA from VDDA |

On kit devices `m` is honoured and the kit scales the mismatch draw by 1/sqrt(m W L), as
separate fingers would average. We use it on kit devices, as in the replica, and never on a
subcircuit of our own.

## Integrator

### OTA

The OTA is a pMOS-input folded cascode with a self-biased pMOS cascode mirror, a level-shift
follower and an nMOS common-source output stage. kaudet_bias pulls 1 uA out of its ibias pin.

| Branch | Current | Note |
|---|---|---|
| tail, MP5 | 3 uA | |
| folded sinks, MN1 and MN2 | 2.1 uA each | 1.5 uA from the pair and 0.64 uA for the cascode legs |
| cascodes, MN3 and MN4 | 0.64 uA | weak inversion |
| follower, MN8 and its sink MN9 | 2.5 uA | |
| output, MN6 and MP7 | 7 uA | |
| sink bias leg, MPB1 | 0.5 uA | |
| cascode bias and o1 replica legs | 0.27 uA each | |

The input pair is kept from the first circuit. Its 225 um2 a side sets the noise and the
offset, and its 1.5 um length holds gate tunnelling into INN near 35 pA at ff_hot. The folded
sinks are 344 um2 each, since their offset and flicker reach the input scaled by
gm_n/gm_p = 0.66. MN9 is 4:1 of MNB1 by width, but its 8.4 um fingers carry more per um than
MNB1's 4.2 um ones, so it sinks 2.5 uA rather than 2.0 uA.

We put the mirror's pole low on purpose, at 100 to 130 kHz, so that its pole-zero pair lies a
decade below both loops' crossovers. The mirror then carries its half of the signal only at
the frame's frequencies, where f_u = gm1/(2 pi Cc) counts, and the loops cross with gm1/2. A
fast mirror would need small devices whose flicker breaks the noise row. MP3 and MP4 are
216 um2 each at an overdrive of about 0.15 V, and MP9 and MP10 sit in their own wells with
the bulk on the source, which keeps MP3 and MP4 out of triode. The 5 pF pMOS capacitor MCM
sets the pole, and its 1 nA of gate current at ff_hot is 0.15% of the leg.

### Switched compensation

While integrating, Cc (about 0.18 pF) with Rz (about 9.5 kohm, above 1/gm2 at every corner)
compensates the OTA. A fast OTA keeps the integrator's input impedance 1/(omega_u Cf) low, so the detector channel takes
back little of the signal (R11).

The reset loop is harder. With the switch closed, Cf sits in parallel with the switch's R_on
and INN carries about 1.1 pF with Cin, so the feedback factor, near one, has a pole near 15
MHz at ss_cold (the plan counted 2.3 pF and 8 MHz). At 25 MHz no affordable second pole gives
enough phase margin (R15), and a faster switch or a smaller input pair would break the
pedestal, INN-current and noise budgets (R16). So we slow the OTA down while PHI_R is high.
The switch pair MSXN and MSXP joins Cx, about 1.5 pF, to Cc on the compensation node, never on
INN, and the reset loop then crosses near 2 MHz. Without Cx the reset loop has 4 to 12
degrees.

Two timing details make the switching harmless.

- Cx's switch takes its gates through the OTA's own phase inverters, so it opens after the
  cfb switch at the end of the reset.
- While Cx is released, its free plate cx tracks trk, a replica of cz (Vgs6 + Vgs8 at their
  densities, on 0.27 uA), through the tracking switches MSTN and MSTP, a few hundred
  kohm. Cx therefore keeps the charge it had at release, and the next reset starts without a
  jump. At the crossovers this path loads OUT as a resistor.

The switch pair is 1 um / 0.13 um, 7.3 kohm on at tt, small beside Cx's 53 kohm at 2 MHz. The
ota_release bench measures how far the release moves the integrator's start.

### Feedback capacitor and reset switch

Cf is an 8.1 um square of cap_cmim, 98.4 fF of area and 1.3 fF of perimeter. Its top plate is
on INN and its bottom plate, the larger parasitic to the substrate, on the driven OUT.

Cin, 0.4 pF of cap_cmim (32.8 um by 8.1 um) from INN to VREF, sets the integrating loop's
feedback factor. Without it INN carried about 0.66 pF at tt (the input pair, the detector, the
wiring and the DAC), and the DAC's share moves with its state, from 90 fF with every unit at
the dump to 255 fF at the source array's full scale. With every unit at the dump the loop
crossed at 1.66 MHz at ff_hot, where the fold nodes' poles (the weak-inversion cascodes MN3
and MN4 with their wiring) left 53.4 degrees (doc/failures.md, 54). Cin takes the feedback
factor from 0.13 to 0.09 at tt, and the crossover at ff_hot from 1.66 to 1.24 MHz. Its top
plate is on INN, so the bottom plate shields INN from the substrate, and its bottom plate is
on VREF, which INN follows, so a step on VREF puts no charge on Cf through it. It lowers the
reset loop's switch pole too, which leaves that loop 58 degrees at ff_hot. In the frame's band
Cin is 71 Mohm at 5.6 kHz against the detector's 4 Mohm, so the OTA's voltage noise that it
turns into current is small.

The reset switch is a T of nMOS devices, since the signal sits at VREF where a pMOS would not
conduct. MS1 is on the OUT side and MS2 on the INN side. While PHI_R is low, MS3 ties their
middle node to VREF, so MS2 sees only the OTA's offset across it (pA-level leakage into INN at
ff_hot) and MS1's leakage from OUT flows to VREF instead.

At reset release MS2, gated by phi itself, opens first, when the falling phi passes
Vth + VREF. MS1, gated by phid two inverters later, opens when phi passes VDDD/2. While MS2
opens, MS1 still holds the middle node at OUT, so MS1's channel charge never reaches INN. With
both on one gate the pedestal ran from -1.2 mV at ss_cold to +2.3 mV at ff_hot.

| Device | Size | Why |
|---|---|---|
| MS2 | 0.8 um / 0.13 um, about 7.3 kohm at ss_cold | small, since its channel charge is what reaches INN |
| MS1 | 6 um / 0.13 um, about 1 kohm | free to be wide, as its charge goes to OUT and the middle node |
| MD, dummy | 0.42 um, 0.53 of MS2 | set by the pedestal bench for MS2's charge on INN and its gate feedthrough |
| MS3, clamp | minimum | it only holds the middle node |

The pair's R_on is about 8.6 kohm at ss_cold (R8). The dummy's gate sits at VDDD while
integrating and tunnels about 9 pA into INN at ff_hot, which is why MS2 is small.

## Cancelling DAC

The DAC steers units of a pMOS source array and an nMOS sink array either to INN or to a dump
on VREF, and never turns a unit off. Each array has 31 units in binary groups and a half cell.
`scripts/gen_dac.py` writes the netlist, as the arrays are regular.

### Regulated sources

Each array hangs from a source node that a one-transistor servo regulates until the array's
reference carries 25 nA. The units share the reference's gate and source node, so each copies
its share.

- pMOS side. The reference MPR is 173 parallel elements of w=1u l=18u with its gate on ib_dac
  and its source on vsp. Its drain xp is sunk by 25 nA. The servo MSP, gated by xp,
  feeds vsp from VDDA. If MPR carries more than 25 nA, xp rises, MSP conducts less and vsp
  falls until MPR carries 25 nA. A unit is one device six elements long on the same gate and
  source, so the LSB is 25 nA / (173 x 6).
- nMOS side. The reference MNR is 124 parallel elements of w=0.5u l=28u on gn and vsn, fed
  25 nA at xn by a copy of ib_dac (MPC2). The servo MSN, gated by xn, sinks vsn to VSS. A unit
  is eight elements in series, so the LSB is 25 nA / (124 x 8).

| Part | Choice | Why |
|---|---|---|
| bias elements | w=1u l=40u at 25 nA each | long, for matched copies |
| gate diodes MPG and MNGB with MNGT | 2 uA | ib_dac and gn carry every unit's gate, some tens of pF, and must settle within 50 us of a 1 us supply ramp |
| MPG, 80 elements of 1u/40u; MPC1, MNGB and MNGT, eight wide elements each | matched elements only where a copy sets a current | MPC2's 25 nA sets the nMOS LSB and MPC3 feeds vh, so MPG keeps the elements they copy. MPC1 and the nMOS diode only set gn, and the servo sets vsn under it: eight wide elements give gn within −6 to +10 mV of 80 narrow ones over corners (a wide nMOS carries more current per um, so MNGB and MNGT are narrower in total) and take 216 devices out of every DAC simulation (doc/failures.md, 53) |
| xp's sink MNC1 to MNC9 | nine kaudet_bias elements in series on IBIAS | IBIAS is there as soon as the supply, while a sink on gn came up 15 us late and MPR drove xp up meanwhile. Ten, the ratio's count, gave a positive full scale of 725 pA against the negative half's 795 pA at tt |
| MSP | V_SG about 0.67 V, l=40u | at 20 um the loop crossed at 72 kHz with 50 degrees, and at 60 um its gate on xp slowed the start-up |
| xp's pole | no capacitor | its own 0.5 pF (MSP's gate, MPR's drains, wiring) is the dominant pole. With 0.3 pF more the drawn cell's xp overshot at start-up and the full scale took 60 us to settle |
| MSN | V_GS about 0.5 V, l=60u | |
| XCN, 0.3 pF | from xn to VDDA | the servo starts fully on and MNR's large current brings xn down |

The dacloop bench opens both servo loops at their gates and measures them.

### Switch gates and vh

An nMOS switch whose gate sits at VDDD over a channel at VREF tunnels 26 pA at ff_hot
(0.3 um / 0.2 um, measured), more than one unit, and that current changes with the code (R12). We therefore drive the
switches' gates between 0 and a level vh only a few hundred mV above the dump. vh is the dump
plus the V_SG of a pMOS follower, MFH, 2 um / 0.5 um in the VDDA well, on 200 nA from MPC3.
Its V_SG is 0.35, 0.41 and 0.45 V at ff_hot, tt and ss_cold, so an on switch has 0.35 to
0.45 V over its channel instead of a volt and its gate tunnelling into INN stays in the fA
range. The follower's gate is on the dump and its 200 nA goes to VSS, so no bias current flows
into VREF (R20). A 0.2 pF capacitor on vh holds the gate drivers' charge, and the 200 nA
charges the on switches' gate lines, about 1 pF on the drawn cell, within a few us after a
supply ramp.

The switches are minimum nMOS devices, 0.15 um / 0.13 um. Each control line drives an
inverter on VDDD, and two inverters on vh drive the INN switch's gate and the dump switch's
gate in opposite phase. The vh inverters' pull-downs are thick-oxide devices, because a
thin-oxide nMOS at V_GS = 0 leaks 1 to 3 nA at ff_hot whatever its length, and twelve of them
would drain vh's current. Their pull-ups are narrow, long pMOS devices that take little
charge from vh.

## Comparator

The comparator is a pMOS-input StrongARM with an SR latch, on VDDA. q becomes 1 when
inp (OUT) is above inm (VREF) at the rising edge of its clock, and holds until the next rising
edge. It evaluates while its clock is high (R5). An inverter inside the cell makes clkb for
the pMOS tail, and while the clock is low the nMOS reset devices hold both outputs and both
internal nodes at VSS. The pMOS pair takes the 0.35 to 0.4 V common mode with its sources near
VDDA - |Vgs|, and the cell draws current only while it switches.

The tail is small, 0.5 um / 1 um. A small current keeps the pair toward weak inversion, where
gm/I is high, so it integrates a larger differential voltage before the latch engages, and
the latch's and the pair's current-factor mismatch count less at the input. A 4 um / 0.13 um
tail decided in 1.9 ns with sigma(offset) above 3 mV, and 1 um / 0.5 um gave 1.7 mV at ff_hot
over 5 seeds. This one gave 1.2 mV there and about 29 ns at ss_cold for 1 mV.

The input pair's offset comes from Avt(p) = 2.2 mV um. At W L = 14 x 1.4 = 19.6 um2 a side,
sigma(dVth) = sqrt(2) x 2.2 / sqrt(19.6) = 0.70 mV. Gate steps of +10 mV at tt gave the other
devices' input-referred shares, and with their areas they add the following.

| Devices | Share of a gate step | Area | Input-referred sigma |
|---|---|---|---|
| M1, M2, input pair | | 19.6 um2 | 0.70 mV |
| M3, M4, pMOS latch | 0.25 | 4 um2 | 0.40 mV |
| M5, M6, nMOS latch | 0.18 | 12 um2 | 0.29 mV |
| MR3, MR4, drain resets | 0.035 | 1 um2 | 0.19 mV |
| MR1, MR2, output resets | 0.004 | 0.25 um2 | |
| root-sum-square | | | 0.88 mV |

The nMOS latch pair engages early in a pMOS-input StrongARM (share 0.48 at 4 um2), so it is
the larger one. The resets have 90 us to discharge, but their release moments at the clkb
edge differ with their Vth, which is why the drains' resets (share 0.094 at 0.065 um2 in the
first cut) grew to 1 um / 1 um.

Kickback needed input filters. When the tail turns on, the pair's sources jump about 0.6 V
and push about 50 fC through Cgs into each gate. Behind unequal source impedances (OUT with
the OTA and 0.5 pF, VREF with 1 kohm) that common kick became a differential error of tens of
mV within the 1 ns integration, and a 1 mV input decided wrong. Each gate now has its own
0.6 pF cap_cmim behind a 100 kohm rhigh. The kick lands on equal local capacitors as about
60 mV of common mode, both sources are hidden behind tau = 60 ns, far longer than the
decision, and the kick stays off OUT and VREF.

Equal inverters load o1 and o2 alike, which keeps the latch's offset low, and give active-low
set and reset to a NAND SR latch. o2b low sets qi, o1b low resets it, and both high in the
reset phase hold it. Two inverters after qi drive the logic's input and its wire, about
20 fF, in about 1 ns.

## Delay cell

kaudet_nov delays both edges of CLK by t_d to make PHI_R and SCLK. An input inverter drives an
RC of rhigh (0.5 x 160 um, 348 squares, 473 kohm nominal, 355 to 590 kohm over corners) and a
1.22 pF cap_cmim (28.5 um square, +-10%). A slow inverter with 0.5 um channels, which limit
the crowbar current while the ramp passes, turns the ramp back into an edge. t_d is the time
the RC ramp takes to reach that inverter's trip point, so it follows the RC and the trip
point. `scripts/gen_steps.py` lists the rising t_d measured at each corner's supply.

The cell first had a Schmitt trigger. Its regenerative snap, a few ns after a smooth ramp,
made ngspice step across the flip and stop with 'timestep too small' in the pixel bench and in
nov_dev (doc/failures.md, 16, 24 to 26). We removed its feedback pair. The plain inverter
trips lower than the Schmitt trigger did, so the capacitor grew from 0.9 pF to keep t_d in its
budget at ff_hot. A 4.5 um square of cap_cmim on the inverter's output gives st an edge of
about 100 ns at ff_hot, smooth for ngspice's step control. Without hysteresis a disturbance on
the ramp near the trip point could give a double edge. That capacitor slows fast ones, and the
pixel bench's figure script fails a run with other than one PHI_R edge after each CLK edge.

PHI_R's buffer ends in a 2 um / 1 um stage, about 1.5 ns into the reset switches' gates, and
SCLK's buffer drives one logic input and its wire.

### The comparator's clock

The comparator's precharge edge kicks OUT, INN and VREF by millivolts, and the reset loop
needs several hundred ns to settle that. Clocked by CLK itself, the precharge came at CLK's
falling edge, only t_d before PHI_R fell, and the frame started 3.09 mV off VREF at ff_hot
(doc/failures.md, 43, and R19).

So kaudet_nov makes the comparator's clock, cmpclk = NOR(clkb, phi), which is CLK while
PHI_R is still low. cmpclk rises with CLK, the comparator evaluates for t_d, and it is
precharged when PHI_R rises, at the start of the reset and about 10 us before PHI_R falls. We
take phi after its buffer, so the precharge starts after SCLK has risen. The NOR's pMOS devices are in series and twice the width, and
drive the comparator's clock inverter and its wire (about 15 fF) in under 1 ns.

## Logic view

`ip/kaudet_logic.sp` runs the compiled RTL in Icarus through d_cosim, between kit
sg13g2_buf_1 cells on every input and output. The input buffers give the comparator, the delay
cell and the bench a real gate load and threshold. The bridge to digital has one threshold,
0.55 V, so that no input passes through x, which Verilog takes as a second rising edge. 0.55 V
lies near VDDD/2 at every corner (0.54 to 0.66 V), and the buffered inputs swing rail to rail
in well under 1 ns. The 10 ns cosimulation delay is nothing against the 9 us between SCLK and
the next integration. The output buffers' 1.12 um / 0.74 um devices drive one DAC switch gate
pair (under 10 fF) or a 10 fF pin load in under 1 ns.

## Wire loads between the cells

Until the pixel is drawn whole, `ip/kaudet_pixel.sp` carries estimated wire loads on INN, OUT,
VREF, PHI_R and the twelve switch lines, from the floorplan in the README (R21). Per um of the
kit's Metal3, 0.2 um tracks at 0.6 um pitch, Magic gives the following.

| Coupling | fF per um |
|---|---|
| to each VSS shield beside the track | 0.105 |
| to the substrate on an open side | 0.036 |
| to the substrate with shields on both sides | 0.006 |

Past a shield Magic finds no coupling, so every neighbour of these nets is a VSS track and
every load goes to VSS. INN runs between two shields (0.209 fF/um and 0.006 fF/um to the
substrate), and the other nets have one shield and one open side (0.141 fF/um).

## Special cases in simulation

The kit's OSDI models fail Newton's iteration on a long step into a regenerative moment, and
ngspice then stops with 'timestep too small' (doc/failures.md, 16). These are the
workarounds in the decks and cells.

| Where | Workaround | Note |
|---|---|---|
| pixel bench and the model's deck | step-limit sources from `scripts/gen_steps.py`, 4 ns corners after each CLK rising edge and around PHI_R's rise | doc/failures.md, 16, 42, 44, 52 and 53 |
| pixel bench | KLU and a 1 us maximum step | doc/failures.md, 38 |
| startup bench | 0.1 us steps through the 1 us ramp | doc/failures.md, 39 |
| dac bench | noopiter, no transient operating point, and a point redone at a larger gmin unless vh and gn stand clear of collapse and the unitless copy carries under 5 pA | R24 |
| delay cell | no Schmitt trigger | doc/failures.md, 16 and 26 |
| logic view | one bridge threshold | Verilog's 0 to x to 1 counts as two edges |
