import pytest

from conftest import ROOT
from kaygap.core import Tables
from kaygap.design import Design
from kaygap.predict import corner_points, read_config
from kaygap.size import Miss, Sizer, landing, landing_text, misses, target_budgets

DESIGN = ROOT / "design" / "bandgap.toml"


@pytest.fixture(scope="module")
def sizer(tables):
    corners, _ = read_config(ROOT / "signoff" / "bandgap.toml", ROOT)
    return Sizer(Design(DESIGN), Tables(tables), corner_points(corners)[:1])


def state(vref=0.48, iq1=2.0e-6, iq2=2.0e-6):
    return {"vref": vref, "iq1": iq1, "iq2": iq2}


# the tolerances of design/bandgap.toml: vref 1 %, Iq 2 %

@pytest.mark.parametrize("sign", [1, -1])
def test_vref_just_past_its_tolerance_misses(sign):
    design = Design(DESIGN)
    inside = target_budgets(landing(design, state(vref=0.48 * (1 + sign * 0.0099))))
    past = target_budgets(landing(design, state(vref=0.48 * (1 + sign * 0.0101))))
    assert misses({}, inside, 0.1) == []
    assert misses({}, past, 0.1) == ["vref_target"]
    assert past["vref_target"] == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_iq_just_past_its_tolerance_misses(sign):
    design = Design(DESIGN)
    inside = target_budgets(landing(design, state(iq1=2e-6 * (1 + sign * 0.0199))))
    past = target_budgets(landing(design, state(iq2=2e-6 * (1 + sign * 0.0201))))
    assert misses({}, inside, 0.1) == []
    assert misses({}, past, 0.1) == ["pnp_current_target"]
    assert past["pnp_current_target"] == pytest.approx(-0.005, abs=1e-6)


def test_iq_is_judged_on_the_branch_further_from_its_target_in_either_order():
    design = Design(DESIGN)
    low, high = 2e-6 * 0.99, 2e-6 * 1.03
    assert landing(design, state(iq1=low, iq2=high))["pnp_current"]["error"] == pytest.approx(0.03)
    assert landing(design, state(iq1=high, iq2=low))["pnp_current"]["error"] == pytest.approx(0.03)
    high = 2e-6 * 1.005
    assert landing(design, state(iq1=low, iq2=high))["pnp_current"]["error"] == pytest.approx(-0.01)
    assert landing(design, state(iq1=high, iq2=low))["pnp_current"]["error"] == pytest.approx(-0.01)


def test_landing_line_by_hand():
    line = landing_text(landing(Design(DESIGN), state(vref=0.4812, iq1=2.01e-6, iq2=1.992e-6)))
    assert line == ("vref 0.4812 V for 0.48 V (+0.25%, tolerance 1.0%), Iq 2.010 and 1.992 uA for 2 uA "
                    "(+0.50%, tolerance 2.0%)")


# the trim segments of R3 and R4b

def unit(sizer):
    return sizer.resistance(sizer.unit_length)


def test_split_takes_whole_units_and_a_trim_between_the_least_and_one_unit_longer(sizer):
    units, trim = sizer.split(3.5 * unit(sizer), "R3")
    assert units == 3
    assert sizer.trim_least <= trim <= sizer.trim_least + sizer.unit_length
    assert units * unit(sizer) + sizer.resistance(trim) == pytest.approx(3.5 * unit(sizer))


def test_split_of_an_even_string_gives_its_odd_unit_to_the_trim(sizer):
    units, trim = sizer.split(3.5 * unit(sizer), "R4b", even=True)
    assert units == 2
    assert sizer.trim_least + sizer.unit_length < trim <= sizer.trim_least + 2 * sizer.unit_length
    assert units * unit(sizer) + sizer.resistance(trim) == pytest.approx(3.5 * unit(sizer))


def test_string_shorter_than_a_unit_is_its_trim_alone(sizer):
    units, trim = sizer.split(0.9 * unit(sizer), "R3")
    assert units == 0
    assert sizer.resistance(trim) == pytest.approx(0.9 * unit(sizer))


def test_string_shorter_than_the_least_trim_misses_by_name(sizer):
    least = sizer.resistance(sizer.trim_least)
    sizer.split(least * 1.001, "R3")
    with pytest.raises(Miss, match="resistor_range: R3 of .* kohm is shorter than a trim segment of 8 um"):
        sizer.split(least * 0.999, "R3")


def test_trim_lands_within_half_a_step(sizer):
    wanted = 2.37 * unit(sizer)
    units, trim = sizer.trimmed(wanted, "R3")
    assert trim / sizer.trim_step == pytest.approx(round(trim / sizer.trim_step))
    step = sizer.resistance(trim + sizer.trim_step) - sizer.resistance(trim)
    assert abs(units * unit(sizer) + sizer.resistance(trim) - wanted) <= step / 2 * 1.001


@pytest.mark.parametrize("r3, odd", [(2, False), (1, True)])
def test_tap_gives_vref_and_keeps_one_odd_string(sizer, r3, odd):
    current, middle = 4.8e-6, 0.64
    top, units, trim = sizer.tap(current, middle, {"r2a": 12, "r2b": 12, "r3": r3})
    r4b = units * unit(sizer) + sizer.resistance(trim)
    step = sizer.resistance(trim + sizer.trim_step) - sizer.resistance(trim)
    assert abs(r4b * current - 0.48) <= step / 2 * current * 1.001
    # with R3 odd, R4b and R4a must both be even; the top lies within a unit of the middle
    if odd:
        assert units % 2 == 0 and top % 2 == 0
    else:
        assert top % 2 + units % 2 <= 1
    assert abs((top * unit(sizer) + r4b) * current - middle) <= unit(sizer) * current


class Strings:
    """The one attribute of a predictor's core that move_unit sets."""
    strings = None


@pytest.mark.parametrize("units, kept", [(13, 12), (12, 12), (1, 0)])
def test_odd_r2_gives_a_unit_to_its_shared_trim(sizer, units, kept):
    strings = {name: {"units": units, "trim": True} for name in ("r2a", "r2b")}
    holder = type("Predictor", (), {"core": Strings()})()
    trim = sizer.fold(strings, holder, 20.0)
    assert strings["r2a"]["units"] == strings["r2b"]["units"] == kept
    # the trim takes the unit's length and the length that its two heads are worth
    per_um = (sizer.resistance(48.0) - sizer.resistance(20.0)) / 28.0
    heads = sizer.resistance(20.0) - 20.0 * per_um
    added = 0.0 if units == kept else sizer.unit_length + heads / per_um
    assert trim == pytest.approx(20.0 + added, abs=0.05)
    assert kept * unit(sizer) + sizer.resistance(trim) == pytest.approx(units * unit(sizer) + sizer.resistance(20.0))
