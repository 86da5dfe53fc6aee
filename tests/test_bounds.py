import pytest

from kaygap.bounds import Bound, BoundError, load

from conftest import ROOT

LOCKED = ROOT / "signoff" / "prediction.bounds.toml"
FIGURES = ("vref", "tempco", "vref_swing", "noise", "supply_current", "line", "psrr", "phase_margin", "spread",
           "offset", "offset_gain")


@pytest.fixture(scope="module")
def bounds():
    return load(LOCKED)


def test_every_figure_of_the_locked_file(bounds):
    assert set(bounds) == set(FIGURES)
    assert bounds["tempco"] == Bound("tempco", relative=0.30, floor=3.0, unit="ppm/C")
    assert bounds["vref_swing"] == Bound("vref_swing", relative=0.30, floor=0.25, unit="mV")
    assert bounds["psrr"].absolute == 3.0 and bounds["phase_margin"].absolute == 10.0


# a simulated figure of 100, or of 1 where a floor is larger than the share, and a prediction either side
CASES = [
    ("vref", 0.48, 0.48 * 0.010),
    ("tempco", 40.0, 12.0),
    ("tempco", 5.0, 3.0),
    ("vref_swing", -2.0, 0.6),
    ("vref_swing", 0.5, 0.25),
    ("noise", 200.0, 50.0),
    ("supply_current", 20.0, 2.0),
    ("line", 0.3, 0.12),
    ("line", 0.01, 0.02),
    ("psrr", 45.0, 3.0),
    ("phase_margin", 60.0, 10.0),
    ("spread", 0.005, 0.00125),
    ("offset", 0.3e-3, 0.075e-3),
    ("offset_gain", -4.4, 0.44),
]


@pytest.mark.parametrize("name, simulated, allowed", CASES)
def test_just_inside_and_just_past_each_bound(bounds, name, simulated, allowed):
    bound = bounds[name]
    assert bound.allowed(simulated) == pytest.approx(allowed)
    for sign in (1, -1):
        assert bound.agrees(simulated + sign * allowed * 0.999, simulated)
        assert not bound.agrees(simulated + sign * allowed * 1.001, simulated)


@pytest.mark.parametrize("name, simulated", [("tempco", 34.0), ("supply_current", 20.0), ("noise", 230.0),
                                             ("spread", 0.005), ("offset_gain", -3.16), ("line", 0.3)])
def test_a_factor_of_two_either_way_is_a_miss(bounds, name, simulated):
    assert not bounds[name].agrees(2 * simulated, simulated)
    assert not bounds[name].agrees(simulated / 2, simulated)


@pytest.mark.parametrize("name, simulated", [("vref_swing", -2.16), ("vref_swing", 2.85), ("offset_gain", -4.42)])
def test_a_wrong_sign_is_a_miss(bounds, name, simulated):
    assert not bounds[name].agrees(-simulated, simulated)


def test_missing_file(tmp_path):
    with pytest.raises(BoundError, match="no bounds file"):
        load(tmp_path / "missing.toml")


@pytest.mark.parametrize("text, message", [
    ("[tempco\nrelative = 0.3\n", "not TOML"),
    ("", "holds no bound"),
    ("tempco = 0.3\n", "not a table"),
    ("[tempco]\nfloor = 3.0\n", "exactly one of"),
    ("[psrr]\nrelative = 0.1\nabsolute = 3.0\n", "exactly one of"),
    ("[psrr]\nabsolute = 3.0\nfloor = 1.0\n", "floor to an absolute"),
    ("[tempco]\nrelative = -0.3\n", "not a number"),
    ("[tempco]\nrelative = \"0.3\"\n", "not a number"),
    ("[tempco]\nrelative = nan\n", "not a number"),
    ("[tempco]\nrelative = 0.3\nmargin = 2\n", "unknown keys margin"),
])
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "bounds.toml"
    path.write_text(text)
    with pytest.raises(BoundError, match=message):
        load(path)


@pytest.mark.parametrize("predicted, simulated", [(float("nan"), 1.0), (1.0, float("inf")), ("1.0", 1.0), (None, 1.0)])
def test_a_value_that_is_not_a_number_fails(bounds, predicted, simulated):
    with pytest.raises(BoundError, match="not a finite number"):
        bounds["tempco"].agrees(predicted, simulated)
