#!/usr/bin/env python3
"""Draw doc/figures/pixel_tt.png, OUT, RST_N, DONE and the DAC code of a pixel bench run.

The title names the run folder, the corner and which cells were extracted layouts.
"""
import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import pixel_figures as pf  # noqa: E402


def signed_code(w, thr):
    mag = sum((w[f"v(code{k})"] > thr).astype(int) << k for k in range(5))
    sign = np.where(w["v(code5)"] > thr, 1, -1)
    return sign * mag


def draw(w, title, path):
    t = pf.column(w, "time") * 1e6
    thr = 0.5 * float(np.max(pf.column(w, "v(vdda)")))
    fig, ax = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    ax[0].plot(t, pf.column(w, "v(out)"), lw=0.8, label="OUT")
    ax[0].plot(t, pf.column(w, "v(vref)"), lw=0.8, ls="--", label="VREF")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].plot(t, pf.column(w, "v(rst_n)"), lw=0.8, label="RST_N")
    ax[1].plot(t, pf.column(w, "v(done)") + 0.02, lw=0.8, label="DONE")
    ax[1].plot(t, pf.column(w, "v(sat)") - 0.02, lw=0.8, label="SAT")
    # radiation gate at half the logic level, to tell it from the logic traces
    ax[1].plot(t, pf.column(w, "v(radon)") * thr, lw=0.8, label="radiation on")
    ax[1].set_ylabel("V")
    ax[1].legend(loc="upper right", fontsize=8)
    ax[2].step(t, signed_code(w, thr), where="post", lw=0.8)
    ax[2].set_ylabel("DAC code (sign x magnitude)")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(textwrap.fill(title, 110), fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def netlist_source(folder):
    """Which cells of the run were extracted from a layout, read from its cells.spice.

    signoff heads each cell with a line "* NAME" or "* NAME, extracted by Magic". A kaudet cell
    without that line above it, or a file with no kaudet cell, raises FigureError."""
    path = os.path.join(folder, "cells.spice")
    extracted, unknown, cells = [], [], 0
    header = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            if parts[0].lower() == ".subckt" and len(parts) >= 2 and parts[1].startswith("kaudet_"):
                cells += 1
                name = parts[1]
                if header == ["*", name + ",", "extracted", "by", "Magic"]:
                    extracted.append(name)
                elif header != ["*", name]:
                    unknown.append(name)
            header = parts
    if cells == 0:
        raise pf.FigureError(f"{path}: no kaudet cell")
    if unknown:
        raise pf.FigureError(f"{path}: no schematic or extracted line above {', '.join(unknown)}")
    if not extracted:
        return "schematic (transistors)"
    return "extracted " + ", ".join(sorted(extracted)) + "; schematic elsewhere"


def main(argv):
    if len(argv) != 3:
        print("usage: pixel_plot.py RUN_FOLDER OUTPUT.png")
        return 2
    folder, out = argv[1], argv[2]
    try:
        w = pf.read_wrdata(os.path.join(folder, "pixel.dat"))
        corner = os.path.basename(os.path.normpath(folder))
        # the run folder as the project names it (from build/ on), wherever the clone lies
        name = os.path.normpath(folder)
        name = name[name.index("build" + os.sep):] if ("build" + os.sep) in name else name
        source = netlist_source(folder)
        draw(w, f"KAUDET pixel bench, corner {corner}, {source}; run {name}", out)
    except (pf.FigureError, KeyError, OSError) as e:
        print(f"pixel_plot: error: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
