import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "nominal"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

import fit  # noqa: E402
import nominal  # noqa: E402
from nominal import NominalError, read_nominal  # noqa: E402

spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "doc" / "plots" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_reads_a_known_value():
    assert read_nominal(CASES / "good.spice") == pytest.approx(0.2375, abs=1e-12)
    assert plots.nominal_mv(CASES / "good.spice") == pytest.approx(237.5, abs=1e-9)


def test_declared_nominal_is_read_by_both_users():
    volts = read_nominal()
    assert 0.15 < volts < 0.35
    assert fit.nominal_vref() == volts
    assert plots.nominal_mv(nominal.DECLARATION) == pytest.approx(1000 * volts, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.spice", "cannot read"),
    ("garbled.spice", "not a number"),
    ("twice.spice", "2 times"),
    ("absent.spice", "0 times"),
])
def test_bad_declarations_fail(name, message):
    with pytest.raises(NominalError, match=message):
        read_nominal(CASES / name)
    with pytest.raises(plots.LogError, match=message):
        plots.nominal_mv(CASES / name)


def test_fit_fails_on_a_bad_declaration(monkeypatch):
    monkeypatch.setattr(fit, "read_nominal", lambda: read_nominal(CASES / "garbled.spice"))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.nominal_vref()
