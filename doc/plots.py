import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from cusp_transit.loop import read_loop  # noqa: E402
from cusp_transit.wave import MeasureError, column, read_wrdata, time_axis  # noqa: E402

CONFIG = "signoff/cusp_transit.toml"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple",
           "fast_cold": "tab:green", "fast_hot": "tab:red"}
RUNS = ROOT / "build" / "plots"
LAYOUT = ROOT / "build" / "gds" / "cusp_core.gds"
SOURCE = "signoff sim on the extracted cusp_core"
SIZE = (6, 4)
DPI = 100
STEP_TIME = 2e-6

BENCH_FILES = {
    "closed_loop": "closed_loop.dat",
    "dm_loop": "loop.dat",
    "cm_loop": "loop.dat",
    "settling": "settle.dat",
    "noise": "noise.dat",
}


def simulate(bench):
    out = RUNS / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "2", "--out", str(out.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot start signoff: {error.strerror}") from None
    (RUNS / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise MeasureError(f"signoff sim {bench} exited with {result.returncode}:\n{tail}")


def run_file(bench, corner):
    folder = RUNS / bench / "spec" / bench / corner
    cells = folder / "cells.spice"
    try:
        netlist = cells.read_text()
    except OSError:
        raise MeasureError(f"{cells} is missing (did signoff sim {bench} run at {corner}?)") from None

    # a run on the core's schematic would make every title wrong
    if "* cusp_core, extracted" not in netlist:
        raise MeasureError(f"{cells} does not hold the extracted cusp_core")
    return str(folder / BENCH_FILES[bench])


def positive(table, name):
    values = column(table, name)
    if np.any(values <= 0):
        raise MeasureError(f"{table['_path']}: {name} is not positive everywhere")
    return values


def rising_frequency(table):
    frequency = positive(table, "frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table['_path']}: frequency does not rise")
    return frequency


def read_closed_loop(corner):
    table = read_wrdata(run_file("closed_loop", corner), scale="frequency")
    return rising_frequency(table), 20 * np.log10(positive(table, "gain"))


def read_loop_gain(bench, corner):
    frequency, loop = read_loop(run_file(bench, corner))
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def read_step(corner):
    table = read_wrdata(run_file("settling", corner))
    return time_axis(table), column(table, "vod")


def read_noise(corner):
    table = read_wrdata(run_file("noise", corner), scale="frequency")
    return rising_frequency(table), positive(table, "inoise_spectrum")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def plot_closed_loop(curves):
    figure, (axis,) = new_figure()
    for corner, (frequency, gain_db) in curves.items():
        axis.semilogx(frequency, gain_db, color=COLOURS[corner], label=corner)
    axis.set_title(f"Closed-loop differential gain, {SOURCE}", fontsize=9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-30, 20)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "closed_loop.png")


def plot_loop(curves, what, name):
    figure, (magnitude, phase) = new_figure(rows=2)
    for corner, (frequency, level_db, phase_deg) in curves.items():
        magnitude.semilogx(frequency, level_db, color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, phase_deg, color=COLOURS[corner], label=corner)
    magnitude.set_title(f"{what} loop gain T, {SOURCE}", fontsize=9)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=8, ncol=2)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, name)


def plot_step(curves):
    figure, (axis,) = new_figure()
    for corner, (time, vod) in curves.items():
        axis.plot(1e6 * (time - STEP_TIME), 1e3 * vod, color=COLOURS[corner], label=corner)
    axis.set_title(f"400 mV differential output step, {SOURCE}", fontsize=9)
    axis.set_xlabel("time from the input step (µs)")
    axis.set_ylabel("vod (mV)")
    axis.set_xlim(-0.2, 1.0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "step.png")


def plot_noise(curves):
    figure, (axis,) = new_figure()
    for corner, (frequency, density) in curves.items():
        axis.loglog(frequency, 1e9 * density, color=COLOURS[corner], label=corner)
    axis.set_title(f"Input-referred noise density, {SOURCE}", fontsize=9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_yticks([30, 40, 50, 70, 100, 150, 200])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "noise.png")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 doc/plots.py")
    arguments.add_argument("--reuse", action="store_true",
                           help="plot the runs already in build/plots instead of simulating")
    options = arguments.parse_args(argv)
    try:
        if not options.reuse:
            if not LAYOUT.exists():
                raise MeasureError(f"{LAYOUT.relative_to(ROOT)} is missing (run make gds first)")
            RUNS.mkdir(parents=True, exist_ok=True)
            for bench in BENCH_FILES:
                simulate(bench)

        # read every corner of every bench before the first figure is written
        closed_loop = {corner: read_closed_loop(corner) for corner in CORNERS}
        dm_loop = {corner: read_loop_gain("dm_loop", corner) for corner in CORNERS}
        cm_loop = {corner: read_loop_gain("cm_loop", corner) for corner in CORNERS}
        step = {corner: read_step(corner) for corner in CORNERS}
        noise = {corner: read_noise(corner) for corner in CORNERS}
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plot_closed_loop(closed_loop)
    plot_loop(dm_loop, "Differential", "dm_loop.png")
    plot_loop(cm_loop, "Common-mode", "cm_loop.png")
    plot_step(step)
    plot_noise(noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
