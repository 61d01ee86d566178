import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from duclay import build
from duclay.kit import pdk_root

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, *cells):
    """Run the ratio deck at tt on schematic netlists, as signoff would on extracted ones."""
    kit = pdk_root() / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    body = (ROOT / "benches/mirror_ratio.sp").read_text().splitlines()[1:]
    deck = ["ratio bench on schematic netlists", ".param vdd=1.2 vcm=0.7",
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", *cells] + body
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def planted(name, element):
    """The schematic of `name` wrapped with one more element between its ports."""
    return "\n".join([f".subckt {name} IREF IOUT VSS", element,
                      f"Xmirror IREF IOUT VSS {name}_schematic", f".ends {name}"])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert build.main([str(folder), "--cell", "cmirror_1to1", "--cell", "cmirror_1to2"]) == 0
    return {name: (folder / f"netlist/{name}.spice").read_text() for name in ("cmirror_1to1", "cmirror_1to2")}


def renamed(netlists, name):
    return netlists[name].replace(name, f"{name}_schematic")


def test_schematic_mirrors_are_exact(netlists, tmp_path):
    code, figures = run_bench(tmp_path, *netlists.values())
    assert code == 0
    assert figures["iout_1to1"] == pytest.approx(40e-6, rel=1e-5)
    assert figures["iout_1to2"] == pytest.approx(40e-6, rel=1e-5)
    assert 0 <= figures["ratio_error_1to1"] < 0.001
    assert 0 <= figures["ratio_error_1to2"] < 0.001


@pytest.mark.parametrize("current, error", [("220n", 0.55), ("-220n", 0.55), ("208n", 0.52)])
def test_planted_output_current_reads_back(netlists, tmp_path, current, error):
    # 220 nA on a 40 uA output is 0.55 %, and 208 nA is 0.52 %, just past the 0.5 % row
    cells = [renamed(netlists, "cmirror_1to1"), planted("cmirror_1to1", f"Iplant IOUT VSS {current}"),
             renamed(netlists, "cmirror_1to2"), planted("cmirror_1to2", f"Iplant IOUT VSS {current}")]
    code, figures = run_bench(tmp_path, *cells)
    assert code == 0
    assert figures["ratio_error_1to1"] == pytest.approx(error, abs=0.002)
    assert figures["ratio_error_1to2"] == pytest.approx(error, abs=0.002)
    assert figures["ratio_error_1to1"] > 0.5 and figures["ratio_error_1to2"] > 0.5


def test_open_output_reads_full_error(netlists, tmp_path):
    # an output device with its drain cut off carries nothing, so the error is the whole 100 %
    cut = renamed(netlists, "cmirror_1to2").replace("XMO IOUT ", "XMO cut ")
    code, figures = run_bench(tmp_path, netlists["cmirror_1to1"], cut + "\n" + planted("cmirror_1to2", ""))
    assert code == 0
    assert figures["ratio_error_1to2"] == pytest.approx(100, abs=0.01)
    assert figures["ratio_error_1to1"] < 0.001


def test_missing_mirror_prints_no_figure(netlists, tmp_path):
    code, figures = run_bench(tmp_path, netlists["cmirror_1to1"])
    assert code != 0
    assert "ratio_error_1to1" not in figures and "ratio_error_1to2" not in figures
