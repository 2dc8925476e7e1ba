* model block deck: the DAC's current into INN with every unit off and with each group alone
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 noopiter
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ibias vdda ibias 1u
* OTA bias pin and replica mirror stand-ins, as in the dac bench
Vota ota_s 0 {vdd-0.5}
Rota ota_s ib_ota 10k
Vrep rep_s 0 {vdd-0.4}
Rrep rep_s irep 10k
* INN at the integrator's level, the dump at VREF
Vinn inn_s 0 0.37
Rinn inn_s inn 1k
Vdump dump_s 0 0.37
Rdump dump_s dump 1k
* one source a switch line, through 1 kohm; set per state in .control
Vsp4 sp4_s 0 0
Vsp3 sp3_s 0 0
Vsp2 sp2_s 0 0
Vsp1 sp1_s 0 0
Vsp0 sp0_s 0 0
Vsph sph_s 0 0
Vsn4 sn4_s 0 0
Vsn3 sn3_s 0 0
Vsn2 sn2_s 0 0
Vsn1 sn1_s 0 0
Vsn0 sn0_s 0 0
Vsnh snh_s 0 0
Rsp4 sp4_s sp4 1k
Rsp3 sp3_s sp3 1k
Rsp2 sp2_s sp2 1k
Rsp1 sp1_s sp1 1k
Rsp0 sp0_s sp0 1k
Rsph sph_s sph 1k
Rsn4 sn4_s sn4 1k
Rsn3 sn3_s sn3 1k
Rsn2 sn2_s sn2 1k
Rsn1 sn1_s sn1 1k
Rsn0 sn0_s sn0 1k
Rsnh snh_s snh 1k
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
Xdac inn dump ib_dac ibias sp4 sp3 sp2 sp1 sp0 sph sn4 sn3 sn2 sn1 sn0 snh vdda vddd 0 kaudet_dac
.control
set num_threads=1
* no transient fallback: a failed point is retried with a larger gmin, as in the dac bench
optran 0 1 1 0 10u 0
* gmin falls by 3 a step, not 10: fewer failed steps (dac bench, doc/failures.md, 51)
option gminfactor=3
* one vector a switch line: its level (0 or 1) in each state
__STATES__
let n = 0
let bad = 0
while n lt __N_STATES__
  let lv = l_sp4[n] * __VDDD__
  alter vsp4 dc = $&lv
  let lv = l_sp3[n] * __VDDD__
  alter vsp3 dc = $&lv
  let lv = l_sp2[n] * __VDDD__
  alter vsp2 dc = $&lv
  let lv = l_sp1[n] * __VDDD__
  alter vsp1 dc = $&lv
  let lv = l_sp0[n] * __VDDD__
  alter vsp0 dc = $&lv
  let lv = l_sph[n] * __VDDD__
  alter vsph dc = $&lv
  let lv = l_sn4[n] * __VDDD__
  alter vsn4 dc = $&lv
  let lv = l_sn3[n] * __VDDD__
  alter vsn3 dc = $&lv
  let lv = l_sn2[n] * __VDDD__
  alter vsn2 dc = $&lv
  let lv = l_sn1[n] * __VDDD__
  alter vsn1 dc = $&lv
  let lv = l_sn0[n] * __VDDD__
  alter vsn0 dc = $&lv
  let lv = l_snh[n] * __VDDD__
  alter vsnh dc = $&lv
  let tries = 0
  let ok = 0
  while ok = 0
    op
    if $sim_status = 0
      if v(xdac.vh) >= v(dump) + 0.1
        if v(xdac.gn) >= 0.1
          let ok = 1
        end
      end
    end
    if ok = 1
      let a = -i(vinn)
      echo "dac_$&n = $&a"
    end
    destroy
    if ok = 0
      let tries = tries + 1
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
  let n = n + 1
end
echo "dac_failed = $&bad"
.endc
.end
