# Our own layout rules on GDS cells (closed guard ring, matched pairs with dummies), run with the Python that has the klayout module
import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# metals bottom to top with their label layers, and the vias between neighbours
METALS = [((8, 0), (8, 25)), ((10, 0), (10, 25)), ((30, 0), (30, 25)),
          ((50, 0), (50, 25)), ((67, 0), (67, 25)), ((126, 0), (126, 25))]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]

SUPPLIES = ("vss", "vdd")
CELL_KEYS = {"guard_ring", "pairs"}


class ConfigError(Exception):
    pass


class RuleError(Exception):
    pass


def read_config(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConfigError(f"{path}: unreadable ({error.strerror})") from None
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not TOML ({error})") from None

    unknown = sorted(config.keys() - {"centroid_tolerance_um", "cell"})
    if unknown:
        raise ConfigError(f"{path}: unknown key {unknown[0]}")
    tolerance = config.get("centroid_tolerance_um")
    if isinstance(tolerance, bool) or not isinstance(tolerance, (int, float)) or tolerance <= 0:
        raise ConfigError(f"{path}: centroid_tolerance_um must be a positive number of um")
    cells = config.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise ConfigError(f"{path}: no [cell.NAME] tables")

    for name, rules in cells.items():
        where = f"{path}: cell {name}"
        if not isinstance(rules, dict):
            raise ConfigError(f"{where}: expected a table")
        if rules.keys() != CELL_KEYS:
            missing = sorted(CELL_KEYS - rules.keys())
            extra = sorted(rules.keys() - CELL_KEYS)
            raise ConfigError(f"{where}: " + (f"no key {missing[0]}" if missing else f"unknown key {extra[0]}"))
        if not isinstance(rules["guard_ring"], bool):
            raise ConfigError(f"{where}: guard_ring must be true or false")
        pairs = rules["pairs"]
        if not isinstance(pairs, list) or not all(
                isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) and net for net in pair)
                and pair[0] != pair[1] for pair in pairs):
            raise ConfigError(f"{where}: pairs must be a list of two different net names each")
    return tolerance, cells


def read_gds(path):
    if not path.is_file():
        raise RuleError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if not layout.top_cells():
        raise RuleError(f"{path}: no cell")
    return layout


def flat(layout, cell, layer):
    """Shapes of the cell and its subcells on one layer, in the cell's coordinates."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def guard_ring(layout, cell):
    activ = flat(layout, cell, ACTIV)
    poly = flat(layout, cell, GATPOLY)
    gates = poly & activ
    if gates.is_empty():
        return False, "guard ring has no gates to enclose"

    tap = ((activ & flat(layout, cell, PSD)) - flat(layout, cell, NWELL) - poly).merged()
    total = gates.count()
    outside = total - gates.inside(tap.holes()).count()
    if outside:
        return False, f"guard ring open: {outside} of {total} gates outside every hole of the p+ tap"
    return True, f"guard ring closed around {total} gates"


def extract(layout, cell):
    """Nets from the labels down to GatPoly. Activ stays out, so source and drain don't short."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair, text=False):
        index = layout.layer(*pair)
        name = f"{pair[0]}_{pair[1]}"
        return l2n.make_text_layer(index, name) if text else l2n.make_layer(index, name)

    poly, contact = layer(GATPOLY), layer(CONT)
    metals = [layer(metal) for metal, _ in METALS]
    vias = [layer(via) for via in VIAS]
    for region in (poly, contact, *metals, *vias):
        l2n.connect(region)
    l2n.connect(poly, contact)
    l2n.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, (_, text) in zip(metals, METALS):
        l2n.connect(metal, layer(text, text=True))
    l2n.extract_netlist()
    return l2n, poly


def gates_on(l2n, poly, circuit, activ, name):
    """Gates of the one net labelled name, or the reason there are none."""
    nets = [net for net in circuit.each_net() if name in (net.name or "").split(",")] if circuit else []
    if not nets:
        return None, f"no label {name}"
    if len(nets) > 1:
        return None, f"{name} labels {len(nets)} separate nets"
    if nets[0].name != name:
        return None, f"{name} is shorted to another label ({nets[0].name})"
    gates = l2n.shapes_of_net(nets[0], poly, True) & activ
    if gates.is_empty():
        return None, f"{name} reaches no gate"
    return gates, None


def centroid(region):
    """Area-weighted centroid in database units."""
    area = x = y = 0
    for piece in region.decompose_trapezoids_to_region().each():
        points = list(piece.each_point_hull())
        for a, b in zip(points, points[1:] + points[:1]):
            cross = a.x * b.y - b.x * a.y
            area += cross
            x += (a.x + b.x) * cross
            y += (a.y + b.y) * cross
    return x / (3 * area), y / (3 * area)


def pair_rules(layout, cell, pair, tolerance, l2n, poly):
    circuit = l2n.netlist().circuit_by_name(cell.name)
    activ = flat(layout, cell, ACTIV)
    label = "/".join(pair)
    results = []

    sides = []
    for name in pair:
        gates, reason = gates_on(l2n, poly, circuit, activ, name)
        if gates is None:
            results.append((False, f"pair {label}: {reason}"))
        sides.append(gates)
    if None in sides:
        return results

    # centroids
    (x1, y1), (x2, y2) = (centroid(side) for side in sides)
    dx, dy = abs(x1 - x2) * layout.dbu, abs(y1 - y2) * layout.dbu
    apart = f"centroids {dx:.3f} um apart in x and {dy:.3f} um in y"
    if dx > tolerance or dy > tolerance:
        results.append((False, f"pair {label}: {apart}, over the {tolerance} um tolerance"))
    else:
        results.append((True, f"pair {label}: {apart}, within {tolerance} um"))

    # dummies at the row's ends
    dummies = db.Region()
    for name in SUPPLIES:
        gates, _ = gates_on(l2n, poly, circuit, activ, name)
        if gates is not None:
            dummies += gates
    span = (sides[0] + sides[1]).bbox()
    row = [gate for gate in (flat(layout, cell, GATPOLY) & activ).each()
           if gate.bbox().bottom < span.top and gate.bbox().top > span.bottom]
    left = min(gate.bbox().left for gate in row)
    right = max(gate.bbox().right for gate in row)
    ends = {"left": [gate for gate in row if gate.bbox().left == left],
            "right": [gate for gate in row if gate.bbox().right == right]}
    complete = True
    for end, gates in ends.items():
        bare = [gate for gate in gates if db.Region(gate).interacting(dummies).is_empty()]
        if bare:
            complete = False
            x = bare[0].bbox().left * layout.dbu
            results.append((False, f"pair {label}: no dummy at the {end} end of its row of {len(row)} gates "
                                   f"(the gate at x {x:.3f} um is on neither {' nor '.join(SUPPLIES)})"))
    if complete:
        results.append((True, f"pair {label}: dummies at both ends of its row of {len(row)} gates"))
    return results


def check_cell(layout, cell, rules, tolerance):
    results = []
    if rules["guard_ring"]:
        results.append(guard_ring(layout, cell))
    if rules["pairs"]:
        l2n, poly = extract(layout, cell)
        for pair in rules["pairs"]:
            results += pair_rules(layout, cell, pair, tolerance, l2n, poly)
    if not results:
        results.append((True, "no checks"))
    return results


def run(config, paths):
    tolerance, cells = read_config(config)
    results = []
    found = set()
    for path in map(Path, paths):
        try:
            layout = read_gds(path)
        except RuleError as error:
            results.append((False, str(error)))
            continue
        for top in layout.top_cells():
            if top.name not in cells:
                results.append((False, f"{path}: top cell {top.name} is not listed in {config}"))
        for name, rules in cells.items():
            cell = layout.cell(name)
            if cell is None:
                continue
            found.add(name)
            results += [(ok, f"{path}: {name}: {text}") for ok, text in check_cell(layout, cell, rules, tolerance)]
    for name in cells:
        if name not in found:
            results.append((False, f"{name} is listed in {config} but in no GDS given"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard ring and the matched pairs of GDS cells.")
    parser.add_argument("config", help="TOML file that lists the cells and their checks")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        results = run(args.config, args.gds)
    except ConfigError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for ok, text in results:
        print(f"{'ok  ' if ok else 'FAIL'} {text}")
    return 0 if all(ok for ok, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
