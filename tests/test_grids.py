import klayout.db as db
import numpy as np

from duclay.grids import Grids


def test_pitches_from_the_rules(kit):
    grids = Grids(kit, db.Layout())
    # poly pitch: 0.13 gate + 2 x 0.11 contact-to-gate + 0.16 contact
    assert grids.poly_pitch == 510
    # Metal2 to Metal4: 0.20 wide (a 0.19 via with 0.005 each side), 0.21 apart
    assert grids.row_pitch == 410
    assert grids.metal["Metal3"].pitch == 410
    # Metal1 under a via: 0.19 + 2 x 0.01 wide, 0.18 apart
    assert grids.metal["Metal1"].width == 210 and grids.metal["Metal1"].pitch == 390


def test_tracks_symmetric_about_the_origin(kit):
    grids = Grids(kit, db.Layout(), origin=(2295, 3690))
    m3 = grids.routing["m3m2"]
    left = m3[[0, 0]][0]
    assert (2 * 2295 - left - left) % 410 == 0
    assert (m3[[0, 0]][1] - 3690) % 410 == 205
    m4 = grids.routing["m3m4"]
    assert m4.mn[np.array([int(left), 3690])][1] is not None


def test_via_cells_exist(kit):
    layout = db.Layout()
    grids = Grids(kit, layout)
    for name in ("duclay_via1", "duclay_via2", "duclay_via3"):
        assert layout.cell(name) is not None
    assert set(grids.routing) == {"m1m2", "m3m2", "m3m4"}
