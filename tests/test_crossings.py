import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("record", ROOT / "crossings" / "record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)

OUTPUT = """dm_loop sf_lv_cold: pm_deg=75.527, fc_mhz=6.7563, t0_db=58.459
gain_error sf_lv_cold: error_pct=-0.21114..-0.14021
dm_loop sf_lv_cold gain=8.0: pm_deg=80.1, fc_mhz=3.1, t0_db=52.5
dm_loop sf_lv_cold gain=2.0: pm_deg=61.2, fc_mhz=7.9, t0_db=62.0
row dm_phase_margin, met on the schematic: 75.5266 deg (at least 55) at sf_lv_cold
Not a sign-off. Schematic of cusp_bias, cusp_pga_net; runs in build/crossings/spec
"""


def test_figures_and_ranges():
    figures = record.parse(OUTPUT, ["sf_lv_cold"])
    assert figures["sf_lv_cold", 4, "dm_loop.t0_db"] == (58.459, 58.459)
    assert figures["sf_lv_cold", 4, "gain_error.error_pct"] == (-0.21114, -0.14021)
    assert not any(key[2] == "dm_phase_margin" for key in figures)


def test_figures_kept_apart_by_gain():
    figures = record.parse(OUTPUT, ["sf_lv_cold"])
    assert figures["sf_lv_cold", 8, "dm_loop.pm_deg"] == (80.1, 80.1)
    assert figures["sf_lv_cold", 2, "dm_loop.pm_deg"] == (61.2, 61.2)
    assert figures["sf_lv_cold", 4, "dm_loop.pm_deg"] == (75.527, 75.527)


def test_lines_of_one_gain_widen_the_span():
    text = "dm_loop tt gain=2.0 vicm=0.6: pm_deg=60.5\ndm_loop tt gain=2.0 vicm=0.8: pm_deg=58.5\n"
    assert record.parse(text, ["tt"])["tt", 2, "dm_loop.pm_deg"] == (58.5, 60.5)
    text = "dm_loop tt gain=2.0 vicm=0.8: pm_deg=58.5\ndm_loop tt gain=2.0 vicm=0.6: pm_deg=60.5\n"
    assert record.parse(text, ["tt"])["tt", 2, "dm_loop.pm_deg"] == (58.5, 60.5)


def test_garbled_gain_fails():
    with pytest.raises(record.RecordError, match="unparsed gain"):
        record.parse("dm_loop tt gain=two: pm_deg=60.5\n", ["tt"])


def test_limits_by_source():
    limits = record.spec_limits()
    assert limits["dm_loop.pm_deg"] == {4: (55, None)}
    assert limits["transient.gain"] == {4: (3.94, 4.06)}
    assert "headroom.margin_mv" not in limits

    own = record.own_limits()
    assert own["dm_loop.pm_deg"][2] == (55, None) and own["dm_loop.pm_deg"][8] == (55, None)
    assert own["cm_loop.pm_deg"] == {2: (45, None), 8: (45, None)}
    assert own["headroom.margin_mv"] == {4: (50, None), 2: (50, None), 8: (50, None)}


def test_other_corners_are_left_out():
    assert record.parse(OUTPUT, ["tt"]) == {}


@pytest.mark.parametrize("span, bounds, verdict", [
    ((-0.5, 0.2), (-0.75, 0.75), True),
    ((-0.8, 0.2), (-0.75, 0.75), False),
    ((0.2, -0.8)[::-1], (-0.75, 0.75), False),
    ((-0.2, 0.8), (-0.75, 0.75), False),
    ((49.0, 49.0), (48, None), True),
    ((47.9, 47.9), (48, None), False),
    ((9.0, 9.0), (None, 10), True),
    ((10.5, 10.5), (None, 10), False),
])
def test_judge_both_ends(span, bounds, verdict):
    assert record.judge(span, bounds) is verdict


def test_garbled_figure_fails():
    with pytest.raises(record.RecordError, match="unparsed figure"):
        record.parse("dm_loop sf_lv_cold: pm_deg=7O.5\n", ["sf_lv_cold"])


def test_netlist_note_is_required():
    assert record.netlist_note(OUTPUT) == "Schematic of cusp_bias, cusp_pga_net"
    with pytest.raises(record.RecordError, match="which netlists"):
        record.netlist_note("dm_loop sf_lv_cold: pm_deg=75.5\n")


def test_figure_missing_at_a_crossing_fails():
    figures = record.parse(OUTPUT, ["sf_lv_cold"])
    record.check_expected(figures, "sf_lv_cold", 4, ["dm_loop.t0_db", "gain_error.error_pct"])
    with pytest.raises(record.RecordError, match="dm_loop.pm_deg, cm_loop.t0_db not printed at sf_lv_cold, gain 4"):
        record.check_expected({}, "sf_lv_cold", 4, ["dm_loop.pm_deg", "cm_loop.t0_db"])
    with pytest.raises(record.RecordError, match="gain_error.error_pct not printed at sf_lv_cold, gain 8"):
        record.check_expected(figures, "sf_lv_cold", 8, ["dm_loop.t0_db", "gain_error.error_pct"])
