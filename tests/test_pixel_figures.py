"""Known-answer tests of scripts/pixel_figures.py on a made-up pixel run.

The made-up run follows the pixel bench's sequence, and OUT ramps over each integration window
by a set step.
"""
import os
import shutil

import numpy as np
import pytest

import pixel_figures as pf

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
VREF = 0.37
TD_RISE, TD_FALL = 0.50e-6, 0.43e-6
RAD = [(852e-6, 952e-6), (1852e-6, 1952e-6)]


def clk_level(t, td_rise=0.0, td_fall=0.0):
    ph = np.mod(t - 50e-6, 100e-6)
    tol = 1e-12
    high = (t >= 50e-6 + td_rise - tol) & (ph >= td_rise - tol) & (ph < 10e-6 + td_fall - tol)
    return np.where(high, VDD, 0.0)


def make_run(path, steps, codes, done_at, power_a=20e-6, rad=RAD, drop=None,
             td=(TD_RISE, TD_FALL), end=2760e-6, glitch=None, settle=(), clip=0.0,
             iref=-0.4e-9, idet=26e-9, rdet=4e6, leak=3e-12):
    """Write a wrdata-style file. steps maps a window's CLK-rise end time (us) to its OUT step;
    glitch (t0, t1) inverts PHI_R over that interval; settle lists (us, V) offsets of OUT from
    VREF over the last microsecond before a PHI_R fall; OUT clips at clip."""
    # 0.1 us grid, and points 1 ns either side of each edge
    edges = [50e-6 + k * 100e-6 + d for k in range(28) for d in (0, td[0], 10e-6, 10e-6 + td[1])]
    t = np.unique(np.concatenate([np.arange(0, end + 0.05e-6, 0.1e-6)] +
                                 [np.array(edges) + d for d in (-1e-9, 1e-9)]))
    t = t[t <= end]
    clk = clk_level(t)
    phi = clk_level(t, *td)
    if glitch:
        phi[(t >= glitch[0]) & (t < glitch[1])] = VDD - phi[(t >= glitch[0]) & (t < glitch[1])]
    rst = np.ones_like(t) * VDD
    for lo, hi in [(0, 52e-6), (955e-6, 1052e-6), (2045e-6, 2049.9e-6)]:
        rst[(t >= lo) & (t < hi)] = 0.0
    done = np.zeros_like(t)
    for d, r in zip(done_at, [955e-6, 2045e-6, 3e-3]):
        done[(t >= d) & (t < r)] = VDD
    out = np.ones_like(t) * VREF
    for end_us, dv in steps.items():
        end = end_us * 1e-6
        start = end - 90e-6 + td[1]
        m = (t >= start) & (t < end + 0.3e-6)
        out[m] = VREF + dv * np.clip((t[m] - start) / (end - start), 0, 1)
    for at_us, dv in settle:
        out[(t >= at_us * 1e-6 - 1e-6) & (t < at_us * 1e-6)] = VREF + dv
    out = np.maximum(out, clip)
    bits = np.zeros((6, t.size))
    for (t0, t1), code in codes:
        m = (t >= t0) & (t < t1)
        mag = abs(code)
        for k in range(5):
            bits[k, m] = VDD if (mag >> k) & 1 else 0.0
        bits[5, m] = VDD if code > 0 else 0.0
    radon = np.zeros_like(t)
    for lo, hi in rad:
        radon[(t >= lo) & (t < hi)] = 1.0
    cols = {
        "time": t, "v(OUT)": out, "v(CLK)": clk, "v(RST_N)": rst, "v(DONE)": done,
        "v(SAT)": np.zeros_like(t),
        **{f"v(CODE{k})": bits[k] for k in range(6)},
        "v(xpix.phi_r)": phi, "v(xpix.sclk)": phi, "v(VDDA)": np.ones_like(t) * VDD,
        "v(VDET)": np.ones_like(t) * VREF, "v(VREF)": np.ones_like(t) * VREF,
        "v(ANT)": np.ones_like(t) * VREF, "i(Vdda)": -np.ones_like(t) * power_a, "v(radon)": radon,
        "i(Vref)": np.ones_like(t) * iref, "i(Vdet)": np.ones_like(t) * idet,
        # R_det fixture, current into ANT is minus the branch current
        "i(Vrdp)": -np.ones_like(t) * (0.5e-3 / rdet + leak),
        "i(Vrdn)": -np.ones_like(t) * (-0.5e-3 / rdet + leak),
    }
    if drop:
        cols.pop(drop)
    names = list(cols)
    np.savetxt(path, np.column_stack([cols[n] for n in names]), header=" ".join(names), comments=" ")
    return path


# signs as in the pixel bench
# The +1.5 mV offset steps OUT down before the sign decision and ends at a negative code, the
# -1.5 mV and -1.0 mV offsets the other way.
STEPS = {250: -0.300, 850: 0.012, 950: 0.472, 1250: 0.310, 1850: -0.020, 1950: 0.410,
         2150: 0.050, 2750: 0.007}
CODES = [((750.6e-6, 955e-6), -15), ((1750.6e-6, 2045e-6), 14), ((2650.6e-6, 2760e-6), 10)]
DONE_AT = [750.5e-6, 1750.5e-6, 2650.5e-6]


def run_figs(tmp_path, **kw):
    args = dict(steps=STEPS, codes=CODES, done_at=DONE_AT)
    args.update(kw)
    path = make_run(str(tmp_path / "pixel.dat"), **args)
    return dict(pf.figures(pf.read_wrdata(path)))


def test_known_answer(tmp_path):
    f = run_figs(tmp_path)
    assert f["dark_step_mv"] == pytest.approx(20.0, rel=0.01)
    assert f["dark1_mv"] == pytest.approx(12.0, rel=0.01)
    assert f["dark2_mv"] == pytest.approx(-20.0, rel=0.01)
    assert f["dark3_mv"] == pytest.approx(7.0, rel=0.01)
    # Cf from the signal frames: 500 pA over 89.57 us gave 0.445 V on average
    assert f["cf_ff"] == pytest.approx(500e-12 * 89.57e-6 / 0.445 * 1e15, rel=0.002)
    assert f["rdet_mohm"] == pytest.approx(4.0, rel=1e-3)
    # before trim, the sign frames' slopes over equal windows, I = step / 0.445 V * 500 pA
    assert f["before1_pa"] == pytest.approx(-300 / 0.445 * 0.5, rel=0.01)
    assert f["before2_pa"] == pytest.approx(310 / 0.445 * 0.5, rel=0.01)
    assert f["before3_pa"] == pytest.approx(50 / 0.445 * 0.5, rel=0.01)
    assert f["dark_before_pa"] == pytest.approx(310 / 0.445 * 0.5, rel=0.01)
    assert f["dark_before_in_mv"] == pytest.approx(310 / 0.445 * 0.5e-12 * 4e6 * 1e3, rel=0.01)
    # after trim, the dark steps the same way
    assert f["after1_pa"] == pytest.approx(12 / 0.445 * 0.5, rel=0.01)
    assert f["dark_after_pa"] == pytest.approx(-20 / 0.445 * 0.5, rel=0.01)
    assert f["dark_after_in_mv"] == pytest.approx(-20 / 0.445 * 0.5e-12 * 4e6 * 1e3, rel=0.01)
    assert f["vref_na"] == pytest.approx(0.4, rel=1e-3)
    assert f["vdet_na"] == pytest.approx(26.0, rel=1e-3)
    assert f["reset_settle_mv"] == pytest.approx(0.0, abs=1e-9)
    assert f["t_done_us"] == pytest.approx(698.5, abs=0.2)
    # signal frames 0.472 - 0.012 = 0.460 and 0.410 + 0.020 = 0.430, the latter farther from 0.45
    assert f["signal1_v"] == pytest.approx(0.460, abs=1e-3)
    assert f["signal2_v"] == pytest.approx(0.430, abs=1e-3)
    assert f["signal_step_v"] == pytest.approx(0.430, abs=1e-3)
    assert f["power_uw"] == pytest.approx(24.0, rel=0.01)
    # named by the offset's sign, not the code's
    assert (f["code_pos"], f["code_neg"], f["code_short"]) == (-15, 14, 10)


def test_worst_picked_in_both_orders():
    assert pf.worst_abs([0.012, -0.020]) == -0.020
    assert pf.worst_abs([-0.020, 0.012]) == -0.020
    assert pf.farthest_from([0.46, 0.43], 0.45) == 0.43
    assert pf.farthest_from([0.43, 0.46], 0.45) == 0.43
    assert pf.farthest_from([0.47, 0.44], 0.45) == 0.47
    assert pf.farthest_from([0.44, 0.47], 0.45) == 0.47


def test_clipped_sign_frame_keeps_its_slope(tmp_path):
    # -0.45 V over the window would end at -0.08 V, so OUT clips at 7 mV 73 us in
    f = run_figs(tmp_path, steps={**STEPS, 250: -0.450}, clip=0.007)
    assert f["before1_pa"] == pytest.approx(-450 / 0.445 * 0.5, rel=0.01)


def test_clipped_from_the_start_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="no slope before trim"):
        # at -0.33 V/us OUT reaches the rail before the fit's start
        run_figs(tmp_path, steps={**STEPS, 250: -30.0}, clip=0.007)


def test_reset_settle_worst_in_both_orders(tmp_path):
    # PHI_R falls at 60.43 + k * 100 us, in calibration 1 and in calibration 2's dark frame
    a = run_figs(tmp_path, settle=[(360.43, 0.3e-3), (1760.43, -0.6e-3)])
    b = run_figs(tmp_path, settle=[(360.43, -0.6e-3), (1760.43, 0.3e-3)])
    assert a["reset_settle_mv"] == pytest.approx(-0.6, rel=1e-3)
    assert b["reset_settle_mv"] == pytest.approx(-0.6, rel=1e-3)


def test_settle_outside_the_calibration_is_left_out(tmp_path):
    # 960.43 us, the first frame while RST_N is low
    f = run_figs(tmp_path, settle=[(960.43, 5e-3)])
    assert f["reset_settle_mv"] == pytest.approx(0.0, abs=1e-9)


def test_detector_fixture_reversed_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="do not rise"):
        run_figs(tmp_path, rdet=-4e6)


def test_missing_vref_current_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="i\\(vref\\)"):
        run_figs(tmp_path, drop="i(Vref)")


def test_edges_are_told_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert pf.crossings(t, v, 0.5, rising=True) == pytest.approx([0.5])
    assert pf.crossings(t, v, 0.5, rising=False) == pytest.approx([2.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(pf.FigureError):
        pf.read_wrdata(str(tmp_path / "nothing.dat"))
    assert pf.main(["pixel_figures", str(tmp_path)]) == 1


def test_garbled_file_fails():
    with pytest.raises(pf.FigureError):
        pf.read_wrdata(os.path.join(CASES, "pixel_garbled.dat"))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(pf.FigureError):
        run_figs(tmp_path, drop="v(DONE)")


def test_done_never_rising_fails(tmp_path):
    with pytest.raises(pf.FigureError):
        run_figs(tmp_path, done_at=[750.5e-6, 1750.5e-6, 3.5e-3])


def test_no_signal_frame_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="no signal frame"):
        run_figs(tmp_path, rad=[])


def test_main_prints_figures(tmp_path, capsys):
    make_run(str(tmp_path / "pixel.dat"), steps=STEPS, codes=CODES, done_at=DONE_AT)
    assert pf.main(["pixel_figures", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["signal_step_v"]) == pytest.approx(0.430, abs=1e-3)


def test_radiation_off_before_the_window_ends_fails(tmp_path):
    # the first bench, off at 948 us, 2 us before CLK rises
    with pytest.raises(pf.FigureError, match="inside the signal window"):
        run_figs(tmp_path, rad=[(852e-6, 948e-6), (1852e-6, 1948e-6)])


def test_radiation_on_after_the_window_starts_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="inside the signal window"):
        run_figs(tmp_path, rad=[(852e-6, 952e-6), (1861e-6, 1952e-6)])


def test_radiation_in_a_dark_frame_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="carries no signal"):
        run_figs(tmp_path, rad=[(845e-6, 952e-6), (1852e-6, 1952e-6)])


def test_radiation_switching_outside_a_reset_fails(tmp_path):
    # off at 961 us, after PHI_R falls, in a frame that no figure reads
    with pytest.raises(pf.FigureError, match="outside a reset"):
        run_figs(tmp_path, rad=[(852e-6, 961e-6), (1852e-6, 1952e-6)])


def test_phi_delays_are_figures(tmp_path):
    f = run_figs(tmp_path)
    assert f["td_min_us"] == pytest.approx(0.43, abs=2e-3)
    assert f["td_max_us"] == pytest.approx(0.50, abs=2e-3)


def test_double_phi_edge_fails(tmp_path):
    # PHI_R drops for 50 ns inside the reset at 350 us: one CLK edge, two PHI_R edges
    with pytest.raises(pf.FigureError, match="2 rising edges after the CLK edge"):
        run_figs(tmp_path, glitch=(355e-6, 355.05e-6))


def test_phi_pulse_while_the_supply_ramps_is_left_out(tmp_path):
    # seen at ss_cold, PHI_R follows the supply up and falls back before CLK first rises
    f = run_figs(tmp_path, glitch=(5.0e-6, 5.7e-6))
    assert f["td_min_us"] == pytest.approx(0.43, abs=2e-3)


def test_rise_outside_the_step_window_fails(tmp_path):
    # 0.45 us is inside the t_d budget but before the 1.2 V window (0.471 to 0.601 us)
    with pytest.raises(pf.FigureError, match="outside the step window"):
        run_figs(tmp_path, td=(0.45e-6, 0.43e-6))


def test_supply_off_the_step_table_fails():
    with pytest.raises(pf.FigureError, match="no t_d for a 1.250 V supply"):
        pf.check_precharge_window(np.array([0.5e-6]), 1.25)


def test_phi_delay_out_of_budget_fails(tmp_path):
    with pytest.raises(pf.FigureError, match="t_d budget"):
        run_figs(tmp_path, td=(1.2e-6, 0.43e-6))


def test_stopped_run_fails(tmp_path):
    # a 'timestep too small' stop, waveforms up to the stop
    with pytest.raises(pf.FigureError, match="the simulation stopped"):
        run_figs(tmp_path, end=250.4e-6)


def test_short_row_fails():
    with pytest.raises(pf.FigureError):
        pf.read_wrdata(os.path.join(CASES, "pixel_short_row.dat"))


def test_plot_draws_and_fails_without_input(tmp_path):
    import pixel_plot

    make_run(str(tmp_path / "pixel.dat"), steps=STEPS, codes=CODES, done_at=DONE_AT)
    shutil.copy(os.path.join(os.path.dirname(__file__), "cases", "cells_schematic.spice"),
                tmp_path / "cells.spice")
    png = tmp_path / "p.png"
    assert pixel_plot.main(["pixel_plot", str(tmp_path), str(png)]) == 0
    assert png.stat().st_size > 1000
    assert pixel_plot.main(["pixel_plot", str(tmp_path / "none"), str(png)]) == 1
