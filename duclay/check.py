"""Own layout check of built cells against their intent files: dummies, rings, pairs and twin nets."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .kit import KitError, load

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
# the layout grid; twin lengths may differ by this much and no more
TOLERANCE_NM = 5


class CheckError(ValueError):
    pass


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read the GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    # flat, so that a net seen in two parts is one net wherever it is probed
    tops[0].flatten(-1, True)
    return layout, tops[0]


def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such intent file")
    try:
        intent = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: cannot read the intent file ({error})") from None
    if not isinstance(intent, dict) or "cell" not in intent:
        raise CheckError(f"{path}: the intent file names no cell")
    return intent


def wire_widths(kit):
    """Routing width of each metal in nm, the width by which a wire's area becomes its length."""
    metal1 = max(kit.nm("M1_a"), kit.nm("V1_a") + 2 * kit.nm("V1_c"))
    other = max(kit.nm("Mn_a"), kit.nm("Vn_a") + 2 * kit.nm("Vn_c"))
    return {name: metal1 if name == "Metal1" else other for name in METALS}


def connectivity(layout, cell, kit):
    """Nets of the cell from diffusion (cut by the gates), poly, contacts, metals and vias, named by labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        index = layout.find_layer(*kit.layer(name))
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    active, poly, contact = layer("Activ"), layer("GatPoly"), layer("Cont")
    diffusion = active - poly
    l2n.register(diffusion, "diffusion")
    metals = {name: layer(name) for name in METALS}
    vias = {name: layer(name) for name in VIAS}
    for region in [diffusion, poly, contact] + list(metals.values()) + list(vias.values()):
        l2n.connect(region)
    l2n.connect(contact, diffusion)
    l2n.connect(contact, poly)
    l2n.connect(contact, metals["Metal1"])
    for k, via in enumerate(VIAS):
        l2n.connect(metals[METALS[k]], vias[via])
        l2n.connect(vias[via], metals[METALS[k + 1]])
    for name in METALS:
        index = layout.find_layer(*kit.layer(name, "label"))
        if index is not None:
            l2n.connect(metals[name], l2n.make_text_layer(index, f"{name}_label"))
    l2n.extract_netlist()
    return l2n, {"diffusion": diffusion, "poly": poly, "contact": contact, "metals": metals, "vias": vias}


def probe_nets(l2n, metals, cell_name, probes):
    """{name: net} of the nets that `probes` names by a point on a metal."""
    found = {}
    for name, (layer_name, x, y) in (probes or {}).items():
        if layer_name not in metals:
            raise CheckError(f"{cell_name}: probe of {name} names no metal ({layer_name})")
        net = l2n.probe_net(metals[layer_name], db.Point(round(x * 1000), round(y * 1000)))
        if net is None:
            raise CheckError(f"{cell_name}: no {layer_name} at ({x}, {y}) um to probe {name}")
        found[name] = net
    return found


def net_geometry(layout, cell, kit, probes=None):
    """Every labelled net's wire length on each metal (area over routing width, nm) and its vias on each via layer.

    `probes` names unlabelled nets by a point on a metal: {"INTP": ["Metal3", x_um, y_um]}.
    """
    l2n, layers = connectivity(layout, cell, kit)
    metals, vias = layers["metals"], layers["vias"]

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{cell.name}: the extraction found no circuit")
    widths = wire_widths(kit)
    named = [(net.name, net) for net in circuit.each_net() if net.name]
    named += list(probe_nets(l2n, metals, cell.name, probes).items())
    found = {}
    for name, net in named:
        if name in found:
            raise CheckError(f"{cell.name}: net {name} is labelled on two separate pieces")
        entry = {}
        for layer_name, region in metals.items():
            area = l2n.shapes_of_net(net, region, True).merged().area()
            if area:
                entry[layer_name] = area / widths[layer_name]
        for layer_name, region in vias.items():
            count = l2n.shapes_of_net(net, region, True).merged().count()
            if count:
                entry[layer_name] = count
        found[name] = entry
    return found


def twin_differences(geometry, twins, tolerance_nm=TOLERANCE_NM):
    """Failures of the twin rule: unequal length on a metal beyond the tolerance, or unequal via counts."""
    failures = []
    for first, second in twins:
        missing = [net for net in (first, second) if net not in geometry]
        if missing:
            failures.append(f"{first}/{second}: no labelled net {', '.join(missing)} in the layout")
            continue
        a, b = geometry[first], geometry[second]
        for layer in sorted(set(a) | set(b)):
            x, y = a.get(layer, 0), b.get(layer, 0)
            if layer in VIAS:
                if x != y:
                    failures.append(f"{first}/{second}: {layer} {x} against {y}")
            elif abs(x - y) > tolerance_nm + 1e-6:
                failures.append(f"{first}/{second}: {layer} {x / 1000:.3f} um against {y / 1000:.3f} um, "
                                f"{abs(x - y):.1f} nm apart")
    return failures


def twin_table(geometry, twins):
    rows = {}
    for first, second in twins:
        for net in (first, second):
            if net not in geometry:
                continue
            entry = geometry[net]
            rows[net] = {layer: (round(value / 1000, 3) if layer in METALS else value)
                         for layer, value in sorted(entry.items())}
    return rows


def check_twins(gds, intent_path, kit):
    intent = read_intent(intent_path)
    layout, cell = read_gds(gds)
    if cell.name != intent["cell"]:
        raise CheckError(f"{gds}: top cell {cell.name} is not the intent's {intent['cell']}")
    twins = intent.get("twins", [])
    return twin_differences(net_geometry(layout, cell, kit, intent.get("probes")), twins), twins


class Fingers:
    """Gates of the built GDS, with the nets on their poly and on the diffusion at each side.

    A declared net that is labelled in the layout, or named by a probe, is that net and
    no other. The rest are bound to the first unlabelled net found for them, one net to
    one name. A piece of diffusion or poly without a contact floats, so it is never
    taken for a declared net.
    """

    def __init__(self, layout, cell, kit, probes=None):
        self.kit = kit
        self.l2n, layers = connectivity(layout, cell, kit)
        self.poly, self.diffusion, self.contact = layers["poly"], layers["diffusion"], layers["contact"]
        gates = (db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly"))))
                 & db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))).merged()
        self.gates = [polygon.bbox() for polygon in gates.each()]
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        if circuit is None:
            raise CheckError(f"{cell.name}: the extraction found no circuit")
        self.labelled = {net.name for net in circuit.each_net() if net.name}
        self.probed = {name: self._name(net)
                       for name, net in probe_nets(self.l2n, layers["metals"], cell.name, probes).items()}
        self.unnamed = {}

    def gate(self, x, y, tolerance=TOLERANCE_NM):
        """The gate whose centre lies within the tolerance of (x, y), or None."""
        for box in self.gates:
            centre = box.center()
            if abs(centre.x - x) <= tolerance and abs(centre.y - y) <= tolerance:
                return box
        return None

    def _name(self, net):
        if net is None:
            return None
        if net.name:
            return net.name
        if self.l2n.shapes_of_net(net, self.contact, True).is_empty():
            return f"floating net {net.cluster_id}"
        return f"unlabelled net {net.cluster_id}"

    def nets(self, box):
        """Gate net and the nets of the diffusion left and right of a gate."""
        middle = box.center().y
        step = self.kit.grid
        gate = self._name(self.l2n.probe_net(self.poly, db.Point(box.center().x, middle)))
        left = self._name(self.l2n.probe_net(self.diffusion, db.Point(box.left - step, middle)))
        right = self._name(self.l2n.probe_net(self.diffusion, db.Point(box.right + step, middle)))
        return gate, left, right

    def same(self, declared, found, mapping=None):
        """Whether `found` can be the declared net; an unlabelled net is bound to it in `mapping`."""
        mapping = self.unnamed if mapping is None else mapping
        if found is None or found.startswith("floating"):
            return False
        if not found.startswith("unlabelled"):
            return found == declared
        if declared in self.labelled:
            return False
        if declared in self.probed:
            return self.probed[declared] == found
        if declared in mapping:
            return mapping[declared] == found
        if found in mapping.values() or found in self.probed.values():
            return False
        mapping[declared] = found
        return True


def _um(value):
    return int(round(value * 1000))


def check_dummies(fingers, intent):
    failures = []
    for dummy in intent.get("dummies", []):
        where = f"dummy {dummy.get('row')}/{dummy.get('index')} at ({dummy['x_um']}, {dummy['y_um']}) um"
        box = fingers.gate(_um(dummy["x_um"]), _um(dummy["y_um"]))
        if box is None:
            failures.append(f"{where} is missing")
            continue
        gate, _, _ = fingers.nets(box)
        if not fingers.same(dummy["gate"], gate):
            failures.append(f"{where} has its gate on {gate}, not the off rail {dummy['gate']}")
    return failures


def _outline(value):
    """A declared ring outline: a box as (left, bottom, right, top) or a polygon as [[x, y], ...], in um."""
    if isinstance(value, list) and len(value) == 4 and all(isinstance(v, (int, float)) for v in value):
        return db.Region(db.Box(*[_um(v) for v in value]))
    if (isinstance(value, list) and len(value) >= 4
            and all(isinstance(p, list) and len(p) == 2 and all(isinstance(v, (int, float)) for v in p) for p in value)):
        return db.Region(db.Polygon([db.Point(_um(x), _um(y)) for x, y in value]))
    raise CheckError(f"a ring outline must be four numbers or a list of points, not {value!r}")


def check_rings(layout, cell, kit, intent):
    """Each ring's band, between its outer and inner outline, fully covered by diffusion and by Metal1."""
    failures = []
    for ring in intent.get("rings", []):
        name = ring.get("name", ring["kind"])
        outer, inner = (_outline(ring[key]) for key in ("outer_um", "inner_um"))
        band = outer - inner
        if band.is_empty() or not (inner - outer).is_empty():
            failures.append(f"ring {name}: its declared outlines hold no band")
            continue
        for layer in ("Activ", "Metal1"):
            drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer))))
            gaps = band - drawn
            if not gaps.is_empty():
                box = gaps.bbox()
                failures.append(f"ring {name}: {layer} open at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um, "
                                f"{gaps.area() / 1e6:.4f} um2 uncovered")
    return failures


def _options(fingers, pair, finger, box):
    """The mappings under which a finger is what the intent says it is (at most two, one a side)."""
    gate, left, right = fingers.nets(box)
    letter = finger["device"]
    if letter == "d":
        return [dict(fingers.unnamed)] if fingers.same(pair["off"], gate, dict(fingers.unnamed)) else []
    expected_gate, source, drain = pair["nets"][letter]
    found = []
    for first, second in ((left, right), (right, left)):
        trial = dict(fingers.unnamed)
        if all(fingers.same(declared, net, trial) for declared, net in
               ((expected_gate, gate), (source, first), (drain, second))) and trial not in found:
            found.append(trial)
    return found


def _describe(fingers, pair, finger, box):
    gate, left, right = fingers.nets(box)
    where = f"{pair['name']}: finger at ({finger['x_um']}, {finger['y_um']}) um"
    if finger["device"] == "d":
        return f"{where} should be a dummy on {pair['off']}, its gate is on {gate}"
    expected_gate, source, drain = pair["nets"][finger["device"]]
    return (f"{where} should be {finger['device']} ({expected_gate}; {source}, {drain}), "
            f"found gate {gate} between {left} and {right}")


def check_pairs(fingers, intent):
    """Every finger where the intent puts it with its device's nets, then each pair's kind.

    Unlabelled nets are named by the fingers themselves. A finger whose source and drain
    could be either way round waits until fingers on labelled nets have fixed them.
    """
    failures = []
    pending, found = [], {}
    for pair in intent.get("pairs", []):
        if "fingers" not in pair:
            failures.append(f"{pair.get('name')}: the intent lists no fingers")
            continue
        for finger in pair["fingers"]:
            box = fingers.gate(_um(finger["x_um"]), _um(finger["y_um"]))
            if box is None:
                failures.append(f"{pair['name']}: finger at ({finger['x_um']}, {finger['y_um']}) um is missing")
                continue
            pending.append((pair, finger, box))
    while pending:
        waiting, progress = [], False
        for pair, finger, box in pending:
            options = _options(fingers, pair, finger, box)
            if len(options) > 1:
                waiting.append((pair, finger, box))
                continue
            progress = True
            if not options:
                failures.append(_describe(fingers, pair, finger, box))
                continue
            fingers.unnamed = options[0]
            found.setdefault(pair["name"], {}).setdefault(finger["device"], []).append(box.center())
        if waiting and not progress:
            # nothing fixes the rest, so the first one's first reading stands
            pair, finger, box = waiting[0]
            fingers.unnamed = _options(fingers, pair, finger, box)[0]
        pending = waiting

    for pair in intent.get("pairs", []):
        if "fingers" not in pair:
            continue
        mine = found.get(pair["name"], {})
        if pair["kind"] == "common_centroid":
            centres = {}
            for letter in pair["nets"]:
                points = mine.get(letter, [])
                if not points:
                    failures.append(f"{pair['name']}: no finger of {letter} found")
                    continue
                centres[letter] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
            if "centre_x_um" in pair or "centre_y_um" in pair:
                # a group of units, such as a trim bit, centred on its row or on a folded array
                for axis, key, where in ((0, "centre_x_um", "row centre at"), (1, "centre_y_um", "array centre at y")):
                    if key not in pair:
                        continue
                    centre = _um(pair[key])
                    for letter, point in centres.items():
                        if abs(point[axis] - centre) > TOLERANCE_NM:
                            at = "" if axis == 0 else "y "
                            failures.append(f"{pair['name']}: centroid at {at}{point[axis] / 1000:.4f} um, more than "
                                            f"the grid from the {where} {centre / 1000:.4f} um")
            elif len(centres) == 2:
                (a, b) = centres.values()
                if abs(a[0] - b[0]) > TOLERANCE_NM or abs(a[1] - b[1]) > TOLERANCE_NM:
                    failures.append(f"{pair['name']}: centroids ({a[0] / 1000:.4f}, {a[1] / 1000:.4f}) and "
                                    f"({b[0] / 1000:.4f}, {b[1] / 1000:.4f}) um are more than the grid apart")
        elif pair["kind"] == "mirror":
            axis = _um(pair["axis_x_um"])
            for letter, twin in (("A", "B"), ("d", "d")):
                left = sorted((p.x, p.y) for p in mine.get(letter, []) if letter != "d" or p.x < axis)
                right = sorted((2 * axis - p.x, p.y) for p in mine.get(twin, []) if twin != "d" or p.x > axis)
                if len(left) != len(right) or any(abs(a[0] - b[0]) > TOLERANCE_NM or a[1] != b[1]
                                                  for a, b in zip(left, right)):
                    what = "fingers" if letter == "A" else "dummies"
                    failures.append(f"{pair['name']}: the {what} right of the axis are not the mirror image "
                                    f"of those left of it ({len(left)} against {len(right)})")
    return failures


RULES = ("dummies", "rings", "pairs", "twins")


def check_cell(gds, intent_path, kit):
    """Failures of every rule, by rule, for one built cell."""
    intent = read_intent(intent_path)
    layout, cell = read_gds(gds)
    if cell.name != intent["cell"]:
        raise CheckError(f"{gds}: top cell {cell.name} is not the intent's {intent['cell']}")
    fingers = Fingers(layout, cell, kit, intent.get("probes"))
    return {
        "dummies": check_dummies(fingers, intent),
        "rings": check_rings(layout, cell, kit, intent),
        "pairs": check_pairs(fingers, intent),
        "twins": twin_differences(net_geometry(layout, cell, kit, intent.get("probes")), intent.get("twins", [])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=Path, help="build folder with gds/ and intent/")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with an intent file)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    failed = False
    try:
        kit = load(args.kit)
        cells = args.cells or sorted(path.stem for path in (args.build / "intent").glob("*.json"))
        if not cells:
            raise CheckError(f"{args.build / 'intent'}: no intent file to check")
        for name in cells:
            results = check_cell(args.build / "gds" / f"{name}.gds", args.build / "intent" / f"{name}.json", kit)
            for rule in RULES:
                for failure in results[rule]:
                    print(f"FAIL {name} {rule}: {failure}")
            bad = [rule for rule in RULES if results[rule]]
            print(f"{'fail' if bad else 'pass'} {name}" + (f" ({', '.join(bad)})" if bad else ""))
            failed = failed or bool(bad)
    except (CheckError, KitError) as error:
        print(f"duclay.check: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
