* dac_tran: start-up and code steps of kaudet_dac, a characterisation deck
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 method=gear
* supplies and IBIAS ramp in 10 us
Vdda vdda 0 pwl(0 0 10u {vdd})
Vdac vddac 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ibias vdda ibias pwl(0 0 10u 1u)
Vota ota_s 0 pwl(0 0 10u {vdd-0.5})
Rota ota_s ib_ota 10k
Vrep rep_s 0 pwl(0 0 10u {vdd-0.4})
Rrep rep_s irep 10k
Vinn inn_s 0 0.371
Rinn inn_s inn 1k
Vdump dump_s 0 0.370
Rdump dump_s dump 1k
* +15.5 LSB, +16.5 LSB from 100 us, -16.5 LSB from 150 us
Vlo lo_s 0 pwl(0 0 10u {vddd} 100u {vddd} 100.001u 0)
Vhi hi_s 0 pwl(0 0 100u 0 100.001u {vddd} 150u {vddd} 150.001u 0)
Vph ph_s 0 pwl(0 0 10u {vddd} 150u {vddd} 150.001u 0)
Vnn nn_s 0 pwl(0 0 150u 0 150.001u {vddd})
Rlo lo_s lo 1k
Rhi hi_s hi 1k
Rph ph_s ph 1k
Rnn nn_s nn 1k
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
Xdac inn dump ib_dac ibias hi lo lo lo lo ph nn 0 0 0 0 nn vddac vddd 0 kaudet_dac
.control
set num_threads=1
save i(vinn) v(xdac.xp) v(xdac.xn) v(xdac.vsp) v(xdac.vsn) v(ib_dac) v(xdac.gn) v(xdac.vh)
tran 20n 200u 0 50n
* a short run prints its end time alone (R24)
let n = length(time)
let t_end_us = time[n-1]*1e6
echo "t_end_us = $&t_end_us"
let reached = 0
if time[n-1] >= 200u*(1 - 1e-6)
  let reached = 1
end
if reached = 0
  echo "dac_tran: stopped at $&t_end_us us, no other figures"
end
if reached = 1
  let ipa = i(vinn)*1e12
  let vh = v(xdac.vh)
* vh before each step, its dip, rise and settling
  foreach te 100 150
    let t0 = $te*1e-6
    let v0 = 0
    let v1 = 0
    let vmin = 10
    let vmax = -10
    let trec = t0
    let k = 0
    while k < n
      if time[k] <= t0 - 0.1u
        let v0 = vh[k]
      end
      if time[k] <= t0 + 49.9u
        let v1 = vh[k]
      end
      let k = k + 1
    end
    let k = 0
    while k < n
      if time[k] > t0
        if time[k] <= t0 + 10u
          if vh[k] < vmin
            let vmin = vh[k]
          end
          if vh[k] > vmax
            let vmax = vh[k]
          end
        end
        if time[k] <= t0 + 49.9u
          if abs(vh[k] - v1) > 1e-3
            let trec = time[k]
          end
        end
      end
      let k = k + 1
    end
    let vh_v = v0
    let dip_mv = (v0 - vmin)*1e3
    let rise_mv = (vmax - v0)*1e3
    let settle_us = (trec - t0)*1e6
    echo "vh_v_$te = $&vh_v"
    echo "vh_dip_mv_$te = $&dip_mv"
    echo "vh_rise_mv_$te = $&rise_mv"
    echo "vh_settle_us_$te = $&settle_us"
  end
  meas tran i_95 find ipa at=95u
  meas tran i_99 find ipa at=99.9u
  meas tran i_101 find ipa at=101u
  meas tran i_102 find ipa at=102u
  meas tran i_105 find ipa at=105u
  meas tran i_149 find ipa at=149.9u
  meas tran i_151 find ipa at=151u
  meas tran i_152 find ipa at=152u
  meas tran i_199 find ipa at=199.9u
  meas tran i_30 find ipa at=30u
  meas tran i_50 find ipa at=50u
  meas tran i_70 find ipa at=70u
  wrdata dac_tran.txt ipa v(xdac.xp) v(xdac.xn) vh
end
.endc
.end
