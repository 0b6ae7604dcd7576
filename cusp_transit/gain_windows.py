import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from cusp_transit.wave import (MeasureError, column, entry_time, read_wrdata, resolve, time_average,
                               time_axis, window)

SELECT_LINES = {2: "sel0", 4: "sel1", 8: "sel2"}
MIN_INPUT_STEP = 1e-3
MIN_OUTPUT_STEP = 1e-4
RAMPED_FRACTION = 0.99


@dataclass
class Window:
    nominal: int
    change: float
    valid: float
    gain: float
    settled: float

    @property
    def error_pct(self):
        return 100 * (self.gain / self.nominal - 1)

    @property
    def settle_us(self):
        return 1e6 * (self.settled - self.change)

    @property
    def margin_us(self):
        return 1e6 * (self.valid - self.settled)


def crossings(time, values, threshold):
    """Times at which values cross threshold (a number or one value per sample), with +1 rising and -1 falling."""
    offset = values - threshold
    above = offset > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    share = offset[index] / (offset[index] - offset[index + 1])
    times = time[index] + share * (time[index + 1] - time[index])
    return [(float(moment), 1 if above[i + 1] else -1) for moment, i in zip(times, index)]


def mean(time, values, start, stop):
    return time_average(*window(time, values, start, stop))


def valid_edges(time, valid, threshold, changes):
    """First rise after reset, then a fall and a rise for each change of gain."""
    edges = crossings(time, valid, threshold)
    wanted = [1] + [-1, 1] * changes
    if [direction for _, direction in edges] != wanted:
        shown = " ".join("rise" if direction > 0 else "fall" for _, direction in edges) or "no edge"
        raise MeasureError(f"valid shows {shown}; expected a rise after reset, then a fall and a "
                           f"rise for each of {changes} changes")
    rise_after_reset = edges[0][0]
    pairs = [(edges[1 + 2 * index][0], edges[2 + 2 * index][0]) for index in range(changes)]
    return rise_after_reset, pairs


def check_select(table, time, threshold, nominal, start, stop, label):
    high = [gain for gain, name in SELECT_LINES.items()
            if mean(time, column(table, name), start, stop) > mean(time, threshold, start, stop)]
    if high != [nominal]:
        shown = ", ".join(f"gain {gain}" for gain in high) or "none"
        raise MeasureError(f"{label}: the select lines show {shown} from {start:g} s to {stop:g} s, "
                           f"expected gain {nominal}")


def measure(table, gains, tol, average, guard):
    """Gain and settling of each window that follows a load of the next gain in gains.

    Each level is the mean over average seconds that end guard seconds before the next
    edge of the input or of the gain, so that no edge enters it.
    """
    time = time_axis(table)
    vid = column(table, "vid")
    vod = column(table, "vod")
    threshold = column(table, "supply") / 2
    rise_after_reset, pairs = valid_edges(time, column(table, "valid_line"), threshold, len(gains))

    turns = [moment for moment, _ in crossings(time, vid, 0.0)]
    results = []
    before = rise_after_reset
    for index, (nominal, (change, valid)) in enumerate(zip(gains, pairs)):
        label = f"window {index + 1} (gain {nominal})"
        end = pairs[index + 1][0] if index + 1 < len(pairs) else float(time[-1])
        inside = [moment for moment in turns if change < moment < end]
        if len(inside) != 1:
            raise MeasureError(f"{label}: the input turns over {len(inside)} times between "
                               f"{change:g} s and {end:g} s, expected once")
        turn = inside[0]
        held = average + guard
        if turn - held < valid:
            raise MeasureError(f"{label}: the input turns over at {turn:g} s, less than {held:g} s "
                               f"after valid rises at {valid:g} s")
        if end - held < turn:
            raise MeasureError(f"{label}: the window ends {end - turn:g} s after the input turns over, "
                               f"less than the {held:g} s needed")
        if change - held < before:
            raise MeasureError(f"{label}: the output before the change is held for less than {held:g} s")

        # plateaus before and after the input turns over
        first = (turn - held, turn - guard)
        second = (end - held, end - guard)
        for start, stop in (first, second):
            check_select(table, time, threshold, nominal, start, stop, label)
        input_step = mean(time, vid, *first) - mean(time, vid, *second)
        if abs(input_step) < MIN_INPUT_STEP:
            raise MeasureError(f"{label}: the input moves by {input_step:.3g} V when it turns over, "
                               "too little to read the gain")
        gain = (mean(time, vod, *first) - mean(time, vod, *second)) / input_step

        # settling from the change of gain to the first plateau's level
        final = mean(time, vod, *first)
        step = final - mean(time, vod, change - held, change - guard)
        if abs(step) < MIN_OUTPUT_STEP:
            raise MeasureError(f"{label}: the output steps by {step:.3g} V at the change, too little "
                               "to define settling")
        span_time, span_values = window(time, vod, change, first[0])
        settled = entry_time(span_time, span_values, final, tol * abs(step))
        if settled is None:
            raise MeasureError(f"{label}: the output is not within {tol:g} of its step by {first[0]:g} s, "
                               "where its level is taken")

        results.append(Window(nominal, change, valid, gain, settled))
        before = turn
    return results


@dataclass
class PowerDown:
    held_fraction: float
    pd_fall: float
    settled: float
    valid: float

    @property
    def settle_us(self):
        return 1e6 * (self.settled - self.pd_fall)

    @property
    def margin_us(self):
        return 1e6 * (self.valid - self.settled)


def power_down(table, changes, tol, average, guard):
    """The pd pin while enable is low after the supply ramp, and the output's wake-up.

    pd is read as a fraction of the supply. The output's final level is the one that
    the first window takes as its level before the first change of gain.
    """
    time = time_axis(table)
    supply = column(table, "supply")
    threshold = supply / 2
    pd = column(table, "pd_line")
    rise_after_reset, pairs = valid_edges(time, column(table, "valid_line"), threshold, changes)
    if not pairs:
        raise MeasureError("no change of gain, so the output's final level after wake-up is undefined")

    # enable low after the ramp
    ramped_at = np.flatnonzero(supply >= RAMPED_FRACTION * supply.max())[0]
    ramped = float(time[ramped_at])
    enable_edges = crossings(time, column(table, "enable_line"), threshold)
    if [direction for _, direction in enable_edges] != [1]:
        shown = " ".join("rise" if direction > 0 else "fall" for _, direction in enable_edges) or "no edge"
        raise MeasureError(f"enable shows {shown}; expected one rise")
    enable_rise = enable_edges[0][0]
    if enable_rise <= ramped:
        raise MeasureError(f"enable rises at {enable_rise:g} s, before the supply has ramped at {ramped:g} s")
    span_time, span_pd = window(time, pd, ramped, enable_rise)
    span_supply = window(time, supply, ramped, enable_rise)[1]
    held_fraction = float(np.min(span_pd / span_supply))

    # pd falls once, after enable rises
    pd_edges = [(moment, direction) for moment, direction in crossings(time[ramped_at:], pd[ramped_at:],
                                                                       threshold[ramped_at:])]
    if [direction for _, direction in pd_edges] != [-1]:
        shown = " ".join("rise" if direction > 0 else "fall" for _, direction in pd_edges) or "no edge"
        raise MeasureError(f"pd shows {shown} after the supply ramp; expected one fall")
    pd_fall = pd_edges[0][0]
    if pd_fall < enable_rise:
        raise MeasureError(f"pd falls at {pd_fall:g} s, before enable rises at {enable_rise:g} s")
    if rise_after_reset < pd_fall:
        raise MeasureError(f"valid rises at {rise_after_reset:g} s, before pd falls at {pd_fall:g} s")

    # wake-up to within tol of the final level
    held = average + guard
    change = pairs[0][0]
    if change - held < pd_fall:
        raise MeasureError(f"the first change at {change:g} s leaves no level after pd falls at {pd_fall:g} s")
    vod = column(table, "vod")
    final = mean(time, vod, change - held, change - guard)
    if abs(final) < MIN_OUTPUT_STEP:
        raise MeasureError(f"the output settles at {final:.3g} V after wake-up, too little to define settling")
    span_time, span_values = window(time, vod, pd_fall, change - held)
    settled = entry_time(span_time, span_values, final, tol * abs(final))
    if settled is None:
        raise MeasureError(f"after wake-up the output is not within {tol:g} of {final:.4g} V by "
                           f"{change - held:g} s, where its level is taken")
    return PowerDown(held_fraction, pd_fall, settled, rise_after_reset)


def gain_setting(text):
    try:
        gain = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a gain") from None
    if gain not in SELECT_LINES:
        raise argparse.ArgumentTypeError(f"gain {text} has no select line")
    return gain


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    command = argparse.ArgumentParser(prog="python3 -m cusp_transit.gain_windows")
    command.add_argument("file")
    command.add_argument("--gains", type=gain_setting, nargs="+", required=True)
    command.add_argument("--tol", type=positive, default=1e-3)
    command.add_argument("--average", type=positive, default=0.4e-6)
    command.add_argument("--guard", type=positive, default=0.1e-6)
    return command


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        table = read_wrdata(resolve(options.file))
        windows = measure(table, options.gains, options.tol, options.average, options.guard)
        down = power_down(table, len(options.gains), options.tol, options.average, options.guard)
    except MeasureError as error:
        print(f"gain_windows: {error}", file=sys.stderr)
        return 1
    print(f"pd_held_frac = {down.held_fraction:.6g}")
    print(f"wake_settle_us = {down.settle_us:.6g}")
    print(f"wake_margin_us = {down.margin_us:.6g}")
    for result in windows:
        print(f"gain_{result.nominal} = {result.gain:.6g}")
        print(f"gain_error_pct = {result.error_pct:.6g}")
        print(f"settle_us = {result.settle_us:.6g}")
        print(f"settle_margin_us = {result.margin_us:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
