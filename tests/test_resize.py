import csv
import io
import math
import subprocess
import sys
from pathlib import Path

import pytest

from cusp_transit import resize

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# published example: Table 3 and Table 4 of the resizing-rules paper
K_V, K_OX, K_L, K_MU = 1.5, 5.5, 8.6, 1.6
PRINTED_K_I = 0.61
DESIGN_3 = {
    "M1": (40.40, 4.25, 3.40, 0.75),
    "M3": (21.70, 1.90, 0.96, 0.75),
    "M5": (67.50, 1.65, 13.10, 11.30),
    "M6": (404.60, 0.60, 0.27, 11.30),
    "M7": (16.00, 3.35, 12.80, 1.50),
}


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "cusp_transit.resize", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True)


def run_case(case, *options):
    defaults = ["--k-v", K_V, "--k-ox", K_OX, "--k-l", K_L, "--k-mu", K_MU]
    return run(*defaults, *options, CASES / case)


def table(stdout):
    rows = list(csv.DictReader(io.StringIO(stdout)))
    return {row["name"]: {key: float(value) for key, value in row.items() if key != "name"} for row in rows}


@pytest.fixture(scope="module")
def design_3():
    devices = resize.read_devices((CASES / "resize_table3_design1.csv").read_text())
    k_i, resized = resize.resize(devices, K_V, K_OX, K_L, K_MU)
    return k_i, {device.name: device for device in resized}


# equations A3 to A5

def test_a3_reference_inversion_level():
    assert resize.inversion_after(47, K_L, K_MU) == pytest.approx(0.2729, abs=5e-4)


def test_a4_current_factor():
    i_f_new = resize.inversion_after(47, K_L, K_MU)
    k_i = resize.current_factor(47, i_f_new, K_V, K_L, K_MU)
    assert k_i == pytest.approx(0.6040, abs=5e-4)


@pytest.mark.parametrize("i_f, expected", [(62.5, 5.08), (110, 3.68), (275, 3.00)])
def test_a5_with_printed_current_factor(i_f, expected):
    factor = resize.length_factor(i_f, PRINTED_K_I, K_V, K_MU)
    assert factor == pytest.approx(expected, abs=0.006)


@pytest.mark.parametrize("i_f, printed", [(62.5, 5.1), (110, 3.7), (275, 3.0)])
def test_a5_matches_published_rounding(i_f, printed):
    assert round(resize.length_factor(i_f, PRINTED_K_I, K_V, K_MU), 1) == printed


@pytest.mark.parametrize("i_f, expected", [(62.5, 5.23), (110, 3.73), (275, 3.03)])
def test_a5_unrounded_chain(i_f, expected):
    k_i = resize.current_factor(47, resize.inversion_after(47, K_L, K_MU), K_V, K_L, K_MU)
    assert resize.length_factor(i_f, k_i, K_V, K_MU) == pytest.approx(expected, abs=0.006)


def test_a5_gives_k_l_back_at_reference():
    k_i = resize.current_factor(47, resize.inversion_after(47, K_L, K_MU), K_V, K_L, K_MU)
    assert resize.length_factor(47, k_i, K_V, K_MU) == pytest.approx(K_L, rel=1e-9)


# whole circuit against Table 3, design (3)

def test_current_factor_of_circuit(design_3):
    k_i, devices = design_3
    assert k_i == pytest.approx(0.6040, abs=5e-4)
    assert devices["M6"].fully_scaled
    assert devices["M6"].k_l == K_L
    assert sum(device.fully_scaled for device in devices.values()) == 1


@pytest.mark.parametrize("name", ["M1", "M3", "M5", "M7"])
def test_lengths_within_two_percent(design_3, name):
    _, devices = design_3
    assert devices[name].l_um == pytest.approx(DESIGN_3[name][1], rel=0.02)


def test_fully_scaled_length_as_rounded(design_3):
    _, devices = design_3
    assert devices["M6"].l_um == pytest.approx(5 / 8.6, rel=1e-9)
    assert round(devices["M6"].l_um, 1) == DESIGN_3["M6"][1]


@pytest.mark.parametrize("name", sorted(DESIGN_3))
def test_widths_within_two_percent(design_3, name):
    _, devices = design_3
    assert devices[name].w_um == pytest.approx(DESIGN_3[name][0], rel=0.02)


@pytest.mark.parametrize("name", sorted(DESIGN_3))
def test_inversion_levels_within_three_percent(design_3, name):
    _, devices = design_3
    assert devices[name].i_f == pytest.approx(DESIGN_3[name][2], rel=0.03)


@pytest.mark.parametrize("name", ["M1", "M3", "M7"])
def test_first_stage_and_bias_currents(design_3, name):
    _, devices = design_3
    assert devices[name].id_ua == pytest.approx(DESIGN_3[name][3], rel=0.02)


@pytest.mark.xfail(strict=True, reason="Table 3 prints 11.3 uA for M5 and M6, but K_I x 22.3 uA is 13.5 uA; "
                                       "the published second-stage current does not follow K_I")
@pytest.mark.parametrize("name", ["M5", "M6"])
def test_second_stage_current_as_published(design_3, name):
    _, devices = design_3
    assert devices[name].id_ua == pytest.approx(DESIGN_3[name][3], rel=0.02)


def test_second_stage_current_follows_k_i(design_3):
    k_i, devices = design_3
    assert devices["M5"].id_ua == pytest.approx(13.47, abs=0.01)
    assert devices["M6"].id_ua == pytest.approx(k_i * 22.3, rel=1e-12)


def test_reference_picked_in_either_order():
    devices = resize.read_devices((CASES / "resize_table3_design1.csv").read_text())
    forward = resize.resize(devices, K_V, K_OX, K_L, K_MU)
    backward = resize.resize(devices[::-1], K_V, K_OX, K_L, K_MU)
    assert forward[0] == pytest.approx(backward[0], rel=1e-12)
    assert [device.name for device in forward[1] if device.fully_scaled] == ["M6"]
    assert [device.name for device in backward[1] if device.fully_scaled] == ["M6"]


# per-device mobility

def test_k_mu_column():
    result = run_case("resize_kmu_column.csv")
    assert result.returncode == 0, result.stderr
    devices = table(result.stdout)
    unrounded = {"M1": 3.730, "M3": 5.230}
    assert devices["M6"]["l_um"] == pytest.approx(5 / K_L, rel=1e-5)
    assert devices["M3"]["l_um"] == pytest.approx(10 / unrounded["M3"], rel=1e-3)
    # half the mobility ratio shortens K'_L by sqrt(2)
    assert devices["M1"]["l_um"] == pytest.approx(16 / (unrounded["M1"] / math.sqrt(2)), rel=1e-3)


def test_k_mu_of_fully_scaled_device_sets_k_i():
    devices = [resize.Device("M6", 115, 5, 22.3, 47, k_mu=3.2), resize.Device("M1", 26, 16, 1.25, 110)]
    k_i, _ = resize.resize(devices, K_V, K_OX, K_L, K_MU)
    assert k_i == pytest.approx(0.6404, abs=5e-4)


def test_k_mu_needed_for_every_device():
    devices = [resize.Device("M6", 115, 5, 22.3, 47, k_mu=1.6), resize.Device("M1", 26, 16, 1.25, 110)]
    with pytest.raises(resize.ResizeError, match="M1: no K_mu"):
        resize.resize(devices, K_V, K_OX, K_L)


def test_k_mu_that_lengthens_past_k_l_is_refused():
    result = run_case("resize_kmu_exceeds.csv")
    assert result.returncode != 0
    assert "M3" in result.stderr and "exceeds K_L" in result.stderr and "i_f = 62.5" in result.stderr
    assert result.stdout == ""


# refusals of A5

def test_a5_denominator_zero_near_39_7():
    assert resize.resized_root_minus_one(39.667, PRINTED_K_I, K_V) == pytest.approx(0, abs=1e-4)
    assert resize.length_factor(30, PRINTED_K_I, K_V, K_MU) is None
    assert resize.length_factor(40, PRINTED_K_I, K_V, K_MU) == pytest.approx(35.0, abs=0.1)


def test_negative_denominator_refused():
    result = run_case("resize_denominator_negative.csv", "--k-i", PRINTED_K_I)
    assert result.returncode != 0
    assert "MX" in result.stderr and "i_f = 30" in result.stderr and "denominator" in result.stderr
    assert result.stdout == ""


def test_just_above_zero_of_denominator_refused():
    result = run_case("resize_denominator_near_zero.csv", "--k-i", PRINTED_K_I)
    assert result.returncode != 0
    assert "MX" in result.stderr and "i_f = 39.7" in result.stderr and "exceeds K_L" in result.stderr


def test_refusal_through_api_names_device():
    devices = [resize.Device("MREF", 100, 5, 20, 20), resize.Device("MX", 10, 10, 1.25, 30)]
    with pytest.raises(resize.ResizeError, match=r"MX: A5 denominator .* i_f = 30"):
        resize.resize(devices, K_V, K_OX, K_L, K_MU, k_i=PRINTED_K_I)


# bad inputs

@pytest.mark.parametrize("case, words", [
    ("resize_if_negative.csv", "M3: inversion level i_f = -62.5"),
    ("resize_if_zero.csv", "M3: inversion level i_f = 0"),
    ("resize_if_missing.csv", "M3: inversion level i_f is missing"),
    ("resize_if_unreadable.csv", "M3: inversion level i_f = '6x2.5' is not a number"),
])
def test_bad_inversion_level_refused(case, words):
    result = run_case(case)
    assert result.returncode != 0
    assert words in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None])
def test_bad_inversion_level_through_api(value):
    devices = [resize.Device("M6", 115, 5, 22.3, 47), resize.Device("M3", 10, 10, 1.25, value)]
    with pytest.raises(resize.ResizeError, match="M3: inversion level"):
        resize.resize(devices, K_V, K_OX, K_L, K_MU)


@pytest.mark.parametrize("case, words", [
    ("resize_garbled_row.csv", "row 3 has 4 cells"),
    ("resize_garbled_header.csv", "header lacks w_um"),
    ("resize_empty.csv", "no header"),
    ("resize_no_such_file.csv", "No such file"),
])
def test_garbled_csv_refused(case, words):
    result = run_case(case)
    assert result.returncode != 0
    assert words in result.stderr
    assert result.stdout == ""


def test_output_columns():
    result = run_case("resize_table3_design1.csv")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "name,w_um,l_um,id_ua,i_f"
    devices = table(result.stdout)
    assert list(devices) == ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"]
    assert devices["M6"]["i_f"] == pytest.approx(0.2729, abs=5e-4)
    assert "K_I = 0.604" in result.stderr
