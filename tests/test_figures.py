import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


@pytest.mark.parametrize("values", [[-0.2, 0.4, -0.9], [-0.9, 0.4, -0.2]])
def test_worst_of_a_band_is_farthest_from_centre(values):
    assert figures.worst(values, -1.5, 1.5) == -0.9


@pytest.mark.parametrize("values", [[3.1, 6.0], [6.0, 3.1]])
def test_worst_of_a_lone_limit(values):
    assert figures.worst(values, 1.0, None) == 3.1
    assert figures.worst(values, None, 200.0) == 6.0


def test_worst_of_an_offset_band():
    assert figures.worst([0.2, 1.1], 0.0, 1.0) == 1.1
    assert figures.worst([0.9, -0.05], 0.0, 1.0) == -0.05


def test_values_by_corner():
    values = figures.read_values(CASES / "figures_values.csv")
    assert values["gain_error"]["slow_cold"] == [-0.21, 0.40]
    assert values["gain_error"]["slow_hot"] == [-0.53]
    assert values["offset"]["tt"] == [-1.65, 1.59]
    row = {"name": "offset", "figure": "offset.vos_mv", "min": -9, "max": 9, "statistic": "3sigma"}
    assert figures.cell_text(row, values["offset"]["tt"]) == "-1.65 to 1.59"
    row = {"name": "gain_error", "figure": "gain_error.error_pct", "min": -1.5, "max": 1.5}
    assert figures.cell_text(row, values["gain_error"]["slow_cold"]) == "0.4"


@pytest.mark.parametrize("case", ["figures_nan.csv", "figures_garbled.csv", "figures_corner.csv", "figures_missing.csv"])
def test_bad_values_fail(case):
    with pytest.raises(figures.FiguresError):
        figures.read_values(CASES / case)


def test_limits_and_sources():
    assert figures.limit_text({"min": -1.5, "max": 1.5, "unit": "%"}) == "+-1.5 %"
    assert figures.limit_text({"min": 1, "unit": "MHz"}) == ">= 1 MHz"
    assert figures.limit_text({"max": 0.3, "unit": "%"}) == "<= 0.3 %"
    assert figures.source({"figure": "model.agreement_pct"}) == "model"
    assert figures.source({"figure": "ratio.error_pct"}) == "schematic"
    assert figures.source({"figure": "dm_loop.pm_deg"}) == "extracted"


def test_missing_report_fails(tmp_path):
    with pytest.raises(figures.FiguresError):
        figures.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"version": "1"}')
    with pytest.raises(figures.FiguresError):
        figures.read_report(tmp_path / "report.json")
