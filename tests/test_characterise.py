import copy
import json
import math
from pathlib import Path

import pytest

from epitas import characterise, cli, spice
from epitas import spec as specification
from epitas.characterise import (crossing, designed_supply, fit_time_constant, hand_tau,
                                 mean_between, net_capacitance, parse_value, read_waveforms,
                                 value_at)
from epitas.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "build" / "sizing" / "cfd.json"
SCHEMATIC = ROOT / "cells" / "cfd_comparator.spice"
KINDS = {"m18": "pmos", "m19": "nmos", "m20": "nmos", "m22": "pmos", "m24": "nmos"}


def near(value, rel=1e-9):
    """pytest.approx without its absolute floor of 1e-12, which would pass any fF or ps."""
    return pytest.approx(value, rel=rel, abs=0)


# Extracted capacitance

def test_rc_pieces_of_a_net_add_up():
    text = (CASES / "latch_rc.spice").read_text()
    # 1.5 f and 2.5 f to the rails and 0.75 f to qb; outer is another net
    assert net_capacitance(text, "out") == near(4.75e-15)
    assert net_capacitance(text, "qb") == near(3.75e-15)


def test_capacitor_inside_one_net_is_left_out():
    text = (CASES / "latch_rc.spice").read_text()
    with_inner = text.replace("Cw3 out__label4xn1 out__label4xt0 9f", "Cw3 out__label4xn1 vss 9f")
    assert net_capacitance(with_inner, "out") == near(13.75e-15)
    assert net_capacitance(text, "out") == near(4.75e-15)


def test_whole_nets_sum_every_capacitor_in_any_case():
    text = (CASES / "latch_c.spice").read_text()
    assert net_capacitance(text, "out") == near(3.0e-15)
    assert net_capacitance(text, "qb") == near(0.5e-15)


def test_missing_net_fails():
    text = (CASES / "latch_rc.spice").read_text()
    with pytest.raises(SpecError, match="no capacitor"):
        net_capacitance(text, "ob")
    with pytest.raises(SpecError, match="no capacitor"):
        net_capacitance((CASES / "latch_c.spice").read_text(), "m")


@pytest.mark.parametrize("case", ["latch_garbled.spice", "latch_short.spice"])
def test_garbled_capacitor_fails(case):
    with pytest.raises(SpecError, match="netlist line 4"):
        net_capacitance((CASES / case).read_text(), "out")


# SPICE values

@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("2F", 2e-15), ("2p", 2e-12), ("2P", 2e-12), ("2n", 2e-9), ("2N", 2e-9),
    ("2u", 2e-6), ("2U", 2e-6), ("2m", 2e-3), ("2M", 2e-3), ("2k", 2e3), ("2K", 2e3),
    ("2meg", 2e6), ("2MEG", 2e6), ("2Meg", 2e6), ("2g", 2e9), ("2G", 2e9), ("2t", 2e12), ("2T", 2e12),
    ("1e-15", 1e-15), ("-3.5E+2", -350.0), (".5", 0.5), ("5.", 5.0), ("1.5e-3k", 1.5), ("2", 2.0),
])
def test_value_with_suffix(text, value):
    assert parse_value(text) == near(value)


@pytest.mark.parametrize("text", ["", "fF", "3x", "1megx", "1.5pF", "1e", "1..2", "2 f", "nan", "inf",
                                  "--1"])
def test_garbled_value_fails(text):
    with pytest.raises(SpecError):
        parse_value(text)


# Hand calculation of the latch

DEVICE_VALUES = {
    # gm, gds in uS; cgg, cgsol, cgdol, cjd in fF
    "m18": (300, 11, 5.0, 0.7, 0.3, 1.1),
    "m19": (700, 13, 4.0, 0.6, 0.2, 1.3),
    "m20": (200, 17, 3.0, 0.5, 0.4, 1.7),
    "m22": (500, 19, 6.0, 0.9, 0.8, 2.3),
    "m24": (900, 23, 2.0, 0.1, 0.6, 2.9),
}


def trip_values(kinds=KINDS):
    values = {}
    for name, (gm, gds, cgg, cgsol, cgdol, cjd) in DEVICE_VALUES.items():
        probe = characterise.probe(kinds, name, "{}")
        values.update({probe.format("gm"): gm * 1e-6, probe.format("gds"): gds * 1e-6,
                       probe.format("cgg"): cgg * 1e-15, probe.format("cgsol"): cgsol * 1e-15,
                       probe.format("cgdol"): cgdol * 1e-15, probe.format("cjd"): cjd * 1e-15})
    return values


def test_hand_tau_counts_each_device_in_its_own_terms():
    tau, capacitance, gain = hand_tau(trip_values(), 10e-15, KINDS)
    # 10 f wiring, gates of m22 (7.7 f) and m24 (2.7 f), drains of m18 (1.4 f), m19 (1.5 f), m20 (2.1 f)
    assert capacitance == near(25.4e-15)
    # gm of m18 and m20 less gds of m18, m19 and m20: 500 - 41 uS
    assert gain == near(500e-6)
    assert tau == near(25.4e-15 / 459e-6)


def test_hand_tau_probes_follow_the_sizing_kinds():
    swapped = dict(KINDS, m18="nmos")
    assert "nsg13_hv_nmos" in characterise.probe(swapped, "m18", "gm")
    assert "nsg13_hv_pmos" in characterise.probe(KINDS, "m18", "gm")
    with pytest.raises(SpecError, match="no value"):
        hand_tau(trip_values(), 10e-15, swapped)


def test_hand_tau_needs_every_value():
    values = trip_values()
    values.pop(characterise.probe(KINDS, "m20", "cjd"))
    with pytest.raises(SpecError, match="no value"):
        hand_tau(values, 0.0, KINDS)


def test_hand_tau_fails_without_regeneration():
    values = trip_values()
    values[characterise.probe(KINDS, "m19", "gds")] = 490e-6
    with pytest.raises(SpecError, match="does not regenerate"):
        hand_tau(values, 0.0, KINDS)


# Sizing and specification

def test_device_kinds_and_supply_from_the_sizing():
    cell = {"devices": [
        {"name": "ma", "kind": "pmos", "s": "vdd", "current_ua": 80, "prediction": {"ids": 85e-6}},
        {"name": "mb", "kind": "pmos", "s": "vdd", "current_ua": None, "prediction": {"ids": 30e-6}},
        {"name": "mc", "kind": "nmos", "s": "vss", "current_ua": 45, "prediction": {"ids": 50e-6}},
        {"name": "md", "kind": "pmos", "s": "vdd", "current_ua": 40, "prediction": {"ids": 41e-6}},
    ]}
    assert characterise.device_kinds(cell) == {"ma": "pmos", "mb": "pmos", "mc": "nmos", "md": "pmos"}
    assert designed_supply(cell, 20) == near(146e-6)

    # an NMOS stage whose drains reach vdd through two series loads a side counts; one whose
    # load hangs on another net does not
    loaded = copy.deepcopy(cell)
    loaded["devices"] += [
        {"name": "r1", "kind": "resistor", "p": "link", "n": "vdd"},
        {"name": "r2", "kind": "resistor", "p": "link", "n": "out"},
        {"name": "r3", "kind": "resistor", "p": "other", "n": "out2"},
        {"name": "me", "kind": "nmos", "d": "out", "s": "t", "current_ua": 40,
         "prediction": {"ids": 43e-6}},
        {"name": "mf", "kind": "nmos", "d": "out2", "s": "t", "current_ua": 40,
         "prediction": {"ids": 47e-6}},
    ]
    assert designed_supply(loaded, 20) == near(189e-6)
    assert "r1" not in characterise.device_kinds(loaded)

    # a copy whose drain reaches vdd through a PMOS switch on rst and a PMOS diode counts while
    # released; the same switch on another gate does not
    steered = copy.deepcopy(cell)
    steered["devices"] += [
        {"name": "mr", "kind": "pmos", "d": "hn", "g": "rst", "s": "hr", "current_ua": None},
        {"name": "mq", "kind": "pmos", "d": "hr", "g": "hr", "s": "vdd", "current_ua": None},
        {"name": "mh", "kind": "nmos", "d": "hn", "s": "vss", "current_ua": 50,
         "prediction": {"ids": 48e-6}},
    ]
    assert designed_supply(steered, 20) == near(194e-6)
    steered["devices"][-3]["g"] = "rstb"
    assert designed_supply(steered, 20) == near(146e-6)

    broken = copy.deepcopy(cell)
    del broken["devices"][3]["prediction"]
    with pytest.raises(SpecError, match="md: no predicted ids"):
        designed_supply(broken, 20)
    broken["devices"][0]["kind"] = "nokit"
    with pytest.raises(SpecError, match="unknown kind"):
        characterise.device_kinds(broken)


def test_missing_or_garbled_sizing_fails(tmp_path):
    with pytest.raises(SpecError, match="no sizing"):
        characterise.sized_cell(tmp_path / "cfd.json")
    (tmp_path / "cfd.json").write_text("{cells")
    with pytest.raises(SpecError, match="not JSON"):
        characterise.sized_cell(tmp_path / "cfd.json")
    (tmp_path / "cfd.json").write_text(json.dumps({"cells": {}}))
    with pytest.raises(SpecError, match="no cfd_comparator"):
        characterise.sized_cell(tmp_path / "cfd.json")


@pytest.fixture(scope="module")
def spec():
    return specification.load(ROOT / "spec" / "cfd.yaml")


def test_settings_come_from_the_specification(spec):
    settings = characterise.bench_settings(spec)
    cell = spec.cells["cfd_comparator"]
    assert settings["input_drop_v"] == cell["input_drop_v"]
    assert settings["bias_ua"] == cell["bias_ua"]
    assert settings["zcd_gain"] == spec.budgets["zcd_gain"]

    changed = copy.deepcopy(spec)
    del changed.cells["cfd_comparator"]["bias_ua"]
    with pytest.raises(SpecError, match="bias_ua: missing"):
        characterise.bench_settings(changed)


def test_decks_take_the_corner_and_the_bench_its_own_stimulus(spec):
    settings = characterise.bench_settings(spec)
    corner = {"name": "x", "process": "ss", "res": "wcs", "cap": "wcs", "vdd": 3.0, "temp": 120}
    bench = characterise.bench_deck(corner, SCHEMATIC, settings, 1.25)
    assert ".param vdd=3\n" in bench and ".param trip=1.25" in bench
    assert bench.count(".param vcm=") == 1 and characterise.OPTIONS in bench
    assert ".option" in characterise.OPTIONS and "klu" in characterise.OPTIONS.split()
    assert "x4 inp4 inn4 rst4 ibias4 out4 vdd4 0 cfd_comparator" in bench
    assert bench.rstrip().endswith(".end") and ".control" not in bench

    written = characterise.bench_deck(corner, SCHEMATIC, settings, 1.25, ("w.txt", ["v(a)", "i(vs1)"]))
    assert "run\nwrdata w.txt v(a) i(vs1)\nquit\n.endc\n.end" in written

    threshold = characterise.threshold_deck(corner, SCHEMATIC, settings)
    assert ".param vdd=3\n" in threshold and threshold.count(".param vcm=") == 1
    assert characterise.OPTIONS in threshold and ".dc vd1 " in threshold
    assert ".tran" not in threshold and threshold.rstrip().endswith(".end")

    trip = characterise.trip_deck(corner, SCHEMATIC, settings, KINDS)
    assert f".param vdd=3 vcm={3 - settings['input_drop_v']:g} ibias=" in trip
    assert "ib4 vdd4 ibias4 {ibias}" in trip
    assert "print @n.x4.xm22.nsg13_hv_pmos[cgg]" in trip
    assert "print @n.x4.xm24.nsg13_hv_nmos[cgg]" in trip


def test_stage_crossings_follow_the_chain():
    cell = {"design": {"chain": [{}, {}]}}
    lines = characterise.stage_lines(cell)
    assert ".meas tran t_stage2_fast when v(x2.c2a)=v(x2.c2b) cross=1" in lines
    assert ".meas tran t_buffer_slow when v(x1.ob)='vdd/2' cross=1" in lines
    assert characterise.stage_names(cell) == ["stage1", "stage2", "pair", "decision", "buffer"]
    with pytest.raises(SpecError, match="no chain"):
        characterise.stage_lines({"design": {}})


BENCH_TEXT = characterise.BENCH.read_text()
THRESHOLD_TEXT = characterise.THRESHOLD_BENCH.read_text()


def test_bench_stimulus_agrees_with_the_specification(spec):
    settings = characterise.bench_settings(spec)
    assert characterise.check_bench(BENCH_TEXT, settings)["lead"] == "1.56n"
    found = characterise.check_bench(THRESHOLD_TEXT, settings, characterise.THRESHOLD_BENCH)
    assert set(found) == {"vcm", "ibias"}


@pytest.mark.parametrize("change, message", [
    ({"input_drop_v": 0.6}, "vcm"),
    ({"bias_ua": 19.999}, "ibias"),
])
def test_threshold_bench_apart_from_the_specification_fails(spec, change, message):
    settings = {**characterise.bench_settings(spec), **change}
    with pytest.raises(SpecError, match=message):
        characterise.check_bench(THRESHOLD_TEXT, settings, characterise.THRESHOLD_BENCH)


@pytest.mark.parametrize("change, message", [
    ({"input_drop_v": 0.6}, "vcm"),
    ({"bias_ua": 20.001}, "ibias"),
    ({"slopes_mv_ns": [67.5, 6.75]}, "slow"),
    ({"slopes_mv_ns": [6.75, 67.6]}, "fast"),
])
def test_bench_stimulus_apart_from_the_specification_fails(spec, change, message):
    settings = {**characterise.bench_settings(spec), **change}
    with pytest.raises(SpecError, match=message):
        characterise.check_bench(BENCH_TEXT, settings)


@pytest.mark.parametrize("text, message", [
    ("* deck\n.end\n", "one .param line"),
    (".param vcm={vdd-0.5} ibias\n", "unreadable parameter"),
    (".param vcm={vdd-0.5} ibias=20u\n", "lacks slow"),
    (".param vcm={vdd-0.5} ibias=20x slow=1 fast=1 lead=1\n", "unreadable value"),
])
def test_missing_or_garbled_bench_parameters_fail(spec, text, message):
    with pytest.raises(SpecError, match=message):
        characterise.check_bench(text, characterise.bench_settings(spec))


def test_bench_without_end_fails(spec, monkeypatch):
    bench = CASES / "bench_no_end.sp"
    monkeypatch.setitem(characterise.BENCH_PARAMS, bench, ("vcm", "ibias"))
    with pytest.raises(SpecError, match="does not end with .end"):
        characterise.bench_body(bench, characterise.bench_settings(spec))


def test_command_errors_reach_the_user(tmp_path, capsys):
    assert cli.main(["--spec", str(CASES / "nothing.yaml"), "characterise"]) == 2
    assert capsys.readouterr().err.startswith("epitas: ")
    assert cli.main(["--build", str(tmp_path), "characterise", "--schematic"]) == 2
    assert "no sizing" in capsys.readouterr().err


def test_simulator_errors_reach_the_user(monkeypatch, capsys):
    def fails(args):
        raise spice.SpiceError("ngspice failed in bench")
    monkeypatch.setattr(characterise, "main", fails)
    assert cli.main(["characterise"]) == 2
    assert capsys.readouterr().err == "epitas: ngspice failed in bench\n"


# Waveform measures

TIMES = [0.0, 1.0, 2.0, 3.0]


def test_crossing_inside_the_data():
    assert crossing(TIMES, [0.0, 1.0, 2.0, 3.0], 0.5, "rise") == near(0.5)
    assert crossing(TIMES, [0.0, 1.0, 2.0, 3.0], 3.0, "rise") == near(3.0)
    assert crossing(TIMES, [3.0, 2.0, 1.0, 0.0], 0.0, "fall") == near(3.0)


def test_crossing_outside_the_data_fails():
    with pytest.raises(SpecError, match="only 0"):
        crossing(TIMES, [0.0, 1.0, 2.0, 3.0], 3.001, "rise")
    with pytest.raises(SpecError, match="only 0"):
        crossing(TIMES, [0.0, 1.0, 2.0, 3.0], 0.0, "rise")
    with pytest.raises(SpecError, match="only 0"):
        crossing(TIMES, [3.0, 2.0, 1.0, 0.0], -0.001, "fall")


def test_rising_and_falling_edges_in_both_orders():
    up_down = [0.0, 2.0, 0.0, 0.0]
    assert crossing(TIMES, up_down, 1.0, "rise") == near(0.5)
    assert crossing(TIMES, up_down, 1.0, "fall") == near(1.5)
    down_up = [2.0, 0.0, 2.0, 2.0]
    assert crossing(TIMES, down_up, 1.5, "fall") == near(0.25)
    assert crossing(TIMES, down_up, 1.5, "rise") == near(1.75)
    twice = [0.0, 2.0, 0.0, 2.0]
    assert crossing(TIMES, twice, 1.0, "rise", count=2) == near(2.5)
    with pytest.raises(SpecError, match="only 1"):
        crossing(TIMES, up_down, 1.0, "rise", count=2)
    with pytest.raises(SpecError, match="expected rise or fall"):
        crossing(TIMES, up_down, 1.0, "cross")
    with pytest.raises(SpecError):
        crossing(TIMES, up_down[:3], 1.0, "rise")


def test_value_at_and_mean():
    ramp = [1.0, 3.0, 5.0, 7.0]
    assert value_at(TIMES, ramp, 1.25) == near(3.5)
    assert value_at(TIMES, ramp, 3.0) == near(7.0)
    with pytest.raises(SpecError, match="outside"):
        value_at(TIMES, ramp, 3.001)
    assert mean_between(TIMES, ramp, 0.5, 2.5) == near(4.0)
    assert mean_between(TIMES, [0.0, 0.0, 4.0, 4.0], 0.0, 3.0) == near(2.0)
    with pytest.raises(SpecError, match="outside"):
        mean_between(TIMES, ramp, -0.5, 2.0)
    with pytest.raises(SpecError, match="empty"):
        mean_between(TIMES, ramp, 2.0, 2.0)


def test_exponential_fit():
    times = [index * 10e-12 for index in range(60)]
    growth = [2e-3 * math.exp(time / 40e-12) for time in times]
    assert fit_time_constant(times, growth, 0.02, 0.2) == near(40e-12)
    faster = [2e-3 * math.exp(time / 20e-12) for time in times]
    assert fit_time_constant(times, faster, 0.02, 0.2) == near(20e-12)
    with pytest.raises(SpecError, match="too few"):
        fit_time_constant(times[::8], faster[::8], 0.02, 0.2)
    with pytest.raises(SpecError):
        fit_time_constant(times, list(reversed(growth)), 0.02, 0.2)


def test_waveform_file_is_read_by_name():
    waves = read_waveforms(CASES / "waves.txt", ["v(b)"])
    assert waves == {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(b)": [2.0, 1.0, 0.0, -1.0]}
    with pytest.raises(SpecError, match="does not start with v-sweep"):
        read_waveforms(CASES / "waves.txt", ["v(b)"], scale="v-sweep")


@pytest.mark.parametrize("case, names, message", [
    ("waves.txt", ["v(c)"], "no column v\\(c\\)"),
    ("waves_garbled.txt", ["v(a)"], "line 3: unreadable number"),
    ("waves_short_row.txt", ["v(a)"], "line 3: 2 columns"),
    ("nothing.txt", ["v(a)"], "no waveform file"),
])
def test_missing_vector_or_garbled_waveforms_fail(case, names, message):
    with pytest.raises(SpecError, match=message):
        read_waveforms(CASES / case, names)


# The bench at tt on the schematic, against its own waveforms and the sizing

QUIESCENT = (4e-9, 9e-9)


@pytest.fixture(scope="module")
def tt_bench(spec, tmp_path_factory):
    if not SIZING.exists():
        pytest.fail(f"{SIZING} is missing: run make size first")
    settings = characterise.bench_settings(spec)
    cell = characterise.sized_cell(SIZING)
    kinds = characterise.device_kinds(cell)
    corner = next(corner for corner in spec.corners if corner["name"] == "tt")
    folder = tmp_path_factory.mktemp("comparator")
    trip = characterise.run_trip(corner, SCHEMATIC, settings, kinds, folder)["v(out4)"]
    figures = characterise.run_bench(corner, SCHEMATIC, settings, trip, folder,
                                     ("waves.txt", characterise.WAVEFORMS), cell)
    waves = read_waveforms(folder / "bench" / "waves.txt", characterise.WAVEFORMS)
    figures["set_threshold_mv"] = characterise.run_threshold(
        corner, SCHEMATIC, settings, folder, ("transfer.txt", characterise.THRESHOLD_WAVEFORMS))
    transfer = read_waveforms(folder / "threshold" / "transfer.txt", characterise.THRESHOLD_WAVEFORMS,
                              scale="v-sweep")
    return {"figures": figures, "waves": waves, "transfer": transfer, "vdd": corner["vdd"],
            "settings": settings, "cell": cell}


def delay_ns(waves, ramp, out, vdd):
    times = waves["time"]
    start = crossing(times, waves[ramp], 0.0, "rise")
    return (crossing(times, waves[out], vdd / 2, "rise") - start) * 1e9


def test_bench_delays(tt_bench):
    waves, figures, vdd = tt_bench["waves"], tt_bench["figures"], tt_bench["vdd"]
    slow = delay_ns(waves, "v(dif1)", "v(out1)", vdd)
    fast = delay_ns(waves, "v(dif2)", "v(out2)", vdd)
    assert figures["delay_slow_ns"] == pytest.approx(slow, abs=1e-3)
    assert figures["delay_fast_ns"] == pytest.approx(fast, abs=1e-3)
    assert figures["delay_spread_ps"] == pytest.approx((slow - fast) * 1e3, abs=2)


def test_bench_set_threshold(tt_bench):
    transfer, figures, vdd = tt_bench["transfer"], tt_bench["figures"], tt_bench["vdd"]
    threshold_mv = crossing(transfer["v-sweep"], transfer["v(x1.s)"], vdd / 2, "rise") * 1e3
    assert figures["set_threshold_mv"] == pytest.approx(threshold_mv, abs=1e-4)


def test_bench_regeneration(tt_bench):
    waves, figures = tt_bench["waves"], tt_bench["figures"]
    tau_ps = fit_time_constant(waves["time"], waves["v(split4)"], 0.02, 0.2) * 1e12
    assert figures["regeneration_tau_ps"] == pytest.approx(tau_ps, rel=0.03)


def test_bench_supply(tt_bench):
    waves, figures = tt_bench["waves"], tt_bench["figures"]
    drawn_ua = -mean_between(waves["time"], waves["i(vs1)"], *QUIESCENT) * 1e6
    assert figures["supply_ua"] == pytest.approx(drawn_ua, rel=0.005)
    # the sizing predicts each mirror's copy at its own VDS, and the bench idles 20 mV off balance
    designed_ua = designed_supply(tt_bench["cell"], tt_bench["settings"]["bias_ua"]) * 1e6
    assert figures["supply_ua"] == pytest.approx(designed_ua, rel=0.05)
