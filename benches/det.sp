* det bench: R_det of kaudet_det at V_DS = 0
.option gmin=1e-15
Vdda vdda 0 {vdd}
Vddet vddet 0 {vdd}
Ibias vdda ibias 1u
* OTA bias pin stand-in
Vota ota_s 0 {vdd-0.5}
Rota ota_s ib_ota 10k
* DAC reference diode stand-in
Vdacr dac_s 0 {vdd-0.35}
Rdacr dac_s ib_dac 10k
Vref vref 0 0.37
* ANT and VDET at VREF, 1 Hz AC on ANT
Vant ant vref dc 0 ac 1
Vdet vdet vref 0
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
Xdet ant vdet irep vddet 0 kaudet_det
.control
set num_threads=1
op
let vgs = v(xdet.g) - v(vdet)
let vgr = v(xdet.r) - v(vdet)
let idd_det_ua = -i(vddet)*1e6
let idd_bias_ua = -i(vdda)*1e6
let irep_na = -i(vddet)*1e9/2
let ant_dark_pa = i(vant)*1e12
echo "vgs = $&vgs"
echo "vgs_replica = $&vgr"
echo "idd_ua = $&idd_det_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "irep_na = $&irep_na"
echo "ant_dark_pa = $&ant_dark_pa"
ac lin 1 1 1
let gds = real(i(vant))
let rdet_mohm = 1e-6/abs(gds)
echo "rdet_mohm = $&rdet_mohm"
.endc
.end
