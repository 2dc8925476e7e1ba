"""pixel_plot's reading of which cells a run simulated from a layout."""
import os
import shutil

import pytest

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
