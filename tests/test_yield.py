import dataclasses
import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

from cusp_transit import yields

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = str(CASES / "yield_model_nominal.json")

# three binomial sigmas of a 68 % yield over 500 samples
ONE_SIGMA_YIELD = 0.683
YIELD_TOLERANCE = 0.065


# stand-in for cusp_transit.model, with the same interface

@dataclasses.dataclass(frozen=True)
class Parameters:
    ratio: float
    ratio_mismatch: float
    open_loop_gain: float
    ota_offset_v: float
    input_cm_v: float
    output_cm_v: float


class StandIn:
    Parameters = Parameters

    class ModelError(ValueError):
        pass

    @classmethod
    def load_parameters(cls, path):
        try:
            return [Parameters(**entry) for entry in json.loads(Path(path).read_text())]
        except (ValueError, TypeError) as error:
            raise cls.ModelError(f"{path}: {error}") from None

    @staticmethod
    def closed_loop_gain(p):
        return p.ratio / (1 + (1 + p.ratio) / p.open_loop_gain)

    @classmethod
    def gain_error_pct(cls, p):
        return 100 * (cls.closed_loop_gain(p) / 4 - 1)

    @staticmethod
    def offset_v(p):
        # rf mismatch turns the input-to-output common-mode difference into offset
        return (p.ota_offset_v * (1 + p.ratio) / p.ratio
                + p.ratio_mismatch * (p.output_cm_v - p.input_cm_v) / (1 + p.ratio))


def run(report, model_file=NOMINAL, **options):
    text, results = yields.run(StandIn, str(CASES / report), model_file, **options)
    return text, {result.corner: result for result in results}


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "cusp_transit.yields", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# known answers

def test_zero_sigma_on_a_good_nominal_yields_all():
    _, results = run("yield_report_zero.json")
    for result in results.values():
        assert result.gain_yield == 1.0
        assert result.offset_yield == 1.0
        assert result.offset_3sigma_v == 0.0
        assert result.worst_gain_pct == pytest.approx(-100 * 5 / 1e6, rel=1e-3)
        assert result.met


def test_zero_sigma_on_a_bad_nominal_yields_none():
    # ratio 4.08 is +2 % of gain, and 8 mV at the ota is 9.96 mV at the input
    _, results = run("yield_report_zero.json", str(CASES / "yield_model_off.json"))
    for result in results.values():
        assert result.gain_yield == 0.0
        assert result.offset_yield == 0.0
        assert result.worst_gain_pct == pytest.approx(2.0, abs=1e-3)
        assert result.worst_offset_v == pytest.approx(8e-3 * 5.08 / 4.08, rel=1e-9)
        assert result.offset_3sigma_v == pytest.approx(8e-3 * 5.08 / 4.08, rel=1e-9)
        assert not result.met


def test_a_sample_must_hold_at_both_input_common_modes():
    # good at 0.6 V, +2 % and 9.96 mV at 0.8 V
    _, results = run("yield_report_zero.json", str(CASES / "yield_model_split.json"))
    for result in results.values():
        assert result.gain_yield == 0.0
        assert result.offset_yield == 0.0
        assert result.worst_gain_pct == pytest.approx(2.0, abs=1e-3)
        assert result.offset_3sigma_v == pytest.approx(8e-3 * 5.08 / 4.08, rel=1e-9)


def test_offset_limit_at_one_sigma():
    # 7.2 mV at the ota is 9 mV at the input, the limit
    _, results = run("yield_report_offset_one_sigma.json")
    for result in results.values():
        assert result.offset_yield == pytest.approx(ONE_SIGMA_YIELD, abs=YIELD_TOLERANCE)
        assert result.offset_3sigma_v == pytest.approx(27e-3, rel=0.1)
        assert result.gain_yield == 1.0


def test_gain_limit_at_one_sigma():
    # the gain follows the mean of two sides, so 1.5 % is one sigma at 1.5 * sqrt(2) % a side
    _, results = run("yield_report_gain_one_sigma.json")
    for result in results.values():
        assert result.gain_yield == pytest.approx(ONE_SIGMA_YIELD, abs=YIELD_TOLERANCE)
        assert result.offset_yield == 1.0


def test_offset_in_millivolts_and_ratio_in_percent():
    _, results = run("yield_report.json")
    # 0.4 mV at the ota is 0.5 mV at the input, and 0.1 % a side barely adds
    assert results["slow_cold"].offset_3sigma_v == pytest.approx(1.5e-3, rel=0.1)
    assert results["slow_cold"].gain_yield == 1.0


def test_twice_the_sigma_gives_twice_the_3sigma():
    nominal = yields.read_nominal(StandIn, NOMINAL)
    single = yields.estimate(StandIn, "slow_cold", yields.Sigmas(0.4, 0.0), nominal, NOMINAL)
    double = yields.estimate(StandIn, "slow_cold", yields.Sigmas(0.8, 0.0), nominal, NOMINAL)
    assert double.offset_3sigma_v == pytest.approx(2 * single.offset_3sigma_v, rel=1e-12)
    assert double.worst_offset_v == pytest.approx(2 * single.worst_offset_v, rel=1e-12)


def test_twice_both_sigmas_in_the_report():
    _, results = run("yield_report.json")
    ratio = results["slow_hot"].offset_3sigma_v / results["slow_cold"].offset_3sigma_v
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_sign_of_the_worst_is_kept():
    nominal = yields.read_nominal(StandIn, NOMINAL)
    shifted = tuple(dataclasses.replace(p, ota_offset_v=-1e-3) for p in nominal)
    result = yields.estimate(StandIn, "slow_cold", yields.Sigmas(0.1, 0.0), shifted, NOMINAL)
    assert result.worst_offset_v < -1.25e-3


# worst of two corners

@pytest.mark.parametrize("report, worse", [("yield_report.json", "slow_hot"),
                                           ("yield_report_swapped.json", "slow_cold")])
def test_worst_corner_in_either_order(report, worse):
    text, results = run(report)
    better = "slow_cold" if worse == "slow_hot" else "slow_hot"
    assert results[worse].offset_3sigma_v > 1.5 * results[better].offset_3sigma_v
    _, _, largest = yields.worst(list(results.values()))
    assert largest.corner == worse
    assert f"largest 3 sigma offset at {worse}" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_yields_in_either_order(order):
    base = dict(sigmas=yields.Sigmas(1, 1), nominal=(), model_path="", offset_3sigma_v=0,
                worst_gain_pct=0, worst_offset_v=0)
    results = [yields.CornerResult(corner="slow_cold", gain_yield=0.9, offset_yield=1.0, **base),
               yields.CornerResult(corner="slow_hot", gain_yield=1.0, offset_yield=0.8, **base)]
    gain, offset, _ = yields.worst(results[::order])
    assert gain.corner == "slow_cold"
    assert offset.corner == "slow_hot"


# the record

def test_record_names_its_run(tmp_path):
    out = tmp_path / "yield.md"
    assert yields.main(["--report", str(CASES / "yield_report.json"), "--model-file", NOMINAL,
                        "--out", str(out)], model=StandIn) == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert "make yield" in first and "cusp_transit/yields.py" in first

    report = json.loads((CASES / "yield_report.json").read_text())
    digest = hashlib.sha256(json.dumps(report["inputs"], sort_keys=True,
                                       separators=(",", ":")).encode()).hexdigest()[:12]
    assert f"{CASES / 'yield_report.json'}: verdict OPEN, signoff 1.6c, inputs sha256 {digest}" in text
    assert "| slow_cold | 0.4 mV | 0.1 % |" in text
    assert "| slow_hot | 0.8 mV | 0.2 % |" in text
    assert text.count(f"| {NOMINAL} |") == 4


def test_same_seed_same_record(tmp_path):
    texts = []
    for name, seed in (("first.md", 108), ("second.md", 108), ("other.md", 109)):
        out = tmp_path / name
        assert yields.main(["--report", str(CASES / "yield_report.json"), "--model-file",
                            NOMINAL, "--out", str(out), "--seed", str(seed)], model=StandIn) == 0
        texts.append(out.read_text())
    assert texts[0] == texts[1]
    assert texts[0] != texts[2]


def test_a_miss_is_written_in_full(tmp_path):
    out = tmp_path / "yield.md"
    assert yields.main(["--report", str(CASES / "yield_report_zero.json"), "--model-file",
                        str(CASES / "yield_model_off.json"), "--out", str(out)],
                       model=StandIn) == 0
    text = out.read_text()
    assert text.count("| missed |") == 2
    assert "largest 3 sigma offset at slow_cold and slow_hot alike" in text
    assert "## Nominal parameters" in text


# the model itself

def test_with_the_model_module(tmp_path):
    points = str(CASES / "yield_model_points.json")
    _, results = yields.run(None, str(CASES / "yield_report_zero.json"), points)
    for result in results:
        assert result.gain_yield == 1.0
        assert result.offset_3sigma_v == 0.0
        assert result.worst_gain_pct == pytest.approx(-100 * 5 / 1e6, rel=1e-3)

    out = tmp_path / "yield.md"
    result = run_cli("--report", CASES / "yield_report.json", "--model-file", points, "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| slow_cold | 100.0 % | 100.0 % |" in text
    assert "sources of its parameters: test input." in text

    _, results = yields.run(None, str(CASES / "yield_report.json"), points)
    assert results[0].offset_3sigma_v == pytest.approx(1.5e-3, rel=0.1)
    assert results[1].offset_3sigma_v == pytest.approx(3.0e-3, rel=0.1)


def test_garbled_points_through_the_model_module():
    with pytest.raises(yields.YieldError, match="cannot read model parameters"):
        yields.run(None, str(CASES / "yield_report.json"), str(CASES / "yield_model_garbled.json"))


# inputs that must fail

@pytest.mark.parametrize("report, message", [
    ("yield_report_absent.json", "cannot read the signoff report"),
    ("yield_report_garbled.json", "is not a signoff report"),
    ("yield_report_missing_row.json", "no figure spec.ratio_sigma_slow_hot"),
    ("yield_report_nan.json", "spec.ota_offset_sigma_slow_cold is nan"),
])
def test_bad_report_fails(tmp_path, report, message):
    out = tmp_path / "yield.md"
    result = run_cli("--report", CASES / report, "--out", out)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_report_without_inputs_fails(tmp_path):
    report = json.loads((CASES / "yield_report.json").read_text())
    del report["inputs"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(yields.YieldError, match="no 'inputs' map"):
        yields.run(StandIn, str(path), NOMINAL)


@pytest.mark.parametrize("value, message", [(-0.1, "negative"), ("0.1 %", "not a number"),
                                            (None, "not a number"), ({"scale": 1}, "not a number")])
def test_unusable_sigma_fails(tmp_path, value, message):
    report = json.loads((CASES / "yield_report.json").read_text())
    report["figures"]["spec.ratio_sigma_slow_cold"] = value
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(yields.YieldError, match=message):
        yields.run(StandIn, str(path), NOMINAL)


@pytest.mark.parametrize("model_file, message", [
    ("yield_model_absent.json", "is missing"),
    ("yield_model_garbled.json", "cannot read model parameters"),
    ("yield_model_nan.json", "parameter ratio is nan"),
    ("yield_model_one_cm.json", "no parameter set at input common mode 0.8 V"),
])
def test_bad_parameter_file_fails(tmp_path, model_file, message):
    out = tmp_path / "yield.md"
    code = yields.main(["--report", str(CASES / "yield_report.json"), "--model-file",
                        str(CASES / model_file), "--out", str(out)], model=StandIn)
    assert code == 1
    assert not out.exists()
    with pytest.raises(yields.YieldError, match=message):
        yields.run(StandIn, str(CASES / "yield_report.json"), str(CASES / model_file))


def test_model_giving_nan_fails():
    class Broken(StandIn):
        @staticmethod
        def offset_v(p):
            return float("nan")

    with pytest.raises(yields.YieldError, match="offset nan"):
        yields.run(Broken, str(CASES / "yield_report.json"), NOMINAL)
