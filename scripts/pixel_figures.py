#!/usr/bin/env python3
"""Figures of the KAUDET pixel bench, read from the pixel.dat that benches/pixel.sp writes.

We find the events of the bench's sequence, check that PHI_R follows CLK once per edge and
that the radiation covers the signal frames alone, and print each figure as 'name = number'.
A missing input or event, or a failed check, exits 1 with a message.
"""
import os
import sys

import numpy as np

import gen_steps

# OUT read this long before an edge (s)
GUARD = 20e-9
SIGNAL_TARGET_V = 0.45
# the bench's radiation current in the signal frames (A)
SIGNAL_CURRENT = 500e-12
# the side fixture's V_DS either side of 0 (V), as benches/pixel.sp sets it
RDET_PROBE_V = 0.5e-3
# sign frame slope fit, from SLOPE_SKIP after PHI_R falls until OUT has moved SLOPE_SPAN or
# comes within SLOPE_RAIL of a rail
SLOPE_SKIP = 2e-6
SLOPE_SPAN = 0.2
SLOPE_RAIL = 0.1
# the deck's stop time, as ngspice writes what it has when it stops early
BENCH_END = 2760e-6
# the delay cell's budget for t_d (architecture section 3)
TD_MIN = 0.2e-6
TD_MAX = 1e-6
# radiation gate levels, on over a signal window and off elsewhere
RAD_ON = 0.99
RAD_OFF = 0.01


class FigureError(Exception):
    """A figure cannot be computed: an input or an event is missing."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FigureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise FigureError(f"{path}: first line is not a vector-name header")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise FigureError(f"{path}: unreadable data: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise FigureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def column(w, name):
    key = name.lower()
    if key not in w:
        raise FigureError(f"vector {name} missing from the waveform file")
    return w[key]


def crossings(t, v, thr, rising=True):
    """Times at which v crosses thr upward (rising) or downward, linearly interpolated."""
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < thr) & (b >= thr))[0] if rising else np.nonzero((a > thr) & (b <= thr))[0]
    return t[idx] + (thr - a[idx]) * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def value_at(t, v, tq):
    return float(np.interp(tq, t, v))


def first_after(times, t0, t1=np.inf):
    sel = times[(times > t0) & (times < t1)]
    if sel.size == 0:
        return None
    return float(sel[0])


def last_before(times, t0):
    sel = times[times < t0]
    if sel.size == 0:
        return None
    return float(sel[-1])


def mean_over(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoids on the simulator's own steps)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise FigureError(f"fewer than two points between {t0} and {t1}")
    tt, vv = t[m], v[m]
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def clip_free_slope(t, v, win, rail_hi):
    """OUT's slope (V/s) over the start of a window, before it moves SLOPE_SPAN or comes within
    SLOPE_RAIL of VSS or rail_hi: a least-squares line on the simulator's own points."""
    t0 = win[0] + SLOPE_SKIP
    v0 = value_at(t, v, t0)
    m = (t >= t0) & (t <= win[1])
    tt, vv = t[m], v[m]
    bad = (np.abs(vv - v0) > SLOPE_SPAN) | (vv < SLOPE_RAIL) | (vv > rail_hi - SLOPE_RAIL)
    if np.any(bad):
        tt, vv = tt[:np.argmax(bad)], vv[:np.argmax(bad)]
    if tt.size < 3 or tt[-1] - tt[0] < SLOPE_SKIP:
        raise FigureError(f"OUT clips within {SLOPE_SKIP * 1e6:.0f} us of the fit's start at "
                          f"{t0 * 1e6:.2f} us: no slope before trim")
    return float(np.polyfit(tt, vv, 1)[0])


def worst_abs(values):
    """The value of largest magnitude, returned with its sign."""
    if not values:
        raise FigureError("no values to pick the worst of")
    return max(values, key=abs)


def farthest_from(values, target):
    if not values:
        raise FigureError("no values to pick the farthest of")
    return max(values, key=lambda x: abs(x - target))


def levels_over(t, v, win):
    """Lowest and highest value of v over the closed window (t0, t1)."""
    m = (t > win[0]) & (t < win[1])
    x = np.concatenate([v[m], [value_at(t, v, win[0]), value_at(t, v, win[1])]])
    return float(np.min(x)), float(np.max(x))


def check_radiation(t, radon, phi, thr, signal_wins, other_wins):
    """The radiation covers every signal window whole, touches no other window read, and
    switches only inside a reset."""
    for s0, s1 in signal_wins:
        low, _ = levels_over(t, radon, (s0, s1))
        if low < RAD_ON:
            raise FigureError(f"radiation falls to {low:.3g} inside the signal window "
                              f"{s0 * 1e6:.2f} to {s1 * 1e6:.2f} us")
    for w0, w1 in other_wins:
        _, high = levels_over(t, radon, (w0, w1))
        if high > RAD_OFF:
            raise FigureError(f"radiation reaches {high:.3g} inside the window "
                              f"{w0 * 1e6:.2f} to {w1 * 1e6:.2f} us, which carries no signal")
    for rising in (True, False):
        for e in crossings(t, radon, 0.5, rising):
            if value_at(t, phi, e) < thr:
                raise FigureError(f"radiation switches at {e * 1e6:.2f} us, outside a reset")


def phi_delays(clk_edges, phi_edges, kind, first_clk, t_end):
    """PHI_R's delay after each CLK edge of one kind: exactly one PHI_R edge between a CLK edge
    and the next, within the t_d budget. A CLK edge too close to the end may have none.

    Edges before first_clk (CLK's first edge) are left out: while the supply ramps, PHI_R
    follows it up to about 0.65 V at ss_cold and falls back, which crosses half the final
    supply. The reset is closed then and RST_N holds the logic, so no figure depends on it."""
    if len(clk_edges) == 0:
        raise FigureError(f"CLK has no {kind} edge")
    if np.any((phi_edges > first_clk) & (phi_edges < clk_edges[0])):
        raise FigureError(f"PHI_R has a {kind} edge before CLK's first")
    delays = []
    for k, c in enumerate(clk_edges):
        nxt = clk_edges[k + 1] if k + 1 < len(clk_edges) else t_end
        ps = phi_edges[(phi_edges > c) & (phi_edges <= nxt)]
        if ps.size == 0 and c + TD_MAX > t_end:
            continue
        if ps.size != 1:
            raise FigureError(f"PHI_R has {ps.size} {kind} edges after the CLK edge at "
                              f"{c * 1e6:.2f} us")
        d = ps[0] - c
        if not TD_MIN <= d <= TD_MAX:
            raise FigureError(f"PHI_R {kind} {d * 1e6:.3f} us after CLK at {c * 1e6:.2f} us "
                              f"(t_d budget {TD_MIN * 1e6:.1f} to {TD_MAX * 1e6:.1f} us)")
        delays.append(d)
    return np.array(delays)


def channel_resistance(w):
    """R_det from the deck's copies of the det bench's fixture at V_DS = +-RDET_PROBE_V, read
    at the end of the run. A branch current is positive into the source's + node, so the
    current into ANT is its negative."""
    ip = -column(w, "i(vrdp)")[-1]
    in_ = -column(w, "i(vrdn)")[-1]
    if not ip > in_:
        raise FigureError(f"the detector fixture's currents ({ip:.3g}, {in_:.3g} A) do not rise "
                          "with V_DS")
    return 2 * RDET_PROBE_V / (ip - in_)


def check_precharge_window(rise, vdd):
    """Every rising t_d lies inside the bench's step window for this supply, 10 ns from its
    ends, so the comparator's precharge had short steps (scripts/gen_steps.py)."""
    td = gen_steps.td_rise(vdd)
    if td is None:
        raise FigureError(f"the step windows have no t_d for a {vdd:.3f} V supply: add one "
                          "to scripts/gen_steps.py")
    lo, hi = td - gen_steps.PRE_BEFORE + 10e-9, td + gen_steps.PRE_AFTER - 10e-9
    out = rise[(rise < lo) | (rise > hi)]
    if out.size:
        raise FigureError(f"PHI_R rises {out[0] * 1e6:.3f} us after CLK, outside the step "
                          f"window {lo * 1e6:.3f} to {hi * 1e6:.3f} us for {vdd:.3f} V")


def figures(w):
    """All figures of one pixel run, as an ordered list of (name, value)."""
    t = column(w, "time")
    out = column(w, "v(out)")
    clk, rst, done = column(w, "v(clk)"), column(w, "v(rst_n)"), column(w, "v(done)")
    phi, sat = column(w, "v(xpix.phi_r)"), column(w, "v(sat)")
    vdda, idda = column(w, "v(vdda)"), column(w, "i(vdda)")
    radon = column(w, "v(radon)")
    vref = column(w, "v(vref)")
    iref, idet = column(w, "i(vref)"), column(w, "i(vdet)")
    bits = [column(w, f"v(code{k})") for k in range(6)]
    vlogic = float(np.max(vdda))
    thr = 0.5 * vlogic
    if t[-1] < BENCH_END * (1 - 1e-6):
        raise FigureError(f"the waveforms end at {t[-1] * 1e6:.3f} us, before the bench's "
                          f"{BENCH_END * 1e6:.0f} us: the simulation stopped")

    releases = crossings(t, rst, thr, rising=True)
    resets = crossings(t, rst, thr, rising=False)
    clk_up = crossings(t, clk, thr, rising=True)
    clk_dn = crossings(t, clk, thr, rising=False)
    phi_dn = crossings(t, phi, thr, rising=False)
    phi_up = crossings(t, phi, thr, rising=True)
    done_up = crossings(t, done, thr, rising=True)
    if releases.size == 0:
        raise FigureError("RST_N is never released")
    if clk_up.size == 0:
        raise FigureError("CLK never rises")
    rise = phi_delays(clk_up, phi_up, "rising", clk_up[0], t[-1])
    check_precharge_window(rise, vlogic)
    delays = np.concatenate([rise, phi_delays(clk_dn, phi_dn, "falling", clk_up[0], t[-1])])

    def window_after(t0):
        """The integration window that starts at the first PHI_R fall after t0."""
        start = first_after(phi_dn, t0)
        end = None if start is None else first_after(clk_up, start)
        if end is None:
            raise FigureError(f"no whole integration window after {t0 * 1e6:.1f} us")
        return start, end

    def step(win):
        # PHI_R falling to CLK rising, pedestal included
        start, end = win
        return value_at(t, out, end - GUARD) - value_at(t, out, start - GUARD)

    def code_at(tq):
        mag = sum((1 << k) for k in range(5) if value_at(t, bits[k], tq) > thr)
        sign = 1 if value_at(t, bits[5], tq) > thr else -1
        return sign * mag

    cals = []
    for k, rel in enumerate(releases):
        nxt = first_after(resets, rel)
        limit = np.inf if nxt is None else nxt
        d = first_after(done_up, rel, limit)
        if d is None:
            raise FigureError(f"DONE never rose after release {k + 1} at {rel * 1e6:.1f} us")
        arm = first_after(clk_up, rel)
        sign_edge = None if arm is None else first_after(clk_up, arm)
        if sign_edge is None:
            raise FigureError(f"no sign decision after release {k + 1}")
        before = (last_before(phi_dn, sign_edge), sign_edge)
        if before[0] is None:
            raise FigureError(f"no reset before the sign decision of release {k + 1}")
        dark = window_after(d)
        mid = 0.5 * (dark[0] + dark[1])
        # OUT - VREF just before PHI_R falls, every calibration frame and the dark frame
        starts = phi_dn[(phi_dn > rel) & (phi_dn <= dark[0] + 1e-9)]
        settle = [value_at(t, out, e - GUARD) - value_at(t, vref, e - GUARD) for e in starts]
        cal = {
            "t_done": d - rel,
            "dark": step(dark),
            "code": code_at(mid),
            "sat": 1 if value_at(t, sat, mid) > thr else 0,
            "dark_win": dark,
            "before_win": before,
            "before_slope": clip_free_slope(t, out, before, vlogic),
            "settle": worst_abs(settle),
            "iref": mean_over(t, iref, *dark),
            "idet": mean_over(t, idet, *dark),
        }
        s0 = first_after(phi_dn, dark[1])
        s1 = None if s0 is None else first_after(clk_up, s0)
        if s1 is not None and levels_over(t, radon, (s0, s1))[1] > RAD_OFF:
            cal["signal"] = step((s0, s1)) - cal["dark"]
            cal["signal_win"] = (s0, s1)
        cals.append(cal)

    signals = [c["signal"] for c in cals if "signal" in c]
    if not signals:
        raise FigureError("no signal frame follows a dark frame")
    check_radiation(t, radon, phi, thr, [c["signal_win"] for c in cals if "signal" in c],
                    [c["dark_win"] for c in cals] + [c["before_win"] for c in cals])
    w0, w1 = cals[0]["dark_win"]
    power = -mean_over(t, idda * vdda, w0, w1)
    # the integrator's charge gain from this run's 500 pA frames, as an effective Cf
    cf = SIGNAL_CURRENT * float(np.mean([c["signal_win"][1] - c["signal_win"][0]
                                         for c in cals if "signal" in c])) / float(np.mean(signals))
    if cf <= 0:
        raise FigureError("the signal frames step OUT down: no charge gain")
    rdet = channel_resistance(w)
    for c in cals:
        c["before_a"] = c["before_slope"] * cf
        c["after_a"] = c["dark"] * cf / (c["dark_win"][1] - c["dark_win"][0])

    figs = [
        # first dark frame after DONE, worst calibration
        ("dark_step_mv", abs(worst_abs([c["dark"] for c in cals])) * 1e3),
        # dark current before trim (sign frame) and after (first dark frame), signed as the
        # signal
        ("dark_before_pa", worst_abs([c["before_a"] for c in cals]) * 1e12),
        ("dark_after_pa", worst_abs([c["after_a"] for c in cals]) * 1e12),
        ("dark_before_in_mv", worst_abs([c["before_a"] for c in cals]) * rdet * 1e3),
        ("dark_after_in_mv", worst_abs([c["after_a"] for c in cals]) * rdet * 1e3),
        ("cf_ff", cf * 1e15),
        ("rdet_mohm", rdet * 1e-6),
        # OUT - VREF 20 ns before PHI_R falls, calibration and dark frames
        ("reset_settle_mv", worst_abs([c["settle"] for c in cals]) * 1e3),
        # static currents from the shared lines over a dark frame after DONE
        ("vref_na", max(abs(c["iref"]) for c in cals) * 1e9),
        ("vdet_na", max(abs(c["idet"]) for c in cals) * 1e9),
        # DONE rising after RST_N release
        ("t_done_us", max(c["t_done"] for c in cals) * 1e6),
        # signal minus dark step, the one farther from 0.45 V
        ("signal_step_v", farthest_from(signals, SIGNAL_TARGET_V)),
        # VDDA over the first dark frame
        ("power_uw", power * 1e6),
        # PHI_R after CLK, both edges, every frame
        ("td_min_us", float(np.min(delays)) * 1e6),
        ("td_max_us", float(np.max(delays)) * 1e6),
    ]
    # named by the bench's offset across the detector, not by the code's sign
    names = ["code_pos", "code_neg", "code_short"]
    for k, c in enumerate(cals):
        tag = names[k] if k < len(names) else f"code_{k + 1}"
        figs.append((tag, c["code"]))
    for k, c in enumerate(cals):
        figs.append((f"dark{k + 1}_mv", c["dark"] * 1e3))
        figs.append((f"before{k + 1}_pa", c["before_a"] * 1e12))
        figs.append((f"after{k + 1}_pa", c["after_a"] * 1e12))
        figs.append((f"sat{k + 1}", c["sat"]))
        if "signal" in c:
            figs.append((f"signal{k + 1}_v", c["signal"]))
    return figs


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = figures(read_wrdata(os.path.join(folder, "pixel.dat")))
    except FigureError as e:
        print(f"pixel_figures: error: {e}")
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
