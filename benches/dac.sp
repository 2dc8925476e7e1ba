* dac bench: all 64 codes of kaudet_dac, then all off
.include $ROOT/benches/kaudet_dac_variants.inc
* noopiter goes straight to gmin stepping. The direct solve never converged on the drawn cell
* and took a third of the run (at tt 4.5 min before, 3.0 after, every figure the same).
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 noopiter
Vdda vdda 0 {vdd}
Vdac vddac 0 {vdd}
Vddd vddd 0 {vddd}
* IBIAS, column stand-in
Ibias vdda ibias 1u
* OTA bias and replica stand-ins
Vota ota_s 0 {vdd-0.5}
Rota ota_s ib_ota 10k
Vrep rep_s 0 {vdd-0.4}
Rrep rep_s irep 10k
* inn 1 mV above VREF
Vinn inn_s 0 0.371
Rinn inn_s inn 1k
Vdump dump_s 0 0.370
Rdump dump_s dump 1k
* code index k, level -31.5 + k LSB, k = 64 all to dump
Vidx idx 0 0
Bk kr 0 V = floor(v(idx) + 0.5)
Ben en 0 V = v(kr) > 63.5 ? 0 : 1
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
Bph sph_s 0 V = v(vddd)*v(pos)*v(en)
Bn4 sn4_s 0 V = v(vddd)*v(bit4)*(1 - v(pos))
Bn3 sn3_s 0 V = v(vddd)*v(bit3)*(1 - v(pos))
Bn2 sn2_s 0 V = v(vddd)*v(bit2)*(1 - v(pos))
Bn1 sn1_s 0 V = v(vddd)*v(bit1)*(1 - v(pos))
Bn0 sn0_s 0 V = v(vddd)*v(bit0)*(1 - v(pos))
Bnh snh_s 0 V = v(vddd)*(1 - v(pos))
* logic outputs through 1 kohm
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
Xdac inn dump ib_dac ibias sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh vddac vddd 0 kaudet_dac
* code-dependent leakage, unitless copy on the same lines
* What reaches its inn is everything but the units' currents, so its spread over the codes
* is code_leak_pa.
Ibias2 vdda ibias2 1u
Vota2 ota2_s 0 {vdd-0.5}
Rota2 ota2_s ib_ota2 10k
Vrep2 rep2_s 0 {vdd-0.4}
Rrep2 rep2_s irep2 10k
Vinn2 inn2_s 0 0.371
Rinn2 inn2_s inn2 1k
Vdump2 dump2_s 0 0.370
Rdump2 dump2_s dump2 1k
Xbias2 ibias2 ib_ota2 ib_dac2 irep2 vdda 0 kaudet_bias
Xleak inn2 dump2 ib_dac2 ibias2 sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh vdda vddd 0 kaudet_dac_nounits
.control
set num_threads=1
* no transient fallback (R24)
* After gmin and source stepping, ngspice 45 takes the state 10 us into a transient as the
* operating point and reports success, long before the servos settle. We make such a point
* fail, so that sim_status says so and the point is redone.
optran 0 1 1 0 10u 0
* gmin stepping divides gmin by 3 a step, not 10: seven CI runs took 863 s against 1,191,
* figures within 2e-4 LSB (doc/failures.md, 51)
option gminfactor=3
* one operating point a code
* A point counts only when vh and gn stand clear of collapse and the unitless cell carries
* under 5 pA, since a wrong point at ss_cold and in a tt seed showed tens of pA there.
* Otherwise, or when op fails, we redo it with gmin at 1e-14, then 1e-13. A code that fails
* all three tries adds to op_failed and stops the figures, so a true leak above 5 pA does too.
* levels start at 1 A, which no point gives
let lev = vector(65)*0 + 1
let dmp = vector(65)*0 + 1
let lk = vector(65)*0 + 1
let idd = vector(65)*0 + 1
let bias = vector(5)*0 + 1
let retries = 0
let bad = 0
let k = 0
while k < 65
  alter vidx dc = $&k
  let tries = 0
  let ok = 0
  while ok = 0
    op
* a failed op leaves ok at 0
    if $sim_status = 0
      if v(xdac.vh) >= v(dump) + 0.1
        if v(xleak.vh) >= v(dump2) + 0.1
          if v(xdac.gn) >= 0.1
            if v(xleak.gn) >= 0.1
              if abs(i(vinn2)) <= 5e-12
                let ok = 1
              end
            end
          end
        end
      end
    end
    if ok = 1
      let lev[k] = i(vinn)
* drawn from VREF (R20)
      let dmp[k] = -i(vdump)
      let lk[k] = i(vinn2)
      let idd[k] = -i(vdac)
      if k = 63
        let bias[0] = v(xdac.vh)
        let bias[1] = v(xdac.vsp)
        let bias[2] = v(xdac.vsn)
        let bias[3] = v(ib_dac)
        let bias[4] = v(xdac.gn)
      end
    end
    destroy
    if ok = 0
      let tries = tries + 1
      let retries = retries + 1
      if tries = 1
        option gmin=1e-14
      end
      if tries = 2
        option gmin=1e-13
      end
      if tries = 3
        let bad = bad + 1
        let ok = 1
      end
    end
  end
  option gmin=1e-15
  let k = k + 1
end
echo "op_retries = $&retries"
echo "op_failed = $&bad"
* no figures after a code that failed three times
if bad = 0
  let vh = bias[0]
  let vsp = bias[1]
  let vsn = bias[2]
  let gp = bias[3]
  let gn = bias[4]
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
  let lkmax = lk[0]
  let lkmin = lk[0]
  let j = 0
  while j < 65
    if lk[j] > lkmax
      let lkmax = lk[j]
    end
    if lk[j] < lkmin
      let lkmin = lk[j]
    end
    let j = j + 1
  end
* half cells against the all-off level (k = 64)
  let half_p = (lev[32] - lev[64])/lsb
  let half_n = (lev[64] - lev[31])/lsb
  let half_lsb = half_p
  if abs(half_n - 0.5) > abs(half_p - 0.5)
    let half_lsb = half_n
  end
  let fsp = abs(lev[63] - lev[64])
  let fsn = abs(lev[0] - lev[64])
  let fs = fsp
  if fsn > fsp
    let fs = fsn
  end
  let step_max_pa = smax*1e12
  let lsb_pa = lsb*1e12
  let lsb_pos_pa = (lev[63] - lev[32])/31*1e12
  let lsb_neg_pa = (lev[31] - lev[0])/31*1e12
  let fs_pa = fs*1e12
  let fs_pos_pa = fsp*1e12
  let fs_neg_pa = fsn*1e12
  let zero_step_pa = st[31]*1e12
  let off_pa = lev[64]*1e12
  let code_leak_pa = (lkmax - lkmin)*1e12
  let idd_ua = idd[63]*1e6
* dump current, every code and all off (R20)
  let dmax = 0
  let j = 0
  while j < 65
    if abs(dmp[j]) > dmax
      let dmax = abs(dmp[j])
    end
    let j = j + 1
  end
  let dump_max_na = dmax*1e9
  let dump_off_pa = dmp[64]*1e12
  echo "step_max_pa = $&step_max_pa"
  echo "lsb_pa = $&lsb_pa"
  echo "lsb_pos_pa = $&lsb_pos_pa"
  echo "lsb_neg_pa = $&lsb_neg_pa"
  echo "half_lsb = $&half_lsb"
  echo "half_pos_lsb = $&half_p"
  echo "half_neg_lsb = $&half_n"
  echo "fs_pa = $&fs_pa"
  echo "fs_pos_pa = $&fs_pos_pa"
  echo "fs_neg_pa = $&fs_neg_pa"
  echo "zero_step_pa = $&zero_step_pa"
  echo "off_pa = $&off_pa"
  echo "dnl_max_lsb = $&dnlmax"
  echo "code_leak_pa = $&code_leak_pa"
  echo "idd_ua = $&idd_ua"
  echo "vh_v = $&vh"
  echo "vsp_v = $&vsp"
  echo "vsn_v = $&vsn"
  echo "gp_v = $&gp"
  echo "gn_v = $&gn"
  echo "dump_max_na = $&dump_max_na"
  echo "dump_off_pa = $&dump_off_pa"
* dump current a code, k as in the sweep
  let j = 0
  while j < 64
    let d = dmp[j]*1e12
    echo "dump_pa_k$&j = $&d"
    let j = j + 1
  end
end
let levpa = lev*1e12
let lkpa = lk*1e12
let dumppa = dmp*1e12
print levpa lkpa dumppa > dac_levels.txt
.endc
.end
