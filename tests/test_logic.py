import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "logic" / "tb" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


# count lines

def test_counts_known():
    counts = bench.read_counts(case("logic_counts.log"), ("failures", "checks"))
    assert counts == {"failures": 3, "checks": 2041}


def test_reset_count_known():
    assert bench.read_counts(case("logic_reset_unknown.log"), ("unknown_outputs",)) == {"unknown_outputs": 5}


def test_reset_pd_count_known():
    counts = bench.read_counts(case("logic_reset_pd_low.log"), ("unknown_outputs", "pd_not_high"))
    assert counts == {"unknown_outputs": 0, "pd_not_high": 2}


def test_reset_pd_count_missing_fails():
    with pytest.raises(bench.BenchError):
        bench.read_counts(case("logic_reset_unknown.log"), ("unknown_outputs", "pd_not_high"))


@pytest.mark.parametrize("name", ["logic_no_checks.log", "logic_garbled.log", "logic_twice.log"])
def test_bad_counts_fail(name):
    with pytest.raises(bench.BenchError):
        bench.read_counts(case(name), ("failures", "checks"))


# the command on a copy of the tree

def run_copy(tmp_path, edit=None):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    shutil.copytree(ROOT / "logic", tmp_path / "logic", ignore=shutil.ignore_patterns("flow"))
    if edit:
        path, old, new = edit
        target = tmp_path / path
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(tmp_path / "logic" / "tb" / "run.py")],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


def test_command_prints_every_count(tmp_path):
    result = run_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["failures", "checks", "unknown_outputs", "pd_not_high"]
    counts = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert counts["failures"] == "0" and counts["unknown_outputs"] == "0" and counts["pd_not_high"] == "0"


def test_compile_error_fails(tmp_path):
    result = run_copy(tmp_path, ("logic/cusp_gain_ctrl.sv", "endmodule", ""))
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_count_fails(tmp_path):
    result = run_copy(tmp_path, ("logic/tb/cusp_gain_ctrl_reset_tb.sv",
                                 '$display("unknown_outputs = %0d", unknown_outputs);', ""))
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_pd_low_in_reset_counted(tmp_path):
    result = run_copy(tmp_path, ("logic/cusp_gain_ctrl.sv", "            pd <= 1'b1;", "            pd <= 1'b0;  // deliberate test bug: pd cleared in reset"))
    assert result.returncode == 0, result.stderr
    counts = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(counts["pd_not_high"]) > 0
    assert int(counts["failures"]) > 0


def test_missing_pd_count_fails(tmp_path):
    result = run_copy(tmp_path, ("logic/tb/cusp_gain_ctrl_reset_tb.sv",
                                 '$display("pd_not_high = %0d", pd_not_high);', ""))
    assert result.returncode != 0
    assert "pd_not_high =" not in result.stdout
