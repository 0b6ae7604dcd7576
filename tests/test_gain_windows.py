import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cusp_transit import gain_windows
from cusp_transit.wave import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# a record built like the mixed-signal bench's, with known gains and settling
SUPPLY = 1.2
RESET_VALID = 3e-6
ENABLE_RISE = 1.5e-6
PD_FALL = 1.65e-6
PD_LEVEL = -0.04
TAU_WAKE = 0.1e-6
CHANGES = (4e-6, 8.6e-6, 13.2e-6)
VALID_LOW = 1.6e-6
TURN_AFTER = 2.6e-6
STOP = 17.8e-6
EDGE = 10e-9
INPUT = 0.04
OFFSET = 3e-3
TAU_CHANGE = 0.15e-6
TAU_TURN = 0.05e-6
ACTUAL = {2: 2.01, 8: 7.92, 4: 4.06}
ORDER = (2, 8, 4)


def grid():
    marks = [0.0, 1e-6, STOP, RESET_VALID, ENABLE_RISE, PD_FALL, *CHANGES, *(change + VALID_LOW for change in CHANGES),
             *(change + TURN_AFTER for change in CHANGES)]
    time = np.union1d(np.arange(0.0, STOP, 20e-9), marks)
    time = np.union1d(time, [mark + EDGE for mark in marks if mark + EDGE < STOP])
    return np.union1d(time, [mark - 1e-12 for mark in marks if mark > 0])


def settle_towards(time, start, before, after, tau):
    elapsed = np.clip(time - start, 0.0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-elapsed / tau))


def record(order=ORDER, actual=ACTUAL, glitches=(), select=None, valid_edges=None, turns=None,
           tau_wake=TAU_WAKE, pd_dips=(), pd_fall=PD_FALL, enable_rise=ENABLE_RISE):
    time = grid()
    supply = np.clip(time / 1e-6, 0.0, 1.0) * SUPPLY

    # input, turned over once in each window
    turns = [change + TURN_AFTER for change in CHANGES] if turns is None else turns
    sign = np.ones_like(time)
    for turn in turns:
        sign = sign * np.where(time < turn, 1.0, np.where(time < turn + EDGE, 1 - 2 * (time - turn) / EDGE, -1.0))
    vid = INPUT * sign

    # output: each change settles with TAU_CHANGE, each turn with TAU_TURN
    gain = np.full_like(time, actual[4])
    for change, setting in zip(CHANGES, order):
        gain = np.where(time >= change, actual[setting], gain)
    level = actual[4] * INPUT
    vod = settle_towards(time, PD_FALL, PD_LEVEL, level, tau_wake)
    events = sorted([(change, "change", setting) for change, setting in zip(CHANGES, order)]
                    + [(turn, "turn", None) for turn in turns])
    polarity = 1.0
    current = 4
    for moment, kind, setting in events:
        if kind == "change":
            current = setting
            tau = TAU_CHANGE
        else:
            polarity = -polarity
            tau = TAU_TURN
        target = actual[current] * INPUT * polarity
        vod = np.where(time >= moment, settle_towards(time, moment, level, target, tau), vod)
        level = target
    for start, size in glitches:
        vod = vod + size * np.exp(-((time - start) / 20e-9) ** 2)
    vod = vod + OFFSET

    # valid and the buffered select lines
    edges = [RESET_VALID] + [edge for change in CHANGES for edge in (change, change + VALID_LOW)]
    edges = edges if valid_edges is None else valid_edges
    valid = np.zeros_like(time)
    for index, edge in enumerate(edges):
        valid = np.where(time >= edge, SUPPLY if index % 2 == 0 else 0.0, valid)
    lines = {name: np.zeros_like(time) for name in ("sel0", "sel1", "sel2")}
    settings = [(0.0, 4)] + list(zip(CHANGES, order if select is None else select))
    for start, setting in settings:
        for gain_value, name in gain_windows.SELECT_LINES.items():
            lines[name] = np.where(time >= start, supply if setting == gain_value else 0.0, lines[name])

    # power-down until enable rises, pd through its buffer
    enable = np.where(time < enable_rise, 0.0, supply)
    pd = np.where(time < pd_fall, supply, 0.0)
    for start, depth in pd_dips:
        pd = pd * (1 - depth * np.exp(-((time - start) / 20e-9) ** 2))
    return {"time": time, "vid": vid, "vod": vod, "supply": supply, "valid_line": valid, **lines,
            "pd_line": pd, "enable_line": enable}


def write(path, columns):
    names = list(columns)
    rows = [" " + " ".join(f"{name:<15}" for name in names)]
    for values in zip(*columns.values()):
        rows.append(" " + " ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path, *options):
    return subprocess.run([sys.executable, "-m", "cusp_transit.gain_windows", str(path), *map(str, options)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def measured(columns, tol=1e-3, order=ORDER):
    table = {name: np.asarray(values) for name, values in columns.items()}
    table["_path"] = "record"
    return gain_windows.measure(table, list(order), tol, 0.4e-6, 0.1e-6)


def powered_down(columns, tol=1e-3):
    table = {name: np.asarray(values) for name, values in columns.items()}
    table["_path"] = "record"
    return gain_windows.power_down(table, len(ORDER), tol, 0.4e-6, 0.1e-6)


def wake_settle(tau, tol=1e-3):
    final = ACTUAL[4] * INPUT + OFFSET
    start = PD_LEVEL + OFFSET
    return tau * math.log(abs(final - start) / (tol * abs(final)))


# known answers

def test_known_record(tmp_path):
    printed = figures(run(write(tmp_path / "mixed.dat", record()), "--gains", *ORDER))
    assert printed["gain_2"] == pytest.approx([2.01], rel=1e-4)
    assert printed["gain_8"] == pytest.approx([7.92], rel=1e-4)
    assert printed["gain_4"] == pytest.approx([4.06], rel=1e-4)
    assert printed["gain_error_pct"] == pytest.approx([0.5, -1.0, 1.5], abs=5e-3)

    settle = 1e6 * TAU_CHANGE * math.log(1e3)
    assert printed["settle_us"] == pytest.approx([settle] * 3, abs=2e-3)
    assert printed["settle_margin_us"] == pytest.approx([1e6 * VALID_LOW - settle] * 3, abs=2e-3)

    wake = 1e6 * wake_settle(TAU_WAKE)
    assert printed["pd_held_frac"] == pytest.approx([1.0], abs=1e-6)
    assert printed["wake_settle_us"] == pytest.approx([wake], abs=2e-3)
    assert printed["wake_margin_us"] == pytest.approx([1e6 * (RESET_VALID - PD_FALL) - wake], abs=2e-3)


# power-down and wake-up

@pytest.mark.parametrize("depths", [(0.2, 0.05), (0.05, 0.2)])
def test_deepest_pd_dip_counts(depths):
    down = powered_down(record(pd_dips=[(1.2e-6, depths[0]), (1.4e-6, depths[1])]))
    assert down.held_fraction == pytest.approx(0.8, abs=1e-3)


def test_pd_dip_before_the_ramp_is_ignored():
    assert powered_down(record(pd_dips=[(0.5e-6, 0.5)])).held_fraction == pytest.approx(1.0, abs=1e-6)


def test_slow_wake_reads_negative_margin():
    # the tail left at the first change moves the final level by about 20 uV, and so the entry
    down = powered_down(record(tau_wake=0.2e-6))
    assert down.settle_us == pytest.approx(1e6 * wake_settle(0.2e-6), abs=0.015)
    assert down.margin_us == pytest.approx(1e6 * (RESET_VALID - PD_FALL - wake_settle(0.2e-6)), abs=0.015)
    assert down.margin_us < 0


def test_pd_that_rises_instead_of_falling():
    columns = record()
    columns["pd_line"] = columns["supply"] - columns["pd_line"]
    with pytest.raises(MeasureError, match="pd shows rise"):
        powered_down(columns)


def test_enable_that_falls_instead_of_rising():
    columns = record()
    columns["enable_line"] = columns["supply"] - columns["enable_line"]
    with pytest.raises(MeasureError, match="enable shows .*fall; expected one rise"):
        powered_down(columns)


def test_pd_that_falls_before_enable_rises():
    with pytest.raises(MeasureError, match="before enable rises"):
        powered_down(record(pd_fall=1.3e-6))


def test_enable_that_rises_during_the_ramp():
    with pytest.raises(MeasureError, match="before the supply has ramped"):
        powered_down(record(enable_rise=0.5e-6))


def test_record_without_pd(tmp_path):
    columns = record()
    del columns["pd_line"]
    result = run(write(tmp_path / "mixed.dat", columns), "--gains", *ORDER)
    assert result.returncode != 0
    assert "no column pd_line" in result.stderr
    assert "gain_2" not in result.stdout


@pytest.mark.parametrize("tol", [1e-3, 1e-2])
def test_band_follows_tolerance(tol):
    for window in measured(record(), tol):
        assert window.settle_us == pytest.approx(1e6 * TAU_CHANGE * math.log(1 / tol), abs=2e-3)


def test_inverted_output_reads_negative_gain():
    columns = record()
    columns["vod"] = 2 * OFFSET - columns["vod"]
    assert [window.gain for window in measured(columns)] == pytest.approx([-2.01, -7.92, -4.06], rel=1e-5)


def test_output_that_settles_after_valid_reads_negative_margin():
    slow = record()
    slow_tau = 0.25e-6
    columns = dict(slow)
    time = columns["time"]
    previous = ACTUAL[4] * INPUT + OFFSET
    target = ACTUAL[2] * INPUT + OFFSET
    inside = (time >= CHANGES[0]) & (time < CHANGES[0] + TURN_AFTER)
    columns["vod"] = np.where(inside, settle_towards(time, CHANGES[0], previous, target, slow_tau), slow["vod"])
    first = measured(columns)[0]
    assert first.settle_us == pytest.approx(1e6 * slow_tau * math.log(1e3), rel=0.03)
    assert first.margin_us < 0


# the latest excursion sets the settling time, whatever its size

@pytest.mark.parametrize("sizes", [(2e-3, 0.5e-3), (0.5e-3, 2e-3)])
def test_last_excursion_counts(sizes):
    early, late = CHANGES[1] + 1.45e-6, CHANGES[1] + 1.9e-6
    windows = measured(record(glitches=[(early, sizes[0]), (late, sizes[1])]))
    assert windows[1].settled > late
    assert windows[1].settled < late + 0.1e-6
    assert windows[0].settle_us == pytest.approx(1e6 * TAU_CHANGE * math.log(1e3), abs=2e-3)


# wrong records must fail

def test_select_lines_of_another_gain():
    with pytest.raises(MeasureError, match="window 2 .*expected gain 8"):
        measured(record(select=(2, 4, 4)))


def test_gains_in_another_order():
    with pytest.raises(MeasureError, match="expected gain 8"):
        measured(record(), order=(8, 2, 4))


def test_valid_never_rises_after_a_change():
    edges = [RESET_VALID, CHANGES[0], CHANGES[0] + VALID_LOW, CHANGES[1]]
    with pytest.raises(MeasureError, match="valid shows rise fall rise fall"):
        measured(record(valid_edges=edges))


def test_valid_high_from_the_start():
    edges = [0.0, 0.5e-6] + [RESET_VALID] + [edge for change in CHANGES for edge in (change, change + VALID_LOW)]
    with pytest.raises(MeasureError, match="valid shows"):
        measured(record(valid_edges=edges))


def test_input_that_never_turns_over():
    turns = [CHANGES[0] + TURN_AFTER, CHANGES[2] + TURN_AFTER]
    with pytest.raises(MeasureError, match="window 2 .*turns over 0 times"):
        measured(record(turns=turns))


def test_input_that_turns_before_valid():
    turns = [CHANGES[0] + 1e-6, CHANGES[1] + TURN_AFTER, CHANGES[2] + TURN_AFTER]
    with pytest.raises(MeasureError, match="window 1 .*after valid rises"):
        measured(record(turns=turns))


def test_output_still_moving_where_its_level_is_taken():
    late = CHANGES[0] + 2.1e-6
    with pytest.raises(MeasureError, match="window 1 .*not within"):
        measured(record(glitches=[(late, 5e-3)]))


def test_garbled_record():
    result = run(CASES / "gain_windows_garbled.dat", "--gains", *ORDER)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr


def test_record_without_valid():
    result = run(CASES / "gain_windows_missing_column.dat", "--gains", *ORDER)
    assert result.returncode != 0
    assert "no column valid_line" in result.stderr


def test_missing_record(tmp_path):
    result = run(tmp_path / "absent.dat", "--gains", *ORDER)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_gain_without_select_line(tmp_path):
    result = run(write(tmp_path / "mixed.dat", record()), "--gains", 2, 16, 4)
    assert result.returncode != 0
    assert "no select line" in result.stderr


def test_cases_parse_as_far_as_their_fault():
    with pytest.raises(MeasureError, match="cannot parse"):
        read_wrdata(str(CASES / "gain_windows_garbled.dat"))
    table = read_wrdata(str(CASES / "gain_windows_missing_column.dat"))
    assert "valid_line" not in table
