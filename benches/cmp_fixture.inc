* cmp fixture: kaudet_cmp clocked through kaudet_nov, its sources and loads, and the step limits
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

* Step limits: corners 2 ns apart from 5 ns before each CLK rising edge to 1.1 us after it,
* and from 0.15 to 1.1 us after each falling edge. The kit's OSDI models fail Newton on a
* long step into the latch's regeneration (doc/failures.md, 19) and into the delay cell's
* switching t_d (0.2 to 1 us) after either CLK edge, where a failed step stopped the run or
* flipped the SR latch with no clock edge (doc/failures.md, 41).
compose ws values 9.995e-6 20.15e-6 109.995e-6 120.15e-6 209.995e-6 220.15e-6
compose wn values 553 476 553 476 553 476
let sv = vector(6174)
let j = 0
let m = 0
while m lt 6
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
.endc
