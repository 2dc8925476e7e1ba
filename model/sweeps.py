#!/usr/bin/env python3
"""Mismatch yield and detector-bias sweeps of the model, too long for CI (make model-sweeps)."""
import argparse
import glob
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kaudet_model as km  # noqa: E402
import run_model as rm  # noqa: E402

LIMIT = 40e-3
# units a group, the half cell being half a unit
UNITS = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "h": 0.5}
# the detector bias sweep (Mohm); R_det goes as 1/I_rep around the bench's 25 nA
RDET_TARGETS = [1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0]
I_REPLICA = 25e-9


def channel_conductance(p):
    pixel = km.Pixel(p)
    return pixel.inn_current(pixel.vds_at(rm.VREF))[1]


def sigmas(folders):
    """Sigmas of the block parameters over seeded parameter files."""
    ps = [km.load_parameters(os.path.join(f, "model_parameters.json")) for f in folders]
    if len(ps) < 5:
        raise SystemExit(f"sigmas: {len(ps)} seeded parameter files; at least 5 are needed")
    vos = np.array([p["vos"] for p in ps])
    cmp = np.array([p["cmp_offset"] for p in ps])
    g = np.array([channel_conductance(p) for p in ps])
    unit = {}
    for array in ("sp", "sn"):
        dev = []
        for bit, n in UNITS.items():
            x = np.array([abs(p["dac_group"][array + bit]) for p in ps])
            dev.extend((x / x.mean() - 1) * np.sqrt(n))
        unit[array] = float(np.std(dev, ddof=1))
    return {"seeds": len(ps), "vos": float(np.std(vos, ddof=1)), "cmp_offset": float(np.std(cmp, ddof=1)),
            "rdet_relative": float(np.std(g / g.mean(), ddof=1)), "unit_relative": unit}


def draw(p, s, rng):
    """One mismatch sample around the parameters p: (parameters, VDET source at VDET = VREF)."""
    q = json.loads(json.dumps(p))
    shift = rng.normal(0.0, s["vos"])
    q["vos"] += shift
    q["cmp_offset"] += rng.normal(0.0, s["cmp_offset"])
    # the channel's conductance scales; its static current at V_DS = 0 stays
    scale = 1 + rng.normal(0.0, s["rdet_relative"])
    fit = np.polyfit(q["vds"], q["inn_current"], 3)
    static = np.polyval(fit, 0.0)
    q["inn_current"] = [static + (i - static) * scale for i in q["inn_current"]]
    for line in km.SOURCE_LINES + km.SINK_LINES:
        n = UNITS[line[-1]]
        q["dac_group"][line] *= 1 + rng.normal(0.0, s["unit_relative"][line[:2]] / np.sqrt(n))
    # INN moves with the offset, so V_DS does too: the same as VDET moved the other way
    return q, rm.VREF - shift


def monte_carlo(p, s, seeds, seed=1):
    rng = np.random.default_rng(seed)
    steps, sat = [], 0
    for _ in range(seeds):
        q, source = draw(p, s, rng)
        r = km.Pixel(q).calibrate(source, rng)
        steps.append(r["dark_step"])
        sat += r["sat"]
    steps = np.abs(np.array(steps)) * 1e3
    return {"seeds": seeds, "yield": float(np.mean(steps <= LIMIT * 1e3)), "mean_mv": float(steps.mean()),
            "p99_mv": float(np.percentile(steps, 99)), "worst_mv": float(steps.max()), "sat": sat}


def spice_init(folder):
    """ngspice's start-up file with the kit's OSDI models, for decks run outside signoff."""
    os.makedirs(folder, exist_ok=True)
    osdi = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise SystemExit("no OSDI models under $PDK_ROOT")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        f.write("".join(f"osdi {path}\n" for path in osdi))
    os.environ["SPICE_USERINIT_DIR"] = folder


def bias_sweep(s, folder, seeds):
    base = km.load_parameters(os.path.join(folder, "model_parameters.json"))
    r0 = 1 / channel_conductance(base)
    work = os.path.join(folder, "bias_sweep")
    spice_init(work)
    rows = []
    for target in RDET_TARGETS:
        extra = I_REPLICA * (r0 / (target * 1e6) - 1)
        p = dict(base)
        p.update(rm.inn_parameters(work, os.path.join(folder, "header.spice"),
                                   os.path.join(folder, "cells.spice"), p["vddd"], extra))
        p = km.check_parameters(p)
        nominal = km.Pixel(p).calibrate(rm.VREF)
        row = {"rdet_mohm": 1e-6 / channel_conductance(p), "irep_na": (I_REPLICA + extra) * 1e9,
               "nominal_mv": nominal["dark_step"] * 1e3}
        row.update(monte_carlo(p, s, seeds))
        rows.append(row)
        print(json.dumps(row), flush=True)
    return rows


def main(argv):
    """Mismatch is drawn in numpy around each corner's unseeded parameter file, with the block
    sigmas of the model bench's own seeded runs at tt: the OTA's and the comparator's offsets,
    the channel's conductance and one unit sigma a DAC array, scaled 1/sqrt(units) a group.
    The bias sweep reruns the INN deck at tt with the replica current moved, so that R_det goes
    from 1 to 10 Mohm; the DAC and comparator parameters stay those of the unseeded run."""
    ap = argparse.ArgumentParser(description="sigmas SEEDED_FOLDER... | yield SIGMAS PARAMS... | bias SIGMAS FOLDER")
    ap.add_argument("mode", choices=["sigmas", "yield", "bias"])
    ap.add_argument("paths", nargs="+")
    ap.add_argument("--seeds", type=int, default=1000)
    a = ap.parse_args(argv[1:])
    if a.mode == "sigmas":
        print(json.dumps(sigmas(a.paths), indent=1))
        return 0
    with open(a.paths[0]) as f:
        s = json.load(f)
    if a.mode == "yield":
        for path in a.paths[1:]:
            p = km.load_parameters(path)
            row = {"corner": p["corner"]}
            row.update(monte_carlo(p, s, a.seeds))
            print(json.dumps(row), flush=True)
        return 0
    bias_sweep(s, a.paths[1], a.seeds)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
