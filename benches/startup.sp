* startup: the pixel's analog front end from supply ramps of 1 us and 1 ms
.option gmin=1e-15 reltol=1e-4 method=gear
.param tramp=1u
.include $ROOT/ip/kaudet_cmp.sp
* front end wired as in ip/kaudet_pixel.sp, DAC output brought out
.subckt startup_front VDDA VDDD VREF VDET IBIAS ANT dacout OUT PHI sp sn VSS
Xbias IBIAS ib_ota ib_dac irep VDDA VSS kaudet_bias
Xdet ANT VDET irep VDDA VSS kaudet_det
Xota VREF ANT OUT PHI ib_ota VDDA VDDD VSS kaudet_ota
Xcfb ANT OUT PHI VREF VDDD VSS kaudet_cfb
Xdac dacout VREF ib_dac IBIAS sp sp sp sp sp sp sn sn sn sn sn sn VDDA VDDD VSS kaudet_dac
* OUT load, 0.5 pF and the comparator, clock low
XCL OUT VSS cap_cmim w=18.2u l=18.2u
Xcmp OUT VREF VSS q VDDA VSS kaudet_cmp
.ends startup_front
* supplies, VREF and IBIAS ramp together
Vdda vdda_s 0 PWL(0 0 {tramp} {vdd})
Rdda vdda_s vdda 1
Vddd vddd_s 0 PWL(0 0 {tramp} {vddd})
Rddd vddd_s vddd 1
Vref vref_s 0 PWL(0 0 {tramp} 0.37)
Rref vref_s vref 1k
Rdet vref_s vdet 1k
Ibiasp 0 ibiasp PWL(0 0 {tramp} 1u)
Ribiasp ibiasp 0 1G
Ibiasn 0 ibiasn PWL(0 0 {tramp} 1u)
Ribiasn ibiasn 0 1G
* reset switch closed
Rphi vddd phi 1k
Rhi vddd hi 1k
Rlo lo 0 1k
* copies at +31.5 and -31.5 LSB, DAC current read at ANT
Xsp vdda vddd vref vdet ibiasp antp dacp outp phi hi lo 0 startup_front
Vmp antp dacp 0
Xsn vdda vddd vref vdet ibiasn antn dacn outn phi lo hi 0 startup_front
Vmn antn dacn 0
.control
set num_threads=1
let all_ok = 1
let stopped = 0
let rails = 0.1
* 1 us ramp for 150 us, then 1 ms ramp for 1.15 ms
foreach idx 1 2 3 4
  if $idx = 1
    alterparam tramp = 1u
    reset
    save i(vmp) i(vmn) v(outp) v(outn) v(vdda)
    let tstop = 150u
* 0.1 us steps, as a 0.23 us step with vh's follower stopped the tt run (doc/failures.md, 39)
    tran 0.1u $&tstop 0 0.1u
    wrdata startup_1us.txt i(vmp) i(vmn) v(outp) v(outn)
  end
  if $idx = 3
    alterparam tramp = 1m
    reset
    save i(vmp) i(vmn) v(outp) v(outn) v(vdda)
    let tstop = 1.15m
    tran 1u $&tstop 0 2u
    wrdata startup_1ms.txt i(vmp) i(vmn) v(outp) v(outn)
  end
  if $idx = 1
    set lab = fast_p
    let tr = 1e-6
    let polarity = -1
    let iv = i(vmp)
    let ov = v(outp)
  end
  if $idx = 2
    set lab = fast_n
    let polarity = 1
    let iv = i(vmn)
    let ov = v(outn)
  end
  if $idx = 3
    set lab = slow_p
    let tr = 1e-3
    let polarity = -1
    let iv = i(vmp)
    let ov = v(outp)
  end
  if $idx = 4
    set lab = slow_n
    let polarity = 1
    let iv = i(vmn)
    let ov = v(outn)
  end
  let n = length(time)
* ngspice keeps what it has when a tran stops early. A run short of its stop time prints its
* end time alone, and settled is then left out.
  let t_end_us = time[n-1]*1e6
  let reached = 0
  if time[n-1] >= tstop*(1 - 1e-6)
    let reached = 1
  end
  if reached = 0
    let stopped = stopped + 1
  end
  let ifin = iv[n-1]
  let vtop = v(vdda)[n-1] - rails
* last times with the DAC current 5% off its final value, and OUT at a rail
  let tdac = 0
  let tout = 0
  let k = n - 1
  while k >= 0
    if tdac = 0
      if abs(iv[k] - ifin) > 0.05*abs(ifin)
        let tdac = time[k]
      end
    end
    if tout = 0
      if ov[k] < rails
        let tout = time[k]
      end
      if ov[k] > vtop
        let tout = time[k]
      end
    end
    if tdac > 0
      if tout > 0
        let k = 0
      end
    end
    let k = k - 1
  end
  let tdac_us = (tdac - tr)*1e6
  let tout_us = (tout - tr)*1e6
* signed so that a wrong sign reads below 0
  let fs_pa = polarity*ifin*1e12
  let out_v = ov[n-1]
* full scale 600 to 1000 pA within 50 us of the ramp's end
  let ok_dac = 0
  if tdac_us <= 50
    if fs_pa > 600
      if fs_pa < 1000
        let ok_dac = 1
      end
    end
  end
  let ok_out = 0
  if tout_us <= 50
    let ok_out = 1
  end
  if ok_dac = 0
    let all_ok = 0
  end
  if ok_out = 0
    let all_ok = 0
  end
  echo "t_end_us_$lab = $&t_end_us"
  if reached = 1
    echo "settled_dac_$lab = $&ok_dac"
    echo "settled_out_$lab = $&ok_out"
    echo "t_dac_us_$lab = $&tdac_us"
    echo "t_out_us_$lab = $&tout_us"
    echo "fs_pa_$lab = $&fs_pa"
    echo "out_v_$lab = $&out_v"
  end
end
if stopped = 0
  echo "settled = $&all_ok"
end
.endc
.end
