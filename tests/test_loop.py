import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cusp_transit.loop import combine, margin
from cusp_transit.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FREQUENCY = np.logspace(1, 9, 8 * 50 + 1)


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain, pole1, pole2):
    # |T| = 1 is a quadratic in w^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(omega / pole1) + math.atan(omega / pole2))
    return phase_margin, omega / (2 * math.pi)


def injection_ratios(frequency, loop):
    """tv and ti of a Thevenin driver (Zs) loaded by Zl, whose loaded loop gain is loop."""
    s = 2j * math.pi * frequency
    source = 10e3 / (1 + s * 10e3 * 1e-12)
    load = 30e3 / (1 + s * 30e3 * 0.5e-12)
    ratio = source / load
    open_circuit = loop * (1 + ratio)
    return open_circuit + ratio, (open_circuit + 1) / ratio


GAIN = 1000.0
POLE1 = 2 * math.pi * 1e3
POLE2 = 2 * math.pi * 1.5e6


def measured(gain=GAIN, pole1=POLE1, pole2=POLE2):
    tv, ti = injection_ratios(FREQUENCY, two_pole(FREQUENCY, gain, pole1, pole2))
    return margin(FREQUENCY, combine(tv, ti))


def test_combination_recovers_the_loop():
    loop = two_pole(FREQUENCY, GAIN, POLE1, POLE2)
    tv, ti = injection_ratios(FREQUENCY, loop)
    assert np.allclose(combine(tv, ti), loop, rtol=1e-9)
    assert np.allclose(1 / (1 + loop), 1 / (1 + tv) + 1 / (1 + ti), rtol=1e-9)

    expected, crossover = analytic_margin(GAIN, POLE1, POLE2)
    figures = measured()
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=5e-3)
    assert figures["t0_db"] == pytest.approx(20 * math.log10(abs(loop[0])), abs=1e-6)


def test_either_ratio_alone_is_wrong():
    expected, _ = analytic_margin(GAIN, POLE1, POLE2)
    tv, ti = injection_ratios(FREQUENCY, two_pole(FREQUENCY, GAIN, POLE1, POLE2))
    assert abs(margin(FREQUENCY, tv)["pm_deg"] - expected) > 2.0

    # ti tends to Zl/Zs = 2 at high frequency, so it never reaches unity
    with pytest.raises(MeasureError, match="stays above unity"):
        margin(FREQUENCY, ti)


def test_factor_of_two_in_gain_moves_the_margin():
    single = measured()["pm_deg"]
    double = measured(gain=2 * GAIN)["pm_deg"]
    assert double == pytest.approx(analytic_margin(2 * GAIN, POLE1, POLE2)[0], abs=0.2)
    assert single - double > 1.0


def test_positive_feedback_fails():
    tv, ti = injection_ratios(FREQUENCY, -two_pole(FREQUENCY, GAIN, POLE1, POLE2))
    with pytest.raises(MeasureError, match="positive feedback"):
        margin(FREQUENCY, combine(tv, ti))


def test_loop_above_unity_to_the_end_fails():
    frequency = np.logspace(1, 5, 201)
    with pytest.raises(MeasureError, match="stays above unity"):
        margin(frequency, two_pole(frequency, GAIN, POLE1, POLE2))


def test_loop_below_unity_at_low_frequency_fails():
    with pytest.raises(MeasureError, match="below unity"):
        margin(FREQUENCY, two_pole(FREQUENCY, 0.5, POLE1, POLE2))


def three_crossings(first_margin, last_margin):
    # |T| crosses unity at 100 kHz, 1 MHz and 10 MHz, and the phase ramps between the outer two
    decade = np.log10(FREQUENCY)
    level = -0.05 * (decade - 5) * (decade - 6) * (decade - 7)
    ramp = (first_margin - 180) + (last_margin - first_margin) * (decade - 5) / 2
    onset = 1 / (1 + np.exp(-4 * (decade - 3.5)))
    phase = ramp * onset
    loop = 10 ** level * np.exp(1j * np.radians(phase))

    def margin_at(position):
        return 180 + np.interp(position, decade, phase)

    return loop, margin_at


@pytest.mark.parametrize("first_margin, last_margin", [(40.0, 70.0), (70.0, 40.0)])
def test_lowest_margin_of_several_crossings(first_margin, last_margin):
    loop, margin_at = three_crossings(first_margin, last_margin)
    tv, ti = injection_ratios(FREQUENCY, loop)
    figures = margin(FREQUENCY, combine(tv, ti))
    worst = min((margin_at(position), position) for position in (5.0, 6.0, 7.0))
    assert figures["pm_deg"] == pytest.approx(worst[0], abs=0.2)
    assert figures["fc_mhz"] == pytest.approx(10 ** worst[1] / 1e6, rel=0.01)


def run_loop(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "cusp_transit.loop", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def run_deck(name, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "loop.dat").is_file()


def known_loop(coupling=None):
    # element values of the loop_known and loop_differential decks
    gm1, r1, c1 = 1e-3, 100e3, 160e-12
    gm2, r2, c2 = 1.5e-3, 10e3, 0.6e-12
    rl, cl = 30e3, 0.4e-12
    conductance = 1 / r2 + 1 / rl + (2 / coupling if coupling else 0)
    driver = 1 / conductance
    gain = gm1 * r1 * gm2 * driver
    return analytic_margin(gain, 1 / (r1 * c1), 1 / (driver * (c2 + cl)))


@pytest.mark.parametrize("deck, coupling", [("loop_known.sp", None),
                                            ("loop_differential.sp", 20e3)])
def test_ngspice_loop_of_ideal_elements(tmp_path, deck, coupling):
    run_deck(deck, tmp_path)
    result = run_loop(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected, crossover = known_loop(coupling)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
    assert set(figures) == {"pm_deg", "fc_mhz", "t0_db"}


def test_explicit_file_and_bare_name(tmp_path):
    run_deck("loop_known.sp", tmp_path)
    explicit = run_loop(tmp_path / "loop.dat")
    bare = run_loop("loop.dat", folder=tmp_path)
    assert explicit.returncode == 0 and bare.returncode == 0
    assert explicit.stdout == bare.stdout


@pytest.mark.parametrize("case, message", [
    ("loop_absent.dat", "cannot read"),
    ("loop_missing_column.dat", "no column ti_im"),
    ("loop_garbled.dat", "cannot parse"),
    ("loop_nan.dat", "ti_re is nan"),
])
def test_bad_input_fails(case, message):
    result = run_loop(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_no_file_and_no_folder_fails():
    result = run_loop()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
