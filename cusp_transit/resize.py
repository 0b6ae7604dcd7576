"""Channel-length resizing by equations A3 to A5 of Galup-Montoro, Schneider and
Coitinho, "Resizing Rules for MOS Analog-Design Reuse", sidebar "Redesign
equations"."""

import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass

COLUMNS = ("name", "w_um", "l_um", "id_ua", "i_f")

# K'_L of a device that ties with the fully scaled one can land a few ulp above K_L
LENGTH_FACTOR_SLACK = 1e-9


class ResizeError(ValueError):
    pass


@dataclass
class Device:
    name: str
    w_um: float
    l_um: float
    id_ua: float
    i_f: float
    k_mu: float | None = None


@dataclass
class Resized:
    name: str
    w_um: float
    l_um: float
    id_ua: float
    i_f: float
    k_l: float
    k_mu: float
    fully_scaled: bool


def check_inversion(name, i_f):
    if i_f is None:
        raise ResizeError(f"{name}: inversion level i_f is missing")
    if not math.isfinite(i_f):
        raise ResizeError(f"{name}: inversion level i_f = {i_f} is not a number")
    if i_f <= 0:
        raise ResizeError(f"{name}: inversion level i_f = {i_f:g} must be above zero")


def inversion_after(i_f, k_l, k_mu):
    """A3: inversion level once the length is divided by k_l."""
    return (k_mu / k_l**2 * (math.sqrt(1 + i_f) - 1) + 1) ** 2 - 1


def current_factor(i_f, i_f_new, k_v, k_l, k_mu):
    """A4: I_DN / I_D of the device that sets the circuit's current factor."""
    return i_f_new / i_f * k_v**2 * k_l**2 / k_mu


def resized_root_minus_one(i_f, k_i, k_v):
    """Denominator of A5, equal to sqrt(1 + i_fN) - 1 of the resized device."""
    return k_i / k_v**2 * (math.sqrt(1 + i_f) + 1) - 2


def length_factor(i_f, k_i, k_v, k_mu):
    """A5: K'_L, or None where its denominator is zero or negative."""
    denominator = resized_root_minus_one(i_f, k_i, k_v)
    if denominator <= 0:
        return None
    return math.sqrt(k_mu * (math.sqrt(1 + i_f) - 1) / denominator)


def resize(devices, k_v, k_ox, k_l, k_mu=None, k_i=None):
    """Resize every device and return (K_I, resized devices in input order).

    A given k_i replaces the value that A4 gives, to follow a published chain
    that rounds it.
    """
    if not devices:
        raise ResizeError("no devices")
    for name, value in (("K_V", k_v), ("K_ox", k_ox), ("K_L", k_l)):
        if not (math.isfinite(value) and value > 0):
            raise ResizeError(f"{name} = {value} must be above zero")

    mobility = {}
    for device in devices:
        check_inversion(device.name, device.i_f)
        for column in ("w_um", "l_um", "id_ua"):
            value = getattr(device, column)
            if not (math.isfinite(value) and value > 0):
                raise ResizeError(f"{device.name}: {column} = {value} must be above zero")
        factor = device.k_mu if device.k_mu is not None else k_mu
        if factor is None:
            raise ResizeError(f"{device.name}: no K_mu, give --k-mu or a k_mu column")
        if not (math.isfinite(factor) and factor > 0):
            raise ResizeError(f"{device.name}: K_mu = {factor} must be above zero")
        mobility[device.name] = factor

    reference = min(devices, key=lambda device: device.i_f)
    reference_mu = mobility[reference.name]
    reference_i_f = inversion_after(reference.i_f, k_l, reference_mu)
    if k_i is None:
        k_i = current_factor(reference.i_f, reference_i_f, k_v, k_l, reference_mu)
    if not (math.isfinite(k_i) and k_i > 0):
        raise ResizeError(f"K_I = {k_i} must be above zero")

    resized = []
    for device in devices:
        if device is reference:
            factor, i_f_new = k_l, reference_i_f
        else:
            root_minus_one = resized_root_minus_one(device.i_f, k_i, k_v)
            if root_minus_one <= 0:
                raise ResizeError(
                    f"{device.name}: A5 denominator sqrt(1 + i_fN) - 1 = {root_minus_one:.4g} at inversion "
                    f"level i_f = {device.i_f:g} is not above zero (K_I = {k_i:.4g}, fully scaled "
                    f"{reference.name} at i_f = {reference.i_f:g})")
            factor = length_factor(device.i_f, k_i, k_v, mobility[device.name])
            if factor > k_l * (1 + LENGTH_FACTOR_SLACK):
                raise ResizeError(
                    f"{device.name}: K'_L = {factor:.4g} at inversion level i_f = {device.i_f:g} exceeds "
                    f"K_L = {k_l:g} (fully scaled {reference.name} at i_f = {reference.i_f:g})")
            factor = min(factor, k_l)
            i_f_new = (root_minus_one + 1) ** 2 - 1
        resized.append(Resized(
            name=device.name,
            w_um=device.w_um * k_v**2 * factor / k_ox,
            l_um=device.l_um / factor,
            id_ua=device.id_ua * k_i,
            i_f=i_f_new,
            k_l=factor,
            k_mu=mobility[device.name],
            fully_scaled=device is reference,
        ))
    return k_i, resized


def number(text, name, column, allow_missing=False):
    text = (text or "").strip()
    if not text:
        if allow_missing:
            return None
        raise ResizeError(f"{name}: {column} is missing")
    try:
        return float(text)
    except ValueError:
        raise ResizeError(f"{name}: {column} = {text!r} is not a number") from None


def read_devices(text, source="devices"):
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ResizeError(f"{source}: no header and no devices")
    rows = list(csv.reader(lines))
    header = [cell.strip() for cell in rows[0]]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise ResizeError(f"{source}: header lacks {', '.join(missing)}")
    unknown = [column for column in header if column not in COLUMNS + ("k_mu",)]
    if unknown:
        raise ResizeError(f"{source}: unknown column {', '.join(unknown)}")
    if len(rows) < 2:
        raise ResizeError(f"{source}: no devices")

    devices, names = [], set()
    for line_number, cells in enumerate(rows[1:], 2):
        if len(cells) != len(header):
            raise ResizeError(f"{source}: row {line_number} has {len(cells)} cells, the header {len(header)}")
        row = dict(zip(header, cells))
        name = row["name"].strip()
        if not name:
            raise ResizeError(f"{source}: row {line_number} has no device name")
        if name in names:
            raise ResizeError(f"{source}: device {name} appears twice")
        names.add(name)
        i_f = row["i_f"].strip()
        if not i_f:
            raise ResizeError(f"{name}: inversion level i_f is missing")
        try:
            i_f = float(i_f)
        except ValueError:
            raise ResizeError(f"{name}: inversion level i_f = {i_f!r} is not a number") from None
        check_inversion(name, i_f)
        devices.append(Device(
            name=name,
            w_um=number(row["w_um"], name, "w_um"),
            l_um=number(row["l_um"], name, "l_um"),
            id_ua=number(row["id_ua"], name, "id_ua"),
            i_f=i_f,
            k_mu=number(row.get("k_mu"), name, "k_mu", allow_missing=True),
        ))
    return devices


def format_devices(resized):
    output = io.StringIO()
    writer = csv.writer(output, lineterminator="\n")
    writer.writerow(COLUMNS)
    for device in resized:
        writer.writerow([device.name] + [f"{getattr(device, column):.6g}" for column in COLUMNS[1:]])
    return output.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cusp_transit.resize",
        description="Channel-length resizing by equations A3 to A5 of the resizing rules.")
    parser.add_argument("--k-v", type=float, required=True, help="supply scale; K_V squared scales every gm")
    parser.add_argument("--k-ox", type=float, required=True, help="oxide capacitance scale")
    parser.add_argument("--k-l", type=float, required=True, help="length scale of the fully scaled device")
    parser.add_argument("--k-mu", type=float, help="mobility scale, old over new; a k_mu column overrides it")
    parser.add_argument("--k-i", type=float, help="current factor to use in place of the one A4 gives")
    parser.add_argument("devices", help="CSV with name,w_um,l_um,id_ua,i_f and an optional k_mu")
    arguments = parser.parse_args(argv)

    try:
        try:
            with open(arguments.devices) as handle:
                text = handle.read()
        except OSError as error:
            raise ResizeError(f"{arguments.devices}: {error.strerror}") from None
        devices = read_devices(text, arguments.devices)
        k_i, resized = resize(devices, arguments.k_v, arguments.k_ox, arguments.k_l,
                              arguments.k_mu, arguments.k_i)
    except ResizeError as error:
        print(f"resize: error: {error}", file=sys.stderr)
        return 1

    reference = next(device for device in resized if device.fully_scaled)
    print(f"resize: K_I = {k_i:.4g}, {reference.name} fully scaled by K_L", file=sys.stderr)
    sys.stdout.write(format_devices(resized))
    return 0


if __name__ == "__main__":
    sys.exit(main())
