"""pixel_plot's reading of which cells a run simulated from a layout, and its DAC code."""
import os
import shutil

import numpy as np
import pytest

import pixel_figures as pf
import pixel_plot

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_folder(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "cells.spice")
    return str(tmp_path)


def test_extracted_cells_named_in_order(tmp_path):
    src = pixel_plot.netlist_source(run_folder(tmp_path, "cells_extracted.spice"))
    assert src == "extracted kaudet_dac, kaudet_ota; schematic elsewhere"


def test_schematic_only(tmp_path):
    src = pixel_plot.netlist_source(run_folder(tmp_path, "cells_schematic.spice"))
    assert src == "schematic (transistors)"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        pixel_plot.netlist_source(str(tmp_path))


@pytest.mark.parametrize("case", ["cells_empty.spice", "cells_garbled.spice",
                                  "cells_no_header.spice", "cells_other_name.spice"])
def test_unclassified_netlist_fails(tmp_path, case):
    with pytest.raises(pf.FigureError):
        pixel_plot.netlist_source(run_folder(tmp_path, case))


def test_signed_code_known_answer():
    # code5 high with 01111 is +15, code5 low with 01110 is -14
    bits = {4: [0, 0], 3: [1, 1], 2: [1, 1], 1: [1, 1], 0: [1, 0]}
    w = {f"v(code{k})": np.array(bits[k]) * 1.2 for k in range(5)}
    w["v(code5)"] = np.array([1.2, 0.0])
    assert list(pixel_plot.signed_code(w, 0.6)) == [15, -14]
