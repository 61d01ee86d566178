"""The Pelgrom estimate of the block's offset held against the sign-off Monte Carlo."""

import argparse
import json
import math
import sys
from pathlib import Path

from . import sizing
from .kit import KitError, load

# A 40-sample sigma has a relative standard error of about 11 %, so the band is
# about two and a half of those wide on each side and still fails a factor of 2.
BAND = (0.75, 1.33)
FIGURES = ("spec.offset_sigma", "spec.offset_sigma.schematic")


class CheckError(ValueError):
    pass


def measured(report_path):
    """(sigma in mV, figure name) from report.json, the extracted figure where there is one."""
    try:
        report = json.loads(Path(report_path).read_text())
        figures = report["figures"]
    except OSError as error:
        raise CheckError(f"cannot read the sign-off report: {error}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{report_path}: not a sign-off report ({error})") from None
    for name in FIGURES:
        if name in figures:
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CheckError(f"{report_path}: {name} is {value!r}, not a positive number")
            return float(value), name
    raise CheckError(f"{report_path}: no figure {' or '.join(FIGURES)}; the offset_sigma row was not measured")


def compare(predicted, sigma):
    ratio = predicted / sigma
    return BAND[0] <= ratio <= BAND[1], ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="report.json of signoff run signoff/strongarm.toml")
    args = parser.parse_args(argv)
    try:
        kit = load()
        predicted = sizing.offset_sigma_mv(kit, sizing.size(kit))
        sigma, name = measured(args.report)
    except (CheckError, KitError, sizing.SizingError) as error:
        print(f"offset check: {error}", file=sys.stderr)
        return 2
    within, ratio = compare(predicted, sigma)
    verdict = "within" if within else "outside"
    print(f"offset check: Pelgrom estimate {predicted:.2f} mV, Monte Carlo {sigma:.2f} mV ({name}), "
          f"ratio {ratio:.2f}, {verdict} {BAND[0]} to {BAND[1]}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
