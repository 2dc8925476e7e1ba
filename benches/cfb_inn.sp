* cfb_inn: static current into INN by block, integrating
.option gmin=1e-15
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref vr0 0 0.375
Rref vr0 vref 1k
Vdet vdet 0 0.375
Ib ibias 0 1u
* OTA and cfb inn pins through ammeters, phi low
Xota vref inn_o out 0 ibias vdda vddd 0 kaudet_ota
Vao inn inn_o 0
Xcfb inn_c out 0 vref vddd 0 kaudet_cfb
Vac inn inn_c 0
* DC loop, bench inductor
Ldc out inn 1e9
Var inn inn_r 0
* stand-ins for the detector and the DAC
XRdet inn_r vdet 0 rhigh w=0.5u l=135u b=9
XCdac inn 0 cparasitic c=0.3p
XCL out 0 cap_cmim w=18.2u l=18.2u
.control
set num_threads=1
op
let io = -i(vao)*1e12
let ic = -i(vac)*1e12
let il = i(ldc)*1e12
let vos = (v(inn)-v(vref))*1e3
echo "i_ota_pa = $&io"
echo "i_cfb_pa = $&ic"
echo "i_ldc_pa = $&il"
echo "vinn_mv = $&vos"
let ir = i(var)*1e12
echo "i_rdet_pa = $&ir"
let iv = i(vdet)*1e12
echo "i_vdet_pa = $&iv"
.endc
.end
