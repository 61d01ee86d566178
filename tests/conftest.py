import shutil
from pathlib import Path

import pytest

from duclay import kit as kitdata


@pytest.fixture(scope="session")
def kit():
    return kitdata.load("ihp-sg13g2")


@pytest.fixture
def kit_copy(tmp_path):
    """A scratch copy of the three kit files duclay reads, for damaging."""
    real = kitdata.pdk_root() / "ihp-sg13g2"
    for relative in ("map", "layer_properties", "rules"):
        source = real / kitdata.KITS["ihp-sg13g2"][relative]
        target = tmp_path / kitdata.KITS["ihp-sg13g2"][relative]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return tmp_path


def kit_file(root, key):
    return Path(root) / kitdata.KITS["ihp-sg13g2"][key]


@pytest.fixture(scope="session")
def catalogue(tmp_path_factory):
    """Every catalogued cell and the block, built once for the session."""
    from duclay import build

    out = tmp_path_factory.mktemp("catalogue")
    assert build.main([str(out)]) == 0
    return out


@pytest.fixture
def copy(built, tmp_path):
    """The gds and intent folders of the module's own `built` fixture, copied for a planted case."""
    for folder in ("gds", "intent"):
        shutil.copytree(built / folder, tmp_path / folder)
    return tmp_path
