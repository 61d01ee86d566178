"""Schematic netlists of generated cells, filled from the same parameters as their layout."""

from pathlib import Path

import jinja2

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("duclay", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(name, title, ports, devices, template="cell.spice.j2"):
    return _environment.get_template(template).render(name=name, title=title, ports=ports, devices=devices)


BLOCK_PORTS = ("CLK", "INP", "INN", "Q", "QB", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "TRIMH", "TRIMQ", "VDD", "VSS")


def render_block(name, sizing, bits=5, dummies=(), trim_dummies=None):
    """The block schematic; `trim_dummies` is the dummy unit count of each drawn trim array."""
    if trim_dummies is None:
        trim_dummies = 2 * sizing.dummies
    template = _environment.get_template("strongarm.spice.j2")
    return template.render(name=name, ports=BLOCK_PORTS, s=sizing, bits=bits, dummies=dummies,
                           trim_dummies=trim_dummies)


CORE_PORTS = ("CLK", "INP", "INN", "INTP", "INTQ", "OUTP", "OUTN", "VDD", "VSS")


def render_core(name, sizing, dummies=()):
    return _environment.get_template("strongarm_core.spice.j2").render(name=name, ports=CORE_PORTS, s=sizing,
                                                                        dummies=dummies)


def render_cell(template, name, ports, sizing, **values):
    return _environment.get_template(template).render(name=name, ports=ports, s=sizing, **values)


def write(folder, name, text):
    path = Path(folder) / "netlist" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
