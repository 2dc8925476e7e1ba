* cmp bisection: the comparator's trip point, offset_mv
.control
* part 1, offset_mv: bisection over 12 single-edge runs, +-10 mV to 4.9 uV, signed inp - inm
* at which q flips; the loop's vectors live in the const plot
* We read q 150 ns after the edge, when the SR latch holds the decision and before the
* precharge (t_d >= 0.2 us later): reading at 11.5 us cost 1,100 short steps a run through
* the delay cell's switching, most of the 55 s a run took (doc/failures.md, 48).
alter @vd[pwl] = [ 0 0 1 0 ]
let lo = -10m
let hi = 10m
let n = 0
while n lt 12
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
.endc
