import argparse
import dataclasses
import hashlib
import importlib
import json
import math
import sys
from pathlib import Path

import numpy as np

REPORT = "build/signoff/cusp_transit/report.json"
MODEL_FILE = "build/signoff/cusp_transit/spec/model/{corner}/model.json"
RECORD = "runs/yield.md"
CORNERS = ("slow_cold", "slow_hot")
SAMPLES = 500
SEED = 108
GAIN_LIMIT_PCT = 1.5
OFFSET_LIMIT_V = 9e-3
INPUT_CM_V = (0.6, 0.8)
INPUT_CM_TOLERANCE_V = 1e-3
DIGEST_LENGTH = 12


class YieldError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sigmas:
    ota_offset_mv: float
    ratio_pct: float


@dataclasses.dataclass(frozen=True)
class CornerResult:
    corner: str
    sigmas: Sigmas
    nominal: tuple
    model_path: str
    gain_yield: float
    offset_yield: float
    offset_3sigma_v: float
    worst_gain_pct: float
    worst_offset_v: float

    @property
    def met(self):
        return self.gain_yield == 1.0 and self.offset_3sigma_v <= OFFSET_LIMIT_V


# report

def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise YieldError(f"cannot read the signoff report {path}: {error.strerror} "
                         "(make yield reads the last signoff run)") from None
    try:
        report = json.loads(text)
    except ValueError as error:
        raise YieldError(f"{path} is not a signoff report: {error}") from None
    if not isinstance(report, dict):
        raise YieldError(f"{path} is not a signoff report: it holds no JSON object")
    for key, kind in (("figures", dict), ("inputs", dict), ("verdict", str), ("version", str)):
        if not isinstance(report.get(key), kind):
            raise YieldError(f"{path} is not a signoff report: no {key!r} "
                             f"{'map' if kind is dict else 'string'}")
    return report


def figure(report, row, path):
    """A row's figure, stored either as a number or as {"value": number, ...}."""
    key = f"spec.{row}"
    if key not in report["figures"]:
        raise YieldError(f"{path} has no figure {key}, so the row did not run or is not configured")
    entry = report["figures"][key]
    value = entry.get("value") if isinstance(entry, dict) else entry
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise YieldError(f"{path}: figure {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise YieldError(f"{path}: figure {key} is {value}, not a finite number")
    return float(value)


def read_sigmas(report, corner, path):
    sigmas = Sigmas(figure(report, f"ota_offset_sigma_{corner}", path),
                    figure(report, f"ratio_sigma_{corner}", path))
    for name, value in dataclasses.asdict(sigmas).items():
        if value < 0:
            raise YieldError(f"{path}: the {name} sigma at {corner} is negative ({value})")
    return sigmas


def inputs_digest(report):
    text = json.dumps(report["inputs"], sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()[:DIGEST_LENGTH]


# model parameters

def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_nominal(model, path):
    if not Path(path).is_file():
        raise YieldError(f"model parameter file {path} is missing (the model bench did not run "
                         "at this corner)")
    try:
        parameters = list(model.load_parameters(path))
    except (model.ModelError, OSError, ValueError, TypeError, KeyError) as error:
        raise YieldError(f"cannot read model parameters from {path}: {error}") from None
    if not parameters:
        raise YieldError(f"{path} holds no parameter set")

    for parameter in parameters:
        if not dataclasses.is_dataclass(parameter):
            raise YieldError(f"{path}: the model gives {type(parameter).__name__}, "
                             "not a Parameters dataclass")
        for name in ("ratio", "ratio_mismatch", "ota_offset_v", "input_cm_v"):
            value = getattr(parameter, name, None)
            if not finite(value):
                raise YieldError(f"{path}: parameter {name} is {value!r}, not a finite number")
        if parameter.ratio <= 0:
            raise YieldError(f"{path}: ratio {parameter.ratio} is not positive")

    found = [parameter.input_cm_v for parameter in parameters]
    for wanted in INPUT_CM_V:
        if not any(abs(value - wanted) <= INPUT_CM_TOLERANCE_V for value in found):
            raise YieldError(f"{path} has no parameter set at input common mode {wanted} V "
                             f"(found {', '.join(f'{value:g}' for value in found)})")
    return tuple(parameters)


def evaluate(model, parameter, what):
    try:
        gain = model.gain_error_pct(parameter)
        offset = model.offset_v(parameter)
    except (model.ModelError, ValueError, ZeroDivisionError) as error:
        raise YieldError(f"the model fails on {what}: {error}") from None
    if not (finite(gain) and finite(offset)):
        raise YieldError(f"the model gives gain error {gain!r} and offset {offset!r} on {what}")
    return float(gain), float(offset)


# monte carlo

def estimate(model, corner, sigmas, nominal, model_path, samples=SAMPLES, seed=SEED):
    # every corner takes the same draws, since one die is judged cold and hot
    rng = np.random.default_rng(seed)
    side_error = rng.normal(0.0, sigmas.ratio_pct / 100, size=(samples, 2))
    ota_draw = rng.normal(0.0, sigmas.ota_offset_mv / 1000, size=samples)

    gains = np.empty((samples, len(nominal)))
    offsets = np.empty((samples, len(nominal)))
    for index in range(samples):
        error_p, error_n = side_error[index]
        for column, parameter in enumerate(nominal):
            varied = dataclasses.replace(
                parameter,
                ratio=parameter.ratio * (1 + (error_p + error_n) / 2),
                ratio_mismatch=parameter.ratio_mismatch + (error_p - error_n),
                ota_offset_v=parameter.ota_offset_v + ota_draw[index])
            gains[index, column], offsets[index, column] = evaluate(
                model, varied, f"{corner} sample {index + 1} at {parameter.input_cm_v:g} V")

    # a sample passes only if it holds at both ends of the input range
    gain_pass = np.all(np.abs(gains) <= GAIN_LIMIT_PCT, axis=1)
    offset_pass = np.all(np.abs(offsets) <= OFFSET_LIMIT_V, axis=1)
    bound = np.abs(offsets.mean(axis=0)) + 3 * offsets.std(axis=0, ddof=1)

    return CornerResult(
        corner=corner, sigmas=sigmas, nominal=nominal, model_path=str(model_path),
        gain_yield=float(gain_pass.mean()), offset_yield=float(offset_pass.mean()),
        offset_3sigma_v=float(bound.max()),
        worst_gain_pct=float(gains.flat[np.argmax(np.abs(gains))]),
        worst_offset_v=float(offsets.flat[np.argmax(np.abs(offsets))]))


def worst(results):
    """The corners with the lowest gain yield, the lowest offset yield and the largest 3 sigma."""
    return (min(results, key=lambda result: result.gain_yield),
            min(results, key=lambda result: result.offset_yield),
            max(results, key=lambda result: result.offset_3sigma_v))


# record

def number(value):
    return f"{value:.6g}" if finite(value) else str(value)


def alike(results, chosen, name):
    """The chosen corner, with every corner that ties with it."""
    tied = [result.corner for result in results if getattr(result, name) == getattr(chosen, name)]
    return tied[0] if len(tied) == 1 else " and ".join(tied) + " alike"


def record(report_path, report, results, samples, seed):
    gain_corner, offset_corner, bound_corner = worst(results)
    lines = [
        "# Yield estimate generated by `make yield` (cusp_transit/yields.py)",
        "",
        f"Read from {report_path}: verdict {report['verdict']}, signoff {report['version']}, "
        f"inputs sha256 {inputs_digest(report)}. Do not edit.",
        "",
        f"The Python model is evaluated on {samples} samples at each corner (numpy default_rng, "
        f"seed {seed}, the same draws at every corner). Each sample draws the Rf/Rin error of "
        "each side from the ratio sigma and an OTA offset from the OTA offset sigma, and is "
        "evaluated at every input common mode of the model's parameter file. A sample counts "
        "towards a yield only if it holds at every input common mode. The 3 sigma offset is "
        "|mean| + 3 sigma of the samples' offsets at the worse input common mode. A corner is "
        f"met when every sample keeps its gain error within +-{GAIN_LIMIT_PCT} % and the 3 sigma "
        f"offset is at most {1000 * OFFSET_LIMIT_V:g} mV. No transistor simulation is run here.",
        "",
        "## Results",
        "",
        f"| corner | gain yield (+-{GAIN_LIMIT_PCT} %) | offset yield (+-{1000 * OFFSET_LIMIT_V:g} mV) "
        f"| 3 sigma offset (at most {1000 * OFFSET_LIMIT_V:g} mV) | worst gain error | worst offset "
        "| status |",
        "|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.corner} | {100 * result.gain_yield:.1f} % | "
            f"{100 * result.offset_yield:.1f} % | {1000 * result.offset_3sigma_v:.4g} mV | "
            f"{result.worst_gain_pct:+.4g} % | {1000 * result.worst_offset_v:+.4g} mV | "
            f"{'met' if result.met else 'missed'} |")
    lines += [
        "",
        f"The lowest gain yield is at {alike(results, gain_corner, 'gain_yield')}, the lowest "
        f"offset yield at {alike(results, offset_corner, 'offset_yield')} and the largest "
        f"3 sigma offset at {alike(results, bound_corner, 'offset_3sigma_v')}."
        + ("" if all(result.met for result in results)
           else " At least one corner misses, and the record is kept as it stands."),
        "",
        "## Sigmas",
        "",
        "| corner | OTA offset sigma | ratio sigma, each side | rows |",
        "|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result.corner} | {number(result.sigmas.ota_offset_mv)} mV | "
            f"{number(result.sigmas.ratio_pct)} % | spec.ota_offset_sigma_{result.corner}, "
            f"spec.ratio_sigma_{result.corner} |")

    first = results[0].nominal[0]
    names = [field.name for field in dataclasses.fields(first) if finite(getattr(first, field.name))]
    lines += [
        "",
        "## Nominal parameters",
        "",
        "| corner | file | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for result in results:
        for parameter in result.nominal:
            values = " | ".join(number(getattr(parameter, name)) for name in names)
            lines.append(f"| {result.corner} | {result.model_path} | {values} |")

    runs = sorted({run for result in results for parameter in result.nominal
                   for run in getattr(parameter, "source", {}).values()})
    if runs:
        lines += ["", "The model names these runs as the sources of its parameters: "
                  + ", ".join(runs) + "."]
    return "\n".join(lines) + "\n"


def load_model():
    try:
        return importlib.import_module("cusp_transit.model")
    except ImportError as error:
        raise YieldError(f"cannot import the model cusp_transit.model: {error}") from None


def run(model=None, report_path=REPORT, model_file=MODEL_FILE, samples=SAMPLES, seed=SEED,
        corners=CORNERS):
    if samples < 2:
        raise YieldError(f"{samples} samples are too few for a sigma")
    report = read_report(report_path)
    sigmas = {corner: read_sigmas(report, corner, report_path) for corner in corners}
    model = model or load_model()

    results = []
    for corner in corners:
        path = model_file.format(corner=corner)
        nominal = read_nominal(model, path)
        results.append(estimate(model, corner, sigmas[corner], nominal, path, samples, seed))
    return record(report_path, report, results, samples, seed), results


def main(argv=None, model=None):
    arguments = argparse.ArgumentParser(prog="python3 -m cusp_transit.yields")
    arguments.add_argument("--report", default=REPORT)
    arguments.add_argument("--model-file", default=MODEL_FILE,
                           help="parameter file, with {corner} in its path")
    arguments.add_argument("--out", default=RECORD)
    arguments.add_argument("--samples", type=int, default=SAMPLES)
    arguments.add_argument("--seed", type=int, default=SEED)
    options = arguments.parse_args(argv)
    try:
        text, results = run(model, options.report, options.model_file, options.samples,
                            options.seed)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for result in results:
        print(f"yield: {result.corner}: gain {100 * result.gain_yield:.1f} %, "
              f"offset {100 * result.offset_yield:.1f} %, "
              f"3 sigma {1000 * result.offset_3sigma_v:.3g} mV, "
              f"{'met' if result.met else 'missed'}")
    print(f"yield: written {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
