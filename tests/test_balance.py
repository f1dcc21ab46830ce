import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from epitas import cli, sizing_file
from epitas.layout import checks, drawing, planner
from epitas.balance import as_json, as_markdown, balance, balance_nets, read_netlist
from epitas.characterise import coupling, net_capacitance
from epitas.spec import SpecError

CASES = Path(__file__).parent / "cases"
SPEC = Path(__file__).resolve().parents[1] / "spec" / "cfd.yaml"
PAIRS = [("pa", "pb"), ("xa", "xb")]
SWITCHING = ["out", "m"]


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def text(case):
    return (CASES / case).read_text()


# Coupling between two nets

@pytest.mark.parametrize("case", ["pairs_c.spice", "pairs_rc.spice"])
def test_coupling_sums_the_pieces_of_both_nets(case):
    netlist = text(case)
    assert coupling(netlist, "pa", "out") == near(3e-15)
    assert coupling(netlist, "out", "pa") == near(3e-15)
    assert coupling(netlist, "pb", "m") == near(1.5e-15)
    assert coupling(netlist, "xb", "m") == near(2.5e-15)
    assert coupling(netlist, "pa", "vss") == near(4e-15)
    assert coupling(netlist, "xa", "pa") == 0.0


def test_capacitor_between_pieces_of_one_net_is_left_out():
    netlist = text("pairs_rc.spice")
    assert net_capacitance(netlist, "pa") == near(7.75e-15)
    assert net_capacitance(netlist, "xb") == near(4.7e-15)

    # the same capacitor taken to another net counts
    moved = netlist.replace("Cw20 m__a_3598_4134n0 m 6f", "Cw20 m__a_3598_4134n0 xb 6f")
    assert coupling(moved, "xb", "m") == near(8.5e-15)
    assert coupling(netlist, "xb", "m") == near(2.5e-15)


def test_coupling_to_itself_fails():
    with pytest.raises(SpecError, match="net pa: coupling to itself"):
        coupling(text("pairs_c.spice"), "pa", "PA")


# The balance of both halves

@pytest.mark.parametrize("case", ["pairs_c.spice", "pairs_rc.spice"])
def test_both_halves_of_every_pair(case):
    result = balance(text(case), PAIRS, SWITCHING)
    first, second = result["pairs"]
    assert first["pair"] == ["pa", "pb"] and second["pair"] == ["xa", "xb"]
    pa, pb = first["halves"]["pa"], first["halves"]["pb"]
    assert list(pa) == ["total", "vss", "out", "m"]
    assert pa["total"] == near(7.75e-15) and pb["total"] == near(7.25e-15)
    assert pa["vss"] == near(4e-15) and pb["vss"] == near(4.5e-15)
    assert pa["out"] == near(3e-15) and pb["out"] == near(1e-15)
    assert pa["m"] == near(0.5e-15) and pb["m"] == near(1.5e-15)
    xa, xb = second["halves"]["xa"], second["halves"]["xb"]
    assert xa["total"] == near(3.2e-15) and xb["total"] == near(4.7e-15)


@pytest.mark.parametrize("pair", [("pa", "pb"), ("pb", "pa")])
@pytest.mark.parametrize("switching", [["out", "m"], ["m", "out"]])
def test_worst_imbalance_on_either_half_and_either_net(pair, switching):
    # out differs by 2 f with pa the heavier half, m by 1 f with pb the heavier half
    worst = balance(text("pairs_c.spice"), [pair], switching)["worst"]
    assert worst["net"] == "out" and worst["pair"] == list(pair)
    assert worst["imbalance"] == near(2e-15)
    assert worst["a"] == near(3e-15 if pair[0] == "pa" else 1e-15)


@pytest.mark.parametrize("pairs", [PAIRS, PAIRS[::-1]])
def test_worst_imbalance_on_either_pair(pairs):
    # on m the x pair differs by 1.5 f and the p pair by 1 f
    worst = balance(text("pairs_c.spice"), pairs, ["m"])["worst"]
    assert worst["net"] == "m" and worst["pair"] == ["xa", "xb"]
    assert worst["imbalance"] == near(1.5e-15)


def test_equal_imbalances_name_the_first():
    netlist = text("pairs_c.spice").replace("C3 pb m 1.5e-15", "C3 pb m 2.5f")
    assert balance(netlist, PAIRS, ["out", "m"])["worst"]["net"] == "out"
    assert balance(netlist, PAIRS, ["m", "out"])["worst"]["net"] == "m"


@pytest.mark.parametrize("pairs, switching, name", [
    ([("pa", "pq")], SWITCHING, "net pq"),
    ([("qa", "pb")], SWITCHING, "net qa"),
    (PAIRS, ["out", "ob"], "net ob"),
])
def test_missing_net_fails(pairs, switching, name):
    with pytest.raises(SpecError, match=name):
        balance(text("pairs_rc.spice"), pairs, switching)


def test_missing_ground_fails():
    netlist = "\n".join(line for line in text("pairs_c.spice").splitlines() if " vss " not in line)
    with pytest.raises(SpecError, match="net vss"):
        balance(netlist, PAIRS, SWITCHING)


def test_garbled_capacitor_fails():
    with pytest.raises(SpecError, match="netlist line 4: unreadable value '1fF'"):
        balance(text("pairs_garbled.spice"), [("pa", "pb")], ["out"])
    with pytest.raises(SpecError, match="netlist line 4: capacitor without"):
        balance(text("latch_short.spice"), [("out", "qb")], ["vdd"])


def test_missing_netlist_says_how_to_make_it(tmp_path):
    with pytest.raises(SpecError, match="run signoff extract signoff/cfd.toml cfd_comparator"):
        read_netlist(tmp_path / "cfd_comparator.spice")
    with pytest.raises(SpecError, match="unreadable"):
        read_netlist(tmp_path)


# Nets from the sizing

def test_nets_from_the_sizing():
    cell = {"differential": [["pa", "pb"], ["xa", "xb"]], "switching": ["out", "m"]}
    assert balance_nets(cell) == (PAIRS, SWITCHING, [])


def test_links_of_series_units_are_set_apart_and_named():
    cell = {"differential": [["pa", "pb"], ["c1a_1", "c1b_1"], ["xa", "xb"]],
            "switching": ["out", "m"], "links": ["c1a_1", "c1b_1"]}
    pairs, switching, merged = balance_nets(cell)
    assert (pairs, switching, merged) == (PAIRS, SWITCHING, [("c1a_1", "c1b_1")])
    netlist = text("pairs_rc.spice")
    shown = as_markdown(balance(netlist, pairs, switching), "x.spice", merged)
    assert shown.endswith("Not in the extraction, which merges series rppd units: c1a_1 / c1b_1.")


@pytest.mark.parametrize("cell, message", [
    ({"switching": ["out"]}, "differential: missing"),
    ({"differential": [["pa", "pb"]]}, "switching: missing"),
    ({"differential": [["pa", "pb", "pc"]], "switching": ["out"]}, "expected a list of \\[a, b\\]"),
    ({"differential": [], "switching": ["out"]}, "expected a list of \\[a, b\\]"),
    ({"differential": [["pa", "pb"]], "switching": "out"}, "expected a list of net names"),
    ({"differential": [["pa", "pb"]], "switching": ["out", "pa"]}, "pa named twice"),
    ({"differential": [["pa", "pb"]], "switching": ["out", "vss"]}, "vss named twice"),
    ({"differential": [["pa", "pb"]], "switching": ["out"], "links": "pa"}, "links: expected a list"),
    ({"differential": [["pa", "pb"]], "switching": ["out"], "links": ["pa"]}, "one half among the links"),
    ({"differential": [["pa", "pb"]], "switching": ["out"], "links": ["pb"]}, "one half among the links"),
])
def test_garbled_sizing_fails(cell, message):
    with pytest.raises(SpecError, match=message):
        balance_nets(cell)


# Output

def test_markdown_tables_in_femtofarads():
    result = balance(text("pairs_rc.spice"), PAIRS, SWITCHING)
    lines = as_markdown(result, "pairs_rc.spice").splitlines()
    assert "| pa / pb | pa | pb | pa - pb |" in lines
    assert "| total | 7.75 | 7.25 | 0.50 |" in lines
    assert "| to vss | 4.00 | 4.50 | -0.50 |" in lines
    assert "| to out | 3.00 | 1.00 | 2.00 |" in lines
    assert "| to out | 0.20 | 0.20 | 0.00 |" in lines
    assert lines[-1] == "Worst imbalance: 2.00 fF to out on pa / pb (pa 3.00 fF, pb 1.00 fF)."


def test_json_in_femtofarads():
    result = balance(text("pairs_c.spice"), PAIRS, SWITCHING)
    data = as_json(result, "pairs_c.spice")
    assert data["unit"] == "fF"
    rows = data["pairs"][1]["rows"]
    assert rows["m"]["xa"] == near(1.0) and rows["m"]["xb"] == near(2.5)
    assert rows["m"]["difference"] == near(-1.5)
    assert data["worst"] == {"net": "out", "pair": ["pa", "pb"], "pa": near(3.0), "pb": near(1.0),
                             "imbalance": near(2.0)}


def sizing(build, cell):
    sizing_file.write(build, {"cfd_comparator": cell}, SPEC)


def test_command_prints_tables_or_json(tmp_path, capsys):
    sizing(tmp_path, {"differential": [["pa", "pb"], ["xa", "xb"]], "switching": ["out", "m"]})
    netlist = str(CASES / "pairs_rc.spice")
    assert cli.main(["--spec", str(SPEC), "--build", str(tmp_path), "balance", "--netlist", netlist]) == 0
    printed = capsys.readouterr().out
    assert "| xa / xb | xa | xb | xa - xb |" in printed and "| to m | 1.00 | 2.50 | -1.50 |" in printed
    assert cli.main(["--spec", str(SPEC), "--build", str(tmp_path), "balance", "--netlist", netlist, "--json"]) == 0
    assert json.loads(capsys.readouterr().out)["worst"]["net"] == "out"


def test_command_errors_reach_the_user(tmp_path, capsys):
    assert cli.main(["--spec", str(SPEC), "--build", str(tmp_path), "balance"]) == 2
    assert "no sizing" in capsys.readouterr().err

    sizing(tmp_path, {"differential": [["pa", "pb"]]})
    assert cli.main(["--spec", str(SPEC), "--build", str(tmp_path), "balance"]) == 2
    assert "switching: missing" in capsys.readouterr().err

    sizing(tmp_path, {"differential": [["pa", "pb"]], "switching": ["out"]})
    assert cli.main(["--spec", str(SPEC), "--build", str(tmp_path), "balance"]) == 2
    assert "no extracted netlist, run signoff extract" in capsys.readouterr().err


# Hand calculation at one point: the input tracks of the drawn comparator

SIDEWALL = "defaultsidewall    allm3 metal3"


def metal3_sidewall():
    """Metal3 sidewall coupling of the kit's Magic extraction: aF/um and the spacing offset."""
    tech = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
    assert tech.is_file(), f"no extraction rules at {tech}"
    # the nominal style is the block under 'variants ()'; the others are the kit's cap corners
    found, block = [], None
    for line in tech.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["variants"]:
            block = line.strip()
        elif fields[:3] == ["defaultsidewall", "allm3", "metal3"] and block == "variants ()":
            found.append(fields)
    assert len(found) == 1, f"expected one '{SIDEWALL}' line of the nominal style in {tech}"
    return float(found[0][3]), float(found[0][4])


def test_input_coupling_against_the_parallel_tracks_by_hand():
    root = Path(__file__).resolve().parents[1]
    assert shutil.which("signoff"), "signoff is not on PATH"
    gds = root / "build" / "gds" / "cfd_comparator.gds"
    assert gds.is_file(), "no layout: run make gds first"
    result = subprocess.run(["signoff", "extract", "signoff/cfd.toml", "cfd_comparator"], cwd=root,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    extracted = coupling((root / "build/extracted/cfd_comparator.spice").read_text(), "inp", "inn")

    # the two tracks run side by side over the input pair; their stubs add a little more
    plan = planner.plan("cfd_comparator", checks.load_cells(root / "build/sizing/cfd.json")["cfd_comparator"])
    inp, inn = (next(track for track in plan.tracks if track.net == net) for net in ("inp", "inn"))
    length = (min(inp.right, inn.right) - max(inp.left, inn.left)) / 1000
    spacing = abs(inp.y - inn.y) / 1000 - drawing.TRACK / 1000
    per_um, offset = metal3_sidewall()
    hand = per_um * length / (spacing + offset) * 1e-18
    assert hand < extracted < 1.3 * hand, f"extracted {extracted * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF"
