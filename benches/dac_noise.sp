* dac_noise: DAC current noise into inn at both full-scale codes
.option sparse gmin=1e-15
Vdda vdda 0 {vdd}
Vdac vddac 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias dc 1u ac 0
Vota ota_s 0 {vdd-0.5}
Rota ota_s ib_ota 10k
Vrep rep_s 0 {vdd-0.4}
Rrep rep_s irep 10k
Vinn inn_s 0 0.371
* inn held, its current read 1 V per pA
Vsense inn_s inn 0
Hout out 0 Vsense 1e12
Vdump dump_s 0 0.370
Rdump dump_s dump 1k
Vp p 0 {vddd}
Vn n 0 0
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
Xdac inn dump ib_dac ibias p p p p p p n n n n n n vddac vddd 0 kaudet_dac
.control
set num_threads=1
op
let vddd_v = v(vddd)
set vddd_level = "$&vddd_v"
noise v(out) Ibias dec 20 100 5600 1
setplot noise2
let pos_rms_fa = onoise_total*1e3
let pos_dens = pos_rms_fa/sqrt(5500)
echo "fs_pos_rms_fa = $&pos_rms_fa"
echo "fs_pos_fa_rthz = $&pos_dens"
print all > noise_pos_contrib.txt
alter vp dc = 0
alter vn dc = $vddd_level
noise v(out) Ibias dec 20 100 5600 1
setplot noise4
let neg_rms_fa = onoise_total*1e3
let neg_dens = neg_rms_fa/sqrt(5500)
echo "fs_neg_rms_fa = $&neg_rms_fa"
echo "fs_neg_fa_rthz = $&neg_dens"
let worst = noise2.pos_dens
if neg_dens > noise2.pos_dens
  let worst = neg_dens
end
echo "noise_fa_rthz = $&worst"
print all > noise_neg_contrib.txt
.endc
.end
