* model block deck: current into the integrator's input with bias, detector, OTA, Cf, switch and comparator
Vdda vdda_s 0 {vdd}
Rdda vdda_s VDDA 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s VDDD 1
* VREF and VDET through 1 kohm, as in the pixel bench
Vref vref_s 0 0.37 ac 0
Rref vref_s VREF 1k
Vdet vdet_s 0 0.37
Rdet vdet_s VDET 1k
Ibias 0 IBIAS 1u
Ribias IBIAS 0 1G
* integrating: PHI_R low, the comparator idle; the pedestal's run sets PHI_R's edge
Vphi phi_s 0 PWL(0 0 1 0)
Rphi phi_s phi 50
Vclk clk 0 0
* DAC reference pin stand-in (the DAC's own deck measures its currents)
Vdacr dacr_s 0 {vdd-0.35}
Rdacr dacr_s ib_dac 10k

Xbias IBIAS ib_ota ib_dac irep VDDA 0 kaudet_bias
* extra replica current for the detector-bias sweep (0 in the bench): R_det goes as 1/I_rep
Irep_extra irep 0 __IREP_EXTRA__
Xdet INN VDET irep VDDA 0 kaudet_det
Xota VREF INN OUT phi ib_ota VDDA VDDD 0 kaudet_ota
Xcfb INN OUT phi VREF VDDD 0 kaudet_cfb
Xcmp OUT VREF clk q VDDA 0 kaudet_cmp
XCout OUT 0 cap_cmim w=18.26u l=18.26u
* the pixel top's wire loads on INN and OUT
XWinn INN 0 cparasitic c=110.9f
XWout OUT 0 cparasitic c=31.2f
* the DAC's output on INN, a stand-in as in the cfb_sw bench (the DAC's own deck has no INN load)
XCdac INN 0 cparasitic c=0.3p

* DC path in place of the open switch: 10 Mohm and an ammeter from OUT to INN. The OTA holds
* INN at its own level, and i(vam) is the current that Cf takes while integrating. OUT sits
* 10 mV from INN per nA.
Vam OUT fb 0
Rfb fb INN 10meg
* AC current into INN for the integrator's capacitance, off until the second AC run
Iac 0 INN dc 0 ac 0

.nodeset v(INN)=0.37 v(OUT)=0.37
.option gmin=1e-15 reltol=1e-5 abstol=1e-14
.control
set num_threads=1
* VDET over the bench's range, the current drawn out of INN at each point
dc vdet __VDET_FROM__ __VDET_TO__ __VDET_STEP__
if length(v(inn)) lt __N_POINTS__
  echo "inn: the sweep stopped short"
  quit 1
end
let idraw = i(vam)
let vds = v(inn) - v(vdet)
let vos = v(inn) - v(vref)
let n = 0
while n lt __N_POINTS__
  let a = idraw[n]
  let b = vds[n]
  let c = vos[n]
  echo "inn_i_$&n = $&a"
  echo "inn_vds_$&n = $&b"
  echo "inn_vos_$&n = $&c"
  let n = n + 1
end
destroy
* open-loop gain at the OTA's pins, loads in place: A = v(out) / (v(vref) - v(inn))
alter vdet dc = 0.37
alter vref acmag = 1
ac dec 2 1 1e5
if $sim_status ne 0
  echo "inn: the gain's AC run failed"
  quit 1
end
let a = mag(v(out) / (v(vref) - v(inn)))
let f = frequency
let na = length(f)
let n = 0
while n lt na
  let ga = a[n]
  let fa = real(f[n])
  echo "gain_$&n = $&ga"
  echo "gain_f_$&n = $&fa"
  let n = n + 1
end
destroy
* integrator's capacitance: 1 A into INN at 10 kHz; OUT / I = Rfb || 1/(jwC), so C = |Im(I / OUT)| / w
alter vref acmag = 0
alter iac acmag = 1
ac lin 1 1e4 1e4
if $sim_status ne 0
  echo "inn: the capacitance's AC run failed"
  quit 1
end
let cx = abs(imag(1 / v(out))) / (2*pi*1e4)
echo "c_int = $&cx"
set cx_s = "$&cx"
destroy
* Pedestal: the reset loop settled, PHI_R falls at 2 us with a 2 ns edge, the DC path open.
* OUT 3 us after the edge less OUT just before it, with the drift of the static current
* (slope over 5 to 6 us) taken back to the edge, as in the cfb_sw bench.
alter rfb = 1e15
alter vdet dc = 0.37
alter @vphi[pwl] = [ 0 __VDDD__ 2u __VDDD__ 2.002u 0 ]
tran 2n 6u 0 20n
let tend = time[length(time) - 1]
if tend lt 5.999e-6
  echo "inn: the pedestal run stopped short"
  quit 1
end
meas tran p0 find v(out) at=1.99u
meas tran pa find v(out) at=5u
meas tran pb find v(out) at=6u
let slope = (pb - pa)/1u
let ped = pa - slope*3u - p0
let idrift = slope*$cx_s
echo "pedestal = $&ped"
echo "drift_current = $&idrift"
echo "inn_done = 1"
.endc
.end
