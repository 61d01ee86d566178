"""Own layout check on the built GDS and the intent file: twin nets equal in length per layer and in vias."""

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


def net_geometry(layout, cell, kit):
    """Every labelled net's wire length on each metal (area over routing width, nm) and its vias on each via layer."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name, purpose="drawing"):
        index = layout.find_layer(*kit.layer(name, purpose))
        if index is None:
            return l2n.make_layer(f"{name}_{purpose}")
        return l2n.make_layer(index, f"{name}_{purpose}")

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
            text = l2n.make_text_layer(index, f"{name}_label")
            l2n.connect(metals[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{cell.name}: the extraction found no circuit")
    widths = wire_widths(kit)
    found = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        if net.name in found:
            raise CheckError(f"{cell.name}: net {net.name} is labelled on two separate pieces")
        entry = {}
        for name, region in metals.items():
            area = l2n.shapes_of_net(net, region, True).merged().area()
            if area:
                entry[name] = area / widths[name]
        for name, region in vias.items():
            count = l2n.shapes_of_net(net, region, True).merged().count()
            if count:
                entry[name] = count
        found[net.name] = entry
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
    return twin_differences(net_geometry(layout, cell, kit), twins), twins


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
            failures, twins = check_twins(args.build / "gds" / f"{name}.gds",
                                          args.build / "intent" / f"{name}.json", kit)
            for failure in failures:
                print(f"FAIL {name} twins {failure}")
            if not failures:
                print(f"pass {name} twins: {len(twins)} pairs of nets" if twins else f"pass {name}: no twin nets declared")
            failed = failed or bool(failures)
    except (CheckError, KitError) as error:
        print(f"duclay.check: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
