* KAUDET span bench: dark current from the readout's offset over the DAC's full scale, one seed a run
*
* DC operating points of the integrator's input node with the real blocks: bias, detector, OTA,
* Cf with its reset switch closed (PHI_R high: the OTA in unity feedback, as in the reset phase),
* DAC, comparator as OUT's load. VDET = VREF, as in the model's seeded runs.
*   vos_mv   = V(INN) - V(VREF) with the DAC off (the OTA's offset, with every static current into INN)
*   rdet     = 1 mV / change of the detector current for VDET moved by +-0.5 mV
*   ifs_p/n  = current moved from the dump to INN at code +31.5 / -31.5 (change of the dump current)
*   dark_fs  = (V(INN) - V(VDET)) / R_det over the full scale in the direction that cancels it, signed:
*              positive when the DAC must source (INN above VDET draws current out of INN)

Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1
Vref vref_s 0 0.37
Rref vref_s VREF 1k
* VDET at VREF through 1 kohm; the source is also the ammeter of the detector's current
Vdet vdet_s 0 0.37
Rdet vdet_s VDET 1k
Ibias 0 IBIAS 1u
Ribias IBIAS 0 1G
* reset phase: PHI_R high; CLK low (the comparator idle)
Vphi phi 0 {vddd}
Vclk clk 0 0
* DAC control lines: every pMOS group on one node, every nMOS group on another
Vsp sp_s 0 0
Rsp sp_s spa 1k
Vsn sn_s 0 0
Rsn sn_s sna 1k

Xbias IBIAS ib_ota ib_dac irep VDDA 0 kaudet_bias
Xdet INN VDET irep VDDA 0 kaudet_det
Xota VREF INN OUT phi ib_ota VDDA VDDD 0 kaudet_ota
Xcfb INN OUT phi VREF VDDD 0 kaudet_cfb
Xdac INN dump ib_dac IBIAS spa spa spa spa spa spa sna sna sna sna sna sna VDDA VDDD 0 kaudet_dac
* the dump returns to VREF through an ammeter
Vdump dump VREF 0
Xcmp OUT VREF clk q VDDA 0 kaudet_cmp
XCout OUT 0 cap_cmim w=18.26u l=18.26u
* Starting guesses for each sweep's first operating point: the reset loop at VREF and vh at
* its level. With vh's pMOS follower and the redrawn core most seeds' first points failed
* gmin and source stepping and fell to ngspice's slow transient operating point
* (doc/failures.md, 46). A guess moves no converged point.
.nodeset v(INN)=0.37 v(OUT)=0.37 v(xdac.vh)=0.78

.option gmin=1e-15 reltol=1e-5 abstol=1e-16
.control
set num_threads=1
* DC sweeps, not separate ops: each point starts from the last, where a fresh op after
* moving VDET by 0.5 mV lost its way in gmin stepping (a tt seed in CI).
* each sweep makes a new plot: carry values across as variables
* a sweep that stopped short leaves fewer points: runs_ok = 0, and no figure is printed
set runs_ok = 1
dc vdet 0.3695 0.3705 0.0005
* the lines below read its three points, so a short one ends the run here
if length(v(inn)) lt 3
  echo "span: the VDET sweep stopped short, so the deck prints no figure"
  quit 1
end
let vos = v(inn)[1] - v(vref)[1]
let vdd_det = v(inn)[1] - v(vdet)[1]
let idump0 = i(vdump)[1]
let vl = v(vddd)[1]
let rdet = 1e-3 / abs(i(vdet)[0] - i(vdet)[2])
let stp = vl / 12
set vos_v = $&vos
set vdd_det_v = $&vdd_det
set idump0_v = $&idump0
set vl_v = $&vl
set rdet_v = $&rdet
set stp_v = $&stp
* code +31.5: every pMOS group to INN, swept up to the logic supply of this corner
dc vsp 0 $vl_v $stp_v
let n = length(v(spa))
if abs(v(sp_s)[n-1] - $vl_v) < 1e-4
  let ifs_p = abs(i(vdump)[n-1] - ($idump0_v))
  set ifs_p_v = $&ifs_p
else
  echo "span: the positive full-scale sweep stopped short"
  set runs_ok = 0
  set ifs_p_v = 0
end
alter vsp dc = 0
* code -31.5: every nMOS group to INN
dc vsn 0 $vl_v $stp_v
let n = length(v(sna))
if abs(v(sn_s)[n-1] - $vl_v) < 1e-4
  let ifs_n = abs(i(vdump)[n-1] - ($idump0_v))
else
  echo "span: the negative full-scale sweep stopped short"
  set runs_ok = 0
  let ifs_n = 0
end
let ifs_p = ($ifs_p_v)
let idark = ($vdd_det_v) / ($rdet_v)
if idark > 0
  let dark_fs = idark / ifs_p
else
  let dark_fs = idark / ifs_n
end
let vos_mv = ($vos_v) * 1e3
let rdet_mohm = ($rdet_v) * 1e-6
let ifs_p_pa = ifs_p * 1e12
let ifs_n_pa = ifs_n * 1e12
let idark_pa = idark * 1e12
if $runs_ok eq 1
  echo "vos_mv = $&vos_mv"
  echo "rdet_mohm = $&rdet_mohm"
  echo "ifs_p_pa = $&ifs_p_pa"
  echo "ifs_n_pa = $&ifs_n_pa"
  echo "idark_pa = $&idark_pa"
  echo "dark_fs = $&dark_fs"
else
  echo "span: a sweep stopped short, so the deck prints no figure"
end
.endc
.end
