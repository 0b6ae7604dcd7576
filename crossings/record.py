#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
BENCHES = ("closed_loop", "dm_loop", "cm_loop", "gain_error", "output_cm", "transient", "headroom")
GAINS = (2, 4, 8)
RESET_GAIN = 4

# the plan's budgets, tighter than the specification's rows; its loop-gain budget falls with
# the feedback factor of the tap
BUDGETS = {
    "dm_loop.t0_db": {2: (48, None), 4: (48, None), 8: (45, None)},
    "cm_loop.t0_db": {gain: (30, None) for gain in GAINS},
    "gain_error.error_pct": {gain: (-0.75, 0.75) for gain in GAINS},
    "output_cm.error_mv": {gain: (-20, 20) for gain in GAINS},
    "headroom.margin_mv": {gain: (50, None) for gain in GAINS},
}

LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class RecordError(Exception):
    pass


def crossing_corners():
    return tomllib.loads((ROOT / CONFIG).read_text())["corner"]


def drawn_cells():
    config = tomllib.loads((ROOT / "signoff" / "cusp_transit.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def spec_limits():
    """Bounds of each figure at each gain from the specification's rows, which judge the reset gain."""
    locked = tomllib.loads((ROOT / "signoff" / "cusp_transit.limits.toml").read_text())
    result = {}
    for row in locked["spec"]:
        if "samples" not in row and "at" not in row:
            result.setdefault(row["figure"], {}).setdefault(RESET_GAIN, (row.get("min"), row.get("max")))
    return result


def own_limits():
    """Bounds of each figure at each gain from the project's own nominal rows: those with gains of
    their own judge gains 2 and 8, and those with none the reset gain."""
    result = {}
    for path in (ROOT / "signoff" / "cusp_transit.toml", ROOT / "signoff" / "rows" / "gains.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "samples" in row or "corners" in row or row.get("stretch") or "." not in row.get("figure", ""):
                continue
            gains = row.get("at", {}).get("gain", [RESET_GAIN])
            for gain in gains if isinstance(gains, list) else [gains]:
                result.setdefault(row["figure"], {}).setdefault(int(gain), (row.get("min"), row.get("max")))
    return result


def parse(text, corners):
    """Figures by (corner, gain, bench.name); a line without a gain is at the reset gain."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in BENCHES or match.group(2) not in corners:
            continue
        bench, corner, tags, body = match.groups()
        gain = RESET_GAIN
        for tag in tags.split():
            key, _, value = tag.partition("=")
            if key == "gain":
                try:
                    gain = int(float(value))
                except ValueError:
                    raise RecordError(f"unparsed gain {value!r} in {line!r}") from None
        for item in body.split(", "):
            name, _, value = item.partition("=")
            try:
                values = [float(part) for part in value.split("..")]
            except ValueError:
                raise RecordError(f"unparsed figure {item!r} in {line!r}") from None
            key = (corner, gain, f"{bench}.{name}")
            if key in figures:
                low, high = figures[key]
                values += [low, high]
            figures[key] = (min(values), max(values))
    return figures


def netlist_note(text):
    for line in text.splitlines():
        if line.startswith("Not a sign-off. "):
            return line.removeprefix("Not a sign-off. ").split("; runs in")[0]
    raise RecordError("signoff sim did not say which netlists it simulated")


def check_expected(figures, corner, gain, expected):
    missing = [figure for figure in expected if (corner, gain, figure) not in figures]
    if missing:
        raise RecordError(f"{', '.join(missing)} not printed at {corner}, gain {gain}")


def judge(span, bounds):
    low, high = bounds
    least, greatest = span
    if low is not None and least < low:
        return False
    if high is not None and greatest > high:
        return False
    return True


def bound_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def value_text(span):
    least, greatest = span
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the short benches at the crossings and record every figure")
    parser.add_argument("--output", type=Path, default=ROOT / "runs" / "crossings.md")
    parser.add_argument("--jobs", default="4")
    arguments = parser.parse_args(argv)

    corners = crossing_corners()
    names = [corner["name"] for corner in corners]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(names), "--samples", "0",
               "--at", "gain=" + ",".join(map(str, GAINS)), "-j", arguments.jobs, "--out", "build/crossings"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    try:
        figures = parse(result.stdout, names)
        netlists = netlist_note(result.stdout)
        drawn = drawn_cells()
        limits = spec_limits()
        own = own_limits()
        rows, misses = [], []
        for gain in GAINS:
            expected = sorted({figure for table in (limits, own, BUDGETS) for figure, bounds in table.items()
                               if figure.split(".")[0] in BENCHES and gain in bounds})
            for corner in corners:
                check_expected(figures, corner["name"], gain, expected)
                for bench in BENCHES:
                    found = sorted(key[2] for key in figures
                                   if key[:2] == (corner["name"], gain) and key[2].startswith(bench + "."))
                    if not found:
                        raise RecordError(f"{bench} printed no figure at {corner['name']}, gain {gain}")
                    for figure in found:
                        span = figures[corner["name"], gain, figure]
                        for source, table in (("specification", limits), ("own row", own), ("budget", BUDGETS)):
                            if gain not in table.get(figure, {}):
                                continue
                            bounds = table[figure][gain]
                            verdict = "met" if judge(span, bounds) else "missed"
                            rows.append((corner["name"], str(gain), figure, value_text(span), source,
                                         bound_text(bounds), verdict))
                            if verdict == "missed":
                                misses.append(f"{figure} {value_text(span)} at {corner['name']}, gain {gain} "
                                              f"({source} {bound_text(bounds)})")
    except RecordError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    lines = [
        "# Crossings",
        "",
        f"Generated by `python3 crossings/record.py` (`make crossings`) from one run of "
        f"`{' '.join(command)}`, without mismatch. signoff sim reported \"{netlists}\"; "
        f"the blocks drawn ({', '.join(drawn) or 'none'}) ran from their extracted layout. Do not edit.",
        "",
        "| crossing | process | vdd | temp | res | cap | hbt |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
                     f"{corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} |")
    lines += ["", "| crossing | gain | figure | value | against | limit | verdict |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows]
    lines += ["", f"Missed: {len(misses)}."]
    lines += [f"- {miss}" for miss in misses]
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.output}, {len(rows)} judged figures, {len(misses)} missed")
    if result.returncode != 0:
        print(f"crossings: signoff sim exited with {result.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
