import copy
import json
import re
import subprocess
import sys
from collections import Counter

import pytest

from conftest import ROOT, block_operating_point
from kaygap.netlist import NetlistError, pnp_text, res_text, subcell_texts, text, write

SIZING = ROOT / "design/bandgap_hand.json"


def instances(netlist):
    """Name, nets, model and w, l of every instance line."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("x"):
            continue
        fields = line.split()
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        found.append((plain[0], tuple(plain[1:-1]), plain[-1], sizes.get("w"), sizes.get("l")))
    return found


def written(path):
    """The block and its subcells as one netlist."""
    return text(path) + "".join(subcell_texts(path).values())


def devices(path):
    """The instances of the block and its subcells, the subcell instances themselves aside."""
    subcells = set(subcell_texts(path))
    return [device for device in instances(written(path)) if device[2] not in subcells]


def sizing_file(folder, change=None):
    data = json.loads(SIZING.read_text())
    if change:
        change(data)
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def refusal(path):
    with pytest.raises(NetlistError) as caught:
        text(path)
    return str(caught.value)


# equality of the hand schematic

def test_devices_match_the_hand_schematic():
    generated = devices(SIZING)
    hand = instances((ROOT / "cells/bandgap.spice").read_text())
    assert Counter(device[1:] for device in generated) == Counter(device[1:] for device in hand)
    assert Counter(device[2] for device in generated) == Counter(device[2] for device in hand)
    assert len(generated) == len(hand) == 71


def test_one_device_less_is_seen(tmp_path):
    path = sizing_file(tmp_path, lambda data: data["mos"]["mt"].update(count=2))
    generated = devices(path)
    hand = instances((ROOT / "cells/bandgap.spice").read_text())
    assert Counter(device[1:] for device in generated) != Counter(device[1:] for device in hand)


def test_array_instances_match_the_hand_schematic():
    generated = {device[0]: device[1:3] for device in instances(written(SIZING))}
    hand = {device[0]: device[1:3] for device in instances((ROOT / "cells/bandgap.spice").read_text())}
    assert generated["xpnp"] == hand["xpnp"] == (("va", "ve2", "vss"), "pnp_array")
    assert generated["xres"] == hand["xres"] == (("va", "vb", "ve2", "vtop", "vref", "vss"), "res_array")


def test_arrays_match_the_hand_cells():
    assert pnp_text(SIZING) == (ROOT / "cells/pnp_array.spice").read_text()
    assert res_text(SIZING) == (ROOT / "cells/res_array.spice").read_text()


def test_pnp_array_draws_the_ratio(tmp_path):
    path = sizing_file(tmp_path, lambda data: data["pnp"].update(ratio=8))
    lines = pnp_text(path).splitlines()
    assert sum(line.endswith(" e2 sky130_fd_pr__pnp_05v5_W3p40L3p40") for line in lines) == 8
    assert [line for line in lines if line.startswith("xq1 ")] == ["xq1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40"]


def chain(netlist, name):
    """(label, length) of a string's segments from its first net to its last."""
    segments = {}
    for line in netlist.splitlines():
        match = re.fullmatch(rf"x{name}_(\w+) (\S+) (\S+) vss \S+ l=(\S+)", line)
        if match:
            segments[match[2]] = (match[1], match[3], float(match[4]))
    start = next(net for net in segments if net not in {high for _, high, _ in segments.values()})
    order = []
    while start in segments:
        label, start, length = segments[start]
        order.append((label, length))
    assert len(order) == len(segments)
    return order


def test_trim_of_an_odd_right_string_follows_the_middle_unit(tmp_path):
    # the layout puts r2b's trim right of the middle slot, which an odd r2b takes itself
    def change(data):
        data["resistor"]["strings"]["r2b"]["units"] = 13
        data["resistor"]["strings"]["r4b"]["units"] = 4
    netlist = res_text(sizing_file(tmp_path, change))
    assert [label for label, _ in chain(netlist, "r2b")].index("trim") == 7
    assert [label for label, _ in chain(netlist, "r2a")].index("trim") == 6
    assert chain(netlist, "r2b")[7] == ("trim", 19.5)


def own_trims(data, r3=14.5, r4b=32.0):
    data["resistor"]["strings"]["r3"]["trim"] = r3
    data["resistor"]["strings"]["r4b"]["trim"] = r4b


def test_own_trims_of_r3_and_r4b_take_their_lengths(tmp_path):
    # the R2 pair keeps the shared length; r3's trim pairs with r4b's, r3 on the left, r4b on the right
    netlist = res_text(sizing_file(tmp_path, own_trims))
    assert chain(netlist, "r3") == [("1", 28.0), ("trim", 14.5), ("2", 28.0)]
    assert chain(netlist, "r4b") == [("1", 28.0), ("2", 28.0), ("3", 28.0), ("trim", 32.0), ("4", 28.0),
                                     ("5", 28.0)]
    assert chain(netlist, "r2a")[6] == chain(netlist, "r2b")[6] == ("trim", 19.5)
    assert "trim" not in [label for label, _ in chain(netlist, "r4a")]


def test_string_shorter_than_a_unit_is_its_trim_alone(tmp_path):
    def change(data):
        own_trims(data, r3=27.5)
        data["resistor"]["strings"]["r3"]["units"] = 0
    netlist = res_text(sizing_file(tmp_path, change))
    assert chain(netlist, "r3") == [("trim", 27.5)]
    assert re.search(r"^xr3_trim vb ve2 vss sky130_fd_pr__res_xhigh_po_2p85 l=27.5$", netlist, re.M)


def test_untrimmed_string_of_no_units_is_refused(tmp_path):
    path = sizing_file(tmp_path, lambda data: data["resistor"]["strings"]["r4a"].update(units=0))
    with pytest.raises(NetlistError, match="resistor.strings.r4a.units must be a positive integer, not 0"):
        res_text(path)


@pytest.mark.parametrize("trim, message", [
    ("yes", "resistor.strings.r3.trim must be false, true (resistor.trim_length) or a length in um, not 'yes'"),
    (-2.0, "resistor.strings.r3.trim must be false, true (resistor.trim_length) or a length in um, not -2.0"),
    (0, "resistor.strings.r3.trim must be false, true (resistor.trim_length) or a length in um, not 0"),
    (None, "resistor.strings.r3.trim must be false, true (resistor.trim_length) or a length in um, not None"),
], ids=["text", "negative", "zero", "null"])
def test_garbled_own_trim_is_refused(tmp_path, trim, message):
    path = sizing_file(tmp_path, lambda data: own_trims(data, r3=trim))
    with pytest.raises(NetlistError) as caught:
        res_text(path)
    assert message in str(caught.value)


def test_unpaired_trim_is_refused(tmp_path):
    # the layout places trim segments in pairs about the middle slot, so a third one has no partner
    path = sizing_file(tmp_path, lambda data: data["resistor"]["strings"]["r3"].update(trim=14.5))
    with pytest.raises(NetlistError, match="resistor.strings must have trim segments in pairs, not on r2a, r2b, r3"):
        res_text(path)


def test_write_puts_the_arrays_and_subcells_beside_the_block(tmp_path):
    out = write(SIZING, tmp_path / "cells" / "bandgap.spice")
    assert out.read_text() == text(SIZING)
    assert (out.parent / "pnp_array.spice").read_text() == pnp_text(SIZING)
    assert (out.parent / "res_array.spice").read_text() == res_text(SIZING)
    for cell, netlist in subcell_texts(SIZING).items():
        assert (out.parent / f"{cell}.spice").read_text() == netlist


# the subcells of the layout

SUBCELLS = {"mirror": ("vdd vss vg va vb vtop vd vbn", {"m1", "m2", "m3", "m4", "mla", "mlb"}),
            "ota": ("vdd vss vg va vb vd vbn", {"mia", "mib", "mt", "mb"}),
            "ccomp": ("vdd vss vg", {"mc"}),
            "startup": ("vdd vss vg va ve2 vbn", {"ms", "msa", "mse", "msd", "mso", "mst", "mk"})}


def test_subcells_equal_the_hand_subcells_and_take_their_groups():
    texts = subcell_texts(SIZING)
    assert list(texts) == ["mirror", "ota", "ccomp", "startup"]
    for cell, netlist in texts.items():
        hand = (ROOT / "cells" / f"{cell}.spice").read_text()
        assert netlist.splitlines()[1:] == hand.splitlines()[1:], cell
        ports, groups = SUBCELLS[cell]
        assert f".subckt {cell} {ports}\n" in netlist
        assert {device[0].rpartition("_")[0][1:] for device in instances(netlist)} == groups


def test_block_instantiates_each_subcell_on_its_ports():
    top = {device[0]: device[1:3] for device in instances(text(SIZING))}
    for cell, (ports, _) in SUBCELLS.items():
        assert top[f"x{cell}"] == (tuple(ports.split()), cell)
    assert len(top) == 2 + len(SUBCELLS)


def test_inner_net_of_a_subcell_is_no_port(tmp_path):
    # vt reaches only the pair and the tail, and stays inside the ota; once the start-up senses it, it is a port
    assert " vt " not in subcell_texts(SIZING)["ota"].splitlines()[1] + " "
    path = sizing_file(tmp_path, set_key("msa", "gate", "vt"))
    assert subcell_texts(path)["ota"].splitlines()[1] == ".subckt ota vdd vss vg va vb vd vt vbn"
    assert subcell_texts(path)["startup"].splitlines()[1] == ".subckt startup vdd vss vg ve2 vt vbn"


def test_group_moved_to_another_subcell_moves_its_units(tmp_path):
    path = sizing_file(tmp_path, set_key("mk", "cell", "ccomp"))
    texts = subcell_texts(path)
    assert "xmk_1 vg su vss vss" in texts["ccomp"] and "xmk_1" not in texts["startup"]
    assert texts["ccomp"].splitlines()[1] == ".subckt ccomp vdd vss vg su"


def test_no_multipliers():
    for line in written(SIZING).splitlines():
        assert not re.search(r"\b(m|mult)\s*=", line, re.IGNORECASE), line


def test_first_line_names_the_sizing_file():
    netlist = text(SIZING)
    assert netlist.startswith(f"* generated by kaygap netlist from {SIZING}")
    assert ".subckt bandgap vdd vss vref\n" in netlist
    assert netlist.endswith(".ends bandgap\n")


def test_shortest_series_stack(tmp_path):
    path = sizing_file(tmp_path, lambda data: data["mos"]["ms"].update(count=2))
    stack = [device for device in instances(written(path)) if device[0].startswith("xms_")]
    assert stack == [("xms_1", ("ms1", "vbn", "vdd", "vdd"), "sky130_fd_pr__pfet_01v8", "0.5", "20"),
                     ("xms_2", ("su", "vbn", "ms1", "vdd"), "sky130_fd_pr__pfet_01v8", "0.5", "20")]


def test_small_sizes_are_written_in_full(tmp_path):
    path = sizing_file(tmp_path, lambda data: data["mos"]["mk"].update(w=0.42, l=0.15))
    assert "xmk_1 vg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" in written(path)


# refusals

def set_key(group, key, value):
    return lambda data: data["mos"][group].update({key: value})


def drop_key(group, key):
    return lambda data: data["mos"][group].pop(key)


@pytest.mark.parametrize("change, message", [
    (drop_key("m1", "l"), "no key mos.m1.l"),
    (set_key("m1", "count", 0), "mos.m1.count must be a positive integer"),
    (set_key("m1", "count", 1.5), "mos.m1.count must be a positive integer"),
    (set_key("m1", "count", True), "mos.m1.count must be a positive integer"),
    (set_key("m1", "w", -4), "mos.m1.w must be a positive finite number"),
    (set_key("m1", "w", 0), "mos.m1.w must be a positive finite number"),
    (set_key("m1", "w", "nan"), "mos.m1.w must be a positive finite number"),
    (set_key("m1", "device", "pfet_01v8_lvt"), "mos.m1.device must be a device name starting with sky130_fd_pr__"),
    (set_key("m1", "drain", "v a"), "mos.m1.drain must be a net name"),
    (set_key("m1", "gate", ""), "mos.m1.gate must be a net name"),
    (set_key("ms", "count", 1), "mos.ms.count must be 2 or more for a series stack"),
    (set_key("ms", "series", "yes"), "mos.ms.series must be true or false"),
    (set_key("mk", "drain", "ms2"), "mos.ms has an inner net ms2"),
    (lambda data: data["mos"].update(M9=copy.deepcopy(data["mos"]["mk"])), "mos.M9 must be a lower-case identifier"),
    (lambda data: data["cells"]["res"]["nets"].__setitem__(1, "v b"), "cells.res.nets[1] must be a net name"),
    (lambda data: data.pop("cells"), "no key cells"),
    (drop_key("m1", "cell"), "no key mos.m1.cell"),
    (set_key("m1", "cell", "Mirror"), "mos.m1.cell must be a lower-case identifier"),
    (set_key("m1", "cell", "res_array"), "mos.m1.cell names res_array, a cell that the writer draws apart"),
], ids=["missing_key", "count_0", "count_1.5", "count_true", "w_negative", "w_0", "w_string_nan", "device_prefix",
        "net_space", "net_empty", "series_count_1", "series_not_bool", "inner_net_taken", "group_name", "cell_net",
        "no_cells", "no_subcell", "subcell_name", "subcell_reserved"])
def test_refusal(tmp_path, change, message):
    path = sizing_file(tmp_path, change)
    error = refusal(path)
    assert message in error
    assert str(path) in error


def test_missing_file(tmp_path):
    error = refusal(tmp_path / "none.json")
    assert error == f"no sizing file at {tmp_path / 'none.json'}"


@pytest.mark.parametrize("source, message", [("{", "is not JSON"), ("[1, 2]", "does not hold a JSON object"),
                                             ('{"cells": {}, "cells": {}}', "key cells is given twice")],
                         ids=["garbled", "list", "twice"])
def test_unreadable_file(tmp_path, source, message):
    path = tmp_path / "sizing.json"
    path.write_text(source)
    error = refusal(path)
    assert message in error
    assert str(path) in error


def test_nan_literal(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text().replace('"w": 0.5,', '"w": NaN,', 1))
    assert "mos.ms.w must be a positive finite number, not nan" in refusal(path)


# command line

def kaygap(*arguments):
    return subprocess.run([sys.executable, "-m", "kaygap", "netlist", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_command_refuses_a_missing_file(tmp_path):
    result = kaygap("--sizing", str(tmp_path / "MISSING"), "--out", str(tmp_path / "bandgap.spice"))
    assert result.returncode == 1
    assert result.stderr.startswith("kaygap: no sizing file at")
    assert not (tmp_path / "bandgap.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "cells" / "bandgap.spice"
    result = kaygap("--sizing", str(SIZING), "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == text(SIZING)


# one operating point in ngspice

def test_generated_block_solves_at_1v8(tmp_path):
    log = block_operating_point(SIZING, tmp_path, "generated bandgap at tt, 1.8 V", ['echo "vref=$&v(vref)"'])
    found = re.findall(r"^vref=(\S+)$", log, re.M)
    assert len(found) == 1
    assert 0.45 < float(found[0]) < 0.52
