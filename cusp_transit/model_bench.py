import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from cusp_transit import model
from cusp_transit.devices import ExtractionError, parse_figures, single
from cusp_transit.model import ModelError, Parameters
from cusp_transit.wave import MeasureError, column, read_wrdata

INPUT_CM = (0.6, 0.8)
VOCM = 0.6
SWING = (-0.1, -0.05, 0.0, 0.05, 0.1)
# gain 8 takes half the input range, so that each output stays within 0.4 V to 0.8 V
SWING_SCALE = {2: 1.0, 4: 1.0, 8: 0.5}
SOURCE_OHM = 100.0
REFERENCE_A = 10e-6
REFERENCE_OHM = 10e6
VOCM_OHM = 10e3
LOAD_F = 2e-12
DRIVE_HZ = 1.0
NOISE_BAND = (1e3, 1e6)
MAX_QUADRATURE = 0.01
MIN_CURRENT_A = 1e-7
CORNER_TOLERANCE = 0.01
TIMEOUT_S = 900

# a singular matrix on the first try is no failure: gmin stepping follows, and its own
# failure ends in one of these
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small", re.IGNORECASE)

HEAD = """{title}
.include {header}
.include {netlist}
"""

SELECT = """
* gain select
vsel2 sel2 0 {sel2}
vsel4 sel4 0 {sel4}
vsel8 sel8 0 {sel8}
"""

OTA = """
vdd vdd 0 {{vdd}}
xbias iref vbn pdb 0 vdd 0 cusp_bias
xcore in_p in_n outp outn vocm vcmfb vcmfb vbn pdb vdd 0 cusp_core
xnet inp inn sum_p sum_n outp outn sel2 sel4 sel8 vdd 0 cusp_pga_net

* reference, sense source and load of the fixture
* its resistors are made noiseless here, so the noise run sees the OTA alone
iref 0 iref {reference}
rref iref 0 {reference_ohm} noisy=0
vvocm vocm_s 0 {vocm}
rvocm vocm_s vocm {vocm_ohm} noisy=0
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp inp {source_ohm} noisy=0
rsn sn inn {source_ohm} noisy=0
cl_p outp 0 {load}
cl_n outn 0 {load}

* loop closed for dc only
* the sum nodes are held at ac ground, so each output sees rf into a virtual ground
* as it does in the closed loop
lfb_p sum_p in_p 1e6
lfb_n sum_n in_n 1e6
cgnd_p sum_p 0 1
cgnd_n sum_n 0 1
vdrive drive 0 dc 0 ac 1
edrive_p ac_p 0 drive 0 0.5
edrive_n ac_n 0 drive 0 -0.5
cin_p ac_p in_p 1
cin_n ac_n in_n 1

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare each solve gmin stepping
.nodeset v(vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(in_p)=0.68 v(in_n)=0.68
{select}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
"""

OTA_POINT = """
alter vsp dc = {inp}
alter vsn dc = {inn}
op
let vod_{i} = v(outp) - v(outn)
let vsd_{i} = v(in_p) - v(in_n)
let outp_{i} = v(outp)
let outn_{i} = v(outn)
let sum_p_{i} = v(sum_p)
let sum_n_{i} = v(sum_n)
let inp_{i} = v(inp)
let inn_{i} = v(inn)
print vod_{i}
print vsd_{i}
print outp_{i}
print outn_{i}
print sum_p_{i}
print sum_n_{i}
print inp_{i}
print inn_{i}
ac lin 1 {drive} {drive}
let response_{i} = (v(outp) - v(outn)) / v(drive)
let gain_{i} = real(response_{i})
let quadrature_{i} = imag(response_{i}) / real(response_{i})
print gain_{i}
print quadrature_{i}
"""

# ngspice numbers the noise plots after the analyses before them, so the noise runs first
OTA_NOISE = """
noise v(outp,outn) vdrive dec 20 {low} {high}
setplot noise1
wrdata {data} inoise_spectrum
"""

NETWORK = """
vdd vdd 0 {{vdd}}
vinp inp 0 0
vinn inn 0 0
vsum_p sum_p 0 0
vsum_n sum_n 0 0
voutp outp 0 0
voutn outn 0 0
xnet inp inn sum_p sum_n outp outn sel2 sel4 sel8 vdd 0 cusp_pga_net
{select}
.control
set num_threads=1
set numdgt=10
"""

NETWORK_POINT = """
alter vinp dc = {inp}
alter vinn dc = {inn}
alter vsum_p dc = {sum_p}
alter vsum_n dc = {sum_n}
alter voutp dc = {outp}
alter voutn dc = {outn}
op
let current_in_p_{i} = -i(vinp)
let current_in_n_{i} = -i(vinn)
let current_f_p_{i} = i(voutn)
let current_f_n_{i} = i(voutp)
let tap_p_{i} = v(xnet.tp{tap})
let tap_n_{i} = v(xnet.tn{tap})
print current_in_p_{i}
print current_in_n_{i}
print current_f_p_{i}
print current_f_n_{i}
print tap_p_{i}
print tap_n_{i}
"""

AMPLIFIER = """.param gain={gain}
.include {root}/benches/fixture.spice
.include {root}/circuits/cusp_transit.spice

vdd vdd 0 {{vdd}}
vcm cm 0 {cm}
vd vd 0 0
esp sp cm vd 0 0.5
esn sn cm vd 0 -0.5
xdut inp inn outp outn vocm iref vdd 0 sel2 sel4 sel8 0 cusp_transit

* some mismatch samples land on vbn near -2e14 V without a starting point
* the outputs at vocm and the ota inputs near their common mode spare each solve gmin stepping
.nodeset v(xdut.vbn)=0.3 v(outp)=0.6 v(outn)=0.6 v(xdut.in_p)=0.68 v(xdut.in_n)=0.68

.control
set num_threads=1
set numdgt=10
"""

AMPLIFIER_POINT = """
alter vcm dc = {cm}
dc vd {low} {high} {step}
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let slope_{i} = (vod[1] - vod[0]) / (vid[1] - vid[0])
print slope_{i}
"""


def tag(cm):
    return f"{cm:.1f}".replace(".", "p")


# decks

def swing(gain):
    if gain not in SWING_SCALE:
        raise MeasureError(f"no input range for gain {gain!r}")
    return tuple(SWING_SCALE[gain] * vid for vid in SWING)


def select(gain):
    """Select sources that choose the tap of a gain, high at the supply."""
    lines = {f"sel{setting}": "{vdd}" if gain == setting else "0" for setting in model.TAPS}
    return SELECT.format(**lines)


def ota_deck(header, netlist, cm, gain=model.NOMINAL_GAIN):
    text = HEAD.format(title=f"open-loop gain, offset and noise of the core at {cm} V input common mode",
                       header=header, netlist=netlist)
    text += OTA.format(cm=cm, vocm=VOCM, reference=REFERENCE_A, reference_ohm=REFERENCE_OHM,
                       vocm_ohm=VOCM_OHM, source_ohm=SOURCE_OHM, load=LOAD_F, select=select(gain))
    text += OTA_NOISE.format(low=NOISE_BAND[0], high=NOISE_BAND[1], data=f"noise_{tag(cm)}.dat")
    for index, vid in enumerate(swing(gain)):
        text += OTA_POINT.format(i=index, inp=cm + vid / 2, inn=cm - vid / 2, drive=DRIVE_HZ)
    return text + ".endc\n.end\n"


def ota_names():
    quantities = ("vod", "vsd", "outp", "outn", "sum_p", "sum_n", "inp", "inn", "gain", "quadrature")
    return [f"{name}_{index}" for index in range(len(SWING)) for name in quantities]


def network_deck(header, netlist, cm, ota, gain=model.NOMINAL_GAIN):
    text = HEAD.format(title=f"feedback network at the node voltages of the amplifier, {cm} V input common mode",
                       header=header, netlist=netlist)
    text += NETWORK.format(select=select(gain))
    tap = model.TAPS[gain][0]
    for index in range(len(SWING)):
        text += NETWORK_POINT.format(i=index, tap=tap, **{node: repr(ota[f"{node}_{index}"])
                                                          for node in ("inp", "inn", "sum_p", "sum_n", "outp", "outn")})
    return text + ".endc\n.end\n"


def network_names():
    quantities = ("current_in_p", "current_in_n", "current_f_p", "current_f_n", "tap_p", "tap_n")
    return [f"{name}_{index}" for index in range(len(SWING)) for name in quantities]


def amplifier_deck(header, netlist, root, gain=model.NOMINAL_GAIN):
    text = HEAD.format(title="closed-loop dc gain of the whole amplifier", header=header, netlist=netlist)
    text += AMPLIFIER.format(root=root, cm=INPUT_CM[0], gain=gain)
    low, high = swing(gain)[0], swing(gain)[-1]
    for index, cm in enumerate(INPUT_CM):
        text += AMPLIFIER_POINT.format(i=index, cm=cm, low=low, high=high, step=high - low)
    return text + ".endc\n.end\n"


def amplifier_names():
    return [f"slope_{index}" for index in range(len(INPUT_CM))]


# reading ngspice

def check_log(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise MeasureError(f"{where}:{number}: ngspice reports {line.strip()!r}")


def read_figures(text, names, where):
    """The values that the deck printed as `name = value`, exactly one for each name."""
    check_log(text, where)
    try:
        printed = parse_figures(text)
        return {name: single(printed, name) for name in names}
    except ExtractionError as error:
        raise MeasureError(f"{where}: {error}") from None


def run_deck(folder, name, text, names, timeout=TIMEOUT_S):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    notes = os.path.join(folder, f"{name}.err")
    with open(deck, "w") as handle:
        handle.write(text)

    # ngspice's notes go to stderr unbuffered and can split a printed line, so they are kept apart
    try:
        with open(log, "w") as output, open(notes, "w") as errors:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=errors, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {timeout} s") from None
    except OSError as error:
        raise MeasureError(f"cannot run ngspice: {error.strerror}") from None
    with open(log) as handle:
        output = handle.read()
    with open(notes) as handle:
        check_log(handle.read(), notes)
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
    return read_figures(output, names, log)


# block figures

def swing_gain(vod, gain):
    """Chord gain over the output swing from the incremental gains along it.

    The closed loop moves the OTA input by the integral of dvod / A over the swing, so
    the chord gain is the reciprocal of the mean of 1 / A, taken here from the polynomial
    through every point.
    """
    vod = np.asarray(vod, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if vod.shape != gain.shape or vod.size < 2:
        raise MeasureError("the swing needs at least two points, each with a gain")
    if not (np.all(np.isfinite(vod)) and np.all(np.isfinite(gain))):
        raise MeasureError("a swing point or its gain is not finite")
    if np.any(np.diff(vod) <= 0):
        raise MeasureError("the differential output does not rise along the swing")
    if np.any(gain <= 0):
        raise MeasureError(f"the open-loop gain is {gain.min():g} at one point, not positive")
    inverse = np.polynomial.Polynomial.fit(vod, 1 / gain, vod.size - 1).integ()
    mean = (inverse(vod[-1]) - inverse(vod[0])) / (vod[-1] - vod[0])
    if not mean > 0:
        raise MeasureError("the mean of 1 / A over the swing is not positive")
    return float(1 / mean)


def fit_flicker(frequency, density):
    """White density in V2/Hz and flicker corner in Hz of S(f) = white (1 + corner / f).

    The fit weights every point by its own density, so the flat top counts as much as the
    flicker region.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(density, dtype=float) ** 2
    if frequency.size < 3 or frequency.shape != spectrum.shape:
        raise MeasureError("the noise spectrum needs at least three points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies must be positive and rising")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise MeasureError("the noise density must be positive and finite")
    design = np.column_stack((1 / spectrum, 1 / (frequency * spectrum)))
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(spectrum), rcond=None)
    if not white > 0:
        raise MeasureError(f"the fitted white density is {white:g} V2/Hz, not positive")
    # a white spectrum fits to a corner a hair below zero, which is taken as none
    corner = flicker / white
    if corner < -CORNER_TOLERANCE * frequency[0]:
        raise MeasureError(f"the fitted flicker corner is {corner:g} Hz: the density "
                           "falls toward low frequency")
    return float(white), float(max(corner, 0.0))


def resistance(drops, currents, name):
    """Least-squares V / I through the origin over the swing, robust to a point near zero current."""
    drops = np.asarray(drops, dtype=float)
    currents = np.asarray(currents, dtype=float)
    spread = math.sqrt(np.mean(currents ** 2))
    if spread < MIN_CURRENT_A:
        raise MeasureError(f"{name} carries {spread:g} A rms over the swing, too little to measure")
    value = float(np.sum(drops * currents) / np.sum(currents ** 2))
    if not value > 0:
        raise MeasureError(f"{name} comes out at {value:g} Ohm")
    return value


def network(ota, measured):
    """Rin and Rf of each side from the forced voltages, the tap voltage and the currents.

    The p side runs from inp through Rin to its tap and through Rf to outn. The drops are
    taken at the tap itself, so a current through the Kelvin switch does not enter them.
    """
    crossed = {"p": "outn", "n": "outp"}
    points = range(len(SWING))
    rin, rf = {}, {}
    for side in ("p", "n"):
        pins = [ota[f"in{side}_{index}"] for index in points]
        summing = [measured[f"tap_{side}_{index}"] for index in points]
        outputs = [ota[f"{crossed[side]}_{index}"] for index in points]
        rin[side] = resistance([pin - node for pin, node in zip(pins, summing)],
                               [measured[f"current_in_{side}_{index}"] for index in points], f"Rin of side {side}")
        rf[side] = resistance([node - out for node, out in zip(summing, outputs)],
                              [measured[f"current_f_{side}_{index}"] for index in points], f"Rf of side {side}")

    ratio_p = rf["p"] / rin["p"]
    ratio_n = rf["n"] / rin["n"]
    ratio = (ratio_p + ratio_n) / 2
    return {"ratio": ratio, "ratio_mismatch": (ratio_p - ratio_n) / ratio,
            "rin_ohm": (rin["p"] + rin["n"]) / 2, "rf_ohm": (rf["p"] + rf["n"]) / 2}


def at_zero_output(vod, values):
    """Value that the polynomial through the swing points takes where vod crosses zero."""
    vod = np.asarray(vod, dtype=float)
    if not vod.min() < 0 < vod.max():
        raise MeasureError(f"the differential output stays between {vod.min():g} V and {vod.max():g} V "
                           "and does not cross zero over the swing")
    return float(np.polynomial.Polynomial.fit(vod, values, vod.size - 1)(0.0))


def ota_figures(ota):
    """Open-loop gain over the swing, and the OTA's input and output common mode at zero output."""
    points = range(len(SWING))
    for index in points:
        quadrature = ota[f"quadrature_{index}"]
        if abs(quadrature) > MAX_QUADRATURE:
            raise MeasureError(f"the open-loop gain at {DRIVE_HZ:g} Hz has a quadrature part of "
                               f"{quadrature:g}: the drive is not at low frequency")
    vod = [ota[f"vod_{index}"] for index in points]
    inputs = [(ota[f"inp_{index}"] + ota[f"inn_{index}"]) / 2 for index in points]
    outputs = [(ota[f"outp_{index}"] + ota[f"outn_{index}"]) / 2 for index in points]
    return {"open_loop_gain": swing_gain(vod, [ota[f"gain_{index}"] for index in points]),
            "ota_offset_v": at_zero_output(vod, [ota[f"vsd_{index}"] for index in points]),
            "input_cm_v": at_zero_output(vod, inputs),
            "output_cm_v": at_zero_output(vod, outputs)}


def read_noise(path):
    table = read_wrdata(path, scale="frequency")
    return fit_flicker(column(table, "frequency"), column(table, "inoise_spectrum"))


# bench

def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set: the bench runs under signoff")
        values[name] = value
    try:
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is {values['SIGNOFF_TEMP']!r}, not a temperature") from None

    # a row without a gain of its own runs the reset gain, as the decks' default does
    text = os.environ.get("SIGNOFF_GAIN", "") or str(model.NOMINAL_GAIN)
    try:
        gain = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_GAIN is {text!r}, not a gain") from None
    if gain not in model.TAPS:
        raise MeasureError(f"SIGNOFF_GAIN is {text}, and the string has taps for gains "
                           f"{', '.join(map(str, model.TAPS))} only")
    values["SIGNOFF_GAIN"] = int(gain)
    return values


def figures(point, transistor_gain, gain=model.NOMINAL_GAIN):
    if not transistor_gain > 0:
        raise MeasureError(f"the transistors give a closed-loop gain of {transistor_gain:g}")
    model_gain = model.closed_loop_gain(point)
    return {
        "agreement_pct": abs(model_gain / transistor_gain - 1) * 100,
        "gain_error_pct": model.gain_error_pct(point, gain),
        "offset_mv": model.offset_v(point) * 1e3,
        "vn_uvrms": model.noise_vrms(point, *NOISE_BAND) * 1e6,
        "transistor_gain": transistor_gain,
        "model_gain": model_gain,
        "loop_gain_db": 20 * math.log10(model.loop_gain(point)),
        "ratio": point.ratio,
        "rin_kohm": point.rin_ohm / 1e3,
    }


def run(root):
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner = settings["SIGNOFF_CORNER"]
    gain = settings["SIGNOFF_GAIN"]

    amplifier = run_deck(folder, "amplifier", amplifier_deck(header, netlist, root, gain), amplifier_names())

    points, lines = [], []
    for index, cm in enumerate(INPUT_CM):
        ota_run, network_run = f"ota_{tag(cm)}", f"network_{tag(cm)}"
        ota = run_deck(folder, ota_run, ota_deck(header, netlist, cm, gain), ota_names())
        currents = run_deck(folder, network_run, network_deck(header, netlist, cm, ota, gain), network_names())
        white, corner_hz = read_noise(os.path.join(folder, f"noise_{tag(cm)}.dat"))

        values = {**network(ota, currents), **ota_figures(ota), "white_v2_hz": white,
                  "flicker_corner_hz": corner_hz, "source_ohm": SOURCE_OHM,
                  "temp_c": settings["SIGNOFF_TEMP"]}
        source = {name: f"{ota_run}.sp at {corner}" for name in values}
        source.update({name: f"{network_run}.sp at {corner}"
                       for name in ("ratio", "ratio_mismatch", "rin_ohm", "rf_ohm")})
        source.update({"white_v2_hz": f"{ota_run}.sp noise at {corner}",
                       "flicker_corner_hz": f"{ota_run}.sp noise at {corner}",
                       "source_ohm": "sense source of the fixture", "temp_c": f"corner {corner}"})
        point = Parameters(**values, source=source)
        points.append(point)

        for name, value in figures(point, amplifier[f"slope_{index}"], gain).items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} at {cm} V input common mode is {value}")
            lines.append(f"{name} = {value:.6g}")

    model.save_parameters(os.path.join(folder, "model.json"), points)
    if os.environ.get("SIGNOFF_SEED"):
        print("model: each deck of a mismatch sample draws its own mismatch, so the agreement "
              "of this sample compares different draws", file=sys.stderr)
    return lines


def main():
    start = time.monotonic()
    try:
        lines = run(os.getcwd())
    except (MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"model: block runs and model took {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
