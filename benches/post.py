"""Number reading and the command line shared by the post scripts of the benches."""

import argparse
import math
import os
import sys
from pathlib import Path


def number(text, where, error=ValueError):
    """A finite float read from `text`, or `error` saying where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"cannot read {text!r} in {where}") from None
    if not math.isfinite(value):
        raise error(f"{text!r} is not a finite number in {where}")
    return value


def main(program, description, figures, argv=None, arguments=()):
    """Print `figures(text, supply, args)` of a sign-off run's log as "name = value" lines.

    The log and the supply default to $SIGNOFF_DIR/run.log and $SIGNOFF_VDD, which
    signoff sets for a post script.
    """
    parser = argparse.ArgumentParser(prog=program, description=description)
    for flags, options in arguments:
        parser.add_argument(*flags, **options)
    parser.add_argument("--log", type=Path, help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        log = args.log or Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        supply = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        result = figures(log.read_text(errors="replace"), supply, args)
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
