import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "logic" / "cusp_gain_ctrl.sv"
TB = ROOT / "logic" / "tb"
BENCHES = {
    "bench": (TB / "cusp_gain_ctrl_tb.sv", ("failures", "checks")),
    "reset": (TB / "cusp_gain_ctrl_reset_tb.sv", ("unknown_outputs", "pd_not_high")),
}


class BenchError(Exception):
    pass


def read_counts(text, names):
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
        if len(lines) != 1:
            raise BenchError(f"expected one line of {name}, found {len(lines)}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"unreadable count: {lines[0]!r}")
        counts[name] = int(match.group(1))
    return counts


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed ({result.returncode}), see {log}")
    # icarus says sorry for a construct that it drops
    if "sorry:" in result.stdout + result.stderr:
        raise BenchError(f"{command[0]} left out a construct, see {log}")
    return result.stdout


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)

    counts = {}
    for name, (bench, figures) in BENCHES.items():
        image = out / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)],
            out / f"{name}_compile.log")
        text = run(["vvp", "-n", str(image)], out / f"{name}.log")
        for line in text.splitlines():
            if not re.fullmatch(r"\w+ = \d+", line.strip()):
                print(line, file=sys.stderr)
        counts.update(read_counts(text, figures))

    for name in ("failures", "checks", "unknown_outputs", "pd_not_high"):
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
