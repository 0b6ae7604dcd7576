import argparse
import re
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
CORNER = "tt"
GAINS = [2, 4, 8]
COLOURS = {2: "tab:blue", 4: "black", 8: "tab:red"}
RUNS = ROOT / "build" / "plots"
LAYOUT = ROOT / "build" / "gds" / "cusp_core.gds"
SOURCE = "cusp_core and cusp_bias from their extracted layouts, cusp_pga_net schematic"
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


def simulate(bench, config, corner, runs):
    out = runs / bench
    gains = ",".join(str(gain) for gain in GAINS)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--at", f"gain={gains}",
               "--samples", "0", "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"cannot start signoff: {error.strerror}") from None
    (runs / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise MeasureError(f"signoff sim {bench} exited with {result.returncode}:\n{tail}")


def run_file(runs, bench, corner, gain):
    folder = runs / bench / "spec" / bench / f"{corner}_gain_{float(gain)}"
    try:
        netlist = (folder / "cells.spice").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise MeasureError(f"{error.filename} is missing "
                           f"(did signoff sim {bench} run at {corner} and gain {gain}?)") from None

    # a run on the core's schematic, or at another gain, would make its title wrong
    lines = netlist.splitlines()
    if not any(line.startswith("* cusp_core, extracted") for line in lines):
        raise MeasureError(f"{folder}/cells.spice does not hold the extracted cusp_core")
    if "* cusp_pga_net" not in lines:
        raise MeasureError(f"{folder}/cells.spice does not hold the cusp_pga_net schematic")
    selected = re.findall(r"^\.param gain=(\S+)$", deck, re.M)
    if not selected or float(selected[-1]) != gain:
        raise MeasureError(f"{folder}/run.sp does not select gain {gain}")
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


def read_closed_loop(path):
    table = read_wrdata(path, scale="frequency")
    return rising_frequency(table), 20 * np.log10(positive(table, "gain"))


def read_loop_gain(path):
    frequency, loop = read_loop(path)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def read_step(path):
    table = read_wrdata(path)
    return time_axis(table), column(table, "vod")


def read_noise(path):
    table = read_wrdata(path, scale="frequency")
    return rising_frequency(table), positive(table, "inoise_spectrum")


READERS = {
    "closed_loop": read_closed_loop,
    "dm_loop": read_loop_gain,
    "cm_loop": read_loop_gain,
    "settling": read_step,
    "noise": read_noise,
}


def title(axis, what, bench, corner):
    gains = ", ".join(str(gain) for gain in GAINS[:-1]) + f" and {GAINS[-1]}"
    axis.set_title(f"{what}, {bench} at {corner}, gains {gains}\n{SOURCE}", fontsize=9)


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


def plot_closed_loop(curves, corner):
    figure, (axis,) = new_figure()
    for gain, (frequency, gain_db) in curves.items():
        axis.semilogx(frequency, gain_db, color=COLOURS[gain], label=f"gain {gain}")
    title(axis, "Closed-loop differential gain", "closed_loop", corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-30, 25)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "closed_loop.png")


def plot_loop(curves, what, bench, corner):
    figure, (magnitude, phase) = new_figure(rows=2)
    for gain, (frequency, level_db, phase_deg) in curves.items():
        magnitude.semilogx(frequency, level_db, color=COLOURS[gain], label=f"gain {gain}")
        phase.semilogx(frequency, phase_deg, color=COLOURS[gain], label=f"gain {gain}")
    title(magnitude, f"{what} loop gain T", bench, corner)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, f"{bench}.png")


def plot_step(curves, corner):
    figure, (axis,) = new_figure()
    for gain, (time, vod) in curves.items():
        axis.plot(1e6 * (time - STEP_TIME), 1e3 * vod, color=COLOURS[gain], label=f"gain {gain}")
    title(axis, "400 mV differential output step", "settling", corner)
    axis.set_xlabel("time from the input step (µs)")
    axis.set_ylabel("vod (mV)")
    axis.set_xlim(-0.2, 1.0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "step.png")


def plot_noise(curves, corner):
    figure, (axis,) = new_figure()
    for gain, (frequency, density) in curves.items():
        axis.loglog(frequency, 1e9 * density, color=COLOURS[gain], label=f"gain {gain}")
    title(axis, "Input-referred noise density", "noise", corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(r"noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_yticks([20, 30, 40, 50, 70, 100, 150, 200])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "noise.png")


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 doc/plots.py")
    arguments.add_argument("--reuse", action="store_true",
                           help="plot the runs already in the run folder instead of simulating")
    arguments.add_argument("--config", default=CONFIG, help="signoff configuration that holds the benches")
    arguments.add_argument("--corner", default=CORNER)
    arguments.add_argument("--out", type=Path, default=RUNS, help="run folder")
    options = arguments.parse_args(argv)
    runs = options.out if options.out.is_absolute() else ROOT / options.out
    try:
        if not options.reuse:
            if not LAYOUT.exists():
                raise MeasureError(f"{LAYOUT.relative_to(ROOT)} is missing (run make gds first)")
            runs.mkdir(parents=True, exist_ok=True)
            for bench in BENCH_FILES:
                simulate(bench, options.config, options.corner, runs)

        # read every gain of every bench before the first figure is written
        curves = {bench: {gain: READERS[bench](run_file(runs, bench, options.corner, gain)) for gain in GAINS}
                  for bench in BENCH_FILES}
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    plot_closed_loop(curves["closed_loop"], options.corner)
    plot_loop(curves["dm_loop"], "Differential", "dm_loop", options.corner)
    plot_loop(curves["cm_loop"], "Common-mode", "cm_loop", options.corner)
    plot_step(curves["settling"], options.corner)
    plot_noise(curves["noise"], options.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
