import re

import pytest

from kaygap.size import candidate_line
from sizing_cases import check_lands, check_strings, sized

# the rows that each case misses in its own right, found by running the candidates; no case may miss a target.
# At 2.5 uA twelve compensation units do not reach the phase-margin target, and 3 and 4 uA draw more than the
# supply budget, 4 uA already at the first sizing, before the trim is placed.
EXPECTED = {"design_iq_2p5ua.toml": ["phase_margin_target"],
            "design_iq_3ua.toml": ["supply_current_card", "supply_current_card_target", "supply_current_target"],
            "design_iq_4ua.toml": ["supply_current_target"]}


@pytest.fixture(scope="module", params=sorted(EXPECTED))
def case(request, tables):
    return request.param, sized(request.param, tables)


def test_case_lands_on_its_pnp_current(case):
    name, entry = case
    check_lands(entry, EXPECTED[name])


def test_case_sets_r3_r2_and_r4(case, tables):
    check_strings(*case, tables)


def test_line_names_the_vref_and_iq_reached(case):
    # a candidate predicted at every corner prints its line, and one that a budget stopped prints its miss with
    # the vref and Iq of the sizing it had reached
    name, entry = case
    line = candidate_line(entry) if "verdicts" in entry else entry["problem"]
    assert re.search(r"vref 0\.4\d{3} V for 0\.48 V \([+-]\d\.\d\d%, tolerance 1\.0%\), Iq \d\.\d{3} and \d\.\d{3} uA "
                     r"for \d(\.5)? uA", line), line
