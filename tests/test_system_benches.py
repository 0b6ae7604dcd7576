import math
import re
from pathlib import Path

import pytest

import standin_run

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "system_standin.spice"
OVERLOAD_STANDIN = ROOT / "tests" / "cases" / "overload_standin.spice"

# the stand-in's input resistance and supply coupling
INPUT_OHM = 20e3
SOURCE_OHM = 1e3
SUPPLY_TO_CM = 0.25
SUPPLY_TO_DM = 0.001


def run_bench(name, tmp_path, gain=None, standin=None):
    return standin_run.run_bench(name, tmp_path, STANDIN.read_text() if standin is None else standin, gain, timeout=120)


def numbers(figures, name):
    return [float(value) for value in figures[name]]


@pytest.mark.parametrize("gain", [4, 8])
def test_supply_rejection(tmp_path, gain):
    result, figures = run_bench("psrr", tmp_path, gain)
    assert result.returncode == 0, result.stdout + result.stderr
    cm = -20 * math.log10(SUPPLY_TO_CM)
    dm = 20 * math.log10(gain / SUPPLY_TO_DM)
    assert numbers(figures, "cm_rejection_db") == [pytest.approx(cm, abs=1e-3)] * 2
    assert numbers(figures, "dm_rejection_db") == [pytest.approx(dm, abs=1e-3)] * 2


@pytest.mark.parametrize("gain", [4, 8])
def test_source_gain_error(tmp_path, gain):
    result, figures = run_bench("source", tmp_path, gain)
    assert result.returncode == 0, result.stdout + result.stderr
    error = 100 * (INPUT_OHM / (INPUT_OHM + SOURCE_OHM) - 1)
    assert numbers(figures, "error_pct") == [pytest.approx(error, abs=1e-3)] * 2


def test_hysteresis_of_a_latch(tmp_path):
    result, figures = run_bench("hysteresis", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert numbers(figures, "load_gate_v") == [pytest.approx(0.75)] * 2
    assert numbers(figures, "hysteresis_mv") == [pytest.approx(1.0, abs=0.02)] * 2


def test_no_hysteresis_below_the_latch_point(tmp_path):
    # a held load gate of 0.3 V sets the latch's loop gain to 0.8, so it no longer latches
    standin = STANDIN.read_text().replace("vfb vcmfb vss 0.75", "vfb vcmfb vss 0.3")
    result, figures = run_bench("hysteresis", tmp_path, standin=standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert numbers(figures, "hysteresis_mv") == [pytest.approx(0.0, abs=1e-3)] * 2


def test_output_that_never_switches(tmp_path):
    standin = STANDIN.read_text().replace("eop outp vocm y vss", "eop outp vocm vss vss")
    standin = standin.replace("eon outn vocm y vss", "eon outn vocm vss vss")
    _, figures = run_bench("hysteresis", tmp_path, standin=standin)
    assert not any(re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I) for value in figures.get("hysteresis_mv", []))


def overload_standin(drift="1m"):
    return OVERLOAD_STANDIN.read_text().replace("1m * v(d)", f"{drift} * v(d)")


@pytest.mark.parametrize("gain", [2, 8])
def test_overload_recovery_of_a_first_order_output(tmp_path, gain):
    # 100 ns from the 0.4 V clip to 0.16 V, into 0.1 % of 0.16 V, after the 10 ns edge
    result, figures = run_bench("overload", tmp_path, gain, overload_standin("0"))
    assert result.returncode == 0, result.stdout + result.stderr
    settle = 0.1 * math.log(0.24 / 0.16e-3)
    assert numbers(figures, "recovery_us") == [pytest.approx(settle + 0.005, abs=0.01)]


@pytest.mark.parametrize("drift", ["1m", "-1m"])
def test_overload_reads_the_last_exit_from_the_band(tmp_path, drift):
    # d charges for 3 us with 10 us, then its 0.26 mV decays into the 0.16 mV band
    result, figures = run_bench("overload", tmp_path, 4, overload_standin(drift))
    assert result.returncode == 0, result.stdout + result.stderr
    charged = 1 - math.exp(-0.3)
    assert numbers(figures, "recovery_us") == [pytest.approx(10 * math.log(charged / 0.16), abs=0.05)]
    assert numbers(figures, "end_error_pct") == [pytest.approx(math.copysign(0.089, float(drift[:-1])), abs=0.002)]


def test_overload_drift_past_the_record(tmp_path):
    result, figures = run_bench("overload", tmp_path, 8, overload_standin("2m"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert numbers(figures, "recovery_us") == [pytest.approx(6.0, abs=1e-6)]


def test_overload_output_moving_before_the_overdrive(tmp_path):
    standin = overload_standin().replace("1m * v(d))", "1m * v(d) + 1e3 * time)")
    _, figures = run_bench("overload", tmp_path, 8, standin)
    assert "recovery_us" not in figures


@pytest.mark.parametrize("name", ["psrr", "source", "hysteresis", "overload"])
def test_missing_circuit(tmp_path, name):
    result, figures = run_bench(name, tmp_path, standin="\n")
    assert not any(re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I) for values in figures.values() for value in values)
