#!/usr/bin/env python3
"""The model's DAC superposition against the 64 codes simulated whole (make model-dac-check)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import run_model as rm  # noqa: E402

# the largest difference the model may leave (A)
LIMIT = 0.1e-12


def code_lines(k):
    """Switch lines of code index k (level k - 31.5 LSB), half cell on, as the dac bench."""
    lines = [0] * 12
    if k > 31:
        magnitude, first = k - 32, 0
    else:
        magnitude, first = 31 - k, 6
    for b in range(5):
        lines[first + b] = (magnitude >> (4 - b)) & 1
    lines[first + 5] = 1
    return lines


def superposed(off, groups, k):
    return off + sum(g for g, on in zip(groups, code_lines(k)) if on)


def main(argv):
    """FOLDER holds header.spice and cells.spice of a model bench run. One DAC instance runs
    its single groups and its 64 codes; exits 1 when they differ by more than LIMIT."""
    if len(argv) != 2:
        print("usage: dac_check.py FOLDER")
        return 2
    folder = os.path.abspath(argv[1])
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    vddd = None
    with open(header) as f:
        for line in f:
            if line.startswith(".param vddd="):
                vddd = float(line.split("=")[1])
    if vddd is None:
        print(f"dac_check: no vddd in {header}")
        return 1
    states = [[0] * 12] + [[int(j == g) for j in range(12)] for g in range(12)]
    states += [code_lines(k) for k in range(64)]
    compose = "\n".join(f"compose l_{line} values " + " ".join(str(s[j]) for s in states)
                        for j, line in enumerate(rm.LINES))
    try:
        dac = rm.run_deck(folder, "dac_check.sp", rm.deck_text("dac.sp", {
            "__STATES__": compose, "__N_STATES__": len(states), "__VDDD__": vddd}, header, netlist),
            [f"dac_{i}" for i in range(len(states))] + ["dac_failed"])
    except rm.RunError as e:
        print(f"dac_check: {e}")
        return 1
    if dac["dac_failed"] != 0:
        print(f"dac_check: {dac['dac_failed']:.0f} operating points failed")
        return 1
    off = dac["dac_0"]
    groups = [dac[f"dac_{j + 1}"] - off for j in range(12)]
    whole = np.array([dac[f"dac_{13 + k}"] for k in range(64)])
    summed = np.array([superposed(off, groups, k) for k in range(64)])
    worst = int(np.argmax(np.abs(whole - summed)))
    print(f"largest_difference_pa = {abs(whole[worst] - summed[worst]) * 1e12:.4g}")
    print(f"at_code_index = {worst}")
    print(f"lsb_whole_pa = {abs(whole[63] - whole[0]) / 63 * 1e12:.5g}")
    return 0 if abs(whole[worst] - summed[worst]) <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
