import klayout.db as db
import pytest

from duclay.mos import Row, RowError

PAIR = {"A": ("GA", "S", "DA"), "B": ("GB", "S", "DB")}


def pair_row(kit, pattern="ddABBAdd", width=1.0, length=0.13, **options):
    return Row(kit, "nmos", width, length, pattern, PAIR, off_net="VSS", **options)


def test_finger_and_dummy_counts(kit):
    row = pair_row(kit)
    assert row.finger_count == 8
    assert len(row.dummies) == 4
    assert len(row.fingers_of("A")) == 2
    assert len(row.fingers_of("B")) == 2
    assert all(f.gate == "VSS" for f in row.dummies)


def test_shared_source_between_a_and_b(kit):
    row = pair_row(kit)
    # A and B meet on the source; each device's drains are its own
    assert row.diffusion_nets() == ["DA", "DA", "DA", "S", "DB", "S", "DA", "DA", "DA"]


def test_drawn_fingers_match_the_pattern(kit):
    row = pair_row(kit)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = row.draw(layout, "row")
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly")))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ"))))
    centres = sorted(box.bbox().center().x for box in gates.each())
    # 8 fingers on the 0.51 um pitch, centred in a 4.59 um row
    assert centres == [510 * (i + 1) for i in range(8)]
    assert row.cell_width == 4590


def test_width_below_kit_minimum(kit):
    with pytest.raises(RowError, match="below the kit minimum"):
        pair_row(kit, width=0.295)
    pair_row(kit, width=0.3)


def test_length_below_kit_minimum(kit):
    with pytest.raises(RowError, match="gate length"):
        pair_row(kit, length=0.125)


def test_empty_pattern(kit):
    with pytest.raises(RowError, match="at least one finger"):
        pair_row(kit, pattern="")


def test_pattern_of_dummies_only(kit):
    with pytest.raises(RowError, match="no device finger"):
        pair_row(kit, pattern="dddd")


def test_pattern_without_room_for_dummies(kit):
    with pytest.raises(RowError, match="no room for its dummies"):
        pair_row(kit, pattern="dABBAdd")
    with pytest.raises(RowError, match="no room for its dummies"):
        pair_row(kit, pattern="ABBA", end_dummies=1)


def test_row_too_short_for_its_dummies(kit):
    with pytest.raises(RowError, match="dummies are never dropped"):
        pair_row(kit, max_fingers=7)
    assert pair_row(kit, max_fingers=8).finger_count == 8


def test_unknown_letter(kit):
    with pytest.raises(RowError, match="name no device"):
        pair_row(kit, pattern="ddACdd")


def test_neighbours_without_a_shared_net(kit):
    devices = {"A": ("GA", "SA", "DA"), "B": ("GB", "SB", "DB")}
    with pytest.raises(RowError, match="share no source or drain net"):
        Row(kit, "nmos", 1.0, 0.13, "dABd", devices, off_net="VSS", end_dummies=1)


def test_schematic_devices(kit):
    found = {entry["name"]: entry for entry in pair_row(kit).instances()}
    assert found["A"]["fingers"] == 2 and found["A"]["width"] == pytest.approx(2.0)
    assert found["A"]["model"] == "sg13_lv_nmos"
    dummies = [entry for name, entry in found.items() if name.startswith("dummy")]
    assert sum(entry["fingers"] for entry in dummies) == 4
    assert all(entry["gate"] == "VSS" and entry["drain"] == entry["source"] == "DA" for entry in dummies)


def test_pmos_row_draws_well_and_implant(kit):
    row = Row(kit, "pmos", 1.0, 0.13, "dAAd", {"A": ("G", "S", "D")}, off_net="VDD", end_dummies=1)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = row.draw(layout, "prow")
    for name in ("NWell", "pSD"):
        assert not db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).is_empty()
    assert row.model == "sg13_lv_pmos"


def test_every_shape_on_the_grid_for_an_odd_length(kit):
    # 0.135 um puts the gate centre between 5 nm grid points, so the gate is placed by its edge
    row = pair_row(kit, width=0.995, length=0.135)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = row.draw(layout, "row")
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            box = shape.bbox()
            assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top)), layout.get_info(index)
    gates = db.Region(cell.shapes(layout.layer(*kit.layer("GatPoly")))) & \
        db.Region(cell.shapes(layout.layer(*kit.layer("Activ"))))
    assert {box.bbox().width() for box in gates.each()} == {135}
    assert row.fingers[2].x == row.gate_left(2) + 67.5


@pytest.mark.parametrize("multiple", [0, 1.5, -2])
def test_bad_pitch_multiple(kit, multiple):
    with pytest.raises(RowError, match="whole multiple of placement pitches"):
        Row(kit, "nmos", 1.0, 0.13, "dAd", {"A": ("G", "S", "D")}, off_net="VSS", end_dummies=1,
            pitch_multiple=multiple)


# dummies across a diffusion break

ONE = {"A": ("G", "S", "D")}


def test_break_puts_dummies_on_their_own_diffusion(kit):
    row = Row(kit, "nmos", 0.6, 0.13, "d|AA|d", ONE, off_net="VSS", end_dummies=1)
    assert [f.index for f in row.fingers] == [0, 2, 3, 5]
    # diffusion k lies left of slot k; the breaks at slots 1 and 4 hold no gate
    assert row.diffusion_nets() == ["VSS", "VSS", "S", "D", "S", "VSS", "VSS"]
    assert row.islands() == [(0, 0), (2, 3), (5, 5)]
    dummies = [d for d in row.instances() if d["name"].startswith("dummy")]
    assert [(d["drain"], d["gate"], d["source"], d["fingers"]) for d in dummies] == [("VSS", "VSS", "VSS", 2)]


def test_break_leaves_the_diffusion_space(kit):
    # the two diffusions of a break lie one 510 nm slot apart, each 150 nm beyond its
    # contact centre, so 210 nm of field between them: the kit's Act_b
    row = Row(kit, "nmos", 0.6, 0.13, "dA|d", ONE, off_net="VSS", end_dummies=1)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = row.draw(layout, "row")
    active = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ")))).merged()
    boxes = sorted(polygon.bbox() for polygon in active.each())
    assert len(boxes) == 2
    assert boxes[1].left - boxes[0].right == kit.nm("Act_b") == 210


@pytest.mark.parametrize("devices, pattern, changed", [
    ({"A": ("G", "VSS", "D")}, "dAAd", "dAAd"),      # S D S on the rail: no break
    ({"A": ("G", "VSS", "D")}, "dAd", "dA|d"),       # the drain end gets one
    ({"A": ("G", "D", "VSS")}, "dAd", "d|Ad"),       # the same the other way round
    ({"A": ("G", "S", "D")}, "dAAd", "d|AA|d"),      # neither end on a net dummies may share
])
def test_breaks_only_where_the_row_ends_off_the_allowed_nets(kit, devices, pattern, changed):
    row = Row(kit, "nmos", 0.6, 0.13, pattern, devices, off_net="VSS", end_dummies=1, dummy_nets={"VSS"})
    assert row.pattern == changed
    for finger in row.dummies:
        assert {finger.left, finger.right} == {"VSS"}


@pytest.mark.parametrize("pattern", ["|dAAd", "dAAd|", "d||AAd"])
def test_break_at_an_end_or_doubled(kit, pattern):
    with pytest.raises(RowError, match="diffusion break at a row end or next to another"):
        Row(kit, "nmos", 0.6, 0.13, pattern, ONE, off_net="VSS", end_dummies=1)


def test_break_letter_is_reserved(kit):
    with pytest.raises(RowError, match="reserved"):
        Row(kit, "nmos", 0.6, 0.13, "d||d", {"|": ("G", "S", "D")}, off_net="VSS", end_dummies=1)


def test_break_keeps_too_few_dummies_refused(kit):
    with pytest.raises(RowError, match="no room for its dummies"):
        Row(kit, "nmos", 0.6, 0.13, "AA|d", ONE, off_net="VSS", end_dummies=1)


# narrow fingers on dogbone diffusion

def test_narrow_fingers_only_where_asked(kit):
    with pytest.raises(RowError, match="below the kit minimum of 0.300 um for a contacted finger"):
        Row(kit, "nmos", 0.15, 0.13, "A", ONE, off_net="VSS", end_dummies=0)
    with pytest.raises(RowError, match="below the kit minimum of 0.150 um for a diffusion"):
        Row(kit, "nmos", 0.145, 0.13, "A", ONE, off_net="VSS", end_dummies=0, narrow=True)
    # at and above the contacted width the row is drawn as before
    wide = Row(kit, "nmos", 0.3, 0.13, "A", ONE, off_net="VSS", end_dummies=0, narrow=True)
    assert not wide.narrow and wide.pitches.finger == 510


def test_narrow_finger_pitch_and_pads(kit):
    # the 300 nm pads keep Gat_d = 70 nm from the gate: contact to gate 70 + 70 = 140 nm,
    # so a slot of 130 + 2 x 140 + 160 = 570 nm
    row = Row(kit, "nmos", 0.15, 0.13, "AA", ONE, off_net="VSS", end_dummies=0, narrow=True)
    assert row.narrow and row.pitches.finger == 570
    layout = db.Layout()
    layout.dbu = 0.001
    cell = row.draw(layout, "row")
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ")))).merged()
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly")))) & activ
    assert sorted(box.bbox().height() for box in gates.each()) == [150, 150]
    low, high = row.plan["pads"]
    assert high - low == 300
    assert row.plan["diffusion"] == (low, high)
    # one contact a pad, three pads
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Cont")))) & activ
    assert contacts.count() == 3
    assert row.instances()[0]["width"] == 0.3  # two fingers of 0.15 um


# track order and straps

def spaced_pair_row(kit):
    row = Row(kit, "nmos", 1.0, 0.13, "ddAABBBBAAdd", {"A": ("GA", "S", "DA"), "B": ("GB", "S", "DB")},
              off_net="VSS", track_order=["DA", "", "S", "", "DB"])
    layout = db.Layout()
    layout.dbu = 0.001
    row.draw(layout, "row")
    return row


def test_track_order_leaves_a_free_track(kit):
    row = spaced_pair_row(kit)
    tracks = row.plan["sd_tracks"]
    assert tracks["S"] - tracks["DA"] == 2 and tracks["DB"] - tracks["S"] == 2


def test_each_strap_reaches_its_own_track_only(kit):
    row = spaced_pair_row(kit)
    area = kit.rule("M1_d") * 1e6
    reach = kit.nm("V1_a") // 2 + kit.nm("V1_c1")
    low, high = row.plan["pads"]
    y = {net: row.track_y(index) for net, index in row.plan["sd_tracks"].items()}
    for net, box in row.straps:
        assert box.width() * box.height() >= area
        assert box.bottom >= min(low, y[net] - reach) - 1 and box.top <= max(high, y[net] + reach) + 1, net
    # DA's track lies over the diffusion and DB's above it, so DA's straps stop short of DB's
    # track (before, every strap spanned the whole stack of tracks)
    assert y["DA"] < high < y["DB"]
    for box in (box for strap, box in row.straps if strap == "DA"):
        assert not box.overlaps(row.tracks["DB"][0])
