* pm: the integrator's loop gain broken at OUT, integrating and in reset
.include $ROOT/ip/kaudet_cmp.sp
.include $ROOT/ip/kaudet_det.sp

* ---- supplies, references and bias, as the pixel bench feeds them
Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1
Vref vref_s 0 0.37
Rref vref_s VREF 1k
Vdet vdet_s 0 0.37
Rdet vdet_s VDET 1k
Ibias 0 IBIAS 1u
* the logic's high level, read by .control
Vhigh high 0 {vddd}

* ---- the integrating loop as kaudet_pixel wires it
* The drawn DAC and its bias sit on INN, as do the detector and INN's wire load, since the
* DAC's state moves INN's capacitance and with it the loop's feedback factor.
Xbias IBIAS ib_ota ib_dac irep VDDA 0 kaudet_bias
Xdet inn VDET irep VDDA 0 kaudet_det
Xota VREF inn x phi ib_ota VDDA VDDD 0 kaudet_ota
Xcfb inn y phi VREF VDDD 0 kaudet_cfb
Xdac inn VREF ib_dac IBIAS sp sp sp sp sp sph sn sn sn sn sn snh VDDA VDDD 0 kaudet_dac
* the comparator, precharged (clock low) as it is while integrating
Xcmp y VREF 0 q VDDA 0 kaudet_cmp
* 0.5 pF load
XCL y 0 cap_cmim w=18.26u l=18.26u
* the top level's wire loads, as ip/kaudet_pixel.sp
XWinn_shield inn 0 cparasitic c=107.6f
XWinn_sub inn 0 cparasitic c=3.3f
XWout y 0 cparasitic c=31.2f
XWvref VREF 0 cparasitic c=133f
* PHI_R, and the DAC's switch lines, high for a unit on INN; .control sets each state
* With kaudet_nov driving PHI_R and the comparator's clock from CLK through 50 ohm, every
* margin at ff_hot agreed with these sources to 1e-4 degree.
Vphi phi 0 0
Vsp sp 0 0
Vsph sph 0 0
Vsn sn 0 0
Vsnh snh 0 0

* break at OUT, Tian's double injection
Vi y x dc 0 ac 1
Ii 0 x dc 0 ac 0
* DC point, a bench inductor, open above 1 Hz, with OUT's level above INN in series
Ldc y sh 1e9
Vsh sh inn 0

* gmin stepping from the start, a third a step (doc/failures.md, 37 and 51); source stepping
* alone failed at most corners
.option noopiter gminfactor=3 klu
.control
set num_threads=1
let high = @vhigh[dc]
* one column a loop: PHI_R, sp (source bits 4 to 0), sph, sn (sink bits 4 to 0), snh,
* OUT above INN. Integrating: every unit at the dump (RST_N low, each sign frame), the sink
* half cell alone, the source half cell alone, each at OUT = VREF and at the end of a
* 500 pA frame. The fewer units on INN, the higher the loop's feedback factor, so every
* unit at the dump is the integrating loop's worst state. Reset: the source array at full
* scale, INN's largest capacitance, which lowers the switch's pole.
compose st_phi values 0    0 0    0 0    0 1
compose st_sp values  0    0 0    0 0    0 1
compose st_sph values 0    0 0    0 1    1 1
compose st_sn values  0    0 0    0 0    0 0
compose st_snh values 0    0 1    1 0    0 0
compose st_out values 0 0.45 0 0.45 0 0.45 0
* the lowest margins, in the constants' plot across the runs
let pm_int_deg = 360
let pm_rst_deg = 360
let pm_deg = 360
let ugf_hz = 0
foreach s 0 1 2 3 4 5 6
  let v_phi = const.st_phi[$s]*const.high
  let v_sp = const.st_sp[$s]*const.high
  let v_sph = const.st_sph[$s]*const.high
  let v_sn = const.st_sn[$s]*const.high
  let v_snh = const.st_snh[$s]*const.high
  let v_out = const.st_out[$s]
  alter vphi dc = $&v_phi
  alter vsp dc = $&v_sp
  alter vsph dc = $&v_sph
  alter vsn dc = $&v_sn
  alter vsnh dc = $&v_snh
  alter vsh dc = $&v_out
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 20 1 1e9
  set voltage_run = $curplot
  let tv = -v(x)/v(y)
  if $s = 0
* the OTA's own gain, inn to out, with its load in the integrating loop
    let a1db = db(-v(x)/v(inn))
* f/|Im(1/A)| is gm1/(2 pi Cc) wherever one pole dominates, whatever the DC gain
    let gbw = frequency/abs(imag(-v(inn)/v(x)))
    meas ac a0_db find a1db at=1
* f_u at 5 kHz, in the frame's band and under the mirror's pole (R11)
    meas ac fu_hz find gbw at=5e3
  end
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 20 1 1e9
  set current_run = $curplot
  let ti = (1 + i(vi))/(-i(vi))
* T = (Tv Ti - 1)/(Tv + Ti + 2)
  let t = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let m = db(t)
  let p = 180*ph(t)/pi
* the last 0 dB crossing, as the detector keeps |T| near 1 below 100 Hz
  meas ac ugf when m=0 cross=last
  meas ac phase find p when m=0 cross=last
  let pm = 180 + phase
* a margin that is not a number must not drop out of the lowest
  if pm > -360
  else
    let pm = 0
  end
  echo "loop $s: PHI_R $&v_phi, sp $&v_sp, sph $&v_sph, sn $&v_sn, snh $&v_snh, OUT - INN $&v_out V: $&pm deg at $&ugf Hz"
  if const.st_phi[$s] = 0
    if pm < const.pm_int_deg
      let const.pm_int_deg = pm
    end
  else
    if pm < const.pm_rst_deg
      let const.pm_rst_deg = pm
    end
  end
  if pm < const.pm_deg
    let const.pm_deg = pm
    let const.ugf_hz = ugf
  end
* loop gains for the datasheet's plot (scripts/datasheet_plots.py): integrating with every
* unit at the dump, in reset, and integrating at the end of a 500 pA frame
  if $s = 0
    set plot_integrating = $current_run
  end
  if $s = 1
    set plot_integrating_hi = $current_run
  end
  if $s = 6
    set plot_reset = $current_run
  end
end
echo "pm_deg = $&const.pm_deg"
echo "pm_int_deg = $&const.pm_int_deg"
echo "pm_rst_deg = $&const.pm_rst_deg"
echo "ugf_hz = $&const.ugf_hz"
let m1 = {$plot_integrating}.m
let p1 = {$plot_integrating}.p
let m2 = {$plot_reset}.m
let p2 = {$plot_reset}.p
let m3 = {$plot_integrating_hi}.m
let p3 = {$plot_integrating_hi}.p
set wr_singlescale
set wr_vecnames
wrdata pm_loop.dat m1 p1 m2 p2 m3 p3
.endc
.end
