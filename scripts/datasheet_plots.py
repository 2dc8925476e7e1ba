#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of the transfer, pm and dac benches.

Each title names its run folder, its corner and which cells were extracted layouts. A missing
or garbled input exits 1 with a message and writes no plot.
"""
import argparse
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import pixel_figures as pf  # noqa: E402
import pixel_plot  # noqa: E402

FigureError = pf.FigureError

# OUT read this long before an edge (s), as the pixel bench's figures
GUARD = pf.GUARD
# a frame's radiation level may not move inside its window
LEVEL_TOLERANCE = 1e-6
# frames under this current are dark (A)
DARK_CURRENT = 1e-12
# DAC: 64 codes and the all-off point, k = 64
DAC_CODES = 64
DAC_ROWS = 65
LOOPS = [("integrating", "m1", "p1"), ("reset", "m2", "p2"),
         ("integrating, OUT at VREF + 0.45 V", "m3", "p3")]
DPI = 80
# detector estimate: the pixel bench's slope factor, the thesis's antenna (section 2.1.3)
ETA = 1.3
Z_ANTENNA = 50.0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SIGNAL_CURRENT = pf.SIGNAL_CURRENT
DETECTOR_FIGURES = ["vgs_det", "temp_c", "rdet_kit_mohm", "betn_kit", "cox_kit_ff", "weff_um", "leff_um"]


def read_table(path, scale):
    """Read an ngspice wrdata file with one scale and vector names; columns by lower-case name."""
    if not os.path.isfile(path):
        raise FigureError(f"no data file {path}")
    with open(path) as f:
        header = f.readline().split()
        if len(header) < 2 or header[0].lower() != scale:
            raise FigureError(f"{path}: first line is not a header starting with {scale}")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise FigureError(f"{path}: unreadable data: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise FigureError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a value is not finite")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def read_dac_levels(path):
    """Read the dac bench's dac_levels.txt (ngspice print, paged) into columns of 65 rows."""
    if not os.path.isfile(path):
        raise FigureError(f"no level file {path}")
    names, rows = None, []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.replace("\f", " ").split()
            if not parts or set(parts[0]) == {"-"} or parts[0].lower() in ("constant", "constants"):
                continue
            if parts[0] == "Index":
                if names is not None and parts[1:] != names:
                    raise FigureError(f"{path}:{n}: header changes")
                names = parts[1:]
                continue
            if names is None:
                raise FigureError(f"{path}:{n}: data before the header")
            try:
                index = int(parts[0])
                values = [float(p) for p in parts[1:]]
            except ValueError as e:
                raise FigureError(f"{path}:{n}: unreadable row") from e
            if len(values) != len(names) or index != len(rows):
                raise FigureError(f"{path}:{n}: row {index} out of place or short")
            rows.append(values)
    if len(rows) != DAC_ROWS:
        raise FigureError(f"{path}: {len(rows)} rows for {DAC_ROWS}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a level is not finite")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def dac_linearity(levels):
    """LSB, DNL (63 steps) and INL (64 codes) in LSB of 64 levels, end-point line.

    The LSB is the mean step, as the dac bench's lsb_pa and dnl_max_lsb take it."""
    lev = np.asarray(levels, dtype=float)
    if lev.shape != (DAC_CODES,):
        raise FigureError(f"{lev.size} DAC levels for {DAC_CODES}")
    lsb = (lev[-1] - lev[0]) / (DAC_CODES - 1)
    if lsb == 0:
        raise FigureError("DAC levels have no span")
    dnl = np.diff(lev) / lsb - 1
    inl = (lev - lev[0]) / lsb - np.arange(DAC_CODES)
    return lsb, dnl, inl


def worst(values):
    """Index of the value farthest from zero."""
    return int(np.argmax(np.abs(values)))


def integration_windows(t, clk, phi, thr):
    """(start, end) of each integration: PHI_R falling to the next CLK rising edge."""
    phi_dn = pf.crossings(t, phi, thr, rising=False)
    clk_up = pf.crossings(t, clk, thr, rising=True)
    windows = []
    for start in phi_dn:
        end = pf.first_after(clk_up, start)
        if end is not None:
            windows.append((float(start), end))
    return windows


def transfer_points(w):
    """Mean radiation current (A) and output step (V) of each frame after the first.

    The first frame settles the start-up and is not read. The step runs from just before PHI_R
    falls to just before CLK rises, as the pixel bench's; the dark frames' mean step is taken
    off every frame's."""
    t = pf.column(w, "time")
    out = pf.column(w, "v(out)")
    clk = pf.column(w, "v(clk)")
    thr = 0.5 * float(np.max(clk))
    windows = integration_windows(t, clk, pf.column(w, "v(phi_r)"), thr)[1:]
    if len(windows) < 3:
        raise FigureError(f"{len(windows)} read frames, at least 3 needed")
    lev = pf.column(w, "v(lev)")
    irad = pf.column(w, "i(vrad)")
    currents, steps = [], []
    for start, end in windows:
        sel = (t >= start) & (t <= end)
        if np.ptp(lev[sel]) > LEVEL_TOLERANCE:
            raise FigureError(f"radiation level moves inside the frame at {start * 1e6:.1f} us")
        currents.append(pf.mean_over(t, irad, start, end))
        steps.append(pf.value_at(t, out, end - GUARD) - pf.value_at(t, out, start - GUARD))
    currents, steps = np.array(currents), np.array(steps)
    dark = np.abs(currents) < DARK_CURRENT
    if not dark.any():
        raise FigureError("no dark frame")
    if dark.all():
        raise FigureError("no frame with radiation")
    return currents, steps - steps[dark].mean(), float(steps[dark].mean())


def line_fit(x, y):
    """Gain and offset of the least-squares line, and the largest deviation from it."""
    gain, offset = np.polyfit(x, y, 1)
    dev = y - (gain * x + offset)
    return float(gain), float(offset), float(dev[worst(dev)])


def crossover(f, mag_db, ph_deg):
    """Last downward 0 dB crossing (Hz) and the phase margin there, 180 + phase in (-180, 180].

    Interpolated on log frequency, as the pm bench's meas takes the last crossing."""
    down = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    if down.size == 0:
        raise FigureError("loop gain never falls through 0 dB")
    i = down[-1]
    a = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    lf = np.log10(f[i]) + a * (np.log10(f[i + 1]) - np.log10(f[i]))
    ph = ph_deg[i] + a * (ph_deg[i + 1] - ph_deg[i])
    ph = (ph + 180.0) % 360.0 - 180.0
    if ph == -180.0:
        ph = 180.0
    return float(10 ** lf), float(180.0 + ph)


def loop_margins(w):
    """Crossover and phase margin of each of the pm bench's loops, and the name of the lowest."""
    f = pf.column(w, "frequency")
    result = {}
    for name, m, p in LOOPS:
        result[name] = crossover(f, pf.column(w, m), pf.column(w, p))
    lowest = min(result, key=lambda k: result[k][1])
    return result, lowest


def read_printed(path, names):
    """The last 'name = number' line of each name in a run's log."""
    if not os.path.isfile(path):
        raise FigureError(f"no log {path}")
    found = {}
    with open(path) as f:
        for line in f:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                try:
                    found[parts[0].strip()] = float(parts[1])
                except ValueError as e:
                    raise FigureError(f"{path}: unreadable {line.strip()}") from e
    missing = [n for n in names if n not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return found


def soft_step(x):
    return 1.0 / (1.0 + np.exp(-x))


def ekv_conductance(x, beta, ut, eta=ETA):
    """EKV channel conductance at V_DS = 0, 2 eta beta U_T ln(1 + e^x) e^x/(1 + e^x)."""
    return 2 * eta * beta * ut * np.log1p(np.exp(x)) * soft_step(x)


def detector_estimate(vgs, rdet, beta, temp_c, eta=ETA, z_antenna=Z_ANTENNA):
    """EKV responsivity and NEP with V_th fitted so that the channel conductance is 1/rdet.

    beta is k_n W/L. R_I = beta Z_ant F^2/(2 eta) with P_rf = V_rf^2/(2 Z_ant), and
    NEP = sqrt(4kT/R_det)/R_I (architecture section 8)."""
    if not (rdet > 0 and beta > 0 and temp_c > -273.15):
        raise FigureError("detector figures out of range")
    temp = temp_c + 273.15
    ut = BOLTZMANN * temp / CHARGE
    target = 1.0 / rdet
    lo, hi = -60.0, 60.0
    if not ekv_conductance(lo, beta, ut, eta) < target < ekv_conductance(hi, beta, ut, eta):
        raise FigureError("no threshold gives the detector's conductance")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if ekv_conductance(mid, beta, ut, eta) > target:
            hi = mid
        else:
            lo = mid
    x = 0.5 * (lo + hi)
    responsivity = beta * z_antenna * soft_step(x) ** 2 / (2 * eta)
    noise = np.sqrt(4 * BOLTZMANN * temp / rdet)
    return {"x": x, "vth_fit_v": vgs - x * 2 * eta * ut, "ut_v": ut,
            "responsivity_a_per_w": responsivity, "noise_a_rthz": noise,
            "nep_w_rthz": noise / responsivity, "power_500pa_w": SIGNAL_CURRENT / responsivity}


def detector_figures(folder):
    """The estimate from the transfer run's printed figures of the kit's model."""
    p = read_printed(os.path.join(folder, "run.log"), DETECTOR_FIGURES)
    cox = p["cox_kit_ff"] * 1e-15 / (p["weff_um"] * 1e-6 * p["leff_um"] * 1e-6)
    beta = p["betn_kit"] * cox
    est = detector_estimate(p["vgs_det"], p["rdet_kit_mohm"] * 1e6, beta, p["temp_c"])
    return {"detector_beta_a_per_v2": beta, "detector_kn_a_per_v2": beta * p["leff_um"] / p["weff_um"],
            **{f"detector_{k}": v for k, v in est.items()}}


def run_label(folder):
    """Corner, netlist and run folder (from build/ on) of a run, for a title."""
    corner = os.path.basename(os.path.normpath(folder))
    name = os.path.normpath(folder)
    key = "build" + os.sep
    name = name[name.index(key):] if key in name else name
    return f"corner {corner}, {pixel_plot.netlist_source(folder)}; run {name}"


def titled(fig, title):
    fig.suptitle(textwrap.fill(title, 100), fontsize=8)
    fig.tight_layout()
    return fig


def plot_transfer(folder):
    w = read_table(os.path.join(folder, "transfer.dat"), "time")
    current, signal, dark = transfer_points(w)
    gain, offset, dev = line_fit(current * 1e12, signal)
    ipa = np.linspace(0, 500, 2)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.plot(current * 1e12, signal, "o", label="transistors, one frame each")
    ax.plot(ipa, ipa * 0.9e-3, "--", lw=0.8, label="100 fF, 90 us: 0.9 mV/pA")
    ax.errorbar([500], [0.45], yerr=[[0.0675], [0.0675]], fmt="none", capsize=4, color="k",
                lw=0.8, label="0.45 V within 15% at 500 pA")
    ax.set_xlabel("radiation current through the detector (pA)")
    ax.set_ylabel("output step less the dark frame's (V)")
    ax.legend(loc="upper left", fontsize=8)
    ax.grid(alpha=0.3)
    titled(fig, f"KAUDET integrator with its detector, transfer bench, {run_label(folder)}")
    return fig, {"transfer_gain_mv_per_pa": gain * 1e3, "transfer_offset_mv": offset * 1e3,
            "transfer_worst_deviation_mv": dev * 1e3, "transfer_dark_step_mv": dark * 1e3,
            "transfer_step_500pa_v": float(signal[np.argmax(current)])}


def plot_loop(folder):
    w = read_table(os.path.join(folder, "pm_loop.dat"), "frequency")
    margins, lowest = loop_margins(w)
    f = pf.column(w, "frequency")
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for name, m, p in LOOPS:
        fc, pm = margins[name]
        ax[0].semilogx(f, pf.column(w, m), lw=0.9, label=f"{name}: {fc / 1e6:.2f} MHz, {pm:.1f} deg")
        ax[1].semilogx(f, pf.column(w, p), lw=0.9)
    ax[0].axhline(0, color="k", lw=0.5)
    ax[1].axhline(-180 + 55, color="k", lw=0.5, ls="--", label="55 deg margin")
    ax[1].legend(loc="lower left", fontsize=7)
    ax[0].set_ylabel("loop gain (dB)")
    ax[1].set_ylabel("loop phase (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    ax[0].legend(loc="lower left", fontsize=7)
    for a in ax:
        a.grid(alpha=0.3, which="both")
    titled(fig, f"KAUDET integrator loop gain, broken at OUT, pm bench, {run_label(folder)}")
    return fig, {"pm_lowest_deg": margins[lowest][1], "pm_lowest_loop": lowest,
            **{f"pm_{m}_deg": margins[name][1] for name, m, _ in LOOPS}}


def plot_dac(folder):
    d = read_dac_levels(os.path.join(folder, "dac_levels.txt"))
    lev = pf.column(d, "levpa")
    lsb, dnl, inl = dac_linearity(lev[:DAC_CODES])
    level = np.arange(DAC_CODES) - 31.5
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    ax[0].plot(level, lev[:DAC_CODES], ".-", lw=0.8, ms=3)
    ax[0].set_ylabel("current into INN (pA)")
    ax[1].bar(level[:-1] + 0.5, dnl, width=0.8, label="DNL")
    ax[1].plot(level, inl, "k.", ms=3, label="INL, end-point line")
    ax[1].set_ylabel("LSB")
    ax[1].set_xlabel("DAC level (LSB, sign and magnitude with the half cell)")
    ax[1].legend(loc="lower left", fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    titled(fig, f"KAUDET DAC, 64 codes, dac bench, LSB {lsb:.2f} pA, {run_label(folder)}")
    return fig, {"dac_lsb_pa": lsb, "dac_dnl_worst_lsb": float(dnl[worst(dnl)]),
            "dac_inl_worst_lsb": float(inl[worst(inl)])}


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--transfer", required=True, help="transfer bench run folder")
    ap.add_argument("--pm", required=True, help="pm bench run folder")
    ap.add_argument("--dac", required=True, help="dac bench run folder")
    ap.add_argument("--out", required=True, help="folder of the PNGs")
    args = ap.parse_args(argv[1:])
    figures, drawn = {}, []
    try:
        for plot, folder, name in ((plot_transfer, args.transfer, "transfer"),
                                   (plot_loop, args.pm, "loop_gain"),
                                   (plot_dac, args.dac, "dac")):
            corner = os.path.basename(os.path.normpath(folder))
            fig, values = plot(folder)
            drawn.append((fig, os.path.join(args.out, f"{name}_{corner}.png")))
            figures.update(values)
        figures.update(detector_figures(args.transfer))
    except (FigureError, KeyError, OSError) as e:
        print(f"datasheet_plots: error: {e}")
        return 1
    for fig, path in drawn:
        fig.savefig(path, dpi=DPI)
        plt.close(fig)
        print(f"wrote {path}")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
