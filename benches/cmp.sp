* cmp bench: kaudet_cmp clocked through kaudet_nov, as in the pixel
.include $ROOT/benches/cmp_fixture.inc
.include $ROOT/benches/cmp_bisect.inc
.control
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
