"""Per-corner device data for the sizing estimates, from ngspice runs on single kit devices."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .corners import CORNERS, CornerError, read_corners
from .kit import KitError, load

ROOT = Path(__file__).resolve().parents[1]
TABLE = Path(__file__).resolve().parent / "data" / "devices.json"

LENGTH = 0.13
LONG = 1.0
POINTS = 24

# junction geometries: base, doubled area, doubled perimeter, doubled width
JUNCTIONS = (
    ("base", 1.0, 1.0, 4.0),
    ("area", 1.0, 2.0, 4.0),
    ("perimeter", 1.0, 1.0, 8.0),
    ("width", 2.0, 1.0, 4.0),
)

UNITS = {
    "voltages": "V; pmos voltages are magnitudes, except v, which is the node voltage",
    "ids, gm": "A and S per um of width",
    "area": "F per um2 of drawn gate or drain area",
    "width": "F per um of drawn width",
    "perimeter": "F per um of drain perimeter",
}


class TableError(RuntimeError):
    pass


def _opvar(instance, kind, name):
    return f"@n.{instance}.n{kind}[{name}]"


def deck(kit, corner):
    nmos, pmos = kit.device("nmos"), kit.device("pmos")
    vdd, vcm = corner["vdd"], corner["vcm"]
    models = kit.root / "libs.tech/ngspice/models/cornerMOSlv.lib"
    half = vdd / 2
    lines = [
        f"device table, {corner['process']} {vdd} V {corner['temp']} C",
        f".lib {models} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f"Vdd vdd 0 {vdd}",
        f"Vhalf half 0 {half}",
        f"Vcm cm 0 {vcm}",
        "Vx x 0 0",
        "",
        "* threshold against source-body voltage",
        "Ebn bn 0 x 0 -1",
        "Ebp bp vdd x 0 1",
        f"XTN half half 0 bn {nmos} w=1u l={LENGTH}u ng=1",
        f"XTP half half vdd bp {pmos} w=1u l={LENGTH}u ng=1",
        "",
        "* drive against gate-source voltage, drain at half supply",
        "Egp gp vdd x 0 -1",
        f"XDN half x 0 0 {nmos} w=1u l={LENGTH}u ng=1",
        f"XDP half gp vdd vdd {pmos} w=1u l={LENGTH}u ng=1",
        "",
        "* input pair against its source voltage, and the clocked tail against its drain voltage",
        f"XPAIR vdd cm x 0 {nmos} w=1u l={LENGTH}u ng=1",
        f"XTAIL x vdd 0 0 {nmos} w=1u l={LENGTH}u ng=1",
        "",
        "* gate capacitance against gate voltage",
        f"XONS 0 x 0 0 {nmos} w=1u l={LENGTH}u ng=1",
        f"XONL 0 x 0 0 {nmos} w=1u l={LONG}u ng=1",
        f"XOFFS vdd x vdd 0 {nmos} w=1u l={LENGTH}u ng=1",
        f"XOFFL vdd x vdd 0 {nmos} w=1u l={LONG}u ng=1",
        f"XPONS vdd x vdd vdd {pmos} w=1u l={LENGTH}u ng=1",
        f"XPONL vdd x vdd vdd {pmos} w=1u l={LONG}u ng=1",
        "",
        "* drain junction and overlap against drain voltage, with source and drain tied so that the",
        "* model's swap of source and drain at zero drain voltage changes nothing",
    ]
    for name, width, area, perimeter in JUNCTIONS:
        geometry = f"w={width}u l={LENGTH}u ng=1 ad={area}p pd={perimeter}u as={area}p ps={perimeter}u"
        lines.append(f"XJN{name} x half x 0 {nmos} {geometry}")
        lines.append(f"XJP{name} x half x vdd {pmos} {geometry}")

    saves = []
    sweeps = {
        "threshold": (0, 1.0, [("XTN", "nmos", "vth"), ("XTP", "pmos", "vth")]),
        "drive": (0, vdd, [("XDN", "nmos", "ids"), ("XDN", "nmos", "gm"), ("XDP", "pmos", "ids"), ("XDP", "pmos", "gm")]),
        "bias": (0, 0.5, [("XPAIR", "nmos", "ids"), ("XPAIR", "nmos", "gm"), ("XTAIL", "nmos", "ids")]),
    }
    capacitance = []
    for instance, kind in (("XONS", "nmos"), ("XONL", "nmos"), ("XOFFS", "nmos"), ("XOFFL", "nmos"),
                           ("XPONS", "pmos"), ("XPONL", "pmos")):
        capacitance += [(instance, kind, quantity) for quantity in ("cgg", "cgsol", "cgdol")]
    for name, *_ in JUNCTIONS:
        capacitance += [(f"XJ{kind}{name}", {"N": "nmos", "P": "pmos"}[kind], quantity) for kind in "NP" for quantity in ("cjd", "cjs")]
    capacitance += [(f"XJ{kind}base", {"N": "nmos", "P": "pmos"}[kind], quantity) for kind in "NP" for quantity in ("cgdol", "cgsol")]
    sweeps["capacitance"] = (0, vdd, capacitance)

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for sweep, (start, stop, probes) in sweeps.items():
        names = [_opvar(instance.lower(), kit.device(kind), quantity) for instance, kind, quantity in probes]
        saves += names
        step = (stop - start) / POINTS
        control.append(f"dc Vx {start} {stop + step / 2:.12g} {step:.12g}")
        control.append(f"wrdata {sweep}.txt " + " ".join(names))
    control += ["quit", ".endc"]
    return "\n".join(lines + ["", ".save " + " ".join(saves), ""] + control + [".end", ""])


def _read(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise TableError(f"{path}: no data")
    header, body = rows[0], rows[1:]
    try:
        columns = list(zip(*[[float(value) for value in row] for row in body]))
    except ValueError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    if len(columns) != len(header):
        raise TableError(f"{path}: {len(header)} names but {len(columns)} columns")
    table = {}
    for name, column in zip(header, columns):
        key = name.split(".")[1].upper() + ":" + name.split("[")[1].rstrip("]") if name.startswith("@") else name
        table[key] = list(column)
    return table


def run(kit, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "devices.sp").write_text(deck(kit, corner))
    environment = dict(os.environ, PDK=kit.name)
    result = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    (folder / "devices.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice failed in {folder} (exit {result.returncode}): {result.stderr[-500:]}")
    return {sweep: _read(folder / f"{sweep}.txt") for sweep in ("threshold", "drive", "bias", "capacitance")}


def _rounded(values):
    return [float(f"{value:.6g}") for value in values]


def summarize(raw, corner):
    threshold, drive, bias, capacitance = raw["threshold"], raw["drive"], raw["bias"], raw["capacitance"]
    vdd = corner["vdd"]

    def total_gate(instance):
        return [sum(parts) for parts in zip(*(capacitance[f"{instance}:{quantity}"] for quantity in ("cgg", "cgsol", "cgdol")))]

    def split(short, long):
        # total = area * L + width per um of width, from a short and a long device of 1 um
        short, long = total_gate(short), total_gate(long)
        area = [(c_long - c_short) / (LONG - LENGTH) for c_short, c_long in zip(short, long)]
        width = [c_short - a * LENGTH for c_short, a in zip(short, area)]
        return {"area": _rounded(area), "width": _rounded(width)}

    def junction(prefix):
        base, area, perimeter, width = (
            [(drain + source) / 2 for drain, source in zip(capacitance[f"{prefix}{name.upper()}:cjd"], capacitance[f"{prefix}{name.upper()}:cjs"])]
            for name, *_ in JUNCTIONS)
        return {
            "area": _rounded([a - b for a, b in zip(area, base)]),
            "perimeter": _rounded([(p - b) / 4.0 for p, b in zip(perimeter, base)]),
            "width": _rounded([w - b for w, b in zip(width, base)]),
        }

    def overlap(instance):
        return _rounded([(drain + source) / 2 for drain, source in zip(capacitance[f"{instance}:cgdol"], capacitance[f"{instance}:cgsol"])])

    voltages = capacitance["v-sweep"]
    entry = dict(corner)
    entry["nmos"] = {
        "threshold": {"vsb": _rounded(threshold["v-sweep"]), "vth": _rounded(threshold["XTN:vth"])},
        "drive": {"vgs": _rounded(drive["v-sweep"]), "ids": _rounded(drive["XDN:ids"]), "gm": _rounded(drive["XDN:gm"])},
        "gate_on": {"v": _rounded(voltages), **split("XONS", "XONL")},
        "gate_off": {"v": _rounded(voltages), **split("XOFFS", "XOFFL")},
        "overlap": {"v": _rounded(voltages), "width": overlap("XJNBASE")},
        "junction": {"v": _rounded(voltages), **junction("XJN")},
    }
    entry["pmos"] = {
        "threshold": {"vsb": _rounded(threshold["v-sweep"]), "vth": _rounded([abs(value) for value in threshold["XTP:vth"]])},
        "drive": {"vgs": _rounded(drive["v-sweep"]), "ids": _rounded([abs(value) for value in drive["XDP:ids"]]),
                  "gm": _rounded(drive["XDP:gm"])},
        "gate_on": {"v": _rounded(voltages), **split("XPONS", "XPONL")},
        "overlap": {"v": _rounded(voltages), "width": overlap("XJPBASE")},
        "junction": {"v": _rounded(voltages), **junction("XJP")},
    }
    entry["pair"] = {"vs": _rounded(bias["v-sweep"]), "ids": _rounded(bias["XPAIR:ids"]), "gm": _rounded(bias["XPAIR:gm"])}
    entry["tail"] = {"vds": _rounded(bias["v-sweep"]), "ids": _rounded(bias["XTAIL:ids"])}
    entry["length"] = LENGTH
    if abs(voltages[-1] - vdd) > 1e-6:
        raise TableError(f"capacitance sweep ends at {voltages[-1]} V, not at VDD = {vdd} V")
    return entry


def generate(kit, corners, folder, names=None):
    table = {}
    for name in names or corners:
        if name not in corners:
            raise TableError(f"no corner {name}; the corners file holds {', '.join(corners)}")
        table[name] = summarize(run(kit, corners[name], Path(folder) / name), corners[name])
    return table


def dumps(document):
    """JSON with every list of numbers on one line."""
    text = json.dumps(document, indent=1)
    return re.sub(r"\[\s+([^\[\]{}]*?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text) + "\n"


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    return "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", type=Path, default=CORNERS)
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--work", type=Path, help="run folder, kept after the run (default: a temporary folder)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    args = parser.parse_args(argv)
    if args.corner and args.out.resolve() == TABLE:
        parser.error("a table of some corners only must go to its own --out file")
    try:
        kit_name, corners = read_corners(args.corners)
        kit = load(kit_name)
        with tempfile.TemporaryDirectory(prefix="devicetable-") as scratch:
            table = generate(kit, corners, args.work or scratch, args.corner)
    except (CornerError, KitError, TableError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"devicetable: {error}", file=sys.stderr)
        return 1
    document = {
        "generated": "by python -m duclay.devicetable from single-device ngspice runs; do not edit",
        "kit": kit_name,
        "corners_file": str(args.corners.resolve().relative_to(ROOT)) if args.corners.resolve().is_relative_to(ROOT) else str(args.corners),
        "simulator": ngspice_version(),
        "units": UNITS,
        "corners": table,
    }
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(dumps(document))
    print(f"wrote {args.out} ({', '.join(table)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
