* cmp: kaudet_cmp decision, decision time and input offset (the project's bench)
* Sources with real impedances and edges:
*   CLK: bench pulse, 50 ohm, 2 ns edges, 100 us period, high 10 us (rising at 10, 110, 210 us);
*   20 fF on the CLK line (its wire and the other loads on CLK, nov's input).
*   inm = VREF (0.375 V, middle of 0.35 to 0.4 V) through 1 kohm, as in the pixel.
*   inp = the integrator's OUT: an OTA stand-in, VREF + vd + vofs through 10 kohm (the OTA's
*   closed-loop output resistance at a few MHz, estimated), loaded by 0.5 pF (kit-capacitor
*   stand-in for the pixel's OUT load).
*   q loaded by 20 fF (the logic's input buffer and its wire).
* Part 1, offset_mv: bisection over 16 single-edge runs with a static input vofs (vd = 0),
* from +-10 mV to 0.3 uV: q = 1 moves the upper bound down. A run keeps its mismatch draw
* across the runs. offset_mv is signed: the inp - inm at which q flips.
* Part 2, decided_ok: vofs = the offset just found (so that with mismatch, too, the test
* is of 1 mV beyond the cell's own trip point), vd = +1 mV before the first rising edge,
* flipping sign 20 ns after each rising edge: the comparator sees +1, -1, +1 mV before its
* three edges and the opposite sign for the rest of each clock-high phase and at each
* falling edge. q must read 1, 0, 1 at 1 us after each edge (SCLK samples it t_d = 0.2 to
* 1 us later) and still 1 us before the next edge. A cell that decides on the falling edge
* or the wrong level, or follows the input while CLK is high, fails.
* t_dec_ns: CLK rising (50%) to q (50%), the worse of the 1 mV falling and rising
* decisions (1000 if q never gets there); idd_ua: average VDDA current over one frame;
* kick_out_mv, kick_ref_mv: largest excursion of OUT and VREF within 1 us of an edge
* (the -1 -> +1 mV input step of 2 mV at +20 ns is included in kick_out_mv).
Vdd vdda 0 {vdd}
Vclk clks 0 PULSE(0 {vddd} 10u 2n 2n 10u 100u)
Rclk clks clk 50
Cclk clk 0 20f
Vref vref 0 0.375
Rref vref inm 1k
Vd vda vref PWL(0 1m 10.02u 1m 10.021u -1m 110.02u -1m 110.021u 1m)
Vofs vdb vda 0
Rota vdb inp 10k
Cout inp 0 0.5p
Xc inp inm clk q vdda 0 kaudet_cmp
Cq q 0 20f
* step limits: corners 1 ns apart from 5 ns before to 60 ns after each rising edge, on
* their own resistor; the kit's OSDI models fail Newton on a long step into the latch's
* regeneration at some seeds and crossings (doc/failures.md, 19)
Vstep stp 0 PWL(0 0 9.995u 0 9.996u 1 9.997u 0 9.998u 1 9.999u 0 10.000u 1 10.001u 0 10.002u 1
+ 10.003u 0 10.004u 1 10.005u 0 10.006u 1 10.007u 0 10.008u 1 10.009u 0 10.010u 1 10.011u 0
+ 10.012u 1 10.013u 0 10.014u 1 10.015u 0 10.016u 1 10.017u 0 10.018u 1 10.019u 0 10.020u 1
+ 10.021u 0 10.022u 1 10.023u 0 10.024u 1 10.025u 0 10.026u 1 10.027u 0 10.028u 1 10.029u 0
+ 10.030u 1 10.031u 0 10.032u 1 10.033u 0 10.034u 1 10.035u 0 10.036u 1 10.037u 0 10.038u 1
+ 10.039u 0 10.040u 1 10.041u 0 10.042u 1 10.043u 0 10.044u 1 10.045u 0 10.046u 1 10.047u 0
+ 10.048u 1 10.049u 0 10.050u 1 10.051u 0 10.052u 1 10.053u 0 10.054u 1 10.055u 0 10.056u 1
+ 10.057u 0 10.058u 1 10.059u 0 10.060u 1 109.995u 0 109.996u 1 109.997u 0 109.998u 1
+ 109.999u 0 110.000u 1 110.001u 0 110.002u 1 110.003u 0 110.004u 1 110.005u 0 110.006u 1
+ 110.007u 0 110.008u 1 110.009u 0 110.010u 1 110.011u 0 110.012u 1 110.013u 0 110.014u 1
+ 110.015u 0 110.016u 1 110.017u 0 110.018u 1 110.019u 0 110.020u 1 110.021u 0 110.022u 1
+ 110.023u 0 110.024u 1 110.025u 0 110.026u 1 110.027u 0 110.028u 1 110.029u 0 110.030u 1
+ 110.031u 0 110.032u 1 110.033u 0 110.034u 1 110.035u 0 110.036u 1 110.037u 0 110.038u 1
+ 110.039u 0 110.040u 1 110.041u 0 110.042u 1 110.043u 0 110.044u 1 110.045u 0 110.046u 1
+ 110.047u 0 110.048u 1 110.049u 0 110.050u 1 110.051u 0 110.052u 1 110.053u 0 110.054u 1
+ 110.055u 0 110.056u 1 110.057u 0 110.058u 1 110.059u 0 110.060u 1 209.995u 0 209.996u 1
+ 209.997u 0 209.998u 1 209.999u 0 210.000u 1 210.001u 0 210.002u 1 210.003u 0 210.004u 1
+ 210.005u 0 210.006u 1 210.007u 0 210.008u 1 210.009u 0 210.010u 1 210.011u 0 210.012u 1
+ 210.013u 0 210.014u 1 210.015u 0 210.016u 1 210.017u 0 210.018u 1 210.019u 0 210.020u 1
+ 210.021u 0 210.022u 1 210.023u 0 210.024u 1 210.025u 0 210.026u 1 210.027u 0 210.028u 1
+ 210.029u 0 210.030u 1 210.031u 0 210.032u 1 210.033u 0 210.034u 1 210.035u 0 210.036u 1
+ 210.037u 0 210.038u 1 210.039u 0 210.040u 1 210.041u 0 210.042u 1 210.043u 0 210.044u 1
+ 210.045u 0 210.046u 1 210.047u 0 210.048u 1 210.049u 0 210.050u 1 210.051u 0 210.052u 1
+ 210.053u 0 210.054u 1 210.055u 0 210.056u 1 210.057u 0 210.058u 1 210.059u 0 210.060u 1)
Rstep stp 0 1k

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e12
save clk q vdda vdd#branch inp inm

* part 1: offset by bisection, one rising edge per run (CLK rises at 10 us, q read at
* 11.5 us); the loop's vectors live in the const plot, each run's plot is dropped after use
alter @vd[pwl] = [ 0 0 1 0 ]
let lo = -10m
let hi = 10m
let n = 0
while n lt 16
  let x = (lo + hi)/2
  alter vofs dc = x
  tran 1n 11.5u 0 0.5u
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
  let n = n + 1
end
let ofs = (lo + hi)/2
let ofs_mv = ofs*1e3
echo "offset_mv = $&ofs_mv"

* part 2: 1 mV beyond the trip point, both signs, flipped after each rising edge
alter vofs dc = ofs
alter @vd[pwl] = [ 0 1m 10.02u 1m 10.021u -1m 110.02u -1m 110.021u 1m ]
tran 1n 300u 0 0.5u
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
* kickback: largest excursion of OUT (inp) and VREF (inm) within 1 us of the second edge
meas tran inp0 find v(inp) at=109.9u
meas tran inm0 find v(inm) at=109.9u
meas tran inpmax max v(inp) from=110u to=111u
meas tran inpmin min v(inp) from=110u to=111u
meas tran inmmax max v(inm) from=110u to=111u
meas tran inmmin min v(inm) from=110u to=111u
let ko1 = abs(inpmax - inp0)
let ko2 = abs(inpmin - inp0)
let kr1 = abs(inmmax - inm0)
let kr2 = abs(inmmin - inm0)
let kick_out = (ko1 gt ko2 ? ko1 : ko2)*1e3
let kick_ref = (kr1 gt kr2 ? kr1 : kr2)*1e3
let iua = -iavg*1e6
echo "decided_ok = $&ok"
echo "t_dec_ns = $&tdec"
echo "idd_ua = $&iua"
echo "kick_out_mv = $&kick_out"
echo "kick_ref_mv = $&kick_ref"
.endc
.end
