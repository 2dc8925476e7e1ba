* model block deck: comparator offset by a short bisection, and the delay cell's t_d at both CLK edges
* The fixture is the cmp bench's: CLK through the delay cell's gate, OUT's source through
* 10 kohm and 0.5 pF, VREF through 1 kohm. CLK rises at 1 us and falls at 2.6 us.
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clks 0 PULSE(0 {vddd} 1u 2n 2n 1.6u 100u)
Rclk clks clk 50
Cclk clk 0 20f
Xnov clk phi sclk cmpclk vddd 0 kaudet_nov
Cphi phi 0 20f
Csclk sclk 0 5f
Vref vref 0 0.37
Rref vref inm 1k
Vofs vdb vref 0
Rota vdb inp 10k
Cout inp 0 0.5p
Xc inp inm cmpclk q vdda 0 kaudet_cmp
Cq q 0 20f
* step limits (numerical, no node of the cell): corners 2 ns apart over the regeneration and
* over the delay cell's switching after each CLK edge, set in .control
Vstep stp 0 PWL(0 0 1 0)
Rstep stp 0 1k
* the SR latch starts low while the operating point is found (cmp bench, doc/failures.md, 47)
.ic v(xc.qi)=0 v(xc.qib)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save clk cmpclk phi q vdda
compose ws values 0.995e-6 2.75e-6
compose wn values 578 551
let sv = vector(2258)
let j = 0
let m = 0
while m lt 2
  let c = 0
  while c lt wn[m]
    let sv[2*j] = ws[m] + c*2e-9
    let sv[2*j+1] = j - 2*floor(j/2)
    let j = j + 1
    let c = c + 1
  end
  let m = m + 1
end
alter @vstep[pwl] = sv
* t_d at both edges from a run past CLK's fall, at the middle of the range
alter vofs dc = 0
tran 1n 3.9u 0 0.5u
let tend = time[length(time) - 1]
if tend lt 3.8999e-6
  echo "cmp: the t_d run stopped short"
  quit 1
end
let th = v(vdda)[0]/2
meas tran tcr when v(clk)=th rise=1
meas tran tcf when v(clk)=th fall=1
meas tran tpr when v(phi)=th rise=1
meas tran tpf when v(phi)=th fall=1
let tdr = tpr - tcr
let tdf = tpf - tcf
set td_rise = "$&tdr"
set td_fall = "$&tdf"
destroy
* offset: q = 1 moves the upper bound down; q is read 150 ns after CLK rises, when the SR latch
* holds the decision and before the precharge, as in the cmp bench (doc/failures.md, 48)
let lo = -__RANGE__
let hi = __RANGE__
let n = 0
while n lt __RUNS__
  let x = (lo + hi)/2
  alter vofs dc = x
  tran 1n 1.15u 0 0.5u
  let tend = time[length(time) - 1]
  let qq = v(q)[length(time) - 1] / v(vdda)[0]
  set tp = $curplot
  setplot const
  let qn = {$tp}.qq
  let te = {$tp}.tend
  if te lt 1.1499e-6
    echo "cmp: a bisection run stopped short"
    quit 1
  end
  if qn gt 0.5
    let hi = x
  else
    let lo = x
  end
  destroy $tp
  let n = n + 1
end
let ofs = (lo + hi)/2
echo "cmp_offset = $&ofs"
echo "td_rise = $td_rise"
echo "td_fall = $td_fall"
echo "cmp_done = 1"
.endc
.end
