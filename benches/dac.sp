* dac bench: DC sweep of all 64 codes of kaudet_dac with the half cell on, levels -31.5 .. +31.5 LSB.
* kaudet_bias feeds ib_dac from a 1 uA IBIAS. inn is held at VREF + 1 mV (0.371 V, the OTA's
* offset stand-in) and dump at VREF = 0.370 V, each by a source through 1 kohm; the current into
* inn is measured at its source. Control lines: VDDD levels through 1 kohm, decoded from a code
* index source that the loop below steps (one operating point per code).
* Stand-ins (stated): the OTA's bias pin as a source at VDDA - 0.5 V through 10 kohm; the
* detector's irep mirror diode as a source at VDDA - 0.4 V through 10 kohm.
* Figures: step_max_pa (largest |step| between adjacent levels, across zero too), lsb_pa (average
* step), fs_pa (the larger |current| at the two full-scale codes), and the DAC's supply current.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15
Vdda vdda 0 {vdd}
Vdac vddac 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 1u
Vota ota_s 0 {vdd-0.5}
Rota ota_s ib_ota 10k
Vrep rep_s 0 {vdd-0.4}
Rrep rep_s irep 10k
Vinn inn_s 0 0.371
Rinn inn_s inn 1k
Vdump dump_s 0 0.370
Rdump dump_s dump 1k
* code index k = 0..63 swept by a DC source: level -31.5 + k LSB; k >= 32: sign = 1 (pMOS to inn),
* magnitude m = k - 32; k < 32: sign = 0 (nMOS to inn), m = 31 - k; the half cell is always on.
Vidx idx 0 0
Bk kr 0 V = floor(v(idx) + 0.5)
Bpos pos 0 V = v(kr) > 31.5 ? 1 : 0
Bm mag 0 V = v(pos) > 0.5 ? v(kr) - 32 : 31 - v(kr)
Bb4 bit4 0 V = floor(v(mag)/16 + 0.001) - 2*floor(v(mag)/32 + 0.001)
Bb3 bit3 0 V = floor(v(mag)/8 + 0.001) - 2*floor(v(mag)/16 + 0.001)
Bb2 bit2 0 V = floor(v(mag)/4 + 0.001) - 2*floor(v(mag)/8 + 0.001)
Bb1 bit1 0 V = floor(v(mag)/2 + 0.001) - 2*floor(v(mag)/4 + 0.001)
Bb0 bit0 0 V = floor(v(mag)/1 + 0.001) - 2*floor(v(mag)/2 + 0.001)
Bp4 sp4_s 0 V = v(vddd)*v(bit4)*v(pos)
Bp3 sp3_s 0 V = v(vddd)*v(bit3)*v(pos)
Bp2 sp2_s 0 V = v(vddd)*v(bit2)*v(pos)
Bp1 sp1_s 0 V = v(vddd)*v(bit1)*v(pos)
Bp0 sp0_s 0 V = v(vddd)*v(bit0)*v(pos)
Bph sph_s 0 V = v(vddd)*v(pos)
Bn4 sn4_s 0 V = v(vddd)*v(bit4)*(1 - v(pos))
Bn3 sn3_s 0 V = v(vddd)*v(bit3)*(1 - v(pos))
Bn2 sn2_s 0 V = v(vddd)*v(bit2)*(1 - v(pos))
Bn1 sn1_s 0 V = v(vddd)*v(bit1)*(1 - v(pos))
Bn0 sn0_s 0 V = v(vddd)*v(bit0)*(1 - v(pos))
Bnh snh_s 0 V = v(vddd)*(1 - v(pos))
Rp4 sp4_s sp4 1k
Rp3 sp3_s sp3 1k
Rp2 sp2_s sp2 1k
Rp1 sp1_s sp1 1k
Rp0 sp0_s sp0 1k
Rph sph_s sph 1k
Rn4 sn4_s sn4 1k
Rn3 sn3_s sn3 1k
Rn2 sn2_s sn2 1k
Rn1 sn1_s sn1 1k
Rn0 sn0_s sn0 1k
Rnh snh_s snh 1k
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
Xdac inn dump ib_dac sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh vddac vddd 0 kaudet_dac
.control
set num_threads=1
let lev = vector(64)
let idd = vector(64)
let k = 0
while k < 64
  alter vidx dc = $&k
  op
  let lev[k] = i(vinn)
  let idd[k] = -i(vdac)
  destroy
  let k = k + 1
end
let st = vector(63)
let j = 0
let smax = 0
while j < 63
  let st[j] = lev[j+1] - lev[j]
  if abs(st[j]) > smax
    let smax = abs(st[j])
  end
  let j = j + 1
end
let lsb = (lev[63] - lev[0])/63
let dnl = st/lsb - 1
let dnlmax = 0
let j = 0
while j < 63
  if abs(dnl[j]) > dnlmax
    let dnlmax = abs(dnl[j])
  end
  let j = j + 1
end
let fsp = abs(lev[63])
let fsn = abs(lev[0])
let fs = fsp
if fsn > fsp
  let fs = fsn
end
let step_max_pa = smax*1e12
let lsb_pa = lsb*1e12
let fs_pa = fs*1e12
let fs_pos_pa = fsp*1e12
let fs_neg_pa = fsn*1e12
let zero_step_pa = st[31]*1e12
let idd_ua = idd[63]*1e6
echo "step_max_pa = $&step_max_pa"
echo "lsb_pa = $&lsb_pa"
echo "fs_pa = $&fs_pa"
echo "fs_pos_pa = $&fs_pos_pa"
echo "fs_neg_pa = $&fs_neg_pa"
echo "zero_step_pa = $&zero_step_pa"
echo "dnl_max_lsb = $&dnlmax"
echo "idd_ua = $&idd_ua"
let levpa = lev*1e12
print levpa > dac_levels.txt
.endc
.end
