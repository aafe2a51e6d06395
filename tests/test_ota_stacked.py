"""OTA layout with series stacks on ihp-sg13g2"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from echolattice.blocks import wlr_ota
from echolattice.devices import DeviceLibrary
from echolattice.kit import Kit
from echolattice.netlist import sizes
from echolattice.prim.row import GAP

from layout_labels import top_labels

KIT = "ihp-sg13g2"
CASE = Path(__file__).parent / "cases" / "wlr_ota_ihp_stacked.spice"
STACKS = {"XND1": 16, "XND2": 16, "XNO1": 16, "XNO2": 16, "XBU1": 16, "XBU2": 16, "XNB": 4}

# Hand-worked widths from the PCell's rules: an end of 0.34 um on each side of the diffusion and 0.38 um
# between gates. A stack16 of L 10 um is 0.68 + 160 + 15 x 0.38 um long, its dummy of one
# device 0.68 + 10 um, and a row of the stack between two dummies adds two row gaps.
STACK16_WIDTH = 166.38
DUMMY_WIDTH = 10.68
STACK16_ROW = STACK16_WIDTH + 2 * DUMMY_WIDTH + 2 * GAP


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    kit = Kit(KIT)
    folder = tmp_path_factory.mktemp("stacked")
    print(f"\ndrawing the OTA from {CASE.name} into {folder}")
    gds, plan = wlr_ota.build(kit, CASE, folder, devices_root=folder / "devices")
    units = {}
    for index, row in enumerate(plan.rows):
        for unit in row.units:
            if not unit.dummy:
                units.setdefault(unit.name, []).append((index, unit))
    return SimpleNamespace(kit=kit, gds=gds, plan=plan, units=units, sizes=sizes(CASE))


def test_case_has_the_stacks():
    found = {name: item["stack"] for name, item in sizes(CASE).items() if item["stack"] > 1}
    print(f"stacks in {CASE.name}: {found}")
    assert found == STACKS


@pytest.mark.parametrize("name", sorted(STACKS))
def test_each_stack_is_one_unit(drawn, name):
    (row, unit), = drawn.units[name]
    item = drawn.sizes[name]
    terminals = unit.device.terminals
    d, g, s, _ = item["nets"]
    print(f"{name}: row {row}, {unit.device.cell_name}, {terminals['fingers']} gates in series, "
          f"{unit.device.width:.2f} um wide, source {unit.source}, drain {unit.drain}, gate {unit.gate}")
    assert terminals["fingers"] == STACKS[name] and terminals["series"] is True
    assert (unit.source, unit.drain, unit.gate) == (s, d, g)
    assert len(terminals["source"]) == 1 and len(terminals["drain"]) == 1
    assert len(terminals["gate"]) == STACKS[name]
    if STACKS[name] == 16:
        assert unit.device.width == pytest.approx(STACK16_WIDTH, abs=1e-6)


def test_stack_rows_end_in_single_dummies(drawn):
    rows = [row for row in drawn.plan.rows if any(u.device.terminals["series"] for u in row.units if not u.dummy)]
    print(f"{len(rows)} rows hold stacks")
    assert rows
    for row in rows:
        dummies = [unit for unit in row.units if unit.dummy]
        assert [row.units[0], row.units[-1]] == dummies
        for unit in dummies:
            assert unit.device.terminals["fingers"] == 1 and unit.device.terminals["series"] is False
            assert unit.device.terminals["source"] and unit.device.terminals["drain"]
            assert (unit.source, unit.drain, unit.gate) == ("VSS", "VSS", "VSS")


def test_rows_fit_the_grown_limit(drawn):
    widths = [round(row.width, 3) for row in drawn.plan.rows]
    single = [row for row in drawn.plan.rows if len(row.units) == 3 and row.units[1].name in STACKS]
    print(f"row widths {widths}; one stack16 between two dummies, by hand {STACK16_ROW:.2f} um")
    assert len(single) == 6
    for row in single:
        assert row.width == pytest.approx(STACK16_ROW, abs=1e-6)
    assert max(widths) == pytest.approx(STACK16_ROW, abs=1e-6)


def test_every_instance_placed_once(drawn):
    placed = {name: len(units) for name, units in drawn.units.items()}
    expected = {name: item["mult"] for name, item in drawn.sizes.items() if name not in wlr_ota.PAIR}
    print(f"placed units outside the pair: {placed}")
    assert {name: count for name, count in placed.items() if name in expected} == expected


def test_ports_labelled(drawn):
    top, labels = top_labels(drawn.gds)
    print(f"labels in {top}: {sorted(labels)}")
    assert top == wlr_ota.NAME
    assert set(wlr_ota.PORTS) <= labels


# Fold of units into rows

@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_spread_gives_units_to_shortest_rows(order):
    widths = {"A": 10.0, "B": 1.0, "C": 2.0}
    counts = {tag: {"A": 2, "B": 1, "C": 1}[tag] for tag in order}
    shares = wlr_ota._spread_counts(counts, 3, {tag: widths[tag] for tag in order})
    print(f"counts {counts} -> {shares}")
    assert [share["A"] for share in shares] == [1, 1, 0]
    assert shares[2]["C"] == 1 and shares[2]["B"] == 1


def test_fold_of_a_stack_of_mult_two(tmp_path):
    kit = Kit(KIT)
    library = DeviceLibrary(kit, root=tmp_path)
    item = dict(model="sg13_lv_nmos", w=0.3, l=10.0, nf=1, mult=2, nets=["A", "A", "VSS", "VSS"], stack=4)
    table = {"XS": item}
    rows = wlr_ota._rows_for(kit, library, table, ["XS"], {"VDD": "VDD", "VSS": "VSS"}, 10.0)
    names = [[unit.name for unit in row.units] for row in rows]
    print(f"stack4 of mult 2 under a 10 um limit: rows {names}, widths {[round(r.width, 2) for r in rows]}")
    assert names == [["dummy", "XS", "dummy"], ["dummy", "XS", "dummy"]]
    assert rows[0].width == pytest.approx(rows[1].width)


def test_stacked_pair_refused(tmp_path):
    text = CASE.read_text()
    for side in ("XMA D1 D1 VS INP", "XMB D2 D2 VS INN"):
        line = next(line for line in text.splitlines() if line.startswith(side))
        text = text.replace(line, f"{side} lv_nmos_stack4 w=10u l=2u m=16")
    netlist = tmp_path / "pair_stacked.spice"
    netlist.write_text(text)
    library = DeviceLibrary(Kit(KIT), root=tmp_path / "devices")
    library.build = lambda: {}
    with pytest.raises(ValueError, match="the pair is drawn of single devices") as caught:
        wlr_ota.draw(Kit(KIT), netlist, library)
    print(caught.value)
