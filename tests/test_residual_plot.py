"""Known answers of model/residual_plot.py on the ideal parameter file."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))

import kaudet_model as km  # noqa: E402
import residual_plot as rp  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_ideal.json")
T_INT = 90e-6 - 0.5e-6
CF = 100e-15
R_DET = 4e6


def test_known_offsets_give_their_codes_and_steps():
    pixel = km.Pixel(km.load_parameters(IDEAL))
    # VDET 0.44 mV below VREF draws 110 pA out of INN: source bin 4 and the half cell,
    # 2.5 pA too much, so OUT falls; 0.44 mV above, the sink array and OUT rises
    rows = rp.residual_curve(pixel, [0.37 - 0.44e-3, 0.37 + 0.44e-3])
    (x1, c1, s1, sat1), (x2, c2, s2, sat2) = rows
    assert x1 == pytest.approx(-0.44e-3) and x2 == pytest.approx(0.44e-3)
    assert (c1, c2) == (4, -4)
    assert s1 == pytest.approx(-2.5e-12 * T_INT / CF, rel=1e-3)
    assert s2 == pytest.approx(2.5e-12 * T_INT / CF, rel=1e-3)
    assert (sat1, sat2) == (0, 0)


def test_the_table_edge_is_inside_the_span():
    # 0.367 V draws 750 pA, 30 LSB, inside the 31.5 LSB span: code 30, no SAT
    pixel = km.Pixel(km.load_parameters(IDEAL))
    (_, code, _, sat), = rp.residual_curve(pixel, [0.367])
    assert (code, sat) == (30, 0)


def test_sources_cover_the_table_50_uv_apart():
    pixel = km.Pixel(km.load_parameters(IDEAL))
    s = rp.sources_of(pixel)
    assert s[0] == pytest.approx(pixel.source.min()) and s[-1] == pytest.approx(pixel.source.max())
    assert s[1] - s[0] == pytest.approx(50e-6)


def test_draws_a_png(tmp_path):
    out = tmp_path / "r.png"
    assert rp.main(["--params", IDEAL, "--run", "test", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


def test_missing_or_garbled_file_fails(tmp_path):
    out = tmp_path / "r.png"
    assert rp.main(["--params", str(tmp_path / "none.json"), "--run", "t", "--out", str(out)]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt", "vos": ')
    assert rp.main(["--params", str(bad), "--run", "t", "--out", str(out)]) == 1
    assert not out.exists()
