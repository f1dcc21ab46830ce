"""Chain noise and offset figures, by hand on synthetic stages and against ngspice on the sizing."""

import copy
import json
import math
import statistics
from pathlib import Path

import pytest

from epitas import operating_point as op
from epitas import spec as specification
from epitas import spice
from epitas.netlist import render
from epitas.sizing import chain
from epitas.sizing.comparator import stage_nets
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sizing" / "cfd.json"
CELL = ROOT / "cells" / "cfd_comparator.spice"
NAME = "cfd_comparator"
ROOM = {"name": "tt", "temp": 27.0}
KT4 = 4 * chain.BOLTZMANN * (27.0 + chain.ZERO_CELSIUS)

# At 50 MHz, a fifth of the chain's bandwidth, the flicker noise of the stage-1 pair still adds
# about 2 % to the density (4 % at 20 MHz), and ngspice comes out 3 % above the white figure.
# 5 % fails a missing stage-1 load term, which takes 12 % off, and any factor of 2.
FREQUENCY = "50meg"
NOISE_TOLERANCE = 0.05

# The sigma of 40 samples lies between 0.66 and 1.36 times the true one at the 0.1 and 99.9
# percentiles (chi-square, 39 degrees of freedom). The terms that the figure leaves out only
# add, and 400 samples came out 1.19 times above it, so the upper end is 1.36 x 1.19. A
# factor of 2 in the figure fails either way.
SAMPLES = 40
SAMPLE_RANGE = (0.66, 1.6)


# Synthetic stages

def prediction(gm=1e-3, gds=1e-5, sid=2e-24, ids=1e-4):
    return {"vgs": 1.0, "vds": 1.0, "vsb": 1.0, "gm": gm, "gds": gds, "sid": sid, "ids": ids}


def synthetic(units=(2, 1, 1), load=1e4, **values):
    """A chain of one stage per entry of units, each side of a stage alike."""
    devices = []
    for index, count in enumerate(units, 1):
        for letter, gate, drain in zip("ab", stage_nets(index - 1) if index > 1 else
                                       ("inp", "inn"), stage_nets(index)):
            for unit in range(count):
                share = {key: value / count for key, value in prediction(**values).items()
                         if key in chain.QUANTITIES}
                devices.append({"name": f"m{letter}{index}{unit}", "kind": "nmos",
                                "group": f"m{letter}{index}", "d": drain, "g": gate,
                                "s": f"t{index}", "b": "vss", "w": 4.0, "l": 0.5, "ng": 1,
                                "prediction": {**prediction(), **share}})
            for unit in (1, 2):
                devices.append({"name": f"r{drain}{unit}", "kind": "resistor",
                                "group": f"r{drain}", "w": 0.5, "l": 10.0, "r_ohm": load / 2})
    return {"devices": devices, "design": {"chain": [{} for _ in units]}}


def devices(cell, group):
    return [item for item in cell["devices"] if item.get("group") == group]


def scale(cell, group, quantity, factor):
    for item in devices(cell, group):
        item["prediction"][quantity] *= factor


# By hand

def test_one_stage_noise_by_hand():
    figures = chain.noise(synthetic(units=(2,)), ROOM, 5)
    expected = math.sqrt(2 * (2e-24 + KT4 / 1e4)) / 1e-3
    assert figures["noise_nv_rthz_comparator"] == pytest.approx(expected * 1e9, rel=1e-9)
    assert figures["noise_nv_rthz_zcd"] == pytest.approx(expected * 1e9 / 5, rel=1e-9)


def test_load_unit_sigma_by_hand():
    ohms, sigma = chain.unit_sigma({"name": "r", "r_ohm": 5000.0, "w": 0.5, "l": 10.0})
    assert ohms == 5000.0
    assert sigma == pytest.approx(0.0089236, rel=1e-4)


def test_one_stage_offset_by_hand():
    figures = chain.offset(synthetic(units=(2,)), 5)
    threshold = 7.0 ** 2 * 2 / (2 * 4.0 * 0.5)
    load = 2 * (100.0 * 0.0089236 / math.sqrt(2)) ** 2
    assert figures["offset_mv_comparator"] == pytest.approx(math.sqrt(threshold + load), rel=1e-4)
    assert figures["offset_mv_zcd"] == pytest.approx(math.sqrt(threshold + load) / 5, rel=1e-4)


def test_later_stages_divided_by_the_gain_ahead():
    cell = synthetic()
    gain = 1e-3 / (1 / 1e4 + 1e-5)
    alone = chain.noise(synthetic(units=(1,)), ROOM, 5)["noise_nv_rthz_comparator"]
    figures = chain.noise(cell, ROOM, 5)
    assert figures["noise_nv_rthz_stage2"] == pytest.approx(alone / gain, rel=1e-9)
    assert figures["noise_nv_rthz_stage3"] == pytest.approx(alone / gain ** 2, rel=1e-9)
    assert figures["chain_gain"] == pytest.approx(gain ** 3, rel=1e-9)


def test_noise_halves_when_gm_doubles():
    cell = synthetic()
    before = chain.noise(cell, ROOM, 5)
    for letter in "ab":
        scale(cell, f"m{letter}1", "gm", 2)
    after = chain.noise(cell, ROOM, 5)
    for figure in ("noise_nv_rthz_stage1", "noise_nv_rthz_stage2", "noise_nv_rthz_comparator"):
        assert after[figure] == pytest.approx(before[figure] / 2, rel=1e-9)


def test_offset_behind_stage1_halves_when_its_gm_doubles():
    cell = synthetic()
    before = chain.offset(cell, 5)
    for letter in "ab":
        scale(cell, f"m{letter}1", "gm", 2)
    after = chain.offset(cell, 5)
    for figure in ("offset_mv_stage2", "offset_mv_stage3"):
        assert after[figure] == pytest.approx(before[figure] / 2, rel=1e-9)
    assert after["offset_mv_stage1"] < before["offset_mv_stage1"]


@pytest.mark.parametrize("quantity", ["gm", "sid", "ids"])
def test_unequal_sides_in_either_order(quantity):
    figures = []
    for letter in "ab":
        cell = synthetic()
        scale(cell, f"m{letter}1", quantity, 1.7)
        figures.append({**chain.noise(cell, ROOM, 5), **chain.offset(cell, 5)})
    assert figures[0] == pytest.approx(figures[1], rel=1e-12)
    assert figures[0] != pytest.approx({**chain.noise(synthetic(), ROOM, 5),
                                        **chain.offset(synthetic(), 5)}, rel=1e-6)


def test_load_noise_follows_the_corner_temperature():
    cell = synthetic(units=(2,), sid=0.0)
    room = chain.noise(cell, ROOM, 5)["noise_nv_rthz_comparator"]
    hot = chain.noise(cell, {"name": "hot", "temp": 120.0}, 5)["noise_nv_rthz_comparator"]
    assert hot / room == pytest.approx(math.sqrt((120 + 273.15) / (27 + 273.15)), rel=1e-9)


# Missing or garbled input

@pytest.mark.parametrize("group", ["ma1", "mb2"])
def test_missing_stage_devices_fail(group):
    cell = synthetic()
    cell["devices"] = [item for item in cell["devices"] if item.get("group") != group]
    with pytest.raises(chain.ChainError, match=f"no {group} devices"):
        chain.noise(cell, ROOM, 5)


@pytest.mark.parametrize("change, message", [
    (lambda item: item.update(prediction=None), "has no prediction"),
    (lambda item: item.update(prediction={"outside": {"reason": "vds = 0.01 V"}}), "outside"),
    (lambda item: item["prediction"].pop("sid"), "sid: expected a number"),
    (lambda item: item["prediction"].update(gm="0.5m"), "gm: expected a number"),
    (lambda item: item["prediction"].update(gds=math.nan), "gds: expected a finite number"),
    (lambda item: item["prediction"].update(ids=-1e-5), "ids: expected a finite number"),
])
def test_missing_or_garbled_prediction_fails(change, message):
    cell = synthetic()
    change(devices(cell, "mb1")[1])
    for figures in (lambda: chain.noise(cell, ROOM, 5), lambda: chain.offset(cell, 5)):
        with pytest.raises(chain.ChainError, match=message):
            figures()


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.update(devices=[item for item in cell["devices"]
                                       if item.get("group") != "rc2b"]), "no load units on c2b"),
    (lambda cell: devices(cell, "rc1a")[0].update(r_ohm=None), "r_ohm: expected a number"),
    (lambda cell: devices(cell, "rc1a")[0].update(r_ohm=100.0), "below its own heads"),
])
def test_missing_or_garbled_load_fails(change, message):
    cell = synthetic()
    change(cell)
    with pytest.raises(chain.ChainError, match=message):
        chain.offset(cell, 5)


def test_stage_without_gain_fails():
    cell = synthetic()
    for letter in "ab":
        scale(cell, f"m{letter}2", "gm", 0.0)
    with pytest.raises(chain.ChainError, match="chain stage 2: ma2 has a gm of 0"):
        chain.noise(cell, ROOM, 5)


@pytest.mark.parametrize("gain", [0, -5, "five", None, math.inf])
def test_zcd_gain_of_zero_or_garbled_fails(gain):
    with pytest.raises(SpecError, match="zcd_gain must be a positive number"):
        chain.noise(synthetic(), ROOM, gain)
    with pytest.raises(SpecError, match="zcd_gain must be a positive number"):
        chain.offset(synthetic(), gain)


@pytest.mark.parametrize("design", [{}, {"chain": []}, {"chain": "three"}])
def test_sizing_without_chain_fails(design):
    cell = synthetic()
    cell["design"] = design
    with pytest.raises(chain.ChainError, match="no chain stages"):
        chain.offset(cell, 5)


@pytest.mark.parametrize("corner", [{"name": "tt"}, {"name": "tt", "temp": "27"}])
def test_corner_without_temperature_fails(corner):
    with pytest.raises(chain.ChainError, match="corner tt temp"):
        chain.noise(synthetic(), corner, 5)


# Against ngspice at the sizing corner

@pytest.fixture(scope="module")
def sized():
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    if not CELL.exists():
        pytest.fail(f"{CELL} is missing: run make cells first")
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    cell = json.loads(SIZING.read_text())["cells"][NAME]
    return spec, cell, op.corner_of(spec, NAME, cell)


def bench(cell, corner, libraries, netlist, control):
    """The cell at its rest point with inp and inn split from one differential source vin."""
    sources = op.sources(NAME, cell)
    assert sources["inp"] == sources["inn"], "the rest point has unequal inputs"
    lines = [f"* {NAME} chain at {corner['name']}", libraries, f".temp {corner['temp']:g}",
             f".include {netlist}"]
    for port, (unit, value) in sources.items():
        if port in ("inp", "inn"):
            continue
        lines.append(f"v{port} {port} 0 {value:.9g}" if unit == "v" else
                     f"i{port} 0 {port} {value:.9g}u")
    lines += [f"vcm cm 0 {sources['inp'][1]:.9g}", "vin d 0 dc 0 ac 1",
              "ep inp cm d 0 0.5", "en inn cm d 0 -0.5",
              f"xdut {' '.join(cell['ports'])} {NAME}", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def test_noise_density_against_ngspice(sized, tmp_path):
    spec, cell, corner = sized
    low, high = stage_nets(len(cell["design"]["chain"]))
    libraries = spice.corner_libs(corner["process"], corner["res"], corner["cap"])
    control = [f"noise v(xdut.{high}, xdut.{low}) vin lin 1 {FREQUENCY} {FREQUENCY}",
               "setplot noise1", "print inoise_spectrum", "print onoise_spectrum"]
    deck = bench(cell, corner, libraries, CELL.name, control)
    result = spice.run(deck, tmp_path, name="noise", files=[CELL],
                       figures=["inoise_spectrum", "onoise_spectrum"])
    simulated = result.figures["inoise_spectrum"] * 1e9
    figures = chain.noise(cell, corner, spec.budgets["zcd_gain"])
    gain = result.figures["onoise_spectrum"] / result.figures["inoise_spectrum"]
    assert figures["noise_nv_rthz_comparator"] == pytest.approx(simulated, rel=NOISE_TOLERANCE), (
        f"{FREQUENCY}Hz: ngspice {simulated:.3f} nV/rtHz at a gain of {gain:.1f}, the chain "
        f"{figures['noise_nv_rthz_comparator']:.3f} nV/rtHz at {figures['chain_gain']:.1f}")


def test_offset_against_mismatch_samples(sized, tmp_path):
    spec, cell, corner = sized
    low, high = stage_nets(len(cell["design"]["chain"]))
    alone = copy.deepcopy(cell)
    alone["devices"] = [item for item in cell["devices"]
                        if item["block"] == "bias" or item["block"].startswith("stage")]
    (tmp_path / "chain.spice").write_text(render(NAME, alone))
    libraries = spice.corner_libs(corner["process"], f"{corner['res']}_mismatch", corner["cap"],
                                  mismatch=True)

    # mc_source draws every instance afresh from the seed; unlet makes a failed crossing fail
    # the run instead of repeating the last sample
    control = [f"setseed {spice.SEED}", "let index = 0", f"while index < {SAMPLES}",
               "mc_source", "dc vin -20m 20m 0.5m",
               f"let difference = v(xdut.{high}) - v(xdut.{low})", "unlet crossing",
               "meas dc crossing find v(d) when difference=0",
               "echo offset_$&index = $&crossing", "let index = index + 1", "end"]
    deck = bench(alone, corner, libraries, "chain.spice", control)
    names = [f"offset_{index}" for index in range(SAMPLES)]
    result = spice.run(deck, tmp_path, name="offset", figures=names)
    sampled = statistics.stdev(result.figures[name] for name in names) * 1e3
    figure = chain.offset(cell, spec.budgets["zcd_gain"])["offset_mv_comparator"]
    low_end, high_end = SAMPLE_RANGE
    assert low_end <= sampled / figure <= high_end, (
        f"{SAMPLES} samples give {sampled:.2f} mV, the chain {figure:.2f} mV")
