"""Wiring capacitance of the twin nets and the budget nets, read from the netlists that sign-off extracted."""

import argparse
import json
import re
import sys
from pathlib import Path

from . import sizing

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([afpnum]?)(?:[fF])?$")

# Budget nets with their share's field in sizing.Target, and the cells held to the budget
SHARES = {"INTP": "wiring_node_ff", "INTQ": "wiring_node_ff", "OUTP": "wiring_output_ff",
          "OUTN": "wiring_output_ff", "CLK": "wiring_clock_ff"}
BUDGET = {"strongarm_core": tuple(SHARES), "trimarray_p": ("INTP",), "trimarray_q": ("INTQ",),
          "strongarm": tuple(SHARES)}


class TwinCapError(ValueError):
    pass


def value(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise TwinCapError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def net_of(node):
    """The net a node of Magic's resistance extraction belongs to (OUTP__label5xn1 is a piece of OUTP).

    Nets without a label come back in lower case (intp), so names are compared in upper case.
    """
    return node.split("__")[0].upper()


def capacitances(path):
    """Total capacitance on each net in fF, its coupling to other nets included."""
    path = Path(path)
    if not path.is_file():
        raise TwinCapError(f"{path}: no extracted netlist; run the sign-off first")
    totals = {}
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise TwinCapError(f"{path}:{number}: cannot read capacitor line {line!r}")
        farads = value(fields[3], f"{path}:{number}")
        first, second = net_of(fields[1]), net_of(fields[2])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads * 1e15
        count += 1
    if not count:
        raise TwinCapError(f"{path}: no capacitor in the extracted netlist")
    return totals


def report(path, twins):
    totals = capacitances(path)
    rows = []
    for first, second in twins:
        missing = [net for net in (first, second) if net not in totals]
        if missing:
            raise TwinCapError(f"{path}: no capacitance on {', '.join(missing)}")
        a, b = totals[first], totals[second]
        rows.append((first, second, a, b, 100 * abs(a - b) / max(a, b)))
    return rows


def shares():
    """Wiring share of each budget net in fF."""
    target = sizing.Target()
    return {net: getattr(target, name) for net, name in SHARES.items()}


def budget(path, nets):
    """Rows of net, extracted C, share and margin in fF, and whether the net is over its share."""
    totals = capacitances(path)
    missing = [net for net in nets if net not in totals]
    if missing:
        raise TwinCapError(f"{path}: no capacitance on {', '.join(missing)}, which the cell must carry")
    allowed = shares()
    return [(net, totals[net], allowed[net], allowed[net] - totals[net], totals[net] > allowed[net])
            for net in nets]


def find(name, folders):
    for folder in folders:
        if (folder / f"{name}.spice").is_file():
            return folder / f"{name}.spice"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", type=Path, nargs="+",
                        help="folders of the extracted netlists (build/signoff/NAME/netlists), searched in order")
    parser.add_argument("intent", type=Path, help="folder of the intent files")
    args = parser.parse_args(argv)
    try:
        if not args.intent.is_dir():
            raise TwinCapError(f"{args.intent}: no intent folder; run make first")
        for folder in args.netlists:
            if not folder.is_dir():
                raise TwinCapError(f"{folder}: no netlist folder; run the sign-off first")
        cells = []
        for path in sorted(args.intent.glob("*.json")):
            twins = json.loads(path.read_text()).get("twins")
            if twins:
                cells.append((path.stem, twins))
        if not cells:
            raise TwinCapError(f"{args.intent}: no cell declares twin nets")
        print("| Cell | Nets | C (fF) | Difference |")
        print("|---|---|---|---|")
        searched = ", ".join(str(folder) for folder in args.netlists)
        for name, twins in cells:
            path = find(name, args.netlists)
            if path is None:
                raise TwinCapError(f"{name}: declares twin nets but no folder holds its extracted netlist "
                                   f"({searched})")
            for first, second, a, b, difference in report(path, twins):
                print(f"| {name} | {first} / {second} | {a:.3f} / {b:.3f} | {difference:.1f} % |")

        # budget cells, all read before their table is printed
        tables = []
        for name, nets in BUDGET.items():
            path = find(name, args.netlists)
            if path is None:
                raise TwinCapError(f"{name} is held to the capacitance budget, but no folder holds its "
                                   f"extracted netlist ({searched})")
            tables.append((name, budget(path, nets)))
        print()
        print("| Cell | Net | C (fF) | Share (fF) | Margin (fF) | Over |")
        print("|---|---|---|---|---|---|")
        for name, rows in tables:
            for net, extracted, share, margin, over in rows:
                flag = "over" if over else ""
                print(f"| {name} | {net} | {extracted:.3f} | {share:.3f} | {margin:.3f} | {flag} |")
        print()
        for name, rows in tables:
            over = [row[0] for row in rows if row[4]]
            if over:
                print(f"{name}: over the share on {', '.join(over)}")
            else:
                print(f"{name}: no net over its share")
    except (TwinCapError, json.JSONDecodeError) as error:
        print(f"duclay.twincap: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
