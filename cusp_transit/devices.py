import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

KINDS = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 8.0)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$")
LOOKS_LIKE_FIGURE = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]*\s+=")


class ExtractionError(ValueError):
    pass


def length_tag(length_um):
    whole, _, fraction = f"{length_um:g}".partition(".")
    return f"l{whole}u{fraction}"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def parse_figures(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            if LOOKS_LIKE_FIGURE.match(line):
                raise ExtractionError(f"line {number}: unparsed figure {line.strip()!r}")
            continue
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise ExtractionError(f"line {number}: {name} is not a number ({value!r})") from None
        if not math.isfinite(number_value):
            raise ExtractionError(f"line {number}: {name} is {value}")
        figures.setdefault(name, []).append(number_value)
    return figures


def single(figures, name):
    values = figures.get(name)
    if not values:
        raise ExtractionError(f"figure {name} is missing")
    if len(values) != 1:
        raise ExtractionError(f"figure {name} printed {len(values)} times, expected once")
    return values[0]


def sweeps(figures):
    vgs = np.asarray(figures.get("vgs_v", []), dtype=float)
    if len(vgs) < 10:
        raise ExtractionError(f"sweep vgs_v has {len(vgs)} points, expected at least 10")
    result = {}
    for kind in KINDS:
        for length_um in LENGTHS_UM:
            name = f"id_ua_{kind}_{length_tag(length_um)}"
            current = np.asarray(figures.get(name, []), dtype=float)
            if len(current) != len(vgs):
                raise ExtractionError(f"sweep {name} has {len(current)} points, vgs_v has {len(vgs)}")
            result[kind, length_um] = (vgs, current * 1e-6)
    return result


def gm_over_id(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or len(vgs) != len(current) or len(vgs) < 3:
        raise ExtractionError("sweep needs matching gate voltage and current vectors of 3 points or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise ExtractionError("sweep holds a NaN or an infinity")

    # a pmos swept with its true, negative vgs conducts at the low end
    if current[np.argmin(vgs)] > current[np.argmax(vgs)]:
        vgs = -vgs
    order = np.argsort(vgs)
    vgs, current = vgs[order], current[order]
    if np.any(np.diff(vgs) <= 0):
        raise ExtractionError("sweep gate voltage repeats a point")
    with np.errstate(divide="ignore"):
        log_current = np.log(current)
    ratio = np.gradient(log_current, vgs)
    return vgs, current, ratio


def crossing(vgs, current, ratio, peak):
    if not ratio[peak] > 0:
        raise ExtractionError("gm/Id has no positive peak")
    target = 2.0 / 3.0 * ratio[peak]
    below = np.nonzero(ratio[peak:] < target)[0]
    if len(below) == 0:
        raise ExtractionError("gm/Id never falls to 2/3 of its peak, so the sweep stops short of i_f = 3")
    upper = peak + below[0]
    lower = upper - 1
    fraction = (target - ratio[lower]) / (ratio[upper] - ratio[lower])
    log_current = math.log(current[lower]) + fraction * (math.log(current[upper]) - math.log(current[lower]))
    return upper, math.exp(log_current), vgs[lower] + fraction * (vgs[upper] - vgs[lower])


def extract(vgs, current, temp_c):
    """Slope factor n and specific current I_S from one transfer sweep in saturation.

    n follows from the weak-inversion peak of gm/Id, 1/(n phi_t). I_S is a
    third of the current where gm/Id has fallen to 2/3 of that peak, the
    point i_f = 3 of the ACM model.
    """
    vgs, current, ratio = gm_over_id(vgs, current)
    top = len(ratio) - 1
    if current[top] <= 0 or not np.isfinite(ratio[top]):
        raise ExtractionError("sweep ends at zero current")

    # the peak is sought only down to i_f near 3e-3, below which leakage at 105 C
    # bends the curve, and the floor follows the i_f = 3 point it finds
    floor = current[top] * 1e-6
    peak = None
    for _ in range(20):
        lowest = top
        while lowest > 0 and current[lowest - 1] >= floor and np.isfinite(ratio[lowest - 1]):
            lowest -= 1
        found = lowest + int(np.argmax(ratio[lowest:top + 1]))
        upper, current_if3, vgs_if3 = crossing(vgs, current, ratio, found)
        if found == peak:
            break
        peak, floor = found, current_if3 * 1e-3
    else:
        raise ExtractionError("gm/Id peak does not settle")

    if upper - peak < 3:
        raise ExtractionError("too few points between the gm/Id peak and i_f = 3")
    if current[peak] > 0.01 * current_if3:
        raise ExtractionError("sweep starts above weak inversion, so the gm/Id peak is not reached")

    slope_factor = 1.0 / (thermal_voltage(temp_c) * ratio[peak])
    return slope_factor, current_if3 / 3.0, vgs_if3


def device_table(figures):
    temp_c = single(figures, "temp_c")
    w_over_l = single(figures, "w_over_l")
    if w_over_l <= 0:
        raise ExtractionError(f"w_over_l is {w_over_l}")
    rows = []
    misses = []
    for (kind, length_um), (vgs, current) in sweeps(figures).items():
        try:
            slope_factor, specific_current, vgs_if3 = extract(vgs, current, temp_c)
        except ExtractionError as error:
            misses.append(f"{kind} at L = {length_um} um: {error}")
            continue
        rows.append({
            "kind": kind,
            "l_um": length_um,
            "w_um": w_over_l * length_um,
            "n": slope_factor,
            "is_na": specific_current * 1e9,
            "isq_na": specific_current / w_over_l * 1e9,
            "vgs_if3_v": vgs_if3,
        })

    # a device that cannot be read is named in the table, but a kind needs two lengths
    for kind in KINDS:
        if sum(row["kind"] == kind for row in rows) < 2:
            raise ExtractionError(f"fewer than 2 lengths of {kind} extracted: {'; '.join(misses)}")
    return temp_c, rows, misses


def read_table(path):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise ExtractionError(f"{path}: no table")
    header = [name.strip() for name in lines[0].split(",")]
    for needed in ("kind", "l_um", "n", "isq_na"):
        if needed not in header:
            raise ExtractionError(f"{path}: column {needed} is missing")
    for number, line in enumerate(lines[1:], 2):
        cells = [cell.strip() for cell in line.split(",")]
        if len(cells) != len(header):
            raise ExtractionError(f"{path}: row {number} has {len(cells)} cells, header has {len(header)}")
        row = dict(zip(header, cells))
        try:
            for name in header:
                if name != "kind":
                    row[name] = float(row[name])
        except ValueError:
            raise ExtractionError(f"{path}: row {number} holds a non-number") from None
        rows.append(row)
    return rows


def interpolate(rows, kind, length_um, column):
    points = sorted((row["l_um"], row[column]) for row in rows if row["kind"] == kind)
    if len(points) < 2:
        raise ExtractionError(f"device table has fewer than 2 lengths of {kind}")
    lengths = np.log([point[0] for point in points])
    values = [point[1] for point in points]
    if length_um < points[0][0] * 0.999 or length_um > points[-1][0] * 1.001:
        raise ExtractionError(
            f"L = {length_um:.3g} um of {kind} lies outside the table ({points[0][0]:g} to {points[-1][0]:g} um)")
    return float(np.interp(math.log(length_um), lengths, values))
