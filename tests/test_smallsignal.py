import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import SPICEINIT, bench_deck, block_cells, corner_header, ngspice, run_post
from kaygap import bounds as prediction_bounds
from kaygap.core import BOLTZMANN, KELVIN, Core, Point, PredictError, Tables, load_design, thermal_voltage
from kaygap.lookup import MosTable
from kaygap.pnp import load as load_pnp
from kaygap.predict import Predictor, largest, without_body
from kaygap.raw import read_raw
from kaygap.smallsignal import LOOP_FREQUENCIES, Model, Network, loop_gain, margins, rejection, supply_gain
from kaygap.store import TableError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

SIZING = ROOT / "design" / "bandgap_hand.json"


@pytest.fixture(scope="module")
def predictor(tables):
    return Predictor(load_design(SIZING), Tables(tables))


@pytest.fixture(scope="module")
def tt(predictor):
    return predictor.model("tt", "typical", 1.8, 27.0)


@pytest.fixture(scope="module")
def bounds():
    return prediction_bounds.load(ROOT / "signoff" / "prediction.bounds.toml")


# hand calculations

def two_pole(gm1=1e-3, r1=50e3, c1=32e-9, gm2=1e-3, r2=20e3, c2=80e-12):
    """An inverting transconductor into r1 and c1, broken at its output, and a second stage back to its input."""
    network = Network(["vin", "vg", "vg_amp"], "vdd", "vss")
    network.voltage_source("vg", "vg_amp")
    network.current("vg_amp", "vss", [(gm1, "vin", "vss")])
    network.conductance("vg", "vss", 1 / r1)
    network.capacitance("vg", "vss", c1)
    network.current("vss", "vin", [(gm2, "vg", "vss")])
    network.conductance("vin", "vss", 1 / r2)
    network.capacitance("vin", "vss", c2)
    return network


def two_pole_margin(gm1=1e-3, r1=50e3, c1=32e-9, gm2=1e-3, r2=20e3, c2=80e-12):
    dc = gm1 * r1 * gm2 * r2
    first, second = 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * c2)
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity, 20 * math.log10(dc)


def test_two_pole_loop_of_known_margin():
    margin, unity, dc_db = two_pole_margin()
    assert 50 < margin < 60
    found = margins(LOOP_FREQUENCIES, loop_gain(two_pole(), "vg_amp", "vg"))
    assert found[0] == pytest.approx(margin, abs=0.2)
    assert found[1] == pytest.approx(unity, rel=0.005)
    assert found[2] == pytest.approx(dc_db, abs=0.01)


def test_second_pole_nearer_takes_margin():
    margin, _, _ = two_pole_margin(c2=320e-12)
    assert margin < 40
    assert margins(LOOP_FREQUENCIES, loop_gain(two_pole(c2=320e-12), "vg_amp", "vg"))[0] == pytest.approx(margin, abs=0.2)


def test_positive_feedback_fails():
    with pytest.raises(PredictError, match="not negative"):
        margins(LOOP_FREQUENCIES, loop_gain(two_pole(gm2=-1e-3), "vg_amp", "vg"))


def test_loop_that_never_crosses_fails():
    with pytest.raises(PredictError, match="never crosses"):
        margins(LOOP_FREQUENCIES, loop_gain(two_pole(gm2=1e-8), "vg_amp", "vg"))


def test_loop_without_its_probe_fails():
    with pytest.raises(PredictError, match="no probe"):
        loop_gain(two_pole(), "vin", "vg")


# crossings at sqrt(6), sqrt(20) and sqrt(30) Hz, the first with phase a and the other two with phase b
@pytest.mark.parametrize("phases, frequency", [((-120.0, -150.0), math.sqrt(20)), ((-150.0, -120.0), math.sqrt(6))])
def test_worst_crossing_in_both_orders(phases, frequency):
    a, b = phases
    frequencies = np.arange(1.0, 8.0)
    magnitudes = np.array([10.0, 10.0, 0.1, 0.1, 10.0, 0.1, 0.01])
    angles = np.radians([0.0, a, a, b, b, b, b])
    margin, found, _ = margins(frequencies, magnitudes * np.exp(1j * angles))
    assert margin == pytest.approx(30.0)
    assert found == pytest.approx(frequency, rel=1e-9)


def known_loop(gm_b=1e-3, capacitance=1e-6 / (2 * math.pi * 100)):
    """A node fed from the supply through 1 uS and held by a loop of DC gain 100 with its pole at 100 Hz."""
    network = Network(["out", "x"], "vdd", "vss")
    network.conductance("out", "vdd", 1e-6)
    network.conductance("out", "vss", 99e-6)
    network.current("x", "vss", [(1e-5, "out", "vss")])
    network.conductance("x", "vss", 1e-6)
    network.capacitance("x", "vss", capacitance)
    network.current("vss", "out", [(gm_b, "x", "vss")])
    return network


def test_psrr_of_a_loop_with_known_gain():
    # 0.01 of the supply reaches out without the loop, and the loop divides it by 1 + 100 / (1 + jf/100 Hz)
    assert rejection(supply_gain(known_loop(gm_b=0.0), "out", 1e3)) == pytest.approx(40.0, abs=1e-6)
    loop_at_1k = 100 / (1 + 1j * 1e3 / 100)
    assert rejection(supply_gain(known_loop(), "out", 1e3)) == pytest.approx(40 + 20 * math.log10(abs(1 + loop_at_1k)),
                                                                            abs=0.01)
    assert rejection(supply_gain(known_loop(), "out", 1e-3)) == pytest.approx(40 + 20 * math.log10(101), abs=0.01)


def test_supply_that_never_reaches_the_output_fails():
    network = Network(["out"], "vdd", "vss")
    network.conductance("out", "vss", 1e-6)
    with pytest.raises(PredictError, match="no supply signal"):
        rejection(supply_gain(network, "out", 1e3))


def test_resistor_noise_at_its_node():
    # 4kTR of 100 kohm at 27 C is 40.7 nV/rtHz
    network = Network(["out"], "vdd", "vss")
    network.conductance("out", "vss", 1e-5)
    network.noise_current("r", "out", "vss", 4 * BOLTZMANN * (27 + KELVIN) * 1e-5)
    assert math.sqrt(network.output_noise(1e4, "out")["r"]) * 1e9 == pytest.approx(40.71, abs=0.01)


def test_floating_node_fails():
    network = Network(["out", "lost"], "vdd", "vss")
    network.conductance("out", "vss", 1e-5)
    with pytest.raises(PredictError, match="singular"):
        network.solve([1e3], supply=1.0)


# A current into node B reaches the top of R4 with R4 ZB/(ZB - ZA), into node A with R4 ZA/(ZB - ZA), where
# ZA = R2 || re and ZB = R2 || (R3 + re): 1.375 and 0.375 with the values of the hand calculation.
def test_node_gains_against_the_hand_core(tt):
    r2, r3, r4, iq = 255.09e3, 40.18e3, 140.63e3, 2.071e-6
    re = thermal_voltage(27) / iq
    node_a = 1 / (1 / r2 + 1 / re)
    node_b = 1 / (1 / r2 + 1 / (r3 + re))
    into_b, into_a = -node_b / (node_b - node_a), node_a / (node_b - node_a)
    assert (into_b, into_a) == pytest.approx((-1.375, 0.375), abs=0.005)
    assert tt.transimpedance("vb", "vtop").real / r4 == pytest.approx(into_b, rel=0.03)
    assert tt.transimpedance("va", "vtop").real / r4 == pytest.approx(into_a, rel=0.03)
    assert tt.transimpedance("vb").real / r4 == pytest.approx(into_b * 5 / 7, rel=0.03)
    assert tt.transimpedance("vtop", "vtop").real == pytest.approx(r4, rel=0.01)


# ZA = R2 || re and ZB = R2 || (R3 + re) with the values of the hand calculation: 11.91 and 43.66 kohm
def test_node_impedances_against_the_hand_core(tt):
    r2, r3, iq = 255.09e3, 40.18e3, 2.071e-6
    re = thermal_voltage(27) / iq
    before = tt.loop()
    assert tt.node_impedance("va").real == pytest.approx(1 / (1 / r2 + 1 / re), rel=0.03)
    assert tt.node_impedance("vb").real == pytest.approx(1 / (1 / r2 + 1 / (r3 + re)), rel=0.03)

    # the loop is closed again afterwards
    assert len(tt.network.sources) == 1
    assert tt.loop() == before


# the hand table of the architecture's budgets gives about 245 nV/rtHz at the top of R4 at tt, 27 C, before
# the flicker noise of the MOS devices
def test_noise_sum_against_the_hand_table(tt):
    _, sources = tt.noise(output="vtop")
    kept = [value for source, value in sources.items() if not (source.startswith("m") and source.endswith("flicker"))]
    assert math.sqrt(sum(value ** 2 for value in kept)) == pytest.approx(245, rel=0.20)


def test_emitter_resistance_near_vt_over_iq(tt):
    for name in ("q1", "q2"):
        values = tt.values[name]
        assert values["re"] * values["current"] / thermal_voltage(27) == pytest.approx(1.0, abs=0.05)


def test_string_noise_in_each_view(predictor, tt):
    kt = BOLTZMANN * (27 + KELVIN)
    densities = {name: density for name, _, _, density in tt.network.noise}
    card = predictor.model("tt", "typical", 1.8, 27.0, "card")
    card_densities = {name: density for name, _, _, density in card.network.noise}
    for name in ("r2a", "r3", "r4b"):
        values, card_values = tt.values[name], card.values[name]
        assert densities[f"{name} heads"] == pytest.approx(4 * kt * values["heads"] / values["resistance"] ** 2)
        assert densities[f"{name} body"] == pytest.approx(4 * kt / values["body"])
        assert card_densities[f"{name} heads"] + card_densities[f"{name} body"] == pytest.approx(
            4 * kt / card_values["resistance"])


def test_noise_without_the_bodies(tt):
    total, sources = tt.noise()
    bare = without_body(sources)
    bodies = math.sqrt(sum(value ** 2 for source, value in sources.items() if source.endswith(" body")))
    assert bare < total
    assert math.hypot(bare, bodies) == pytest.approx(total)


@pytest.mark.parametrize("sources, first", [({"q1 flicker": 90.0, "m2 thermal": 85.0, "r3 body": 60.0, "m3 thermal": 50.0},
                                             "q1 flicker"),
                                            ({"m3 thermal": 50.0, "r3 body": 60.0, "m2 thermal": 85.0, "q1 flicker": 80.0},
                                             "m2 thermal")])
def test_largest_sources_in_both_orders(sources, first):
    found = largest(sources)
    assert len(found) == 3 and found[0][0] == first
    assert "m3 thermal" not in dict(found)


# missing inputs

def test_unit_table_without_cdg_fails(tables, tmp_path):
    path = tables / "units" / "nfet_01v8_lvt_w20_l6.npz"
    with np.load(path, allow_pickle=False) as data:
        arrays = {name: data[name] for name in data.files if name != "cdg"}
    broken = tmp_path / path.name
    np.savez(broken, **arrays)
    with pytest.raises(TableError, match="cdg"):
        MosTable.load(broken)


def test_pnp_table_without_emitter_noise_fails(tables, tmp_path):
    path = tables / "pnp.npz"
    with np.load(path, allow_pickle=False) as data:
        arrays = {name: data[name] for name in data.files if name != "noise_10k"}
    broken = tmp_path / path.name
    np.savez(broken, **arrays)
    with pytest.raises(TableError, match="noise_10k"):
        load_pnp(broken)


def test_sizing_without_a_net_fails(predictor, tmp_path):
    design = dict(predictor.design, nets={key: value for key, value in predictor.design["nets"].items()
                                          if key != "amplifier_diode"})
    core = Core(design, predictor.tables)
    point = Point("tt", "typical", 1.8, 27.0)
    with pytest.raises(PredictError, match="amplifier_diode"):
        Model(core, core.solve(point), point)


def test_sizing_without_a_start_up_group_fails(predictor):
    design = dict(predictor.design, mos={key: value for key, value in predictor.design["mos"].items() if key != "mso"})
    core = Core(design, predictor.tables)
    point = Point("tt", "typical", 1.8, 27.0)
    with pytest.raises(PredictError, match="start-up group mso"):
        Model(core, core.solve(point), point)


def test_noise_at_a_driven_output_fails(tt):
    with pytest.raises(PredictError, match="driven"):
        tt.noise(output="vdd")


# second simulations: signoff run signoff/bandgap.toml on the schematic at 685870d (noise, card, psrr and loop
# benches), and benches run here off the locked corners; each is held to the tolerance written here and to its
# bound in signoff/prediction.bounds.toml

def test_noise_at_tt_against_the_noise_bench(predictor, bounds):
    for temp, simulated in ((-40, 196.545), (27, 208.497), (125, 232.879)):
        predicted = predictor.small_signal("tt", "typical", 1.8, temp)[0]["noise"]
        assert predicted == pytest.approx(simulated, rel=0.03), temp
        assert bounds["noise"].agrees(predicted, simulated)


def test_card_noise_at_tt_against_the_card_bench(predictor, bounds):
    for temp, simulated in ((-40, 212.349), (125, 205.762)):
        predicted = predictor.small_signal("tt", "typical", 1.8, temp)[0]["noise_card"]
        assert predicted == pytest.approx(simulated, rel=0.03), temp
        assert bounds["noise"].agrees(predicted, simulated)


def test_psrr_at_tt_against_the_psrr_bench(predictor, bounds):
    for temp, simulated in ((-40, 72.592), (27, 101.991), (125, 69.344)):
        predicted = predictor.small_signal("tt", "typical", 1.8, temp)[0]["psrr"]
        assert bounds["psrr"].agrees(predicted, simulated), temp


# the psrr bench at tt, 27 C gave vref/vdd of +6.672e-6 V/V at 10 Hz and 6.397e-6 - 4.722e-6j at 1 kHz; the slope
# passes through zero near 27 C, so its sign is held as well as the decibels
def test_signed_supply_gain_at_tt_against_the_psrr_bench(tt):
    assert tt.supply_gain(10.0).real == pytest.approx(6.672e-6, abs=2e-6)
    gain = tt.supply_gain()
    assert gain.real == pytest.approx(6.397e-6, abs=2e-6)
    assert gain.imag == pytest.approx(-4.722e-6, abs=0.5e-6)


def test_phase_margin_at_tt_against_the_loop_bench(predictor, bounds):
    # pm_deg, ugf_khz and dc_gain_db of the loop bench
    for temp, margin, crossing, gain in ((-40, 58.280, 259.4, 43.555), (27, 63.023, 197.1, 42.933),
                                         (125, 68.098, 136.3, 41.294)):
        figures = predictor.small_signal("tt", "typical", 1.8, temp)[0]
        assert figures["phase_margin"] == pytest.approx(margin, abs=3.0), temp
        assert bounds["phase_margin"].agrees(figures["phase_margin"], margin)
        assert figures["crossing"] == pytest.approx(crossing, rel=0.03)
        assert figures["loop_gain_dc"] == pytest.approx(gain, abs=0.5)


# off the locked corners: fs with res and cap high at 1.98 V and 125 C

OFF = {"process": "fs", "res": "high", "vdd": 1.98, "temp": 125}


@pytest.fixture(scope="module")
def off_corner(predictor):
    return predictor.small_signal(OFF["process"], OFF["res"], OFF["vdd"], OFF["temp"])[0]


def off_header():
    return corner_header(OFF["process"], res=OFF["res"], cap=OFF["res"], temp=OFF["temp"], vdd=OFF["vdd"])


@pytest.mark.parametrize("bench, figure, printed", [("noise", "noise", "vn_10k"), ("psrr", "psrr", "psrr_1k")])
def test_off_the_corners_against_a_bench(off_corner, bounds, tmp_path, bench, figure, printed):
    deck = bench_deck(tmp_path, bench, off_header(), block_cells())
    code, log = ngspice(tmp_path, deck, timeout=600)
    assert code == 0, log
    result = run_post(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    simulated = float(re.fullmatch(rf"{printed} = (\S+)\n", result.stdout).group(1))
    assert bounds[figure].agrees(off_corner[figure], simulated), (off_corner[figure], simulated)
    if figure == "noise":
        assert off_corner[figure] == pytest.approx(simulated, rel=0.03)


def test_loop_off_the_corners_against_the_loop_bench(off_corner, bounds, tmp_path, monkeypatch, capsys):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    (tmp_path / "header.spice").write_text(off_header())
    (tmp_path / "cells.spice").write_text(block_cells())
    code = loop.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path / "run"), "--design", str(SIZING)])
    out = capsys.readouterr().out
    assert code == 0, out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    assert bounds["phase_margin"].agrees(off_corner["phase_margin"], float(figures["pm_deg"]))
    assert off_corner["crossing"] == pytest.approx(float(figures["ugf_khz"]), rel=0.03)


# the noise bench without its injectors, where the bodies are noiseless as ngspice makes them
def test_noise_without_bodies_against_a_bench_without_injectors(predictor, bounds, tmp_path):
    deck = bench_deck(tmp_path, "noise", corner_header("tt"), block_cells())
    bare = "\n".join(line for line in deck.splitlines() if line != ".include body_noise.spice") + "\n"
    assert bare.count("\n") < deck.count("\n")
    code, log = ngspice(tmp_path, bare, timeout=600)
    assert code == 0, log
    result = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    simulated = float(re.fullmatch(r"vn_10k = (\S+)\n", result.stdout).group(1))
    figures = predictor.small_signal("tt", "typical", 1.8, 27.0)[0]
    assert figures["noise_without_body"] == pytest.approx(simulated, rel=0.03)
    assert bounds["noise"].agrees(figures["noise_without_body"], simulated)
    assert figures["noise"] > simulated * 1.05


# The sources of a .noise run of the noise bench at tt, 27 C, each summed in power over the units of its group: a
# gain taken from the wrong node (a current into node A reaches vref with 0.38 R4, into node B with 1.38 R4) moves
# a source by a factor of 3.6.
CONTRIBUTIONS = {"q1 flicker": r"onoise_q\.xdut\.xpnp\.xq1\.\S+_1overf",
                 "q2 flicker": r"onoise_q\.xdut\.xpnp\.xq2_\d+\.\S+_1overf",
                 "m1 thermal": r"onoise\.m\.xdut\.xmirror\.xm1_\d+\.\S+\.id",
                 "m2 thermal": r"onoise\.m\.xdut\.xmirror\.xm2_\d+\.\S+\.id",
                 "m3 thermal": r"onoise\.m\.xdut\.xmirror\.xm3_\d+\.\S+\.id",
                 "mia thermal": r"onoise\.m\.xdut\.xota\.xmia_\d+\.\S+\.id",
                 "r3 body": r"onoise_r\.xbody_r3\.rbody", "r2b body": r"onoise_r\.xbody_r2b\.rbody"}


def test_noise_sources_at_tt_against_a_noise_run(tt, tmp_path):
    deck = bench_deck(tmp_path, "noise", corner_header("tt"), block_cells())
    deck = deck[:deck.index(".control")] + (".control\nnoise v(vref) vsup lin 1 10k 10k 1\nsetplot noise1\n"
                                            "write contributions.raw all\n.endc\n.end\n")
    code, log = ngspice(tmp_path, deck, timeout=600)
    assert code == 0, log
    plot = read_raw(tmp_path / "contributions.raw")[0]
    _, sources = tt.noise()
    for source, pattern in CONTRIBUTIONS.items():
        names = [name for name in plot.vectors if re.fullmatch(pattern, name)]
        assert names, source
        simulated = math.sqrt(sum(float(plot[name].real[0]) ** 2 for name in names)) * 1e9
        assert sources[source] == pytest.approx(simulated, rel=0.05), source
