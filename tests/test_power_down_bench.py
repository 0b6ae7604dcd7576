import math
import re
from pathlib import Path

import pytest

import standin_run

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "power_down_standin.spice"

# the stand-in's output time constant, its pd current and its common-mode drop
TAU_US = 0.1
IDD_PD_UA = 0.25
VOC_PD = 0.52
REST_OHM = 30e3
SHUNT_OHM = 300


def run_bench(tmp_path, gain, standin=None):
    text = STANDIN.read_text() if standin is None else standin
    result, figures = standin_run.run_bench("power_down", tmp_path, text, gain)
    return result, {name: [float(value) for value in values] for name, values in figures.items()}


def both(value, **tolerance):
    return [pytest.approx(value, **tolerance)] * 2


def on_one_string(standin, side, old, new):
    """The stand-in with one net of one side's string replaced, the other string as it was."""
    string = standin[standin.index(".subckt standin_string"):]
    variant = string.replace("standin_string", f"standin_string_{side}").replace(old, new)
    assert variant != string.replace("standin_string", f"standin_string_{side}")
    instance = f"xstr_{side} vss standin_string"
    return standin.replace(instance, f"{instance}_{side}") + "\n" + variant


@pytest.mark.parametrize("gain", [2, 8])
def test_power_down_figures_of_a_first_order_output(tmp_path, gain):
    result, figures = run_bench(tmp_path, gain)
    assert result.returncode == 0, result.stdout + result.stderr
    vod = gain * (0.1 if gain < 8 else 0.05)
    assert figures["idd_pd_ua"] == both(IDD_PD_UA, rel=1e-3)
    assert figures["voc_min_v"] == both(VOC_PD, abs=1e-4)
    assert figures["out_min_v"] == both(VOC_PD - vod / 2, abs=0.005)

    # pd crosses vdd/2 5 ns after it starts to fall, then 0.1 % of a first-order rise
    assert figures["wake_up_us"] == both(0.005 + TAU_US * math.log(1e3), abs=0.01)
    assert figures["node_above_vss_mv"] == both(0, abs=0.05)
    assert figures["node_below_vdd_mv"] == both(0, abs=0.05)


def test_iref_pin(tmp_path):
    result, figures = run_bench(tmp_path, 4)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["iref_pin_ua"] == both(10, rel=1e-3)
    shunt_mv = 10e-3 * SHUNT_OHM * REST_OHM / (SHUNT_OHM + REST_OHM)
    assert figures["iref_pd_mv"] == both(shunt_mv, rel=1e-3)


def test_lower_output_on_either_side(tmp_path):
    standin = STANDIN.read_text().replace("bop outp", "bop outn").replace("bon outn", "bon outp")
    result, figures = run_bench(tmp_path, 8, standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["out_min_v"] == both(VOC_PD - 0.2, abs=0.005)


@pytest.mark.parametrize("ota, string", [(-0.02, -0.03), (-0.03, -0.02)])
def test_rail_check_takes_the_lowest_net(tmp_path, ota, string):
    standin = STANDIN.read_text().replace("rn1 xota_n1 vss 1meg", f"vn1 xota_n1 vss {ota}")
    standin = on_one_string(standin, "n", "r44 u44 vss 1meg", f"v44 u44 vss {string}")
    result, figures = run_bench(tmp_path, 4, standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["node_above_vss_mv"] == both(-30, abs=0.05)
    assert figures["node_below_vdd_mv"] == both(0, abs=0.05)


@pytest.mark.parametrize("ota, string", [(1.215, 1.225), (1.225, 1.215)])
def test_rail_check_takes_the_highest_net(tmp_path, ota, string):
    standin = STANDIN.read_text().replace("rpb xota_pb vss 1meg", f"vpb xota_pb vss {ota}")
    standin = on_one_string(standin, "p", "r1 u1 vss 1meg", f"v1 u1 vss {string}")
    result, figures = run_bench(tmp_path, 4, standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["node_below_vdd_mv"] == both(-25, abs=0.05)
    assert figures["node_above_vss_mv"] == both(0, abs=0.05)


# 0.2 % more gain after the wake-up than before it, or an output that drifts before pd rises
@pytest.mark.parametrize("term, message", [
    ("* (time > 5.5u ? 1.002 : 1)", "ends outside 0.1 %"),
    ("+ 1e4 * time", "before pd rises"),
])
def test_no_wake_up_figure(tmp_path, term, message):
    standin = STANDIN.read_text().replace("* (v(inp) - v(inn))", f"* (v(inp) - v(inn)) {term}")
    result, figures = run_bench(tmp_path, 4, standin)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "wake_up_us" not in figures
    assert message in result.stdout


def test_missing_net_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error
    standin = STANDIN.read_text().replace("rn1 xota_n1 vss 1meg\n", "")
    result, _ = run_bench(tmp_path, 4, standin)
    assert re.search(r"error.*n1", result.stdout + result.stderr, re.I)
