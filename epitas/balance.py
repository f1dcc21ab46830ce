"""Capacitive balance of the comparator's differential pairs on the extracted cell."""

import json
from pathlib import Path

from . import sizing_file
from .characterise import CELL, coupling, net_capacitance, sized_cell
from .spec import SpecError

GROUND = "vss"


def balance_nets(cell, where="sizing"):
    """The differential pairs and the switching nets that the sizing names, and apart from them
    the pairs of links between series rppd units, which the extraction does not name because
    LVS merges the units."""
    for key in ("differential", "switching"):
        if key not in cell:
            raise SpecError(f"{where}: {CELL}.{key}: missing")

    pairs = cell["differential"]
    if (not isinstance(pairs, list) or not pairs
            or not all(isinstance(pair, list) and len(pair) == 2
                       and all(isinstance(name, str) and name for name in pair) for pair in pairs)):
        raise SpecError(f"{where}: {CELL}.differential: expected a list of [a, b] net pairs")
    switching = cell["switching"]
    if (not isinstance(switching, list) or not switching
            or not all(isinstance(name, str) and name for name in switching)):
        raise SpecError(f"{where}: {CELL}.switching: expected a list of net names")

    # A net in two roles would make its own coupling a row of the table.
    names = [name.lower() for pair in pairs for name in pair] + [name.lower() for name in switching]
    repeated = sorted({name for name in names if names.count(name) > 1 or name == GROUND})
    if repeated:
        raise SpecError(f"{where}: {CELL}: {', '.join(repeated)} named twice among the pairs, "
                        f"the switching nets and {GROUND}")
    links = cell.get("links", [])
    if not isinstance(links, list) or not all(isinstance(name, str) and name for name in links):
        raise SpecError(f"{where}: {CELL}.links: expected a list of net names")
    measured, merged = [], []
    for pair in pairs:
        inside = [name in links for name in pair]
        if any(inside) and not all(inside):
            raise SpecError(f"{where}: {CELL}: pair {pair[0]} / {pair[1]} has one half among the "
                            f"links of series rppd units")
        (merged if all(inside) else measured).append(tuple(pair))
    return measured, list(switching), merged


def read_netlist(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no extracted netlist, run signoff extract signoff/cfd.toml "
                        f"{CELL} first") from None
    except OSError as error:
        raise SpecError(f"{path}: unreadable ({error.strerror})") from None


def balance(netlist_text, pairs, switching):
    """Capacitance of both halves of every pair, in F, and the worst imbalance.

    The worst imbalance is the largest difference between the halves in the coupling to one
    switching net. On equal differences the first pair and the first net in the lists win.
    """
    report = []
    worst = None
    for a, b in pairs:
        halves = {}
        for half in (a, b):
            halves[half] = {"total": net_capacitance(netlist_text, half),
                            GROUND: coupling(netlist_text, half, GROUND)}
            for net in switching:
                halves[half][net] = coupling(netlist_text, half, net)
        report.append({"pair": [a, b], "halves": halves})

        for net in switching:
            imbalance = abs(halves[a][net] - halves[b][net])
            if worst is None or imbalance > worst["imbalance"]:
                worst = {"net": net, "pair": [a, b], "a": halves[a][net], "b": halves[b][net],
                         "imbalance": imbalance}
    return {"pairs": report, "worst": worst}


def femto(value):
    return value * 1e15


def shown(value):
    text = f"{femto(value):.2f}"
    return "0.00" if text == "-0.00" else text


def as_json(result, netlist):
    pairs = []
    for entry in result["pairs"]:
        a, b = entry["pair"]
        rows = {}
        for row in entry["halves"][a]:
            first, second = entry["halves"][a][row], entry["halves"][b][row]
            rows[row] = {a: femto(first), b: femto(second), "difference": femto(first - second)}
        pairs.append({"pair": [a, b], "rows": rows})
    worst = result["worst"]
    a, b = worst["pair"]
    return {"cell": CELL, "netlist": str(netlist), "unit": "fF", "pairs": pairs,
            "worst": {"net": worst["net"], "pair": [a, b], a: femto(worst["a"]), b: femto(worst["b"]),
                      "imbalance": femto(worst["imbalance"])}}


def as_markdown(result, netlist, merged=()):
    lines = [f"{CELL}, capacitance of the differential pairs in fF ({netlist})", ""]
    for entry in result["pairs"]:
        a, b = entry["pair"]
        lines += [f"| {a} / {b} | {a} | {b} | {a} - {b} |", "|---|---:|---:|---:|"]
        for row, first in entry["halves"][a].items():
            second = entry["halves"][b][row]
            label = "total" if row == "total" else f"to {row}"
            lines.append(f"| {label} | {shown(first)} | {shown(second)} | {shown(first - second)} |")
        lines.append("")
    worst = result["worst"]
    a, b = worst["pair"]
    lines.append(f"Worst imbalance: {shown(worst['imbalance'])} fF to {worst['net']} on {a} / {b} "
                 f"({a} {shown(worst['a'])} fF, {b} {shown(worst['b'])} fF).")
    if merged:
        names = ", ".join(f"{a} / {b}" for a, b in merged)
        lines.append(f"Not in the extraction, which merges series rppd units: {names}.")
    return "\n".join(lines)


def main(args):
    build = Path(args.build)
    sizing_file.check(build, args.spec)
    sizing = sizing_file.path(build)
    pairs, switching, merged = balance_nets(sized_cell(sizing), str(sizing))
    netlist = Path(args.netlist) if args.netlist else build / "extracted" / f"{CELL}.spice"
    result = balance(read_netlist(netlist), pairs, switching)
    if args.json:
        print(json.dumps({**as_json(result, netlist), "merged": [list(pair) for pair in merged]},
                         indent=1))
    else:
        print(as_markdown(result, netlist, merged))
