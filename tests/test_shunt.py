import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from epitas import characterise, spice
from epitas import spec as specification
from test_walk import NAMES, corners_module

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("delay_slow_ns", "delay_fast_ns", "delay_spread_ps")
LIMIT_PS = 1.0
SHUNTS = (1e15, 1e16)
TO_PS = {"ns": 1e3, "ps": 1.0}


def shunt_deck(corner, netlist, settings, rshunt):
    """The delay bench at one corner, under KLU and the given rshunt."""
    options = f".option klu rshunt={rshunt:g}"
    return "\n".join([
        characterise.corner_header(corner, f"{characterise.CELL} bench, rshunt={rshunt:g}",
                                   options=options),
        f".include {netlist}",
        *characterise.bench_body(characterise.BENCH, settings),
        ".end",
    ])


def largest_move(first, second, names=FIGURES):
    """The figure that moves most between two runs, and by how many ps."""
    worst = None
    for name in names:
        unit = name.rsplit("_", 1)[-1]
        if unit not in TO_PS:
            raise ValueError(f"{name}: the name ends in neither _ns nor _ps")
        values = (first.get(name), second.get(name))
        if any(value is None or not math.isfinite(value) for value in values):
            raise ValueError(f"{name}: {values[0]} and {values[1]}")
        move = abs(values[0] - values[1]) * TO_PS[unit]
        if worst is None or move > worst[1]:
            worst = (name, move)
    if worst is None:
        raise ValueError("no figures to compare")
    return worst


# Comparison

RUN = {"delay_slow_ns": 3.86631, "delay_fast_ns": 3.72545, "delay_spread_ps": 140.86}


def moved(changes):
    other = dict(RUN)
    for name, change in changes.items():
        other[name] += change
    return other


def test_move_just_under_the_limit_passes_and_just_over_fails():
    assert largest_move(RUN, moved({"delay_fast_ns": 0.00099}))[1] < LIMIT_PS
    assert largest_move(RUN, moved({"delay_fast_ns": 0.00101}))[1] >= LIMIT_PS
    assert largest_move(RUN, moved({"delay_spread_ps": 0.99}))[1] < LIMIT_PS
    assert largest_move(RUN, moved({"delay_spread_ps": 1.01}))[1] >= LIMIT_PS


@pytest.mark.parametrize("changes, name", [
    ({"delay_slow_ns": 0.0008, "delay_spread_ps": 1.2}, "delay_spread_ps"),
    ({"delay_slow_ns": 0.0012, "delay_spread_ps": 0.8}, "delay_slow_ns"),
    ({"delay_slow_ns": -0.0008, "delay_fast_ns": -0.002}, "delay_fast_ns"),
])
def test_largest_move_in_either_order(changes, name):
    other = moved(changes)
    forward, backward = largest_move(RUN, other), largest_move(other, RUN)
    assert forward[0] == backward[0] == name
    assert forward[1] == pytest.approx(backward[1], rel=1e-12)
    assert forward[1] == pytest.approx(max(abs(value) * TO_PS[key.rsplit("_", 1)[-1]]
                                           for key, value in changes.items()), rel=1e-9)


@pytest.mark.parametrize("first, second, names, message", [
    (RUN, {"delay_slow_ns": 3.86, "delay_fast_ns": 3.72}, FIGURES, "delay_spread_ps"),
    (RUN, {**RUN, "delay_fast_ns": math.nan}, FIGURES, "delay_fast_ns"),
    ({**RUN, "delay_slow_ns": math.inf}, RUN, FIGURES, "delay_slow_ns"),
    (RUN, RUN, ("supply_ua",), "neither"),
    (RUN, RUN, (), "no figures"),
])
def test_missing_or_garbled_figures_fail(first, second, names, message):
    with pytest.raises(ValueError, match=message):
        largest_move(first, second, names)


# Deck

TT = {"name": "tt", "process": "tt", "res": "typ", "cap": "typ", "vdd": 3.3, "temp": 27.0}


@pytest.fixture(scope="module")
def settings():
    return characterise.bench_settings(specification.load(ROOT / "spec" / "cfd.yaml"))


def test_deck_holds_the_corner_the_solver_and_the_whole_bench(settings):
    deck = shunt_deck(TT, "cell.spice", settings, 1e16)
    assert ".option klu rshunt=1e+16\n" in deck
    assert ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ" in deck
    assert ".temp 27.0\n.param vdd=3.3\n.include cell.spice\n" in deck
    body = characterise.BENCH.read_text().rstrip().splitlines()[1:-1]
    assert "\n".join(body) in deck
    assert deck.count("\n.end") == 1 and deck.endswith(".end")


# Extracted comparator at tt

@pytest.fixture(scope="module")
def shunted_runs(settings, tmp_path_factory):
    netlist = characterise.extracted_netlist()
    limits = specification.load_limits(ROOT / "signoff" / "cfd.limits.toml")
    corner = next(corner for corner in specification.corners(limits) if corner["name"] == "tt")
    folder = tmp_path_factory.mktemp("shunt")

    def run(rshunt):
        deck = shunt_deck(corner, netlist, settings, rshunt)
        return spice.run(deck, folder / f"{rshunt:g}", name="comparator", figures=FIGURES).figures

    with ThreadPoolExecutor(max_workers=len(SHUNTS)) as pool:
        return dict(zip(SHUNTS, pool.map(run, SHUNTS)))


def test_figures_do_not_follow_the_shunt(shunted_runs):
    name, move = largest_move(*shunted_runs.values())
    assert move < LIMIT_PS, f"{name} moved by {move:.2f} ps between rshunt {SHUNTS[0]:g} and {SHUNTS[1]:g}"


# Walk bench on the schematic cells at tt

WALK_FIGURES = tuple(f"delay_{name}_ns" for name in NAMES)


@pytest.fixture(scope="module")
def walk_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("walk_shunt")
    deck = corners_module().schematic_deck("tt", "typ", "typ", 27, 3.3, 0.5,
                                           "walk bench on the schematic cells")
    assert "rshunt=1e15" in deck

    def run(rshunt):
        text = deck.replace("rshunt=1e15", f"rshunt={rshunt:g}")
        return spice.run(text, folder / f"{rshunt:g}", name="walk", figures=WALK_FIGURES).figures

    with ThreadPoolExecutor(max_workers=len(SHUNTS)) as pool:
        return dict(zip(SHUNTS, pool.map(run, SHUNTS)))


def test_walk_delays_do_not_follow_the_shunt(walk_runs):
    name, move = largest_move(*walk_runs.values(), names=WALK_FIGURES)
    assert move < LIMIT_PS, f"{name} moved by {move:.2f} ps between rshunt {SHUNTS[0]:g} and {SHUNTS[1]:g}"
