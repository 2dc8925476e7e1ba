* cmp bench: kaudet_cmp clocked through kaudet_nov, as in the pixel
Vdd vdda 0 {vdd}
Vddd vddd 0 {vddd}
* CLK rises at 10, 110 and 210 us, through 50 ohm
Vclk clks 0 PULSE(0 {vddd} 10u 2n 2n 10u 100u)
Rclk clks clk 50
* CLK wire and its other loads
Cclk clk 0 20f
Xnov clk phi sclk cmpclk vddd 0 kaudet_nov
* reset switch gates and wire
Cphi phi 0 20f
* logic input
Csclk sclk 0 5f
* VREF, mid-range
Vref vref 0 0.375
Rref vref inm 1k
* OTA stand-in for OUT: VREF + vd + vofs through its closed-loop output resistance
* vd is +1 mV before each rising edge in turn +1, -1, +1 and flips 20 ns after it, so a cell
* that decides on the wrong edge or level, or follows the input, fails decided_ok.
Vd vda vref PWL(0 1m 10.02u 1m 10.021u -1m 110.02u -1m 110.021u 1m)
Vofs vdb vda 0
Rota vdb inp 10k
* OUT load
Cout inp 0 0.5p
Xc inp inm cmpclk q vdda 0 kaudet_cmp
* logic input and wire
Cq q 0 20f
* step limits (numerical, no node of the cell): a PWL on its own resistor, its corners set in
* .control below
Vstep stp 0 PWL(0 0 1 0)
Rstep stp 0 1k
* The SR latch starts with q low, held so only while the operating point is found. Without
* it an ss_cold seed at 0 C found the latch's balanced point (qi and qib at 0.53 V), which
* fell over just before the first edge and stopped the run; a .nodeset was lost in gmin
* stepping (doc/failures.md, 47).
.ic v(xc.qi)=0 v(xc.qib)={vdd}

.control
set num_threads=1
* reltol 1e-5: at 1e-4 two ff seeds at 0 C stopped in the latch's regeneration at the third
* edge (doc/failures.md, 47)
option method=gear reltol=1e-5 rshunt=1e12
save clk cmpclk phi q vdda vdd#branch inp inm
* a run that stops early (timestep too small) leaves a short plot: runs_ok = 0, no figure
set runs_ok = 1

* Step limits: corners 1 ns apart from 5 ns before each CLK rising edge to 1.1 us after it,
* and from 0.15 to 1.1 us after each falling edge. The kit's OSDI models fail Newton on a
* long step into the latch's regeneration (doc/failures.md, 19) and into the delay cell's
* switching t_d (0.2 to 1 us) after either CLK edge, where a failed step stopped the run or
* flipped the SR latch with no clock edge (doc/failures.md, 41).
compose ws values 9.995e-6 20.15e-6 109.995e-6 120.15e-6 209.995e-6 220.15e-6
compose wn values 1106 951 1106 951 1106 951
let sv = vector(12342)
let j = 0
let m = 0
while m lt 6
  let c = 0
  while c lt wn[m]
    let sv[2*j] = ws[m] + c*1e-9
    let sv[2*j+1] = j - 2*floor(j/2)
    let j = j + 1
    let c = c + 1
  end
  let m = m + 1
end
alter @vstep[pwl] = sv

* part 1, offset_mv: bisection over 16 single-edge runs, +-10 mV to 0.3 uV, signed inp - inm
* at which q flips; the loop's vectors live in the const plot
* We read q 150 ns after the edge, when the SR latch holds the decision and before the
* precharge (t_d >= 0.2 us later): reading at 11.5 us cost 1,100 short steps a run through
* the delay cell's switching, most of the 55 s a run took (doc/failures.md, 48).
alter @vd[pwl] = [ 0 0 1 0 ]
let lo = -10m
let hi = 10m
let n = 0
while n lt 16
  let x = (lo + hi)/2
  alter vofs dc = x
  tran 1n 10.15u 0 0.5u
  let tend = time[length(time) - 1]
  if tend lt 10.1499e-6
    echo "cmp: bisection run stopped at $&tend s"
    set runs_ok = 0
  end
  let qv = v(q)[length(v(q)) - 1] / v(vdda)[0]
  set tp = $curplot
  setplot const
  let qq = {$tp}.qv
  if qq gt 0.5
    let hi = x
  else
    let lo = x
  end
  destroy $tp
  if $runs_ok eq 0
    break
  end
  let n = n + 1
end
let ofs = (lo + hi)/2
let ofs_mv = ofs*1e3

* part 2, decided_ok: 1 mV beyond the cell's own trip point, both signs
* q must read 1, 0, 1 at 1 us after each edge and still 1 us before the next one. t_dec_ns is
* the worse 1 mV decision time (1000 if q never gets there), idd_ua the VDDA current a frame.
if $runs_ok eq 1
  alter vofs dc = ofs
  alter @vd[pwl] = [ 0 1m 10.02u 1m 10.021u -1m 110.02u -1m 110.021u 1m ]
  tran 1n 300u 0 0.5u
  let tend = time[length(time) - 1]
  if tend lt 299.999e-6
    echo "cmp: decision run stopped at $&tend s"
    set runs_ok = 0
  end
end
if $runs_ok eq 1
  let vh = v(vdda)[0]
  let th = vh/2
  meas tran q1a find v(q) at=11u
  meas tran q1b find v(q) at=109u
  meas tran q2a find v(q) at=111u
  meas tran q2b find v(q) at=209u
  meas tran q3a find v(q) at=211u
  meas tran q3b find v(q) at=299u
  let ok = (q1a gt th)*(q1b gt th)*(q2a lt th)*(q2b lt th)*(q3a gt th)*(q3b gt th)
* decision times from the vectors (no measure that can fail): the first time point after
* the edge at which q has crossed to the expected side, else 1000 ns
  meas tran tc2 when v(clk)=th rise=2
  meas tran tc3 when v(clk)=th rise=3
  let w2 = (time gt tc2)*(time lt tc2 + 1u)*(v(q) lt th)
  let w3 = (time gt tc3)*(time lt tc3 + 1u)*(v(q) gt th)
  let tq2 = vecmin(w2*time + (1 - w2)*1)
  let tq3 = vecmin(w3*time + (1 - w3)*1)
  let tdf = (tq2 - tc2)*1e9
  let tdr = (tq3 - tc3)*1e9
  let tdf = tdf gt 1000 ? 1000 : tdf
  let tdr = tdr gt 1000 ? 1000 : tdr
  let tdec = tdf gt tdr ? tdf : tdr
  meas tran iavg avg vdd#branch from=109u to=209u
  let iua = -iavg*1e6
  set ok_v = $&ok
  set tdec_v = $&tdec
  set iua_v = $&iua
end

* part 3, kick at both clock edges, 1 mV above the trip point
* The _eval figures are the largest move of OUT (inp) and VREF (inm) between the evaluating
* and the precharge edge, the _pre figures for 2 us after the precharge edge.
if $runs_ok eq 1
  alter @vd[pwl] = [ 0 1m 1 1m ]
  tran 1n 14u 0 0.5u
  let tend = time[length(time) - 1]
  if tend lt 13.999e-6
    echo "cmp: kick run stopped at $&tend s"
    set runs_ok = 0
  end
end
if $runs_ok eq 1
  let th = v(vdda)[0]/2
  meas tran tev when v(clk)=th rise=1
  meas tran tpre when v(cmpclk)=th fall=1
  let tpre0 = tpre - 2n
  let tpre2 = tpre + 2u
  meas tran inp0 find v(inp) at=9.9u
  meas tran inm0 find v(inm) at=9.9u
  meas tran inpemax max v(inp) from=$&tev to=$&tpre
  meas tran inpemin min v(inp) from=$&tev to=$&tpre
  meas tran inmemax max v(inm) from=$&tev to=$&tpre
  meas tran inmemin min v(inm) from=$&tev to=$&tpre
  meas tran inp1 find v(inp) at=$&tpre0
  meas tran inm1 find v(inm) at=$&tpre0
  meas tran inppmax max v(inp) from=$&tpre to=$&tpre2
  meas tran inppmin min v(inp) from=$&tpre to=$&tpre2
  meas tran inmpmax max v(inm) from=$&tpre to=$&tpre2
  meas tran inmpmin min v(inm) from=$&tpre to=$&tpre2
  let koe = (abs(inpemax - inp0) gt abs(inpemin - inp0) ? abs(inpemax - inp0) : abs(inpemin - inp0))*1e3
  let kre = (abs(inmemax - inm0) gt abs(inmemin - inm0) ? abs(inmemax - inm0) : abs(inmemin - inm0))*1e3
  let kop = (abs(inppmax - inp1) gt abs(inppmin - inp1) ? abs(inppmax - inp1) : abs(inppmin - inp1))*1e3
  let krp = (abs(inmpmax - inm1) gt abs(inmpmin - inm1) ? abs(inmpmax - inm1) : abs(inmpmin - inm1))*1e3
  let tdus = (tpre - tev)*1e6
  echo "offset_mv = $&ofs_mv"
  echo "decided_ok = $ok_v"
  echo "t_dec_ns = $tdec_v"
  echo "idd_ua = $iua_v"
  echo "kick_out_eval_mv = $&koe"
  echo "kick_out_pre_mv = $&kop"
  echo "kick_ref_eval_mv = $&kre"
  echo "kick_ref_pre_mv = $&krp"
  echo "cmpclk_high_us = $&tdus"
else
  echo "cmp: a run stopped short, so the deck prints no figure"
end
.endc
.end
