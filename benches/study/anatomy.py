#!/usr/bin/env python3
"""Energy per decision of the StrongARM block by net group, from a sense source in every supply branch."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import energy  # noqa: E402
import post  # noqa: E402
from duclay import sizing  # noqa: E402
from duclay.kit import load  # noqa: E402

CORNER = "ff_hot"
CONFIG = "benches/study/anatomy.toml"
RUNS = Path("build/study/anatomy")
SCHEMATIC = Path("build/netlist/strongarm.spice")

# Budget of the architecture at ff_hot in fJ a decision, with the anatomy groups each
# share covers. The study may move energy between shares while the total holds.
TOTAL_FJ = 188.0
BUDGET = {
    "CLK load": (39.0, ("CLK load",)),
    "INTP and INTQ": (102.0, ("trim units", "row dummies", "wiring", "pair drains, M3/M4 sources, precharge drains")),
    "OUTP and OUTN": (13.0, ("OUTP and OUTN",)),
    "TAIL": (6.0, ("TAIL",)),
    "latch path": (23.0, ("isolating inverters", "second inverters", "output stages, holding pair and loads")),
    "crowbar and plate drivers": (5.0, ("crowbar", "plate drivers")),
}

# The groups must add up to the energy bench's figure on the same schematic within this.
CLOSURE_FJ = 0.2
# The sense branches must add up to the deck's own VDD integral within this.
BRANCH_FJ = 0.05

DECISIONS = energy.DECISIONS

# sense source of each supply branch, and the devices whose VDD terminals it feeds
BRANCHES = {
    "intp": r"XM9",
    "intq": r"XM10",
    "outn": r"XM7",
    "outp": r"XM8",
    "regeneration": r"XM[56]",
    "twins": r"XC[PQ]\w*",
    "dummies": r"XMD\d+|XCD\w*",
    "plates": r"XID\w+",
    "isolating": r"XI[SR][np]",
    "second": r"XI[SR]B[np]",
    "outputs": r"XO\w+|XIH\w+",
}
# sense sources on the paths that carry precharge charge between groups
PATHS = {"tail": ("TAIL", ("XM1", "XM2")), "m3": ("INTP", ("XM3",)), "m4": ("INTQ", ("XM4",))}
NODES = ("INTP", "INTQ")


class AnatomyError(ValueError):
    pass


# Study netlist

def devices(text, cell="strongarm"):
    """(name, nodes, parameters) of every element line inside the block's subcircuit."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not match:
        raise AnatomyError(f"no subcircuit {cell} in the schematic")
    elements = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise AnatomyError(f"continuation lines are not read: {line!r}")
        if words[0][0].upper() == "X":
            nodes, model = words[1:5], words[5]
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            elements.append((words[0], nodes, {"model": model, **values}))
        elif words[0][0].upper() == "C":
            elements.append((words[0], words[1:3], {"value": words[3]}))
        else:
            elements.append((words[0], words[1:-1], {}))
    return elements


def sensed(text, cell="strongarm"):
    """The schematic with a 0 V sense source in every VDD branch of the block and on PATHS."""
    header, body = re.split(rf"(?im)^(?=\.subckt\s+{cell}\b)", text, maxsplit=1)
    start, rest = body.split("\n", 1)
    inside, tail = re.split(r"(?im)^(?=\.ends\b)", rest, maxsplit=1)
    on_paths = {device: (path, node) for path, (node, names) in PATHS.items() for device in names}
    found = set()
    lines = []
    for line in inside.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        name = words[0]
        if any(node.upper() == "VDD" for node in words[1:5]):
            branch = next((branch for branch, pattern in BRANCHES.items() if re.fullmatch(pattern, name, re.I)), None)
            if branch is None or name[0].upper() != "X":
                raise AnatomyError(f"{name} is on VDD but in no supply branch")
            words[1:5] = [f"VDD_{branch}" if node.upper() == "VDD" else node for node in words[1:5]]
        if name.upper() in on_paths:
            path, node = on_paths[name.upper()]
            # the source of the pair, and of M3 and M4, is the third terminal
            if words[3].upper() != node:
                raise AnatomyError(f"{name} has its source on {words[3]}, not {node}")
            words[3] = f"{node}_{path}"
            found.add(name.upper())
        lines.append(" ".join(words))
    missing = sorted(set(on_paths) - found)
    if missing:
        raise AnatomyError(f"no {', '.join(missing)} in the schematic")
    lines.append("* sense sources of the energy anatomy, study schematic only")
    lines += [f"Vsense_{branch} VDD VDD_{branch} 0" for branch in BRANCHES]
    lines += [f"Vsense_{path} {node}_{path} {node} 0" for path, (node, _) in PATHS.items()]
    return header + start + "\n" + "\n".join(lines) + "\n" + tail


def probe_schematic():
    """The architecture's probe sizing as a block schematic, without wiring."""
    sys.path.insert(0, str(ROOT / "benches" / "study"))
    import candidates
    from duclay import netlist

    kit = load()
    chosen = sizing.size(kit, sizing.target_from(candidates.LEAN | {"noise_mv": 1.0}, "probe"))
    return netlist.render_block("strongarm", chosen)


def with_wiring(text):
    sys.path.insert(0, str(ROOT / "benches" / "study"))
    import candidates

    return candidates.with_wiring(text)


# Reading the logs

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def number(text, what):
    return post.number(text, what, AnatomyError)


def wanted():
    return ([f"branch_{branch}" for branch in BRANCHES] + [f"reset_{path}" for path in PATHS]
            + ["supply_j", "drive_j", "idle_j"])


READS = ("intp_high", "intp_low", "intq_high", "intq_low", "tail_high", "tail_low",
         "outp_least", "outn_least", "outp_end", "outn_end")


def parse(text):
    """Integrals in J by measure name, and the levels in V of each measured period by READS."""
    names = set(wanted())
    measures, reads = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["node_read"]:
            if len(words) != len(READS) + 2 or not words[1].isdigit():
                raise AnatomyError(f"garbled node read {line!r}")
            reads[int(words[1])] = {name: number(word, f"{name} in period {words[1]}")
                                    for name, word in zip(READS, words[2:])}
            continue
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in measures:
                raise AnatomyError(f"{match.group(1)} is given twice")
            measures[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in wanted() if name not in measures]
    if missing:
        raise AnatomyError(f"no {', '.join(missing)} in the log; a missing integral never counts as zero")
    absent = [period for period in range(1, DECISIONS + 1) if period not in reads]
    if absent:
        raise AnatomyError(f"no node read for period {absent[0]}")
    return measures, reads


def levels(reads, vdd):
    """Mean (low, high) of INTP, INTQ and TAIL, and (lowest, end) of the output that stays high in each period."""
    means = {}
    for node in ("intp", "intq", "tail"):
        high = sum(read[f"{node}_high"] for read in reads.values()) / len(reads)
        low = sum(read[f"{node}_low"] for read in reads.values()) / len(reads)
        if not high > low:
            raise AnatomyError(f"{node.upper()} does not swing: {low:.3g} V after evaluation, {high:.3g} V after reset")
        means[node.upper()] = (low, high)
    dips = []
    for period, read in sorted(reads.items()):
        kept, fell = sorted(("outp", "outn"), key=lambda name: read[f"{name}_least"], reverse=True)
        if not read[f"{fell}_end"] < 0.1 * vdd < 0.9 * vdd < read[f"{kept}_end"]:
            raise AnatomyError(f"the outputs did not split in period {period}: OUTP {read['outp_end']:.3g} V, "
                               f"OUTN {read['outn_end']:.3g} V")
        dips.append((read[f"{kept}_least"], read[f"{kept}_end"]))
    means["dips"] = dips
    return means


# Capacitance from the schematic and the PDK's device table

def device_of(elements, name):
    for element, nodes, values in elements:
        if element.upper() == name:
            width, length = (float(values[key].rstrip("u")) for key in ("w", "l"))
            count = int(values.get("m", 1))
            return sizing.Device(values["model"], width * count, length, int(values.get("ng", 1)) * count)
    raise AnatomyError(f"no {name} in the schematic")


def view(elements):
    """The devices that node_capacitance and output_capacitance read, as the schematic has them."""
    for node, prefix in (("INTP", "XCP"), ("INTQ", "XCQ")):
        units = [values for name, nodes, values in elements
                 if name.upper().startswith(prefix) and name.upper() != f"{prefix}Q" and nodes[1].upper() == node]
        count = sum(int(values.get("m", 1)) for values in units)
        if count != 2 ** sizing.TRIM_BITS:
            raise AnatomyError(f"{node} carries {count} trim units, not {2 ** sizing.TRIM_BITS}")
    names = {"pair": "XM1", "tail": "XM0A", "latch_n": "XM3", "latch_p": "XM5", "precharge_int": "XM9",
             "precharge_out": "XM7", "unit": "XCP0", "fine": "XCPQ", "isolate_n": "XISN", "isolate_p": "XISP"}
    return SimpleNamespace(target=sizing.Target(), **{key: device_of(elements, name) for key, name in names.items()})


# devices whose loads on each node node_capacitance and output_capacitance count
KNOWN = {
    "INTP": {"XM1", "XM3", "XM9"},
    "INTQ": {"XM2", "XM4", "XM10"},
    "OUTN": {"XM3", "XM5", "XM7", "XM4", "XM6", "XISN", "XISP"},
    "OUTP": {"XM4", "XM6", "XM8", "XM3", "XM5", "XIRN", "XIRP"},
}


def dummies_on(elements, node):
    """Row dummies with diffusion on the node: (device, its terminals there)."""
    found = []
    for name, nodes, values in elements:
        if name.upper() in KNOWN[node] or re.fullmatch(r"XC[PQ]\w*", name, re.I) or name[0].upper() != "X":
            continue
        terminals = [terminal for terminal, net in zip(("drain", "gate", "source"), nodes[:3]) if net.upper() == node]
        if not terminals:
            continue
        if not re.fullmatch(BRANCHES["dummies"], name, re.I) or "gate" in terminals:
            raise AnatomyError(f"{name} loads {node} and is not a row dummy the anatomy knows")
        found.append((device_of(elements, name.upper()), terminals))
    return found


def wiring_on(elements, node):
    total = 0.0
    for name, nodes, values in elements:
        if name[0].upper() == "C" and node in (net.upper() for net in nodes):
            if {net.upper() for net in nodes} - {node} != {"VSS"}:
                raise AnatomyError(f"{name} joins {node} to {nodes}, not to VSS")
            match = re.fullmatch(r"([-+0-9.eE]+)f", values["value"])
            if not match:
                raise AnatomyError(f"cannot read the value of {name}")
            total += float(match.group(1)) * 1e-15
    return total


# parts of node_capacitance in each group of the split
NODE_PARTS = {
    "trim units on": "trim units",
    "trim units off": "trim units",
    "fine element off": "trim units",
    "pair drain": "pair drains, M3/M4 sources, precharge drains",
    "latch source": "pair drains, M3/M4 sources, precharge drains",
    "precharge drain": "pair drains, M3/M4 sources, precharge drains",
}
OUTPUT_PARTS = ("latch drains", "precharge drain", "latch gates", "isolation gates")


def device_parts(parts, known, what):
    # the wiring comes from the schematic's capacitors, not from the sizing target
    if set(parts) - set(known) - {"wiring"} or not set(known) <= set(parts):
        raise AnatomyError(f"{what} gives {sorted(parts)}; the anatomy reads {sorted(known)}")
    return {name: parts[name] for name in known}


def charges(kit, elements, found):
    """Charge in C a decision: each group of INTP and INTQ over their swing, the pair's sources over
    TAIL's, and the output that stays high from its lowest level to its level at the end of evaluation."""
    data = sizing.device_table(kit)[CORNER]
    devices = view(elements)
    node = {"trim units": 0.0, "row dummies": 0.0, "wiring": 0.0, "pair drains, M3/M4 sources, precharge drains": 0.0}
    for name in NODES:
        low, high = found[name]
        parts = device_parts(sizing.node_capacitance(kit, devices, data, low, high), NODE_PARTS, "node_capacitance")
        for part, value in parts.items():
            node[NODE_PARTS[part]] += value * (high - low)
        for device, terminals in dummies_on(elements, name):
            node["row dummies"] += sum(sizing._terminal(kit, data, device, terminal, low, high)
                                       for terminal in terminals) * (high - low)
        node["wiring"] += wiring_on(elements, name) * (high - low)

    low, high = found["TAIL"]
    pair_sources = 2 * sizing._terminal(kit, data, devices.pair, "source", low, high) * (high - low)
    tail_drains = 2 * sizing._terminal(kit, data, devices.tail, "drain", low, high) * (high - low)

    # OUTP and OUTN are alike, so either serves for the output that stays high
    dip = 0.0
    for least, end in found["dips"]:
        parts = device_parts(sizing.output_capacitance(kit, devices, data, least, end), OUTPUT_PARTS,
                             "output_capacitance")
        load = sum(parts.values()) + wiring_on(elements, "OUTP") + sum(
            sizing._terminal(kit, data, device, terminal, least, end)
            for device, terminals in dummies_on(elements, "OUTP") for terminal in terminals)
        dip += load * (end - least) / len(found["dips"])
    return {"node": node, "pair_sources": pair_sources, "tail_drains": tail_drains, "dip": dip}


# Groups

def anatomy(measures, charge, vdd, bench_fj):
    """Energy per decision in fJ of each group, and the figures that check them."""
    def fj(name):
        return measures[name] / DECISIONS * 1e15

    branches = sum(fj(f"branch_{branch}") for branch in BRANCHES)
    if abs(branches - fj("supply_j")) > BRANCH_FJ:
        raise AnatomyError(f"the sense branches draw {branches:.3f} fJ and VDD {fj('supply_j'):.3f} fJ; "
                           "a branch of the block is not sensed")
    node_charge = sum(charge["node"].values())
    device_charge = node_charge - charge["node"]["wiring"]
    if not device_charge > 0:
        raise AnatomyError("INTP and INTQ carry no device capacitance")

    # Charge that M7 and M8 pass to INTP and INTQ through M3 and M4 in reset is the nodes', and
    # the pair's own source junctions fill from the nodes while TAIL rises, so they are TAIL's.
    transfer = fj("reset_m3") + fj("reset_m4")
    pair_sources = vdd * charge["pair_sources"] * 1e15
    tail = fj("reset_tail") + pair_sources
    nodes = fj("branch_intp") + fj("branch_intq") + fj("branch_twins") + fj("branch_dummies") + transfer - tail
    dip = vdd * charge["dip"] * 1e15
    crowbar = fj("branch_regeneration") - dip
    if crowbar < 0:
        raise AnatomyError(f"M5 and M6 draw {fj('branch_regeneration'):.2f} fJ, less than the {dip:.2f} fJ "
                           "that the output dip alone needs")

    groups = {"CLK load": fj("drive_j") - fj("idle_j")}

    # The wiring capacitors are exact, so what the nodes draw beyond them is shared out over
    # the device parts by their charge from the device table.
    wiring = vdd * charge["node"]["wiring"] * 1e15
    for part, value in charge["node"].items():
        groups[part] = wiring if part == "wiring" else (nodes - wiring) * value / device_charge
    groups |= {
        "OUTP and OUTN": fj("branch_outn") + fj("branch_outp") - transfer + dip,
        "TAIL": tail,
        "isolating inverters": fj("branch_isolating"),
        "second inverters": fj("branch_second"),
        "output stages, holding pair and loads": fj("branch_outputs"),
        "plate drivers": fj("branch_plates"),
        "crowbar": crowbar,
    }
    total = sum(groups.values())
    if abs(total - bench_fj) > CLOSURE_FJ:
        raise AnatomyError(f"the groups add up to {total:.2f} fJ against {bench_fj:.2f} fJ from the energy bench, "
                           f"more than {CLOSURE_FJ:g} fJ apart")
    checks = {
        "total_fj": total, "bench_fj": bench_fj, "branches_fj": branches, "supply_fj": fj("supply_j"),
        "transfer_fj": transfer, "pair_sources_fj": pair_sources, "tail_through_pair_fj": fj("reset_tail"),
        "tail_drains_model_fj": vdd * charge["tail_drains"] * 1e15, "dip_fj": dip,
        "regeneration_fj": fj("branch_regeneration"),
        "nodes_fj": nodes + pair_sources, "nodes_model_fj": vdd * (node_charge + charge["pair_sources"]) * 1e15,
    }
    return groups, checks


def judge(groups, budget=None, total_fj=TOTAL_FJ):
    """Each share against its groups, the worst share and whether the budget is met.

    The total is the binding figure. A share that is over is a miss only when the total is over as well.
    """
    budget = BUDGET if budget is None else budget
    covered = [group for _, names in budget.values() for group in names]
    if sorted(covered) != sorted(groups):
        raise AnatomyError(f"the budget covers {sorted(covered)}, the anatomy has {sorted(groups)}")
    rows = []
    for share_name, (share, names) in budget.items():
        used = sum(groups[name] for name in names)
        rows.append({"share": share_name, "energy_fj": used, "budget_fj": share, "margin_fj": share - used})
    total = sum(groups.values())
    worst = min(rows, key=lambda row: row["margin_fj"])
    met = total <= total_fj
    over = sorted((row for row in rows if row["margin_fj"] < 0), key=lambda row: row["margin_fj"])
    return {"rows": rows, "total_fj": total, "limit_fj": total_fj, "margin_fj": total_fj - total, "met": met,
            "worst": worst["share"], "over": [row["share"] for row in over],
            "misses": [] if met else ["total"] + [row["share"] for row in over]}


# Report

def report(groups, checks, verdict):
    width = max(len(name) for name in groups) + 2
    lines = [f"{'group':<{width}} {'fJ':>8}"]
    lines += [f"{name:<{width}} {value:8.2f}" for name, value in groups.items()]
    lines += [f"{'sum of groups':<{width}} {checks['total_fj']:8.2f}",
              f"{'energy bench':<{width}} {checks['bench_fj']:8.2f}",
              f"{'difference':<{width}} {checks['total_fj'] - checks['bench_fj']:8.3f}", ""]
    lines += [f"INTP and INTQ from the sense sources {checks['nodes_fj']:.2f} fJ, "
              f"from their capacitance {checks['nodes_model_fj']:.2f} fJ",
              f"moved from M7/M8 to INTP and INTQ through M3/M4 in reset {checks['transfer_fj']:.2f} fJ",
              f"TAIL through the pair {checks['tail_through_pair_fj']:.2f} fJ (tail drains from their capacitance "
              f"{checks['tail_drains_model_fj']:.2f} fJ), pair sources {checks['pair_sources_fj']:.2f} fJ",
              f"M5/M6 {checks['regeneration_fj']:.2f} fJ, of which the output dip {checks['dip_fj']:.2f} fJ", ""]
    lines.append(f"{'share':<28} {'fJ':>8} {'budget':>8} {'margin':>8}")
    for row in verdict["rows"]:
        flag = "" if row["margin_fj"] >= 0 else ("  over, miss" if not verdict["met"] else "  over, within the total")
        lines.append(f"{row['share']:<28} {row['energy_fj']:8.2f} {row['budget_fj']:8.1f} "
                     f"{row['margin_fj']:8.2f}{flag}")
    lines.append(f"{'total':<28} {verdict['total_fj']:8.2f} {verdict['limit_fj']:8.1f} {verdict['margin_fj']:8.2f}")
    lines.append(f"worst share: {verdict['worst']}")
    lines.append("budget met" if verdict["met"] else f"budget missed: {', '.join(verdict['misses'])}")
    return "\n".join(lines)


def figures(folder):
    """Groups, checks and levels of a run folder from its logs and its schematic."""
    kit = load()
    vdd = sizing.device_table(kit)[CORNER]["vdd"]
    bench = energy.figures((folder / "bench/spec/energy" / CORNER / "run.log").read_text(errors="replace"), vdd)
    text = (folder / "anatomy/spec/anatomy" / CORNER / "run.log").read_text(errors="replace")
    energy.figures(text, vdd)
    measures, reads = parse(text)
    found = levels(reads, vdd)
    elements = devices((folder / "plain" / "strongarm.spice").read_text())
    charge = charges(kit, elements, found)
    groups, checks = anatomy(measures, charge, vdd, bench["energy_fj"])
    return groups, checks, found, bench


def simulate(run, bench, netlist_name, out):
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", CORNER, "-j", "1",
               "-D", f"run={run}", "-D", f"netlist={netlist_name}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = out / "spec" / bench / CORNER / "run.log"

    # signoff sim exits 1 when the energy row misses 200 fJ, which is no failure of the run
    ran = f"{bench} {CORNER}:" in result.stdout and "error" not in result.stdout.lower()
    if result.returncode not in (0, 1) or not ran or not log.is_file():
        raise AnatomyError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="name of the run, its folder under --runs")
    parser.add_argument("--runs", type=Path, default=RUNS, help=f"folder of the runs (default {RUNS})")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--schematic", type=Path, default=SCHEMATIC, help=f"block schematic (default {SCHEMATIC})")
    source.add_argument("--probe", action="store_true", help="the architecture's probe sizing instead")
    parser.add_argument("--wiring", action="store_true", help="add the budget's wiring capacitors")
    parser.add_argument("--reread", action="store_true", help="read the logs of an earlier run, simulate nothing")
    args = parser.parse_args(argv)

    folder = args.runs / args.run
    try:
        if not args.reread:
            if args.runs != RUNS:
                raise AnatomyError(f"{CONFIG} runs in {RUNS} only")
            text = probe_schematic() if args.probe else args.schematic.read_text()
            text = with_wiring(text) if args.wiring else text
            for name, body in (("plain", text), ("sensed", sensed(text))):
                (folder / name).mkdir(parents=True, exist_ok=True)
                (folder / name / "strongarm.spice").write_text(body)
            simulate(args.run, "energy", "plain", folder / "bench")
            simulate(args.run, "anatomy", "sensed", folder / "anatomy")
        groups, checks, found, bench = figures(folder)
    except (OSError, ValueError) as error:
        print(f"anatomy: {error}", file=sys.stderr)
        return 2

    verdict = judge(groups)
    print(report(groups, checks, verdict))
    record = {"run": args.run, "corner": CORNER, "groups_fj": groups, "checks": checks, "bench": bench,
              "levels_v": found, "verdict": verdict}
    (folder / "anatomy.json").write_text(json.dumps(record, indent=2) + "\n")
    return 0 if verdict["met"] else 1


if __name__ == "__main__":
    sys.exit(main())
