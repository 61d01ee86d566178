#!/usr/bin/env python3
"""Study variants of the block schematic for the decision time at the slow corners."""

import argparse
import re
import sys
from pathlib import Path

SOURCE = Path("build/netlist/strongarm.spice")
TARGET = Path("build/study/decision_time/netlists")

# wiring of the capacitance budget, as lumped capacitors to ground
WIRING = {"INTP": "4f", "INTQ": "4f", "OUTP": "2.5f", "OUTN": "2.5f", "CLK": "5f"}

# lean probe sizing of the capacitance budget
LEAN = {
    "XM1": {"w": "6u", "ng": "6"}, "XM2": {"w": "6u", "ng": "6"},
    "XM0a": {"w": "4u"}, "XM0b": {"w": "4u"},
    "XM3": {"w": "1u"}, "XM4": {"w": "1u"}, "XM5": {"w": "1u"}, "XM6": {"w": "1u"},
    "XM7": {"w": "0.5u"}, "XM8": {"w": "0.5u"}, "XM9": {"w": "0.5u"}, "XM10": {"w": "0.5u"},
    "XISn": {"w": "0.15u"}, "XIRn": {"w": "0.15u"}, "XISp": {"w": "0.3u"}, "XIRp": {"w": "0.3u"},
    "XL1a": {"w": "0.15u"}, "XL1b": {"w": "0.15u"}, "XL2a": {"w": "0.15u"}, "XL2b": {"w": "0.15u"},
    "XL1c": {"w": "0.3u"}, "XL1d": {"w": "0.3u"}, "XL2c": {"w": "0.3u"}, "XL2d": {"w": "0.3u"},
    "XIBQn": {"w": "0.5u"}, "XIBQBn": {"w": "0.5u"}, "XIBQp": {"w": "1u"}, "XIBQBp": {"w": "1u"},
}
UNIT_LENGTH = "0.45u"

# Attempt 1: latch after Nikoozadeh and Murmann. The falling output sets its own side
# through a pmos pull-up and clears the other side through an nmos pull-down, and a
# weak inverter pair keeps the state while both outputs are high. With buffered
# pull-ups every core output drives exactly one inverter, whatever the latch holds.
NM_BUFFERED = """* latch after Nikoozadeh and Murmann, buffered pull-ups
XISn SET OUTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XISp SET OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIRn RESET OUTP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XIRp RESET OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XUSn SETB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XUSp SETB SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XURn RESETB RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XURp RESETB RESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XDQp Q SETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDQn Q RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDQBp QB RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDQBn QB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKQn Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XKQp Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XKQBn QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XKQBp QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
"""

# Attempt 2: the same latch with the pull-ups gated by the core outputs themselves, so
# Q starts to rise as soon as the falling output is one pmos threshold below VDD.
NM_DIRECT = """* latch after Nikoozadeh and Murmann, pull-ups straight from the core outputs
XISn SET OUTN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XISp SET OUTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XIRn RESET OUTP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XIRp RESET OUTP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XDQp Q OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDQn Q RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDQBp QB OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDQBn QB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XKQn Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XKQp Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XKQBn QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XKQBp QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
"""

# Attempt 3: isolating inverters skewed up, a long weak nmos against a wider pmos
SKEWED = {"XISn": {"l": "0.3u"}, "XIRn": {"l": "0.3u"}, "XISp": {"w": "0.9u"}, "XIRp": {"w": "0.9u"}}

# the same skew on the landed inverters
SKEWED_LANDED = {"XISn": {"w": "0.3u", "l": "0.3u"}, "XIRn": {"w": "0.3u", "l": "0.3u"},
                 "XISp": {"w": "1.5u"}, "XIRp": {"w": "1.5u"}}

# Attempt 4: strong M3/M4 with light outputs
STRONG = {"XM3": {"w": "3u", "ng": "4"}, "XM4": {"w": "3u", "ng": "4"},
          "XM5": {"w": "0.5u", "ng": "1"}, "XM6": {"w": "0.5u", "ng": "1"},
          "XM7": {"w": "0.3u"}, "XM8": {"w": "0.3u"}}


# Attempt 5: pmos kick. Each output gets a pmos pull-up whose gate is the integrating
# node of its own side's input device, so the output whose input discharges faster is
# held up harder. It turns on only once integration has pulled the nodes a pmos
# threshold down, and keeps the common mode of the outputs where M3/M4 are in strong
# inversion. It is ratioed against M3/M4 until the clock falls.
KICK = """* pmos kick
XKPp OUTP INTP VDD VDD sg13_lv_pmos w={width} l={length} ng=1
XKNp OUTN INTQ VDD VDD sg13_lv_pmos w={width} l={length} ng=1
"""


# Attempt 6: the pmos kick in series with a switch that the isolating inverter of its
# own output opens once that output has fallen, so the loser stops drawing current.
GATED_KICK = """* pmos kick, switched off by the isolating inverter of its own output
XKPs KPM RESET VDD VDD sg13_lv_pmos w={switch} l=0.13u ng=1
XKPp OUTP INTP KPM VDD sg13_lv_pmos w={width} l={length} ng=1
XKNs KNM SET VDD VDD sg13_lv_pmos w={switch} l=0.13u ng=1
XKNp OUTN INTQ KNM VDD sg13_lv_pmos w={width} l={length} ng=1
"""


def resize(text, sizes):
    for name, values in sizes.items():
        pattern = re.compile(rf"(?m)^{name} .*$")
        lines = pattern.findall(text)
        if len(lines) != 1:
            raise ValueError(f"{name} is on {len(lines)} lines of the schematic, not one")
        line = lines[0]
        for key, value in values.items():
            line, count = re.subn(rf" {key}=\S+", f" {key}={value}", line)
            if count != 1:
                raise ValueError(f"{name} has no {key}")
        text = pattern.sub(line, text)
    return text


def lean(text):
    text = resize(text, LEAN)
    text, units = re.subn(r"(?m)^(XC[PQ][0-4H] .* l=)0\.4u", rf"\g<1>{UNIT_LENGTH}", text)
    if units != 12:
        raise ValueError(f"{units} trim unit lines, not 12")
    return text


def without_trim(text):
    text, count = re.subn(r"(?m)^X(C[PQ]|CD|ID)\w* .*\n", "", text)
    if count != 40:
        raise ValueError(f"{count} trim array and driver lines, not 40")
    return text


def replace_latch(text, latch):
    head, rest = text.split("* SR latch", 1)
    return head + latch + ".ends" + rest.split(".ends", 1)[1]


def with_kick(text, width="0.3u", length="0.3u"):
    head, tail = text.split("* SR latch", 1)
    return head + KICK.format(width=width, length=length) + "\n* SR latch" + tail


def with_gated_kick(text, width="0.3u", length="0.3u", switch="0.6u"):
    head, tail = text.split("* SR latch", 1)
    return head + GATED_KICK.format(width=width, length=length, switch=switch) + "\n* SR latch" + tail


def with_wiring(text):
    lines = "".join(f"Cw{node.lower()} {node} 0 {value}\n" for node, value in WIRING.items())
    head, tail = text.rsplit(".ends", 1)
    return head + "* wiring of the capacitance budget\n" + lines + ".ends" + tail


VARIANTS = {
    "landed": lambda text: with_wiring(text),
    "landed_bare": lambda text: without_trim(text),
    "lean": lambda text: with_wiring(lean(text)),
    "lean_bare": lambda text: without_trim(lean(text)),
    "lean_nm_buffered": lambda text: with_wiring(replace_latch(lean(text), NM_BUFFERED)),
    "lean_nm_direct": lambda text: with_wiring(replace_latch(lean(text), NM_DIRECT)),
    "lean_skewed": lambda text: with_wiring(resize(lean(text), SKEWED)),
    "lean_strong": lambda text: with_wiring(resize(lean(text), STRONG)),
    "lean_kick": lambda text: with_wiring(with_kick(lean(text))),
    "lean_kick_long": lambda text: with_wiring(with_kick(lean(text), "0.15u", "0.5u")),
    "lean_kick_gated": lambda text: with_wiring(with_gated_kick(lean(text))),
    "lean_kick_gated_wide": lambda text: with_wiring(with_gated_kick(lean(text), "0.45u", "0.3u", "1u")),
    "lean_kick_gated_skewed": lambda text: with_wiring(with_gated_kick(resize(lean(text), SKEWED))),
    "lean_kick_skewed": lambda text: with_wiring(with_kick(resize(lean(text), SKEWED))),
    "landed_skewed": lambda text: with_wiring(resize(text, SKEWED_LANDED)),
    "landed_kick_skewed": lambda text: with_wiring(with_kick(resize(text, SKEWED_LANDED), "0.45u", "0.3u")),
    "lean_kick_wide": lambda text: with_wiring(with_kick(lean(text), "0.6u", "0.13u")),
    "lean_kick_wider": lambda text: with_wiring(with_kick(lean(text), "1.2u", "0.13u")),
}


def write(names, source=SOURCE, target=TARGET):
    text = source.read_text()
    target.mkdir(parents=True, exist_ok=True)
    for name in names:
        body = VARIANTS[name](text)
        body = body.replace("* Generated by duclay", f"* Decision time study variant {name}, never for the product.\n* Generated by duclay", 1)
        (target / f"{name}.spice").write_text(body)
    return [target / f"{name}.spice" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", default=sorted(VARIANTS), help="default: all")
    args = parser.parse_args(argv)
    for path in write(args.variants):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
