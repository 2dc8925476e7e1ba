"""datasheet_plots: the transfer steps, the loops' margins, the DAC's DNL and the detector estimate."""
import os
import shutil

import numpy as np
import pytest

import datasheet_plots as ds

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ---- transfer: frames at 0, 0, 100 and 300 pA, dark current -10 pA, 100 fF
# A step runs 89.48 us, from 20 ns before PHI_R falls to 20 ns before CLK rises.
def test_transfer_known_answer():
    w = ds.read_table(case("datasheet_transfer.dat"), "time")
    current, signal, dark = ds.transfer_points(w)
    assert current * 1e12 == pytest.approx([0, 100, 300], abs=1e-6)
    assert signal == pytest.approx([0, 0.08948, 0.26844], abs=1e-9)
    assert dark == pytest.approx(-10e-12 * 89.48e-6 / 100e-15, rel=1e-6)
    gain, offset, dev = ds.line_fit(current * 1e12, signal)
    assert gain == pytest.approx(0.8948e-3, rel=1e-6)
    assert abs(dev) < 1e-9


def test_transfer_sign_kept():
    w = ds.read_table(case("datasheet_transfer_negative.dat"), "time")
    current, signal, _ = ds.transfer_points(w)
    assert current * 1e12 == pytest.approx([0, -100, -300], abs=1e-6)
    assert signal == pytest.approx([0, -0.08948, -0.26844], abs=1e-9)


def test_transfer_level_inside_frame_fails():
    w = ds.read_table(case("datasheet_transfer_level_moves.dat"), "time")
    with pytest.raises(ds.FigureError, match="moves inside"):
        ds.transfer_points(w)


def test_transfer_missing_level_fails():
    w = ds.read_table(case("datasheet_transfer_no_level.dat"), "time")
    with pytest.raises(ds.FigureError, match="v\\(lev\\)"):
        ds.transfer_points(w)


def test_transfer_wrong_scale_fails():
    with pytest.raises(ds.FigureError):
        ds.read_table(case("datasheet_pm_loop.dat"), "time")


def test_line_fit_worst_deviation_both_orders():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    for bumps, expected in (([0, 0.3, -0.5, 0], -0.5), ([0, -0.5, 0.3, 0], -0.5)):
        y = 2 * x + np.array(bumps)
        _, _, dev = ds.line_fit(x, y)
        fit = np.polyval(np.polyfit(x, y, 1), x)
        assert dev == pytest.approx((y - fit)[np.argmax(np.abs(y - fit))])
        assert np.sign(dev) == np.sign(expected)


# ---- loops: T = k fc/(jf) / (1 + jf/f2), margin 90 - atan(fc/f2)
def test_loop_margins_known_answer():
    w = ds.read_table(case("datasheet_pm_loop.dat"), "frequency")
    margins, lowest = ds.loop_margins(w)
    expected = {"integrating": (1.5e6, 90 - np.degrees(np.arctan(0.5))),
                "reset": (2e6, 45.0),
                "integrating, OUT at VREF + 0.45 V": (1e6, 90 - np.degrees(np.arctan(0.25)))}
    for name, (fc, pm) in expected.items():
        assert margins[name][0] == pytest.approx(fc, rel=0.01)
        assert margins[name][1] == pytest.approx(pm, abs=0.3)
    assert lowest == "reset"


def test_loop_lowest_both_orders():
    w = ds.read_table(case("datasheet_pm_loop.dat"), "frequency")
    swapped = dict(w)
    swapped["m1"], swapped["p1"], swapped["m2"], swapped["p2"] = w["m2"], w["p2"], w["m1"], w["p1"]
    margins, lowest = ds.loop_margins(swapped)
    assert lowest == "integrating"
    assert margins[lowest][1] == pytest.approx(45.0, abs=0.3)


def test_loop_missing_column_fails():
    w = ds.read_table(case("datasheet_pm_loop_garbled.dat"), "frequency")
    with pytest.raises(ds.FigureError, match="m2"):
        ds.loop_margins(w)


def test_loop_never_crossing_fails():
    f = np.logspace(0, 6, 50)
    with pytest.raises(ds.FigureError):
        ds.crossover(f, np.full(50, 10.0), np.full(50, -90.0))


# ---- DAC: 25 pA steps, step 40 is 37.5 pA
def test_dac_known_answer():
    d = ds.read_dac_levels(case("datasheet_dac_levels.txt"))
    lsb, dnl, inl = ds.dac_linearity(d["levpa"][:64])
    assert lsb == pytest.approx((25 * 63 + 12.5) / 63)
    assert ds.worst(dnl) == 40
    assert dnl[40] == pytest.approx(37.5 / lsb - 1)
    assert dnl[0] == pytest.approx(25 / lsb - 1)
    assert ds.worst(inl) == 40
    assert inl[40] == pytest.approx(40 * 25 / lsb - 40)
    assert d["levpa"][64] == 0


def test_dac_worst_both_orders():
    base = 25.0 * np.arange(64)
    for wide, narrow in ((10, 50), (50, 10)):
        lev = base.copy()
        lev[wide + 1:] += 0.3 * 25
        lev[narrow + 1:] -= 0.5 * 25
        _, dnl, _ = ds.dac_linearity(lev)
        assert ds.worst(dnl) == narrow
        assert dnl[narrow] < 0


@pytest.mark.parametrize("name", ["datasheet_dac_levels_short.txt", "datasheet_dac_levels_garbled.txt",
                                  "no_such_file.txt"])
def test_dac_bad_input_fails(name):
    with pytest.raises(ds.FigureError):
        ds.read_dac_levels(case(name))


def test_dac_no_span_fails():
    with pytest.raises(ds.FigureError):
        ds.dac_linearity(np.zeros(64))


# ---- detector estimate
def test_detector_noise_known_answer():
    est = ds.detector_estimate(0.3, 4e6, 1e-2, 27.0)
    assert est["noise_a_rthz"] == pytest.approx(63.435e-15, rel=1e-4)
    assert est["ut_v"] == pytest.approx(25.865e-3, rel=1e-4)
    assert est["nep_w_rthz"] == pytest.approx(est["noise_a_rthz"] / est["responsivity_a_per_w"])
    assert est["power_500pa_w"] == pytest.approx(500e-12 / est["responsivity_a_per_w"])


def test_detector_weak_inversion_limit():
    # deep in weak inversion R_I tends to Z_ant/(4 eta^2 U_T R_det) whatever k_n and V_th
    est = ds.detector_estimate(0.3, 4e6, 10.0, 27.0)
    assert est["x"] < -7
    expected = 50.0 / (4 * 1.3 ** 2 * est["ut_v"] * 4e6)
    assert est["responsivity_a_per_w"] == pytest.approx(expected, rel=1e-3)


def test_detector_fit_moderate_inversion():
    beta = 1e-5
    est = ds.detector_estimate(0.3, 1e6, beta, 27.0)
    assert ds.ekv_conductance(est["x"], beta, est["ut_v"]) == pytest.approx(1e-6, rel=1e-9)
    f = 1 / (1 + np.exp(-est["x"]))
    assert est["responsivity_a_per_w"] == pytest.approx(beta * 50.0 * f ** 2 / 2.6, rel=1e-9)
    assert est["vth_fit_v"] == pytest.approx(0.3 - est["x"] * 2.6 * est["ut_v"], rel=1e-9)
    # a lower resistance needs a lower threshold
    assert ds.detector_estimate(0.3, 0.5e6, beta, 27.0)["vth_fit_v"] < est["vth_fit_v"]


def test_detector_figures_from_log(tmp_path):
    shutil.copy(case("datasheet_transfer_run.txt"), tmp_path / "run.log")
    fig = ds.detector_figures(str(tmp_path))
    # the last printed value counts, and a listing without '=' does not
    beta = 1 * 1.5e-15 / (2e-6 * 0.1e-6)
    assert fig["detector_beta_a_per_v2"] == pytest.approx(beta)
    assert fig["detector_kn_a_per_v2"] == pytest.approx(beta / 20)
    assert fig["detector_ut_v"] == pytest.approx(25.865e-3, rel=1e-4)
    assert fig["detector_noise_a_rthz"] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 / 4e6))


@pytest.mark.parametrize("name", ["datasheet_transfer_run_garbled.txt", "datasheet_transfer_run_short.txt"])
def test_detector_bad_log_fails(tmp_path, name):
    shutil.copy(case(name), tmp_path / "run.log")
    with pytest.raises(ds.FigureError):
        ds.detector_figures(str(tmp_path))


def test_detector_missing_log_fails(tmp_path):
    with pytest.raises(ds.FigureError):
        ds.detector_figures(str(tmp_path))


def test_detector_out_of_range_fails():
    with pytest.raises(ds.FigureError):
        ds.detector_estimate(0.3, -4e6, 1e-2, 27.0)


# ---- the command: all three plots or none
def run_folders(tmp_path, transfer="datasheet_transfer.dat"):
    folders = {}
    for bench, src, dst in (("transfer", transfer, "transfer.dat"),
                            ("pm", "datasheet_pm_loop.dat", "pm_loop.dat"),
                            ("dac", "datasheet_dac_levels.txt", "dac_levels.txt")):
        folder = tmp_path / "build" / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(case(src), folder / dst)
        shutil.copy(case("cells_extracted.spice"), folder / "cells.spice")
        folders[bench] = str(folder)
    shutil.copy(case("datasheet_transfer_run.txt"), os.path.join(folders["transfer"], "run.log"))
    return folders


def command(folders, out):
    return ["datasheet_plots.py", "--transfer", folders["transfer"], "--pm", folders["pm"],
            "--dac", folders["dac"], "--out", str(out)]


def test_command_writes_three_plots(tmp_path, capsys):
    folders = run_folders(tmp_path)
    assert ds.main(command(folders, tmp_path)) == 0
    for name in ("transfer_tt.png", "loop_gain_tt.png", "dac_tt.png"):
        assert (tmp_path / name).stat().st_size > 1000
    printed = capsys.readouterr().out
    assert "pm_lowest_loop = reset" in printed
    assert "transfer_gain_mv_per_pa = 0.8948" in printed
    assert "detector_nep_w_rthz = " in printed


def test_command_writes_nothing_on_a_bad_input(tmp_path):
    folders = run_folders(tmp_path, transfer="datasheet_transfer_level_moves.dat")
    assert ds.main(command(folders, tmp_path)) == 1
    assert not list(tmp_path.glob("*.png"))


def test_command_missing_netlist_fails(tmp_path):
    folders = run_folders(tmp_path)
    os.remove(os.path.join(folders["dac"], "cells.spice"))
    assert ds.main(command(folders, tmp_path)) == 1
    assert not list(tmp_path.glob("*.png"))
