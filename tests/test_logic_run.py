"""Tests of tb/run.sh, the logic bench's command: its figures, and failing when it can't run."""
import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def project_copy(tmp_path):
    for folder in ("rtl", "tb", "tests/faults"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def run(copy):
    env = dict(os.environ, SIGNOFF_DIR=str(copy / "out"))
    return subprocess.run(["bash", "tb/run.sh"], cwd=copy, env=env, capture_output=True,
                          text=True, timeout=300)


def figures(stdout):
    return {name: int(value) for name, value in
            re.findall(r"^(failures|unknown_outputs) = (\d+)$", stdout, re.MULTILINE)}


def test_clean_logic_passes(tmp_path):
    result = run(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault_counts_failures(tmp_path):
    copy = project_copy(tmp_path)
    with open(copy / "tests/faults/sar_keep_inverted.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    result = run(copy)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # every magnitude bit decided the wrong way: most of the 541 searches miss
    assert found["failures"] > 500
    assert found["unknown_outputs"] == 0


def test_reset_left_out_counts_unknown_outputs(tmp_path):
    copy = project_copy(tmp_path)
    source = (copy / "rtl/kaudet_sar.sv").read_text()
    line = "            half  <= 1'b0;\n"
    assert source.count(line) == 1
    (copy / "rtl/kaudet_sar.sv").write_text(source.replace(line, ""))
    result = run(copy)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] > 0


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = project_copy(tmp_path)
    source = (copy / "rtl/kaudet_sar.sv").read_text()
    (copy / "rtl/kaudet_sar.sv").write_text(source[: len(source) // 2])
    result = run(copy)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_figure_fails(tmp_path):
    copy = project_copy(tmp_path)
    bench = (copy / "tb/kaudet_sar_tb.sv").read_text()
    line = '        $display("failures = %0d", failures);\n'
    assert bench.count(line) == 1
    (copy / "tb/kaudet_sar_tb.sv").write_text(bench.replace(line, ""))
    result = run(copy)
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)
