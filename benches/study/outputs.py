#!/usr/bin/env python3
"""Decision time split at the falling output and at SET or RESET, on a decision deck that signoff sim wrote."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

# measures added after each delay of the search; Q rising follows OUTN falling and SET rising
MEASURES = '''if $sense = 1
meas tran t_fall when v(xdut.outn) = $half fall = 1 td = 3.7n
meas tran t_logic when v(xdut.set) = $half rise = 1 td = 3.7n
else
meas tran t_fall when v(xdut.outp) = $half fall = 1 td = 3.7n
meas tran t_logic when v(xdut.reset) = $half rise = 1 td = 3.7n
end
let fall_delay = t_fall - t_clock
let logic_delay = t_logic - t_clock
echo "outputs $code $sense $&fall_delay $&logic_delay $&delay"
'''
ANCHOR = 'echo "delay $code $side $sense $&delay $&q_start"\n'


def run(candidate, corner, work):
    source = Path(f"build/signoff/strongarm_{candidate}.sim.decision")
    deck = source / "spec" / "decision" / corner
    if not (deck / "run.sp").is_file():
        raise SystemExit(f"outputs: no decision deck at {deck}; run signoff sim benches/study/candidate.toml decision first")
    folder = work / f"{candidate}.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck / "cells.spice", folder)
    shutil.copy(source / "spice" / ".spiceinit", folder)
    text = (deck / "run.sp").read_text()
    if text.count(ANCHOR) != 1:
        raise SystemExit(f"outputs: {deck / 'run.sp'} does not hold the delay line once")
    (folder / "run.sp").write_text(text.replace(ANCHOR, ANCHOR + MEASURES))
    log = folder / "run.log"
    with log.open("w") as output:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True)

    rows = [line.split() for line in log.read_text().splitlines() if line.startswith("outputs ")]
    if len(rows) != 6:
        raise SystemExit(f"outputs: {log} holds {len(rows)} decisions, not 6")
    columns = list(zip(*[[float(word) * 1e12 for word in row[3:6]] for row in rows]))
    names = ("falling output", "SET or RESET", "Q or QB")
    print(f"{candidate} {corner}: " + ", ".join(f"CLK to {name} {min(values):.0f} to {max(values):.0f} ps"
                                               for name, values in zip(names, columns)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidate")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--work", type=Path, default=Path("build/study/closure/outputs"))
    args = parser.parse_args(argv)
    for corner in args.corners:
        run(args.candidate, corner, args.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
