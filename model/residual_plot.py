#!/usr/bin/env python3
"""The datasheet's residual dark step against the detector's offset, from the model.

Reads one parameter file that the model bench wrote (model_parameters.json in a run folder),
calibrates the model noiseless at each VDET source across its INN table, and draws the code
after DONE and the dark frame's step. A missing or garbled file exits 1 and draws nothing.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kaudet_model  # noqa: E402

VREF = 0.37
# VDET sources 50 uV apart
STEP = 50e-6
DPI = 80


def residual_curve(pixel, sources):
    """Rows of (VDET - VREF, signed code, dark step, SAT) in V, -, V, 0/1, one a source."""
    rows = []
    for v in sources:
        r = pixel.calibrate(float(v))
        rows.append((float(v) - VREF, r["code"], r["dark_step"], r["sat"]))
    return rows


def sources_of(pixel):
    """The VDET sources across the parameter file's INN table, STEP apart."""
    lo, hi = float(np.min(pixel.source)), float(np.max(pixel.source))
    n = int(round((hi - lo) / STEP))
    return np.round(np.linspace(lo, hi, n + 1), 7)


def draw(rows, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    x = np.array([r[0] for r in rows]) * 1e3
    code = np.array([r[1] for r in rows])
    step = np.array([r[2] for r in rows]) * 1e3
    sat = np.array([r[3] for r in rows], dtype=bool)
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=DPI)
    a1.step(x, code, where="mid", color="C0")
    a1.plot(x[sat], code[sat], "x", color="C3", label="SAT")
    a1.set_ylabel("code after DONE")
    a1.grid(True, alpha=0.3)
    if sat.any():
        a1.legend(loc="upper left")
    a2.plot(x, step, ".-", color="C1", markersize=3)
    a2.axhline(0, color="k", linewidth=0.5)
    a2.set_ylabel("dark step over 90 us (mV)")
    a2.set_xlabel("VDET - VREF (mV)")
    a2.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True, help="model_parameters.json of a model bench run")
    ap.add_argument("--run", required=True, help="the run it came from, for the title")
    ap.add_argument("--out", required=True, help="PNG to write")
    a = ap.parse_args(argv)
    try:
        pixel = kaudet_model.Pixel(kaudet_model.load_parameters(a.params))
        rows = residual_curve(pixel, sources_of(pixel))
    except (kaudet_model.ParameterError, OSError, ValueError) as e:
        print(f"residual_plot: {e}", file=sys.stderr)
        return 1
    p = pixel.p
    title = (f"Model: residual dark step against offset, {p['corner']}, "
             f"{'seed ' + str(p['seed']) if p.get('seed') else 'no mismatch'}\n{a.run}")
    draw(rows, title, a.out)
    worst = kaudet_model.worst_abs(r[2] for r in rows if not r[3])
    print(f"worst dark step inside the span: {worst * 1e3:.3f} mV; "
          f"{sum(r[3] for r in rows)} of {len(rows)} sources end in SAT")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
