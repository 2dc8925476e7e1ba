* span bench: the dark current the OTA's offset drives through R_det, over the DAC's full scale
* Reset phase (PHI_R high) with the real blocks, VDET = VREF. dark_fs is the dark current over
* the full scale that cancels it, positive when the DAC must source.

Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1
Vref vref_s 0 0.37
Rref vref_s VREF 1k
* One DC sweep of the index k (source Vk) walks every condition in turn, so each point
* starts from the one before and only k = 0 needs a fresh operating point (doc/failures.md, 46):
*   k = 0, 1, 2    VDET = VREF - 0.5, + 0, + 0.5 mV   (R_det; k = 1 gives vos and the dump's
*                  current at code 0)
*   k = 3 to 15    every pMOS group's line from 0 to VDDD in 12 steps (code +31.5 at k = 15)
*   k = 15 to 27   back to 0
*   k = 27 to 39   every nMOS group's line from 0 to VDDD (code -31.5 at k = 39)
Vk k 0 0
* VDET at VREF through 1 kohm; Vdet is the ammeter of the detector's current
Bdet vdet_b 0 V = 0.37 + pwl(v(k), -1,-0.5m, 0,-0.5m, 1,0, 2,0.5m, 3,0, 40,0)
Vdet vdet_b vdet_s 0
Rdet vdet_s VDET 1k
Ibias 0 IBIAS 1u
Ribias IBIAS 0 1G
* reset phase: PHI_R high; CLK low (the comparator idle)
Vphi phi 0 {vddd}
Vclk clk 0 0
* DAC control lines: every pMOS group on one node, every nMOS group on another
Bsp sp_s 0 V = pwl(v(k), -1,0, 3,0, 15,{vddd}, 27,0, 40,0)
Rsp sp_s spa 1k
Bsn sn_s 0 V = pwl(v(k), -1,0, 27,0, 39,{vddd}, 40,{vddd})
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
* Starting guesses for the sweep's first operating point: the reset loop at VREF and vh at
* its level (doc/failures.md, 46). A guess moves no converged point.
.nodeset v(INN)=0.37 v(OUT)=0.37 v(xdac.vh)=0.78

* abstol 10 fA, a thousandth of the 10 pA scale of the smallest figure (R_det's 0.25 nA
* change, the dark current); at 0.1 fA most seeds' points failed Newton and gmin stepping
* (doc/failures.md, 46)
* KLU: 169 s -> 38 s on tt seed 1, figures within 0.1% (doc/failures.md, 48)
.option gmin=1e-15 reltol=1e-5 abstol=1e-14 klu
.control
set num_threads=1
dc vk 0 39 1
* a sweep that stopped short leaves fewer points, and the deck prints no figure (R24)
if length(v(inn)) lt 40
  echo "span: the sweep stopped short, so the deck prints no figure"
  quit 1
end
let vos_mv = (v(inn)[1] - v(vref)[1])*1e3
let rdet = 1e-3 / abs(i(vdet)[0] - i(vdet)[2])
let idump0 = i(vdump)[1]
let ifs_p = abs(i(vdump)[15] - idump0)
let ifs_n = abs(i(vdump)[39] - idump0)
let idark = (v(inn)[1] - v(vdet)[1]) / rdet
if idark > 0
  let dark_fs = idark / ifs_p
else
  let dark_fs = idark / ifs_n
end
let rdet_mohm = rdet * 1e-6
let ifs_p_pa = ifs_p * 1e12
let ifs_n_pa = ifs_n * 1e12
let idark_pa = idark * 1e12
echo "vos_mv = $&vos_mv"
echo "rdet_mohm = $&rdet_mohm"
echo "ifs_p_pa = $&ifs_p_pa"
echo "ifs_n_pa = $&ifs_n_pa"
echo "idark_pa = $&idark_pa"
echo "dark_fs = $&dark_fs"
.endc
.end
