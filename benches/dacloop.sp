* dacloop: loop gains of the DAC's two source servos
.include $ROOT/benches/kaudet_dac_variants.inc
.option gmin=1e-15 reltol=1e-4 abstol=1e-15
Vdda vdda 0 {vdd}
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
* code +31.5 LSB
Vhi hi_s 0 {vddd}
Rhi hi_s hi 1k
Rlo lo 0 1k
Xbias ibias ib_ota ib_dac irep vdda 0 kaudet_bias
* servo gates brought out as gsp and gsn
Xdac inn dump ib_dac ibias hi hi hi hi hi hi lo lo lo lo lo lo vdda vddd 0
+ xp gsp xn gsn kaudet_dac_loops
* MSP loop break at its gate, Tian's double injection
Vip gsp xp dc 0 ac 1
Iip 0 xp dc 0 ac 0
* MSN loop break
Vin gsn xn dc 0 ac 1
Iin 0 xn dc 0 ac 0
.control
set num_threads=1
* Both loops are injected in the same analysis, so each loop's figures include any coupling
* from the other loop's injection.
ac dec 40 0.1 1e8
* T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tvp = -v(xp)/v(gsp)
let tvn = -v(xn)/v(gsn)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
ac dec 40 0.1 1e8
let tip = (1 + i(vip))/(-i(vip))
let tin = (1 + i(vin))/(-i(vin))
let tp = (ac1.tvp*tip - 1)/(ac1.tvp + tip + 2)
let tn = (ac1.tvn*tin - 1)/(ac1.tvn + tin + 2)
let mp = db(tp)
let mn = db(tn)
let php = 180*ph(tp)/pi
let phn = 180*ph(tn)/pi
meas ac tp_dc_db find mp at=0.1
meas ac tn_dc_db find mn at=0.1
meas ac ugf_p when mp=0 cross=last
meas ac ugf_n when mn=0 cross=last
meas ac ph_p find php when mp=0 cross=last
meas ac ph_n find phn when mn=0 cross=last
* A failed meas leaves its name undefined and an if on it false. We print figures only when
* all six are found, so that without them the row has no pm_deg and fails.
let found = 0
if tp_dc_db > -1e6
  let found = found + 1
end
if tn_dc_db > -1e6
  let found = found + 1
end
if ugf_p > 0
  let found = found + 1
end
if ugf_n > 0
  let found = found + 1
end
if ph_p > -1e6
  let found = found + 1
end
if ph_n > -1e6
  let found = found + 1
end
if found = 6
  let pm_p_deg = 180 + ph_p
  let pm_n_deg = 180 + ph_n
* margin unwrapped into (-180, 180]
  if pm_p_deg > 180
    let pm_p_deg = pm_p_deg - 360
  end
  if pm_n_deg > 180
    let pm_n_deg = pm_n_deg - 360
  end
  let pm_deg = pm_p_deg
  if pm_n_deg < pm_p_deg
    let pm_deg = pm_n_deg
  end
  echo "pm_deg = $&pm_deg"
  echo "pm_msp_deg = $&pm_p_deg"
  echo "pm_msn_deg = $&pm_n_deg"
  echo "ugf_msp_hz = $&ugf_p"
  echo "ugf_msn_hz = $&ugf_n"
  echo "dc_gain_msp_db = $&tp_dc_db"
  echo "dc_gain_msn_db = $&tn_dc_db"
else
  echo "dacloop: $&found of the six loop measures found, no figures"
end
wrdata dacloop_t.txt mp php mn phn
.endc
.end
