* noise: readout current noise at INN against the detector's, an estimate from .noise
* ngspice has no periodic noise and its devices are silent in a transient, so we estimate
* the clocked circuit's noise from .noise with the switch open.

Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1
Vref vref_s 0 0.37
Rref vref_s VREF 1k
Cref VREF 0 10p
Ibias 0 IBIAS 1u
Ribias IBIAS 0 1G
* switch open (PHI_R low), comparator idle (CLK low)
Vphi phi 0 0
Vclk clk 0 0
* DAC control lines, shared by both copies
Vsp sp_s 0 0
Rsp sp_s spa 1k
Vsn sn_s 0 0
Rsn sn_s sna 1k

* ---- copy A, the real detector, for g_ds0
Vdeta vdeta_s 0 0.37 ac 1
Rdeta vdeta_s VDETA 1k
Xbiasa IBIAS iba_ota iba_dac irepa VDDA 0 kaudet_bias
Xdeta INNA VDETA irepa VDDA 0 kaudet_det
Xotaa VREF INNA OUTA phi iba_ota VDDA VDDD 0 kaudet_ota
Xcfba INNA OUTA phi VREF VDDD 0 kaudet_cfb
Xdaca INNA VREF iba_dac IBIAS spa spa spa spa spa spa sna sna sna sna sna sna VDDA VDDD 0 kaudet_dac
Xcmpa OUTA VREF clk qa VDDA 0 kaudet_cmp
XCouta OUTA 0 cap_cmim w=18.26u l=18.26u
* DC loop, an open in the band (0.6 Tohm at 100 Hz against Cf's 16 Gohm)
La OUTA INNA 1G

* ---- copy B, a noiseless 1/g_ds0 for the detector
* own IBIAS, so the copies share no bias noise
Ibiasb 0 IBIASB 1u
Ribiasb IBIASB 0 1G noisy=0
Vdetb VDETB 0 0.37
Rdetb INNB VDETB 4Meg noisy=0
Xbiasb IBIASB ibb_ota ibb_dac irepb VDDA 0 kaudet_bias
Rrepb irepb 0 1Meg noisy=0
Xotab VREF INNB OUTB phi ibb_ota VDDA VDDD 0 kaudet_ota
Xcfbb INNB OUTB phi VREF VDDD 0 kaudet_cfb
Xdacb INNB VREF ibb_dac IBIASB spa spa spa spa spa spa sna sna sna sna sna sna VDDA VDDD 0 kaudet_dac
Xcmpb OUTB VREF clk qb VDDA 0 kaudet_cmp
XCoutb OUTB 0 cap_cmim w=18.26u l=18.26u
Lb OUTB INNB 1G
Iinb 0 INNB dc 0 ac 0
* this corner's absolute temperature, for 4kTg
Btk tk 0 V = temper + 273.15
Rtk tk 0 1G noisy=0

.option sparse
.control
set num_threads=1
* g_ds0, AC current through VDET at 100 Hz
ac lin 1 100 100
let gv = mean(mag(i(vdeta)))
set g_v = $&gv
let rd = 1 / gv
set rd_v = $&rd
alter rdetb = $rd_v
op
let vl = v(vddd)
set vl_v = $&vl
let tkv = v(tk)
set tk_v = $&tkv
* code +31.5 LSB
alter vsp dc = $vl_v
alter vsn dc = 0
noise v(outb) iinb dec 50 100 5.6k
let rp = inoise_total
set rp_v = $&rp
* code -31.5 LSB
alter vsp dc = 0
alter vsn dc = $vl_v
noise v(outb) iinb dec 50 100 5.6k
let rn = inoise_total
let rp = ($rp_v)
let kb = 1.380649e-23
* detector thermal noise at V_DS = 0 (EKV, thesis section 2.1.3)
let det = sqrt(4 * kb * ($tk_v) * ($g_v) * 5500)
let readout = rp
if rn > rp
  let readout = rn
end
* the worse code
let ratio = readout / det
let readout_fa = readout * 1e15
let detector_fa = det * 1e15
let readout_pos_fa = rp * 1e15
let readout_neg_fa = rn * 1e15
let rdet_mohm = ($rd_v) * 1e-6
echo "ratio = $&ratio"
echo "readout_fa = $&readout_fa"
echo "detector_fa = $&detector_fa"
echo "readout_pos_fa = $&readout_pos_fa"
echo "readout_neg_fa = $&readout_neg_fa"
echo "rdet_mohm = $&rdet_mohm"
.endc
.end
