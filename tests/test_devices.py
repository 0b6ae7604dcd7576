import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cusp_transit import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def acm_sweep(slope_factor, specific_current, threshold, temp_c=27.0, step=0.005):
    """Saturated ACM transfer curve on a uniform gate-voltage grid from -0.3 V to 1.2 V."""
    phi_t = devices.thermal_voltage(temp_c)
    inversion = np.logspace(-12, 5, 200001)
    root = np.sqrt(1 + inversion)
    gate = threshold + slope_factor * phi_t * (root - 2 + np.log(root - 1))
    vgs = np.arange(-0.3, 1.2 + step / 2, step)
    current = specific_current * np.exp(np.interp(vgs, gate, np.log(inversion)))
    return vgs, current


def figures_of(sweeps, temp_c=27.0):
    figures = {"temp_c": [temp_c], "w_over_l": [10.0], "vds_v": [0.6]}
    for (kind, length_um), (vgs, current) in sweeps.items():
        figures["vgs_v"] = list(vgs)
        figures[f"id_ua_{kind}_{devices.length_tag(length_um)}"] = list(current * 1e6)
    return figures


# extraction on curves with a known answer

@pytest.mark.parametrize("slope_factor, specific_current, threshold", [
    (1.20, 2.0e-6, 0.25),
    (1.45, 0.5e-6, 0.45),
])
def test_acm_curve(slope_factor, specific_current, threshold):
    vgs, current = acm_sweep(slope_factor, specific_current, threshold)
    n, i_s, vgs_if3 = devices.extract(vgs, current, 27.0)
    assert n == pytest.approx(slope_factor, rel=0.003)
    assert i_s == pytest.approx(specific_current, rel=0.01)
    # i_f = 3 is where V_P = V_S, so the gate sits at the ACM threshold
    assert vgs_if3 == pytest.approx(threshold, abs=0.002)


def test_sweep_in_either_order():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    assert devices.extract(vgs[::-1], current[::-1], 27.0) == pytest.approx(devices.extract(vgs, current, 27.0))


def test_hot_curve_uses_its_own_thermal_voltage():
    vgs, current = acm_sweep(1.3, 1e-6, 0.3, temp_c=105.0)
    n, i_s, _ = devices.extract(vgs, current, 105.0)
    assert n == pytest.approx(1.3, rel=0.003)
    wrong, _, _ = devices.extract(vgs, current, 27.0)
    assert wrong == pytest.approx(1.3 * 378.15 / 300.15, rel=0.003)


def test_pmos_with_negative_gate_and_current():
    vgs, current = acm_sweep(1.25, 0.6e-6, 0.38)
    n, i_s, vgs_if3 = devices.extract(-vgs, -current, 27.0)
    assert n == pytest.approx(1.25, rel=0.003)
    assert i_s == pytest.approx(0.6e-6, rel=0.01)
    assert vgs_if3 == pytest.approx(0.38, abs=0.002)


def test_leakage_floor_is_stepped_over():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    # gate leakage that changes sign at the bottom of the sweep, as the kit's models show
    leaky = current - 2e-13 * np.exp(-vgs / 0.1)
    n, i_s, _ = devices.extract(vgs, leaky, 27.0)
    assert n == pytest.approx(1.2, rel=0.003)
    assert i_s == pytest.approx(2e-6, rel=0.01)


def test_sweep_stopping_short_of_moderate_inversion_fails():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    keep = vgs < 0.15
    with pytest.raises(devices.ExtractionError, match="never falls to 2/3"):
        devices.extract(vgs[keep], current[keep], 27.0)


def test_sweep_starting_above_weak_inversion_fails():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    keep = vgs > 0.2
    with pytest.raises(devices.ExtractionError, match="above weak inversion"):
        devices.extract(vgs[keep], current[keep], 27.0)


def test_nan_in_sweep_fails():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    current[100] = math.nan
    with pytest.raises(devices.ExtractionError, match="NaN"):
        devices.extract(vgs, current, 27.0)


def test_mismatched_sweep_fails():
    vgs, current = acm_sweep(1.2, 2e-6, 0.25)
    with pytest.raises(devices.ExtractionError, match="matching"):
        devices.extract(vgs, current[:-1], 27.0)


# printed figures

def test_whole_table_from_figures():
    truth = {("nmos", length): (1.2 + 0.02 * index, 2e-6 * (1 + index), 0.2 + 0.05 * index)
             for index, length in enumerate(devices.LENGTHS_UM)}
    truth.update({("pmos", length): (1.3, 0.5e-6, 0.4) for length in devices.LENGTHS_UM})
    sweeps = {key: acm_sweep(*value) for key, value in truth.items()}
    temp_c, rows, misses = devices.device_table(figures_of(sweeps))
    assert temp_c == 27.0
    assert len(rows) == 12
    assert misses == []
    for row in rows:
        slope_factor, specific_current, _ = truth[row["kind"], row["l_um"]]
        assert row["n"] == pytest.approx(slope_factor, rel=0.003)
        assert row["isq_na"] == pytest.approx(specific_current / 10 * 1e9, rel=0.01)
        assert row["w_um"] == pytest.approx(10 * row["l_um"])


def test_device_that_cannot_be_read_is_named():
    sweeps = {(kind, length): acm_sweep(1.2, 2e-6, 0.25) for kind in devices.KINDS for length in devices.LENGTHS_UM}
    vgs, current = sweeps["pmos", 0.13]
    keep = vgs > 0.2
    sweeps["pmos", 0.13] = (vgs, np.where(keep, current, current[keep][0]))
    _, rows, misses = devices.device_table(figures_of(sweeps))
    assert len(rows) == 11
    assert ("pmos", 0.13) not in {(row["kind"], row["l_um"]) for row in rows}
    assert len(misses) == 1 and misses[0].startswith("pmos at L = 0.13 um: ")


def test_kind_with_one_length_fails():
    sweeps = {(kind, length): acm_sweep(1.2, 2e-6, 0.25) for kind in devices.KINDS for length in devices.LENGTHS_UM}
    flat = np.full_like(sweeps["nmos", 1.0][1], 1e-6)
    for length in devices.LENGTHS_UM[1:]:
        sweeps["nmos", length] = (sweeps["nmos", length][0], flat)
    with pytest.raises(devices.ExtractionError, match="fewer than 2 lengths of nmos"):
        devices.device_table(figures_of(sweeps))


def test_missing_sweep_fails():
    sweeps = {("nmos", 1.0): acm_sweep(1.2, 2e-6, 0.25)}
    with pytest.raises(devices.ExtractionError, match="id_ua_nmos_l0u13 has 0 points"):
        devices.device_table(figures_of(sweeps))


def test_missing_temperature_fails():
    sweeps = {(kind, length): acm_sweep(1.2, 2e-6, 0.25) for kind in devices.KINDS for length in devices.LENGTHS_UM}
    figures = figures_of(sweeps)
    del figures["temp_c"]
    with pytest.raises(devices.ExtractionError, match="temp_c is missing"):
        devices.device_table(figures)


@pytest.mark.parametrize("case, words", [
    ("devices_garbled.log", "line 7: id_ua_pmos_l0u13 is not a number"),
    ("devices_nan.log", "line 4: id_ua_nmos_l1u is nan"),
    ("devices_cut.log", "line 4: unparsed figure"),
])
def test_garbled_log_fails(case, words):
    with pytest.raises(devices.ExtractionError, match=words):
        devices.parse_figures((CASES / case).read_text())


def test_parse_keeps_repeated_figures_in_order():
    figures = devices.parse_figures("Note: text\nvgs_v = 1e-1\nvgs_v = 2.0E-01\n")
    assert figures == {"vgs_v": [0.1, 0.2]}


@pytest.mark.parametrize("case", ["devices_garbled.log", "devices_no_such_file.log"])
def test_generator_fails_on_bad_log(case, tmp_path):
    output = tmp_path / "table.csv"
    result = subprocess.run(
        [sys.executable, "migration/device_table.py", "--log", str(CASES / case), "--output", str(output)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "device_table: error:" in result.stderr
    assert not output.exists()


# committed table

def test_length_tags():
    assert [devices.length_tag(length) for length in devices.LENGTHS_UM] == ["l0u13", "l0u5", "l1u", "l2u", "l4u", "l8u"]


def test_interpolation_in_length():
    rows = [{"kind": "nmos", "l_um": 1.0, "isq_na": 100.0}, {"kind": "nmos", "l_um": 4.0, "isq_na": 200.0}]
    assert devices.interpolate(rows, "nmos", 2.0, "isq_na") == pytest.approx(150.0)
    assert devices.interpolate(rows, "nmos", 4.0, "isq_na") == pytest.approx(200.0)
    with pytest.raises(devices.ExtractionError, match="outside the table"):
        devices.interpolate(rows, "nmos", 0.5, "isq_na")
    with pytest.raises(devices.ExtractionError, match="fewer than 2 lengths of pmos"):
        devices.interpolate(rows, "pmos", 2.0, "isq_na")


def test_short_table_fails():
    with pytest.raises(devices.ExtractionError, match="column isq_na is missing"):
        devices.read_table(CASES / "devices_table_short.csv")


def test_committed_table_reads():
    rows = devices.read_table(ROOT / "migration" / "devices_tt.csv")
    assert {(row["kind"], row["l_um"]) for row in rows} == {
        (kind, length) for kind in devices.KINDS for length in devices.LENGTHS_UM}
    for row in rows:
        assert 1.0 < row["n"] < 2.0
        assert row["isq_na"] > 0
