#!/usr/bin/env python3
"""The model bench's command: block decks, the parameter file, the model and its figures."""
import json
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import kaudet_model  # noqa: E402
from pixel_figures import GUARD, crossings, first_after, read_wrdata, value_at  # noqa: E402

LINES = ["sp4", "sp3", "sp2", "sp1", "sp0", "sph", "sn4", "sn3", "sn2", "sn1", "sn0", "snh"]
# VDET sources of the INN current table (V), 0.5 mV apart across the bench's +-1.5 mV
VDET_FROM, VDET_TO, VDET_STEP = 0.367, 0.373, 0.5e-3
VREF = 0.37
# the pixel bench's test offsets, as VDET sources (V)
CASES = {"pos": 0.3715, "neg": 0.3685}
# comparator bisection: +-8 mV in 9 runs, 31 uV at the end
CMP_RANGE, CMP_RUNS = 8e-3, 9
# the agreement deck's stop time and its two releases (s)
PIXEL_END = 1652e-6
RELEASES = (52e-6, 855e-6)
# the architecture's LSB (A)
LSB_TARGET = 25e-12
# the gain read for f_u: |A| f at this frequency, where the OTA rolls off at 20 dB a decade
FU_FREQUENCY = 1e4
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"interrupted due to error|no such command|Unable to open", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class RunError(Exception):
    """A deck failed, stopped short or left out a figure."""


def deck_text(name, replace, header, netlist):
    with open(os.path.join(HERE, "decks", name)) as f:
        text = f.read()
    for key, value in replace.items():
        text = text.replace(key, str(value))
    left = re.findall(r"__[A-Z0-9_]+__", text)
    if left:
        raise RunError(f"deck {name}: {left[0]} not filled in")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n{body}"


def run_deck(folder, name, text, required):
    """Write and run one deck; its 'name = value' lines, each required one present and finite."""
    folder = os.path.abspath(folder)
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(text)
    # ngspice writes its notes to stderr unbuffered: a file of its own keeps them out of the
    # figures' lines, which it would otherwise split
    log, err = path[:-3] + ".log", path[:-3] + ".err"
    with open(log, "w") as out, open(err, "w") as notes:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=notes)
    with open(log, errors="replace") as f:
        text = f.read()
    with open(err, errors="replace") as f:
        bad = NGSPICE_ERROR.search(text) or NGSPICE_ERROR.search(f.read())
    if done.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise RunError(f"{name}: ngspice failed ({why}); see {log} and {err}")
    values = {}
    for key, value in VALUE.findall(text):
        try:
            values[key] = float(value)
        except ValueError:
            continue
    for key in required:
        if key not in values or not np.isfinite(values[key]):
            raise RunError(f"{name}: no figure {key}; see {log}")
    return values


def inn_parameters(folder, header, netlist, vddd, irep_extra=0.0):
    """Current drawn out of INN against VDET, the OTA's offset, gain and f_u, and Cf."""
    sources = np.round(np.arange(VDET_FROM, VDET_TO + VDET_STEP / 2, VDET_STEP), 6)
    n = len(sources)
    inn = run_deck(folder, "inn.sp", deck_text("inn.sp", {
        "__VDET_FROM__": VDET_FROM, "__VDET_TO__": VDET_TO, "__VDET_STEP__": VDET_STEP,
        "__N_POINTS__": n, "__IREP_EXTRA__": irep_extra, "__VDDD__": vddd}, header, netlist),
        [f"inn_{k}_{i}" for i in range(n) for k in ("i", "vds", "vos")] + ["c_int", "pedestal", "inn_done"])
    gains = sorted((inn[f"gain_f_{i}"], inn[f"gain_{i}"]) for i in range(64) if f"gain_{i}" in inn)
    if len(gains) < 3 or gains[0][0] > 1.5:
        raise RunError("inn.sp: the gain sweep is short")
    at_fu = [g for f, g in gains if abs(f / FU_FREQUENCY - 1) < 1e-3]
    if not at_fu:
        raise RunError(f"inn.sp: no gain at {FU_FREQUENCY:g} Hz")
    return {
        "vdet_source": [float(s) for s in sources],
        "vds": [inn[f"inn_vds_{i}"] for i in range(n)],
        "inn_current": [inn[f"inn_i_{i}"] for i in range(n)],
        # INN - VREF, the same at every VDET within a few uV; OUT starts there after reset
        "vos": float(np.mean([inn[f"inn_vos_{i}"] for i in range(n)])),
        "c_int": inn["c_int"],
        "pedestal": inn["pedestal"],
        "a0": gains[0][1],
        "f_u": at_fu[0] * FU_FREQUENCY,
    }


def dac_parameters(folder, header, netlist, vddd):
    """The DAC's current into INN with every unit at the dump, and each group's share alone."""
    states = [[0] * 12] + [[int(j == g) for j in range(12)] for g in range(12)]
    compose = "\n".join(f"compose l_{line} values " + " ".join(str(s[j]) for s in states)
                        for j, line in enumerate(LINES))
    dac = run_deck(folder, "dac.sp", deck_text("dac.sp", {
        "__STATES__": compose, "__N_STATES__": len(states), "__VDDD__": vddd}, header, netlist),
        [f"dac_{i}" for i in range(len(states))] + ["dac_failed"])
    if dac["dac_failed"] != 0:
        raise RunError(f"dac.sp: {dac['dac_failed']:.0f} operating points failed")
    return {"dac_off": dac["dac_0"],
            "dac_group": {line: dac[f"dac_{j + 1}"] - dac["dac_0"] for j, line in enumerate(LINES)}}


def cmp_parameters(folder, header, netlist):
    """The comparator's offset and the delay cell's t_d at both CLK edges."""
    cmp = run_deck(folder, "cmp.sp", deck_text("cmp.sp", {
        "__RANGE__": CMP_RANGE, "__RUNS__": CMP_RUNS}, header, netlist),
        ["cmp_offset", "td_rise", "td_fall", "cmp_done"])
    if abs(cmp["cmp_offset"]) > CMP_RANGE * 0.99:
        raise RunError(f"cmp.sp: the offset {cmp['cmp_offset']} V sits at the bisection's edge")
    return {"cmp_offset": cmp["cmp_offset"], "td_rise": cmp["td_rise"], "td_fall": cmp["td_fall"]}


def block_parameters(env):
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    params = {
        "corner": env["SIGNOFF_CORNER"],
        "seed": env.get("SIGNOFF_SEED") or None,
        "temp_c": float(env["SIGNOFF_TEMP"]),
        "vdd": float(env["SIGNOFF_VDD"]),
        "vddd": float(env["SIGNOFF_VDDD"]),
    }
    params.update(inn_parameters(folder, header, netlist, float(env["SIGNOFF_VDDD"])))
    params.update(dac_parameters(folder, header, netlist, float(env["SIGNOFF_VDDD"])))
    params.update(cmp_parameters(folder, header, netlist))
    return params


def transistor_results(env):
    """Whole pixel on transistors: code and dark step after each calibration."""
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    # signoff substitutes $ROOT and copies the .vvp only for decks: a command does it itself
    logic = os.path.join(folder, "logic.sp")
    with open(os.path.join(ROOT, "ip", "kaudet_logic.sp")) as f:
        text = f.read().replace("$ROOT", ROOT)
    vvp = os.path.join(ROOT, "build", "rtl", "kaudet_sar.vvp")
    steps = os.path.join(ROOT, "build", "pixel", "steps.inc")
    for path in (vvp, steps):
        if not os.path.isfile(path):
            raise RunError(f"{path} is missing: run make build")
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                         "spice", "sg13g2_stdcell.spice")
    try:
        with open(cells) as f:
            buffer = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", f.read(), re.S | re.M)
    except OSError as e:
        raise RunError(f"the kit's standard cells: {e}") from e
    if not buffer:
        raise RunError(f"no sg13g2_buf_1 in {cells}")
    with open(logic, "w") as f:
        f.write(text + "\n" + buffer.group(0) + "\n")
    run_deck(folder, "pixel.sp", deck_text("pixel.sp", {
        "__VDET_1__": CASES["pos"], "__VDET_2__": CASES["neg"],
        "__PIXEL__": os.path.join(ROOT, "ip", "kaudet_pixel.sp"), "__LOGIC__": logic,
        "__STEPS__": steps, "__T_END__": f"{PIXEL_END * 1e6:.0f}u"}, header, netlist), [])
    return pixel_results(os.path.join(folder, "pixel.dat"))


def pixel_results(path):
    """Codes and dark steps of the agreement deck's two calibrations, from its waveforms."""
    try:
        w = read_wrdata(path)
    except Exception as e:
        raise RunError(str(e)) from e
    t = w["time"]
    if t[-1] < PIXEL_END * (1 - 1e-6):
        raise RunError(f"the pixel run stopped at {t[-1] * 1e6:.2f} us")
    thr = 0.5 * float(np.max(w["v(vdda)"]))
    releases = crossings(t, w["v(rst_n)"], thr, rising=True)
    done = crossings(t, w["v(done)"], thr, rising=True)
    phi_down = crossings(t, w["v(xpix.phi_r)"], thr, rising=False)
    clk_up = crossings(t, w["v(clk)"], thr, rising=True)
    if len(releases) != len(RELEASES):
        raise RunError(f"the pixel run has {len(releases)} releases of RST_N, not {len(RELEASES)}")
    out = w["v(out)"]
    results = []
    for k, rel in enumerate(releases):
        d = first_after(done, rel, releases[k + 1] if k + 1 < len(releases) else np.inf)
        if d is None:
            raise RunError(f"DONE never rose after release {k + 1}")
        start = first_after(phi_down, d)
        end = None if start is None else first_after(clk_up, start)
        if end is None:
            raise RunError(f"no whole dark frame after DONE {k + 1}")
        mid = 0.5 * (start + end)
        magnitude = sum(1 << b for b in range(5) if value_at(t, w[f"v(code{b})"], mid) > thr)
        sign = int(value_at(t, w["v(code5)"], mid) > thr)
        results.append({"sign": sign, "magnitude": magnitude,
                        "dark_step": value_at(t, out, end - GUARD) - value_at(t, out, start - GUARD)})
    return dict(zip(CASES, results))


def level(sign, magnitude):
    """The DAC level's index, 0 to 63 (level = index - 31.5 LSB), so that 1 is one LSB."""
    return 32 + magnitude if sign else 31 - magnitude


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main():
    """A seeded run models that seed's pixel at VDET = VREF, with noise drawn from the seed.
    An unseeded run models the pixel bench's two test offsets and simulates the whole pixel
    to compare, unless SIGNOFF_AGREEMENT is 0 (an `at` parameter). A failed simulation, a
    short run or a missing parameter exits 1 before any figure is printed."""
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        if not env.get(key):
            print(f"run_model: {key} is not set", file=sys.stderr)
            return 1
    try:
        params = block_parameters(env)
        path = os.path.join(env["SIGNOFF_DIR"], "model_parameters.json")
        with open(path, "w") as f:
            json.dump(params, f, indent=1)
        pixel = kaudet_model.Pixel(kaudet_model.load_parameters(path))
    except (RunError, kaudet_model.ParameterError) as e:
        print(f"run_model: {e}", file=sys.stderr)
        return 1

    g = pixel.inn_current(pixel.vds_at(VREF))[1]
    steps = pixel.lsb()
    common = [
        # the array whose step is farther from the architecture's LSB
        ("lsb_pa", max(steps, key=lambda s: abs(s - LSB_TARGET)) * 1e12),
        ("lsb_source_pa", steps[0] * 1e12),
        ("lsb_sink_pa", steps[1] * 1e12),
        ("vos_mv", params["vos"] * 1e3),
        ("cmp_offset_mv", params["cmp_offset"] * 1e3),
        ("rdet_mohm", 1e-6 / g),
        ("cf_ff", params["c_int"] * 1e15),
        ("pedestal_mv", params["pedestal"] * 1e3),
        ("fu_mhz", params["f_u"] * 1e-6),
        ("a0_db", 20 * np.log10(params["a0"])),
        ("td_fall_us", params["td_fall"] * 1e6),
    ]
    seed = env.get("SIGNOFF_SEED")
    if seed:
        rng = np.random.default_rng(int(seed))
        r = pixel.calibrate(VREF, rng)
        print_figures([
            ("dark_step_mv", abs(r["dark_step"]) * 1e3),
            ("dark_signed_mv", r["dark_step"] * 1e3),
            ("code", r["code"]),
            ("sign", r["sign"]),
            ("dark_before_pa", r["current_before"] * 1e12),
            ("noise_detector_mv", r["noise_detector"] * 1e3),
            ("noise_ktc_mv", r["noise_ktc"] * 1e3),
        ] + common)
        return 0

    # unseeded: the pixel bench's cases, noiseless, since the transistors' transient has no device noise
    model = {case: pixel.calibrate(v) for case, v in CASES.items()}
    figures = [("dark_step_mv", abs(kaudet_model.worst_abs(r["dark_step"] for r in model.values())) * 1e3)]
    for case, r in model.items():
        figures += [(f"model_{case}_mv", r["dark_step"] * 1e3), (f"model_{case}_code", r["code"]),
                    (f"model_{case}_sign", r["sign"])]
    if env.get("SIGNOFF_AGREEMENT", "1") in ("0", "0.0"):
        print_figures(figures + common)
        return 0
    try:
        tran = transistor_results(env)
    except RunError as e:
        print(f"run_model: {e}", file=sys.stderr)
        return 1
    differences = {c: model[c]["dark_step"] - tran[c]["dark_step"] for c in CASES}
    apart = {c: abs(level(model[c]["sign"], model[c]["magnitude"])
                    - level(tran[c]["sign"], tran[c]["magnitude"])) for c in CASES}
    figures += [("error_mv", abs(kaudet_model.worst_abs(differences.values())) * 1e3),
                ("code_match", int(max(apart.values()) <= 1))]
    for case, r in tran.items():
        figures += [(f"tran_{case}_mv", r["dark_step"] * 1e3),
                    (f"tran_{case}_code", r["magnitude"] if r["sign"] else -r["magnitude"]),
                    (f"tran_{case}_sign", r["sign"]),
                    (f"difference_{case}_mv", differences[case] * 1e3)]
    print_figures(figures + common)
    if max(apart.values()) > 1:
        print(f"run_model: model and transistor codes differ by {max(apart.values())} levels "
              "(doc/design_review.rst, C2)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
