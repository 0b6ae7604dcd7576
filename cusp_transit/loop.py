"""Loop gain by Middlebrook's double injection, and the phase margin that follows.

A loop bench breaks the loop at one wire. The node on the side that drives the wire
is drv, and the node on the side that it feeds (the load, whose input impedance
hangs there) is ld. The deck places exactly these two sources at the break:

    Vinj ld drv dc 0 ac 1     series source, plus terminal on the load side
    Iinj 0 drv dc 0 ac 0      shunt source, current into the driving side

and runs .ac twice, first as placed (voltage injection), then after
`alter @vinj[acmag] = 0` and `alter @iinj[acmag] = 1` (current injection). The two
ratios are

    tv = -v(drv)/v(ld)                   voltage injection, first run
    ti = -(1 + i(vinj))/i(vinj)          current injection, second run

where 1 + i(vinj) is the current that flows into the driver and -i(vinj) the current
that flows into the load. Both ratios are close to +T in a loop of negative
feedback. The deck writes loop.dat by wrdata, with wr_singlescale and wr_vecnames
set, holding the real vectors tv_re, tv_im, ti_re and ti_im.

A differential loop is broken on both sides, with the pair as above on the p side
(Vinj_p, Iinj_p) and the same pair on the n side at a phase of 180 deg (Vinj_n at
`ac 1 180`, Iinj_n at `ac 0 180`). The ratios then use differences of the two sides, tv = -(v(drv_p) - v(drv_n))/(v(ld_p) - v(ld_n)) and
ti = -(2 + i(vinj_p) - i(vinj_n))/(i(vinj_p) - i(vinj_n)).

The loop gain is T = (tv ti - 1)/(tv + ti + 2), so the closed loop goes as
1/(1 + T). The phase margin is 180 deg plus the phase of T, unwrapped from the
lowest frequency, at every unity-gain crossing, and the lowest one is reported.
"""

import argparse
import math
import os
import sys

import numpy as np

from cusp_transit.wave import MeasureError, column, read_wrdata, resolve

LOW_FREQUENCY_PHASE_LIMIT_DEG = 45.0


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def read_loop(path):
    table = read_wrdata(path, scale="frequency")
    frequency = column(table, "frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rising")
    tv = column(table, "tv_re") + 1j * column(table, "tv_im")
    ti = column(table, "ti_re") + 1j * column(table, "ti_im")
    loop = combine(tv, ti)
    if not np.all(np.isfinite(loop)):
        bad = frequency[~np.isfinite(loop)][0]
        raise MeasureError(f"{path}: tv + ti + 2 vanishes at {bad:g} Hz")
    if np.any(loop == 0):
        bad = frequency[loop == 0][0]
        raise MeasureError(f"{path}: T vanishes at {bad:g} Hz")
    return frequency, loop


def crossings(frequency, loop):
    """Unity-gain crossings as (frequency in Hz, phase margin in deg)."""
    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    decade = np.log10(frequency)
    found = []
    for index in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        share = level[index] / (level[index] - level[index + 1])
        position = decade[index] + share * (decade[index + 1] - decade[index])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((10 ** position, 180.0 + angle))
    return found


def margin(frequency, loop):
    start = loop[0]
    start_db = 20 * math.log10(abs(start))
    start_phase = math.degrees(np.angle(start))
    if abs(start_phase) > LOW_FREQUENCY_PHASE_LIMIT_DEG:
        raise MeasureError(f"T at {frequency[0]:g} Hz is {start_db:.1f} dB at "
                           f"{start_phase:.1f} deg, not near positive real: the loop has "
                           "positive feedback, the injection is reversed, or the sweep "
                           "starts above the dominant pole")
    if start_db < 0:
        raise MeasureError(f"|T| is {start_db:.1f} dB at the lowest frequency "
                           f"{frequency[0]:g} Hz, below unity")

    found = crossings(frequency, loop)
    if not found:
        raise MeasureError(f"|T| stays above unity up to {frequency[-1]:g} Hz "
                           f"({20 * math.log10(abs(loop[-1])):.1f} dB there)")
    if len(found) > 1:
        listed = ", ".join(f"{phase:.1f} deg at {where / 1e6:.4g} MHz" for where, phase in found)
        print(f"loop: {len(found)} unity-gain crossings ({listed}), the lowest margin is "
              "reported", file=sys.stderr)
    crossover, phase_margin = min(found, key=lambda item: item[1])
    return {"pm_deg": phase_margin, "fc_mhz": crossover / 1e6, "t0_db": start_db}


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m cusp_transit.loop")
    arguments.add_argument("file", nargs="?")
    options = arguments.parse_args(argv)
    try:
        if options.file:
            path = resolve(options.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "loop.dat")
        else:
            raise MeasureError("no file given and SIGNOFF_DIR is not set")
        figures = margin(*read_loop(path))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
