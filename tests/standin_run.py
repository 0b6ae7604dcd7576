import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)$")


def run_bench(name, tmp_path, standin, gain=None, timeout=300):
    """A bench of benches/ on a stand-in cusp_transit, run as signoff runs a deck."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "benches" / "fixture.spice", tmp_path / "benches")
    (tmp_path / "circuits" / "cusp_transit.spice").write_text(standin)
    (tmp_path / "circuits" / "core.spice").write_text("\n")

    # vdd after the title, a row's gain after the body
    lines = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(tmp_path)).splitlines()
    assert lines[-1].strip() == ".end"
    extra = [] if gain is None else [f".param gain={gain}"]
    deck = tmp_path / "run.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2"] + lines[1:-1] + extra + [".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return result, figures
