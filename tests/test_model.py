"""Known-answer tests of model/kaudet_model.py and model/run_model.py."""
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import kaudet_model as km  # noqa: E402
import run_model as rm  # noqa: E402
import sweeps  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.json")
LSB = 25e-12
T_INT = 90e-6 - 0.5e-6
CF = 100e-15
R_DET = 4e6


def ideal(**change):
    p = km.load_parameters(IDEAL)
    p.update(change)
    return km.Pixel(p)


def source_for(current):
    """VDET source that makes the ideal file's detector draw this current out of INN."""
    return 0.37 - current * R_DET


def test_ideal_dac_leaves_under_half_an_lsb_of_the_right_sign():
    # 110 pA: bins keep 4 (100 pA), the half cell makes 112.5 pA, 2.5 pA too much
    r = ideal().calibrate(source_for(110e-12))
    assert (r["sign"], r["magnitude"]) == (1, 4)
    assert r["dark_step"] == pytest.approx(-2.5e-12 * T_INT / CF, rel=1e-3)
    # the same current drawn the other way: the sink array, and the step's sign turns
    r = ideal().calibrate(source_for(-110e-12))
    assert (r["sign"], r["magnitude"]) == (0, 4)
    assert r["dark_step"] == pytest.approx(2.5e-12 * T_INT / CF, rel=1e-3)


@pytest.mark.parametrize("current", [-690e-12, -260e-12, -30e-12, -3e-12, 3e-12, 41e-12, 333e-12, 690e-12])
def test_ideal_dac_residual_within_half_an_lsb(current):
    r = ideal().calibrate(source_for(current))
    residual = r["current_after"]
    assert abs(residual) <= LSB / 2 * (1 + 1e-9)
    # the code's sign follows the current's, and the bin holds it
    assert r["sign"] == int(current > 0)
    assert r["magnitude"] == min(31, int(abs(current) // LSB))


def test_frame_step_is_i_t_over_c_with_the_bandwidth_loss():
    # w_u R Cf = 2 pi 40 MHz 4 Mohm 100 fF = 100.5: the ramp keeps 100.5 / 101.5 of the current
    pixel = ideal(f_u=40e6)
    keep = 1 / (1 + 1 / (2 * math.pi * 40e6 * R_DET * CF))
    assert pixel.frame_step(100e-12, 1 / R_DET) == pytest.approx(100e-12 * T_INT / CF * keep, rel=1e-6)
    assert pixel.frame_step(-100e-12, 1 / R_DET) < 0


def test_finite_gain_leaks_the_ramp():
    # tau = A0 Cf R = 1000 * 100 fF * 4 Mohm = 0.4 ms: x(T) = I A0 R (1 - exp(-T / tau))
    pixel = ideal(a0=1000.0)
    tau = 1000 * CF * R_DET
    want = 100e-12 * 1000 * R_DET * (1 - math.exp(-T_INT / tau))
    assert pixel.frame_step(100e-12, 1 / R_DET) == pytest.approx(want, rel=1e-4)


def test_a_known_offset_gives_its_code():
    # OUT must pass 50 mV above VREF (OTA level 50 mV below it): with no current the sink
    # array keeps bin 2 (44.8 mV) and drops bin 1 (67.3 mV)
    r = ideal(vos=-50e-3).calibrate(source_for(0.0))
    assert (r["sign"], r["magnitude"]) == (0, 2)
    # the comparator's offset acts the same way
    r = ideal(cmp_offset=50e-3).calibrate(source_for(0.0))
    assert (r["sign"], r["magnitude"]) == (0, 2)
    # and the other way round: the source array
    r = ideal(cmp_offset=-50e-3).calibrate(source_for(0.0))
    assert (r["sign"], r["magnitude"]) == (1, 2)


def test_dac_levels_from_groups():
    pixel = ideal()
    assert pixel.dac_current(1, 0b10101, 1) == pytest.approx(-(21.5) * LSB)
    assert pixel.dac_current(0, 0b00011, 0) == pytest.approx(3 * LSB)
    assert pixel.lsb() == pytest.approx((LSB, LSB))


def test_noise_is_seeded_and_of_the_estimated_size():
    pixel = ideal()
    det, ktc = pixel.frame_noise(1 / R_DET)
    kt = km.BOLTZMANN * 300.15
    assert det == pytest.approx(math.sqrt(4 * kt / R_DET * T_INT / 2) / CF, rel=1e-9)
    assert ktc == pytest.approx(math.sqrt(kt / CF), rel=1e-9)
    # 4.3 mV and 0.2 mV at 4 Mohm and 100 fF (architecture section 8)
    assert 4.0e-3 < det < 4.6e-3 and 0.19e-3 < ktc < 0.21e-3
    a = pixel.calibrate(source_for(12.4e-12), np.random.default_rng(3))
    b = pixel.calibrate(source_for(12.4e-12), np.random.default_rng(3))
    assert a == b


@pytest.mark.parametrize("values, want", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
                                          ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_abs_in_both_orders(values, want):
    assert km.worst_abs(values) == want


def test_worst_abs_of_nothing_fails():
    with pytest.raises(ValueError):
        km.worst_abs([])


def test_levels_count_one_lsb_across_zero():
    assert rm.level(1, 0) - rm.level(0, 0) == 1
    assert rm.level(1, 31) == 63 and rm.level(0, 31) == 0
    assert rm.level(1, 3) - rm.level(1, 2) == 1
    assert rm.level(0, 2) - rm.level(0, 3) == 1


@pytest.mark.parametrize("name", ["model_missing.json", "model_text.json", "model_garbled.json",
                                  "model_absent.json"])
def test_a_bad_parameter_file_fails(name):
    with pytest.raises(km.ParameterError):
        km.load_parameters(os.path.join(CASES, name))


def test_a_table_out_of_range_fails():
    with pytest.raises(km.ParameterError):
        ideal().calibrate(0.38)


def test_a_missing_dac_group_fails(tmp_path):
    with open(IDEAL) as f:
        p = json.load(f)
    del p["dac_group"]["snh"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(p))
    with pytest.raises(km.ParameterError):
        km.load_parameters(str(path))


def test_run_deck_fails_on_a_missing_figure(tmp_path, monkeypatch):
    # an ngspice stand-in that prints one figure of two
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'a_figure = 1.5'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    assert rm.run_deck(str(tmp_path), "x.sp", "* x\n", ["a_figure"]) == {"a_figure": 1.5}
    with pytest.raises(rm.RunError):
        rm.run_deck(str(tmp_path), "x.sp", "* x\n", ["a_figure", "another"])


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'a_figure = 1.5'\necho 'Error: no such vector'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(rm.RunError):
        rm.run_deck(str(tmp_path), "x.sp", "* x\n", ["a_figure"])


def write_agreement_run(path, steps, codes, end=1652e-6, releases=((0, 52e-6), (851e-6, 855e-6))):
    """A made-up run of model/decks/pixel.sp: CLK rises at 50 us + k 100 us, PHI_R follows both
    CLK edges by 0.5 us, DONE rises 700.5 us after each frame start that follows a release.
    steps maps a frame's end (us, a CLK rise) to OUT's step over it; codes gives the signed
    code (sign, magnitude) shown after each DONE."""
    td = 0.5e-6
    t = np.unique(np.concatenate([np.arange(0, end + 0.05e-6, 0.1e-6)]
                                 + [np.array([50e-6 + k * 100e-6 + d for k in range(17)
                                              for d in (0, td, 10e-6, 10e-6 + td)]) + s
                                    for s in (-1e-9, 1e-9)]))
    t = t[t <= end]

    def clk_level(delay):
        ph = np.mod(t - 50e-6 - delay, 100e-6)
        return np.where((t >= 50e-6 + delay) & (ph < 10e-6), 1.2, 0.0)

    rst = np.ones_like(t) * 1.2
    for lo, hi in releases:
        rst[(t >= lo) & (t < hi)] = 0.0
    done = np.zeros_like(t)
    bits = np.zeros((6, t.size))
    for (lo, hi), (done_at, (sign, magnitude)) in zip(releases, codes):
        nxt = [r[0] for r in releases if r[0] > lo]
        stop = nxt[0] if nxt else end + 1
        m = (t >= done_at) & (t < stop)
        done[m] = 1.2
        for k in range(5):
            bits[k, m] = 1.2 * ((magnitude >> k) & 1)
        bits[5, m] = 1.2 * sign
    out = np.ones_like(t) * 0.37
    for end_us, dv in steps.items():
        stop = end_us * 1e-6
        start = stop - 90e-6 + td
        m = (t >= start) & (t < stop + 0.3e-6)
        out[m] = 0.37 + dv * np.clip((t[m] - start) / (stop - start), 0, 1)
    cols = {"time": t, "v(OUT)": out, "v(CLK)": clk_level(0), "v(RST_N)": rst, "v(DONE)": done,
            **{f"v(CODE{k})": bits[k] for k in range(6)}, "v(xpix.phi_r)": clk_level(td),
            "v(VDDA)": np.ones_like(t) * 1.2, "v(VREF)": np.ones_like(t) * 0.37,
            "v(VDET)": np.ones_like(t) * 0.37, "v(ANT)": np.ones_like(t) * 0.37}
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(list(cols.values())), fmt="%.9e")


def test_agreement_run_gives_each_calibrations_code_and_dark_step(tmp_path):
    # DONE at 750.5 and 1550.5 us; dark frames end at 850 and 1650 us. The frames before them
    # carry other steps, which must not be read.
    path = tmp_path / "pixel.dat"
    write_agreement_run(path, {750: 0.2, 850: -4.5e-3, 1550: -0.3, 1650: 11.3e-3},
                        [(750.5e-6, (0, 15)), (1550.5e-6, (1, 12))])
    r = rm.pixel_results(str(path))
    assert (r["pos"]["sign"], r["pos"]["magnitude"]) == (0, 15)
    assert (r["neg"]["sign"], r["neg"]["magnitude"]) == (1, 12)
    assert r["pos"]["dark_step"] == pytest.approx(-4.5e-3, abs=2e-5)
    assert r["neg"]["dark_step"] == pytest.approx(11.3e-3, abs=2e-5)


def test_agreement_run_that_stopped_short_fails(tmp_path):
    path = tmp_path / "pixel.dat"
    write_agreement_run(path, {850: -4.5e-3}, [(750.5e-6, (0, 15)), (1550.5e-6, (1, 12))], end=1500e-6)
    with pytest.raises(rm.RunError):
        rm.pixel_results(str(path))


def test_agreement_run_without_a_second_done_fails(tmp_path):
    path = tmp_path / "pixel.dat"
    write_agreement_run(path, {850: -4.5e-3}, [(750.5e-6, (0, 15)), (1700e-6, (1, 12))])
    with pytest.raises(rm.RunError):
        rm.pixel_results(str(path))


def test_agreement_run_garbled_or_missing_fails(tmp_path):
    with pytest.raises(rm.RunError):
        rm.pixel_results(os.path.join(CASES, "pixel_garbled.dat"))
    with pytest.raises(rm.RunError):
        rm.pixel_results(str(tmp_path / "absent.dat"))


def test_error_is_the_larger_signed_difference():
    # one polarity 0.3 mV apart, the other a bin apart with opposite residuals: 22.5 mV
    diffs = {"pos": -4.25e-3 - (-4.55e-3), "neg": -11.2e-3 - 11.3e-3}
    assert abs(km.worst_abs(diffs.values())) == pytest.approx(22.5e-3)
    assert abs(km.worst_abs(reversed(list(diffs.values())))) == pytest.approx(22.5e-3)


def write_seed_files(tmp_path, count, vos_mv, cmp_mv):
    folders = []
    with open(IDEAL) as f:
        base = json.load(f)
    for k in range(count):
        p = json.loads(json.dumps(base))
        p["vos"] = vos_mv[k % len(vos_mv)] * 1e-3
        p["cmp_offset"] = cmp_mv[k % len(cmp_mv)] * 1e-3
        d = tmp_path / f"tt_sample_{k + 1}"
        d.mkdir()
        (d / "model_parameters.json").write_text(json.dumps(p))
        folders.append(str(d))
    return folders


def test_sweep_sigmas_known_answer(tmp_path):
    # six seeds at +-1 mV and +-2 mV: sigma sqrt(6/5) and twice that
    s = sweeps.sigmas(write_seed_files(tmp_path, 6, [1.0, -1.0], [-2.0, 2.0]))
    assert s["seeds"] == 6
    assert s["vos"] == pytest.approx(math.sqrt(6 / 5) * 1e-3)
    assert s["cmp_offset"] == pytest.approx(2 * math.sqrt(6 / 5) * 1e-3)
    assert s["rdet_relative"] == pytest.approx(0.0, abs=1e-9)
    assert s["unit_relative"] == {"sp": pytest.approx(0.0, abs=1e-12), "sn": pytest.approx(0.0, abs=1e-12)}


def test_sweep_sigmas_need_five_seeds(tmp_path):
    with pytest.raises(SystemExit):
        sweeps.sigmas(write_seed_files(tmp_path, 4, [1.0], [1.0]))


def test_sweep_draw_moves_inn_with_the_offset():
    p = km.load_parameters(IDEAL)
    zero = {"vos": 0.0, "cmp_offset": 0.0, "rdet_relative": 0.0, "unit_relative": {"sp": 0.0, "sn": 0.0}}
    q, source = sweeps.draw(p, zero, np.random.default_rng(1))
    assert q == p and source == rm.VREF
    # an offset alone: OUT starts higher and VDET's source moves the other way
    only = dict(zero, vos=1e-3)
    q, source = sweeps.draw(p, only, np.random.default_rng(1))
    shift = q["vos"] - p["vos"]
    assert shift != 0 and source == pytest.approx(rm.VREF - shift)
    assert q["dac_group"] == p["dac_group"]


def test_sweep_yield_of_a_known_population():
    # no mismatch: every pixel is the nominal one, whose ideal residual is under half an LSB
    p = km.load_parameters(IDEAL)
    zero = {"vos": 0.0, "cmp_offset": 0.0, "rdet_relative": 0.0, "unit_relative": {"sp": 0.0, "sn": 0.0}}
    r = sweeps.monte_carlo(p, zero, 50)
    assert r["seeds"] == 50 and r["sat"] == 0 and r["yield"] == 1.0
    # a 0.8 V comparator offset keeps every trial bit: every pixel saturates and misses
    r = sweeps.monte_carlo(dict(p, cmp_offset=0.8), zero, 20)
    assert r["yield"] == 0.0 and r["sat"] == 20
