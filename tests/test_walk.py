"""The walk bench: its measurement on set waveforms, its run on the schematic cells with the
stand-ins, and the corner study's deck and margins."""

import importlib.util
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from epitas import spec as specification
from epitas import spice

from test_zcd import parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = (ROOT / "benches" / "walk.sp").read_text()
NAMES = ("t25_a100", "t25_a200", "t25_a500", "t25_a1000", "t30_a1000", "t35_a1000",
         "t25_a100_high", "t25_a1000_high", "t25_a100_low", "t25_a1000_low")
VDD = 3.3
START = 3e-9
STOP = 36e-9


def corners_module():
    spec = importlib.util.spec_from_file_location("walk_corners", ROOT / "benches" / "walk_corners.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(text, name):
    return corners_module().values(text, name)


# The bench's settings

def test_bench_currents_follow_the_specification():
    spec = specification.load(ROOT / "spec" / "cfd.yaml")
    found = parameters(BENCH)
    for name, cell in (("iamp", "cfd_diffamp"), ("icmp", "cfd_comparator"),
                       ("ifollower", "cfd_follower")):
        assert found[name] == f"{spec.cell(cell)['bias_ua']:g}u", name


def test_start_and_stop_are_the_ones_tested_here():
    assert parameters(BENCH)["start"] == "3n"
    assert re.search(r"^tran \S+ 36n$", BENCH, re.MULTILINE)


# The measurement on set waveforms: the bench's control block on ideal sources at each node it reads

def edges(pulses, vdd=VDD):
    """A PWL of out with 0.1 ns edges, crossing vdd/2 at each rise and fall given (s); a fall of
    None leaves out high, and a rise of 0 starts it high."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        if rise == 0:
            points = [(0.0, vdd)]
        else:
            points += [(rise - 50e-12, 0.0), (rise + 50e-12, vdd)]
        if fall is not None:
            points += [(fall - 50e-12, vdd), (fall + 50e-12, 0.0)]
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def waveform_deck(copies, missing=()):
    """copies: per copy, the crossing of d and the out pulses, all as times in s."""
    control = BENCH[BENCH.index(".control"):BENCH.index(".endc") + len(".endc")]
    lines = ["* walk measurement on set waveforms", f".param start={START:g}",
             ".csparam start={start}", f"vs vdd 0 {VDD}"]
    for copy, (crossing, pulses) in enumerate(copies, 1):
        lines.append(f"voa{copy} oa{copy} 0 0")
        lines.append(f"vof{copy} of{copy} 0 pwl(0 0 {START + 0.5e-9:g} -1m {crossing:g} 0 "
                     f"{crossing + 1e-9:g} 1m)")
        if copy not in missing:
            lines.append(f"vout{copy} out{copy} 0 pwl({edges(pulses)})")
    return "\n".join([*lines, control, ".end", ""])


def clean(delays_ns, widths_ns=None):
    widths_ns = widths_ns or [9.5] * len(delays_ns)
    return [(START + 4.2e-9, [(START + delay * 1e-9, START + (delay + width) * 1e-9)])
            for delay, width in zip(delays_ns, widths_ns)]


DELAYS = [7.30, 7.25, 7.22, 7.20, 7.26, 7.31, 7.20, 7.25, 7.45, 7.25]


def measure(tmp_path, copies, missing=()):
    result = spice.run(waveform_deck(copies, missing), tmp_path, name="walk",
                       figures=("amplitude_walk_ps", "risetime_walk_ps"))
    return result.stdout


def test_delays_walks_and_crossings(tmp_path):
    text = measure(tmp_path, clean(DELAYS))
    for name, delay in zip(NAMES, DELAYS):
        assert printed(text, f"delay_{name}_ns") == [pytest.approx(delay, abs=1e-5)]
        assert printed(text, f"crossing_{name}_ns") == [pytest.approx(4.2, abs=1e-5)]
    assert printed(text, "walk_vref_ps") == [pytest.approx(100, abs=0.01)]
    assert printed(text, "walk_high_ps") == [pytest.approx(50, abs=0.01)]
    assert printed(text, "walk_low_ps") == [pytest.approx(200, abs=0.01)]
    assert printed(text, "amplitude_walk_ps") == [pytest.approx(200, abs=0.01)]
    assert printed(text, "risetime_walk_ps") == [pytest.approx(110, abs=0.01)]
    assert printed(text, "pulse_width_ns") == [pytest.approx(9.5, abs=1e-5)] * 10
    assert printed(text, "extra_pulses") == [0] * 10


@pytest.mark.parametrize("copy, late", [(0, 7.71), (3, 7.71), (6, 7.71), (7, 7.71),
                                        (8, 7.71), (9, 7.71)])
def test_amplitude_walk_is_the_largest_over_the_baselines(tmp_path, copy, late):
    """Each baseline's group in turn holds the latest pulse, on either of its copies."""
    delays = list(DELAYS)
    delays[copy] = late
    text = measure(tmp_path, clean(delays))
    group = {0: range(0, 4), 3: range(0, 4), 6: (6, 7), 7: (6, 7), 8: (8, 9), 9: (8, 9)}[copy]
    expected = (late - min(delays[index] for index in group)) * 1e3
    assert printed(text, "amplitude_walk_ps") == [pytest.approx(expected, abs=0.01)]


@pytest.mark.parametrize("copy", [3, 4, 5])
def test_risetime_walk_takes_each_rise_as_the_latest(tmp_path, copy):
    delays = list(DELAYS)
    delays[copy] = 7.40
    text = measure(tmp_path, clean(delays))
    expected = (7.40 - min(delays[3:6])) * 1e3
    assert printed(text, "risetime_walk_ps") == [pytest.approx(expected, abs=0.01)]


@pytest.mark.parametrize("first, second", [(20.02, 4.99), (4.98, 20.01)])
def test_widths_just_past_the_window_come_first_in_either_order(tmp_path, first, second):
    widths = [9.5] * 10
    widths[1], widths[8] = first, second
    text = measure(tmp_path, clean(DELAYS, widths))
    found = printed(text, "pulse_width_ns")
    assert found[:2] == [pytest.approx(first, abs=1e-4), pytest.approx(second, abs=1e-4)]
    assert found[2:] == [pytest.approx(9.5, abs=1e-4)] * 8


@pytest.mark.parametrize("first, second", [(19.99, 5.02), (5.01, 19.98)])
def test_widths_nearest_the_edges_come_first_in_either_order(tmp_path, first, second):
    widths = [9.5] * 10
    widths[9], widths[0] = first, second
    found = printed(measure(tmp_path, clean(DELAYS, widths)), "pulse_width_ns")
    assert found[:2] == [pytest.approx(first, abs=1e-4), pytest.approx(second, abs=1e-4)]


def test_dead_copy_is_timed_at_the_end_with_no_width(tmp_path):
    copies = clean(DELAYS)
    copies[4] = (STOP + 1e-9, [])
    text = measure(tmp_path, copies)
    assert printed(text, "delay_t30_a1000_ns") == [pytest.approx((STOP - START) * 1e9, abs=1e-4)]
    assert printed(text, "crossing_t30_a1000_ns") == [pytest.approx((STOP - START) * 1e9, abs=1e-4)]
    assert printed(text, "risetime_walk_ps")[0] > 25000
    assert printed(text, "pulse_width_ns")[0] == 0
    assert printed(text, "extra_pulses")[4] == -1


def test_pulse_that_never_ends_is_as_wide_as_the_run(tmp_path):
    copies = clean(DELAYS)
    copies[0] = (copies[0][0], [(START + 7.3e-9, None)])
    text = measure(tmp_path, copies)
    assert printed(text, "pulse_width_ns")[0] == pytest.approx(STOP * 1e9, abs=1e-4)
    assert printed(text, "extra_pulses")[0] == 0


@pytest.mark.parametrize("fall, width_ns", [(STOP - 0.5e-9, 35.5 - 18.5), (None, STOP * 1e9)])
def test_late_pulse_fails_the_row_only_when_it_never_ends(tmp_path, fall, width_ns):
    """A pulse rising at 18.5 ns, 17.5 ns before the run ends: one that falls just before the end is
    timed as it is, and one that is still high is as wide as the run, so that it fails the row."""
    copies = clean(DELAYS)
    copies[5] = (copies[5][0], [(18.5e-9, fall)])
    text = measure(tmp_path, copies)
    assert printed(text, "pulse_width_ns")[0] == pytest.approx(width_ns, abs=1e-3)


def test_second_pulse_is_counted_and_widens_the_figure(tmp_path):
    copies = clean(DELAYS)
    copies[2] = (copies[2][0], [(START + 7.22e-9, START + 16.72e-9), (25e-9, 34e-9)])
    text = measure(tmp_path, copies)
    assert printed(text, "pulse_width_ns")[0] == pytest.approx(34 - 3 - 7.22, abs=1e-4)
    assert printed(text, "extra_pulses")[2] == 1
    assert printed(text, "delay_t25_a500_ns") == [pytest.approx(7.22, abs=1e-5)]


def test_output_high_from_the_start_is_an_early_edge(tmp_path):
    copies = clean(DELAYS)
    copies[1] = (copies[1][0], [(0, None)])
    text = measure(tmp_path, copies)
    assert printed(text, "delay_t25_a200_ns") == [pytest.approx(-START * 1e9, abs=1e-6)]
    assert printed(text, "amplitude_walk_ps")[0] > 10000
    assert printed(text, "pulse_width_ns")[0] == pytest.approx(STOP * 1e9, abs=1e-4)
    assert printed(text, "extra_pulses")[1] == 0


def test_missing_output_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        measure(tmp_path, clean(DELAYS), missing=(6,))


# The bench on the schematic cells at tt, with the stand-in arming

def schematic_run(folder, netlists=None):
    corners = corners_module()
    deck = corners.schematic_deck("tt", "typ", "typ", 27, 3.3, 0.5,
                                  "walk bench on the schematic cells", netlists=netlists)
    return spice.run(deck, folder, name="walk").stdout


def endless_shaper(folder):
    """A copy of the shaper netlist whose NAND takes an even chain node, so out follows in."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "cells" / "cfd_pulse_shaper.spice", folder)
    result = subprocess.run(["patch", "-p2", "-d", str(folder), "-i",
                             str(CASES / "shaper_even_chain.patch")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "cfd_pulse_shaper.spice"


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """The bench as it stands, and with a pulse shaper whose pulse never ends."""
    folder = tmp_path_factory.mktemp("walk")
    endless = {"cfd_pulse_shaper": endless_shaper(folder / "shaper")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(lambda item: schematic_run(folder / item[0], item[1]),
                        (("bench", None), ("endless", endless)))
        return dict(zip(("bench", "endless"), runs))


def test_every_figure_is_printed_and_finite(schematic_runs):
    text = schematic_runs["bench"]
    for name in NAMES:
        for figure in (f"delay_{name}_ns", f"crossing_{name}_ns"):
            found = printed(text, figure)
            assert len(found) == 1 and math.isfinite(found[0]), figure
    for name in ("walk_vref_ps", "walk_high_ps", "walk_low_ps", "amplitude_walk_ps",
                 "risetime_walk_ps"):
        found = printed(text, name)
        assert len(found) == 1 and math.isfinite(found[0]), name
    figures = corners_module().figures(text)
    assert all(5 < width < 20 for width in figures["pulse_width_ns"])
    assert figures["extra_pulses"] == [0] * 10


def test_shaper_that_never_ends_its_pulse_fails_the_width_row(schematic_runs):
    widths = corners_module().figures(schematic_runs["endless"])["pulse_width_ns"]
    assert all(math.isfinite(width) for width in widths)
    assert widths[0] > 20


# The corner study's deck and margins

SIGNOFF_DECK = """\
* run at tt, 3.3 V, 27 C, res typ, cap typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 rshunt=1e15 klu
.temp 27
.param vdd=3.3
.param vref=0.5
.include cells.spice
vs vdd 0 {vdd}
.param vdd=3.3
.param vref=0.5
.end
"""


def test_corner_swap_moves_every_corner_line():
    text = corners_module().swap_corner(SIGNOFF_DECK, "ss", "bcs", "bcs", 120, 3.0, 0.6, "walk at x")
    assert text.startswith("* walk at x\n")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerMOShv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_bcs\n.lib /kit/models/cornerCAP.lib cap_bcs\n" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ\n.lib /kit/models/cornerDIO.lib dio_ss\n" in text
    assert ".temp 120\n" in text and ".temp 27" not in text
    assert text.count(".param vdd=3.0\n") == 2 and text.count(".param vref=0.6\n") == 2
    assert "vdd=3.3" not in text and "vref=0.5" not in text


@pytest.mark.parametrize("line", [".temp 27", ".lib /kit/models/cornerRES.lib res_typ",
                                  ".param vref=0.5"])
def test_corner_swap_refuses_a_deck_without_a_corner_line(line):
    with pytest.raises(ValueError, match="no line like"):
        corners_module().swap_corner(SIGNOFF_DECK.replace(line + "\n", ""), "ff", "wcs", "wcs",
                                     -20, 3.6, 0.4, "walk")


def test_relative_includes_are_found_beside_the_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    found = corners_module().local_files(SIGNOFF_DECK + ".include /kit/models/extra.lib\n", tmp_path)
    assert found == [tmp_path / "cells.spice"]
    with pytest.raises(ValueError, match="cells.spice, which is not in"):
        corners_module().local_files(SIGNOFF_DECK, tmp_path / "elsewhere")


def output(widths=(9.5,) * 10, walks=(190.0, 56.0), extra=(0,) * 10):
    lines = [f"walk_vref_ps = {walks[0] - 20}", f"walk_high_ps = {walks[0] - 90}",
             f"walk_low_ps = {walks[0]}", f"amplitude_walk_ps = {walks[0]}",
             f"risetime_walk_ps = {walks[1]}"]
    lines += [f"extra_pulses = {value}" for value in extra]
    lines += [f"pulse_width_ns = {value}" for value in widths]
    return "\n".join(lines)


def test_figures_read_every_width():
    found = corners_module().figures(output(widths=[9.5, 21.0] + [9.0] * 8))
    assert found["pulse_width_ns"] == [9.5, 21.0] + [9.0] * 8
    assert found["amplitude_walk_ps"] == 190.0


@pytest.mark.parametrize("text, message", [
    (output(widths=(9.5,) * 9), "printed 9 times"),
    (output().replace("risetime_walk_ps = 56.0", ""), "printed 0 times"),
    (output().replace("amplitude_walk_ps = 190.0", "amplitude_walk_ps = failed"), "no number"),
    (output(widths=(9.5,) * 9 + (math.nan,)), "nan"),
    (output(extra=(0,) * 9), "extra_pulses"),
    (output().replace("walk_high_ps", "walk_high"), "walk_high_ps: printed 0 times"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(ValueError, match=message):
        corners_module().figures(text)


def test_margins_just_inside_and_just_past_each_limit():
    corners = corners_module()
    bounds = corners.limits()
    assert bounds == {"amplitude_walk_ps": (None, 500), "risetime_walk_ps": (None, 150),
                      "pulse_width_ns": (5, 20)}
    assert corners.margin(499.9, *bounds["amplitude_walk_ps"]) == pytest.approx(0.1)
    assert corners.margin(500.1, *bounds["amplitude_walk_ps"]) == pytest.approx(-0.1)
    assert corners.margin(150.1, *bounds["risetime_walk_ps"]) == pytest.approx(-0.1)
    assert corners.margin(20.01, *bounds["pulse_width_ns"]) == pytest.approx(-0.01)
    assert corners.margin(4.99, *bounds["pulse_width_ns"]) == pytest.approx(-0.01)
    assert corners.margin(5.01, *bounds["pulse_width_ns"]) == pytest.approx(0.01)
    with pytest.raises(ValueError, match="neither"):
        corners.margin(1.0, None, None)


@pytest.mark.parametrize("widths, expected", [([9.5, 4.9, 19.0], 4.9), ([19.95, 5.1, 9.5], 19.95),
                                              ([5.1, 19.95, 9.5], 19.95), ([21.0, 3.5, 9.5], 3.5)])
def test_worst_width_in_either_order(widths, expected):
    corners = corners_module()
    found = {"amplitude_walk_ps": 100.0, "risetime_walk_ps": 50.0, "pulse_width_ns": widths}
    assert corners.worst(found, corners.limits())["pulse_width_ns"][0] == expected
    found["pulse_width_ns"] = widths[::-1]
    assert corners.worst(found, corners.limits())["pulse_width_ns"][0] == expected


def test_worst_needs_values():
    corners = corners_module()
    found = {"amplitude_walk_ps": 100.0, "risetime_walk_ps": 50.0, "pulse_width_ns": []}
    with pytest.raises(ValueError, match="no values"):
        corners.worst(found, corners.limits())
