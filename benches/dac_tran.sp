* dac_tran (block characterisation deck): start-up and settling of kaudet_dac with kaudet_bias.
* Supplies ramp 0 -> vdd in 10 us; IBIAS 1 uA switched on with the ramp. inn held at 0.371 V,
* dump at 0.370 V (sources through 1 kohm). Code +15.5 LSB (sp3..sp0, sph) until 100 us, then
* +16.5 LSB (sp4, sph) until 150 us, then -16.5 LSB (sn4, snh). Edges 1 ns through 1 kohm.
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 method=gear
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
save i(vinn) v(xdac.xp) v(xdac.xn) v(xdac.vsp) v(xdac.vsn) v(ib_dac) v(xdac.gn)
tran 20n 200u 0 50n
let ipa = i(vinn)*1e12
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
wrdata dac_tran.txt ipa v(xdac.xp) v(xdac.xn)
.endc
.end
