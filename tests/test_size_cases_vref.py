import json
import re
import tomllib

import pytest

from conftest import ROOT, block_operating_point
from sizing_cases import check_lands, check_strings, sized

# the rows that each case misses in its own right, found by running the candidates; no case may miss a target
EXPECTED = {"design_vref_0p42.toml": [], "design_vref_0p52.toml": ["noise", "noise_card"],
            "design_vref_0p60.toml": ["noise", "noise_card"]}


@pytest.fixture(scope="module", params=sorted(EXPECTED))
def case(request, tables):
    return request.param, sized(request.param, tables)


def test_case_lands_on_its_vref(case):
    name, entry = case
    check_lands(entry, EXPECTED[name])


def test_case_sets_r3_r2_and_r4(case, tables):
    check_strings(*case, tables)


def test_moved_vref_against_an_operating_point_of_its_schematic(tables, tmp_path):
    # the tap of R4 moved from 4 units at 0.48 V to 6 units and a trim at 0.60 V
    entry = sized("design_vref_0p60.toml", tables)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(entry["sizing"]))
    log = block_operating_point(path, tmp_path, "sized bandgap for vref 0.60 V at tt, 27 C, 1.8 V",
                                ['echo "vref=$&v(vref)"'])
    simulated = float(re.search(r"^vref=(\S+)$", log, re.M)[1])
    bound = tomllib.loads((ROOT / "signoff" / "prediction.bounds.toml").read_text())["vref"]["relative"]
    predicted = entry["targets"]["vref"]["reached"]
    assert abs(predicted - simulated) <= bound * abs(simulated), (predicted, simulated)
    assert abs(simulated / 0.60 - 1) <= 2 * bound
