import argparse
import math
import re
import sys

PAIRS = (("in_p", "in_n"), ("xota_n1", "xota_n2"), ("outp", "outn"), ("xota_x1", "xota_x2"),
         ("vcmfb_out", "xcmfb_dref"))
RAILS = ("vdd", "vss", "vbn")
RELATIVE = 0.02
ABSOLUTE = 1e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def farads(text, number):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"line {number}: capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise NetlistError(f"line {number}: capacitance {text!r} is out of range")
    return value


def read_caps(text):
    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) != 4:
            raise NetlistError(f"line {number}: expected 'Cname node node value', got {line.strip()!r}")
        first, second = fields[1], fields[2]
        value = farads(fields[3], number)
        if first != second:
            key = tuple(sorted((first, second)))
            caps[key] = caps.get(key, 0.0) + value
    if not caps:
        raise NetlistError("no capacitors in the netlist")
    return caps


def total(caps, net):
    return sum(value for pair, value in caps.items() if net in pair)


def coupling(caps, net, other):
    return caps.get(tuple(sorted((net, other))), 0.0)


def within(first, second):
    difference = abs(first - second)
    return difference <= ABSOLUTE or difference <= RELATIVE * max(first, second)


def compare(caps, pairs=PAIRS, rails=RAILS):
    nets = {net for pair in caps for net in pair}
    missing = [net for net in [*sum(pairs, ()), *rails] if net not in nets]
    if missing:
        raise NetlistError(f"nets missing from the netlist: {', '.join(missing)}")
    rows = []
    for first, second in pairs:
        rows.append((first, second, "total", total(caps, first), total(caps, second)))
        for rail in rails:
            rows.append((first, second, rail, coupling(caps, first, rail), coupling(caps, second, rail)))
    return [(*row, within(row[3], row[4])) for row in rows]


def table(rows):
    lines = [f"{'pair':<24}{'to':<7}{'first fF':>10}{'second fF':>11}{'diff fF':>9}  verdict"]
    for first, second, rail, one, other, good in rows:
        lines.append(f"{first + ' ' + second:<24}{rail:<7}{one * 1e15:>10.2f}{other * 1e15:>11.2f}"
                     f"{(one - other) * 1e15:>9.2f}  {'ok' if good else 'OUTSIDE'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cusp_transit.pair_caps",
                                     description="parasitic capacitance of each differential pair, side by side")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            rows = compare(read_caps(handle.read()))
    except (OSError, NetlistError) as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    outside = sum(not row[-1] for row in rows)
    if outside:
        print(f"{outside} of {len(rows)} rows outside {RELATIVE:.0%} and {ABSOLUTE * 1e15:g} fF")
        return 1
    print(f"every row within {RELATIVE:.0%} or {ABSOLUTE * 1e15:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
