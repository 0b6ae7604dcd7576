import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "benches_standin.spice"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
BOLTZMANN = 1.380649e-23


def run_bench(name, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "benches" / "fixture.spice", tmp_path / "benches")
    shutil.copy(STANDIN, tmp_path / "circuits" / "cusp_transit.spice")
    (tmp_path / "circuits" / "core.spice").write_text("\n")
    lines = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(tmp_path)).splitlines()
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2"] + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


KNOWN = [
    ("closed_loop", "bw_mhz", [pytest.approx(1.5, rel=0.01)]),
    ("gain_error", "error_pct", [pytest.approx(2.5, abs=0.02)] * 2),
    ("offset", "vos_mv", [pytest.approx(2.0, abs=0.01)]),
    ("output_cm", "error_mv", [pytest.approx(7.0, abs=0.01)] * 9),
    ("supply", "idd_ua", [pytest.approx(100.0, rel=1e-3)]),
]


@pytest.mark.parametrize("bench, figure, expected", KNOWN, ids=[row[0] for row in KNOWN])
def test_bench_reads_known_answer(bench, figure, expected, tmp_path):
    assert run_bench(bench, tmp_path)[figure] == expected


def test_noise_integrates_thermal_noise(tmp_path):
    figures = run_bench("noise", tmp_path)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * (10e3 + 200))
    expected = density * math.sqrt(1e6 - 1e3) * 1e6
    assert figures["vn_uvrms"] == [pytest.approx(expected, rel=0.02)]


def test_missing_circuit_fails(tmp_path):
    (tmp_path / "circuits").mkdir()
    deck = (ROOT / "benches" / "offset.sp").read_text().replace("$ROOT", str(tmp_path))
    (tmp_path / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert not re.search(r"^vos_mv = ", result.stdout, re.M)
