"""CMOS row generator and the own cells"""

import ast
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from benchtools import joined_lines, once
from drawtools import shapes
from pretrack import magic
from pretrack.cmos import CROSS_SECOND, CmosCell, RoutingError
from pretrack.kit import Kit, KitError, ParameterError
from pretrack.layoutcheck import check
from pretrack.magic import Rect
from pretrack.own import OWN, PLANS
from pretrack.rings import RING_WIDTH
from pretrack.sizes import NFET, OWN_CELLS, PFET, mos, nfet, pfet
from pretrack.wirecheck import extract

ROOT = Path(__file__).resolve().parent.parent
KIT = Kit()
CELL_NAMES = sorted(OWN)


@pytest.fixture(scope="session")
def drawn(session_folder):
    """Every own cell drawn once for the session, with its flat Magic extraction."""
    def draw(folder):
        cells = {}
        for name in CELL_NAMES:
            print(f"drawing and extracting {name}")
            gds = magic.run(OWN[name](KIT).layout(), KIT, folder)
            work = folder / f"extract_{name}"
            work.mkdir()
            cells[name] = (gds, extract(gds, name, KIT, work, flat=True))
        return cells
    return once(session_folder, "own_cells", draw)


def extracted_devices(text, ports=None):
    """(model, L, gate, {drain, source}) of each device with its width, parallel fingers merged.

    Nets other than ports read as *, because Magic names an unlabelled inner net by its place.
    """
    merged = Counter()
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
        drain, gate, source = (word.upper() if ports is None or word.upper() in ports else "*"
                               for word in words[1:4])
        scale = float(values.get("mult", 1)) * float(values.get("m", 1))
        key = (model, float(values["l"]), gate, frozenset((drain, source)))
        merged[key] += float(values["w"]) * scale
    return {key: round(width, 3) for key, width in merged.items()}


def expected_devices(name):
    ports = OWN_CELLS[name]["ports"]
    merged = Counter()
    for device in OWN_CELLS[name]["devices"]:
        drain, gate, source = (net if net in ports else "*" for net in (device["d"], device["g"], device["s"]))
        key = (device["model"], device["l"], gate, frozenset((drain, source)))
        merged[key] += device["w"]
    return {key: round(width, 3) for key, width in merged.items()}


# Sizes

@pytest.mark.parametrize("name", CELL_NAMES)
def test_every_size_is_in_the_schematic_and_the_extraction(drawn, name):
    print(f"checking the sizes of {name} in cells/{name}.spice and in its drawn extraction")
    wanted = expected_devices(name)
    schematic = (ROOT / "cells" / f"{name}.spice").read_text()
    for device in OWN_CELLS[name]["devices"]:
        line = next(line for line in schematic.splitlines() if line.startswith(f"X{device['name']} "))
        assert f" {device['model']} L={device['l']:g} W={device['w']:g} " in line, line
    _, text = drawn[name]
    assert extracted_devices(text, OWN_CELLS[name]["ports"]) == wanted


def test_extraction_reader_sees_a_changed_width():
    print("checking that the extraction reader sees a finger of another width")
    line = "X0 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0 pd=0 as=0 ps=0 w=0.5 l=0.5"
    assert extracted_devices(line) != extracted_devices(line.replace("w=0.5", "w=0.42"))
    assert extracted_devices(line)[(NFET, 0.5, "EN", frozenset(("ENB", "VSS")))] == 0.5


# N-well and rings

@pytest.mark.parametrize("name", CELL_NAMES)
def test_nwell_encloses_every_pmos_finger(drawn, name):
    print(f"checking that an n-well encloses every PMOS finger of {name}")
    gds, _ = drawn[name]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = {key: db.Region(top.begin_shapes_rec(layout.find_layer(*key))).merged()
              for key in ((64, 20), (65, 20), (66, 20), (94, 20))}
    gates = (region[(65, 20)] & region[(66, 20)]).merged()
    pmos = gates.interacting(region[(65, 20)].interacting(region[(94, 20)]) & region[(94, 20)])
    fingers = sum(1 for device in OWN_CELLS[name]["devices"] if device["model"] == PFET)
    assert pmos.count() >= fingers
    assert (pmos - region[(64, 20)]).is_empty()
    result = check(gds, matched=False)
    assert result.passed, result.line()


@pytest.mark.parametrize("ring", ["n", "p"])
def test_gap_cut_in_a_ring_fails_the_layout_check(session_folder, tmp_path, ring):
    print(f"checking that enable with one grid step cut from its {ring}-side ring fails the layout check")
    cell = OWN["enable"](KIT)
    layout = cell.layout()
    box = cell.nring_box if ring == "n" else cell.pring_box
    cut = Rect(box.x0 - RING_WIDTH, box.cy, box.x0, box.cy + 0.005)
    layout.box(cut)
    layout.lines.append("erase")
    gds = magic.run(layout, KIT, tmp_path)
    result = check(gds, matched=False)
    print(result.line())
    assert not result.passed
    assert result.open_rings == 1


# Generator

def spec(devices, ports):
    return {"ports": ports, "devices": devices}


INVERTER = spec([pfet("MP1", "Y", "A", "VDD", 1.0), nfet("MN1", "Y", "A", "VSS", 0.5)], ["A", "Y", "VDD", "VSS"])


def test_inverter_places_and_labels_every_port():
    cell = CmosCell("inverter", INVERTER, ["MN1"], ["MP1"], kit=KIT)
    layout = cell.layout()
    assert sorted(layout.ports) == ["A", "VDD", "VSS", "Y"]
    assert layout.instances == 2
    assert [net for track in cell.channel_tracks for net, _, _ in track.spans] == ["A", "Y"] or \
        sorted(net for track in cell.channel_tracks for net, _, _ in track.spans) == ["A", "Y"]


def test_device_in_no_row_fails():
    with pytest.raises(ParameterError, match="MP1 are in no row"):
        CmosCell("inverter", INVERTER, ["MN1"], [], kit=KIT)


def test_device_in_the_wrong_row_fails():
    with pytest.raises(ParameterError, match="wrong row"):
        CmosCell("inverter", INVERTER, ["MN1", "MP1"], [], kit=KIT)


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="no device MN9"):
        CmosCell("inverter", INVERTER, ["MN1", "MN9"], ["MP1"], kit=KIT)


def test_split_finger_below_the_kit_minimum_fails():
    wide = spec([pfet("MP1", "Y", "A", "VDD", 0.84), nfet("MN1", "Y", "A", "VSS", 0.84)], ["A", "Y", "VDD", "VSS"])
    CmosCell("inverter", wide, ["MN1"], ["MP1"], split={"MN1": 2}, kit=KIT)
    with pytest.raises(ParameterError, match="below the kit minimum"):
        CmosCell("inverter", wide, ["MN1"], ["MP1"], split={"MN1": 3}, kit=KIT)


def test_garbled_split_fails():
    with pytest.raises(ParameterError, match="whole number"):
        CmosCell("inverter", INVERTER, ["MN1"], ["MP1"], split={"MN1": "two"}, kit=KIT)


def test_model_that_the_library_does_not_draw_fails():
    odd = spec([mos("MN1", "sky130_fd_pr__nfet_01v8", "Y", "A", "VSS", "VSS", 1.0, 0.5)], ["A", "Y", "VSS"])
    with pytest.raises(ParameterError, match="wrong row"):
        CmosCell("odd", odd, ["MN1"], [], kit=KIT)


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        CmosCell("inverter", INVERTER, ["MN1"], ["MP1"], kit=Kit("nokit"))


def test_crossed_gates_over_each_other_form_a_cycle():
    print("checking that two columns whose gates cross the channel both ways are refused")
    devices = [nfet("MN1", "X", "A", "VSS", 1.0), nfet("MN2", "X", "B", "VSS", 1.0),
               pfet("MP1", "Y", "B", "VDD", 1.0), pfet("MP2", "Y", "A", "VDD", 1.0)]
    crossed = spec(devices, ["A", "B", "X", "Y", "VDD", "VSS"])
    with pytest.raises(RoutingError, match="cycle"):
        CmosCell("crossed", crossed, ["MN1", "MN2"], ["MP1", "MP2"], kit=KIT).layout()
    CmosCell("crossed", crossed, ["MN1", "MN2"], ["MP2", "MP1"], kit=KIT).layout()


def test_mirrored_cell_with_unequal_halves_fails():
    devices = [nfet("MN1", "X", "A", "VSS", 1.0), nfet("MN2", "Y", "B", "VSS", 2.0)]
    uneven = spec(devices, ["A", "B", "X", "Y", "VSS"])
    with pytest.raises(ParameterError, match="not mirror-symmetric"):
        CmosCell("uneven", uneven, ["MN1", "MN2"], [], cross=("X", "Y"), kit=KIT).layout()


def test_fingers_of_unequal_width_stand_apart():
    print("checking the wider gap between fingers of unequal width, which keeps their thick-oxide markers apart")
    cell = OWN["strobe_buffer"](KIT)
    cell.layout()
    for first, second in zip(cell.nrow, cell.nrow[1:]):
        gap = round(second.box.x0 - first.box.x1, 3)
        narrow = first.finger.w != second.finger.w or min(first.finger.w, second.finger.w) < 0.6
        assert gap == (1.1 if narrow else 0.6)


def test_gates_on_one_net_are_joined_in_poly():
    cell = OWN["enable"](KIT)
    layout = cell.layout()
    bars = [line for line in layout.lines if line == "paint poly"]
    runs = sum(1 for first, second in zip(cell.nrow, cell.nrow[1:]) if first.gate == second.gate)
    runs += sum(1 for first, second in zip(cell.prow, cell.prow[1:]) if first.gate == second.gate)
    assert len(bars) == runs == 5
    print("checking that the run of six EN fingers, MN4 to MN5, takes one stub")
    run = cell.nrow[2:]
    assert {finger.gate for finger in run} == {"EN"} and len(run) == 6
    assert sum(finger.stub for finger in run) == 1


def test_every_plan_names_each_device_once():
    for name, plan in PLANS.items():
        placed = list(plan.get("nrow", ())) + list(plan.get("prow", ()))
        assert sorted(placed) == sorted(device["name"] for device in OWN_CELLS[name]["devices"]), name


# Slave latch symmetry

def test_slave_latch_is_mirror_symmetric_apart_from_the_crossing():
    print("checking that the slave latch maps onto itself mirrored about its axis, outside the crossing")
    cell = OWN["slave_latch"](KIT)
    layout = cell.layout()
    painted, devices = shapes(layout)
    axis = cell.axis
    block = cell.channel_tracks[-4].y - 0.5, cell.channel_tracks[-1].y + 0.5
    keep = CROSS_SECOND + 0.5

    def crossing(box):
        x0, y0, x1, y1 = box
        return y0 >= block[0] and y1 <= block[1] and x0 < axis + keep and x1 > axis - keep

    def mirrored(box):
        x0, y0, x1, y1 = box
        return tuple(round(v, 3) for v in (2 * axis - x1, y0, 2 * axis - x0, y1))

    outside = Counter({key: count for key, count in painted.items() if not crossing(key[1])})
    image = Counter({(layer, mirrored(box)): count for (layer, box), count in outside.items()})
    assert image == outside
    width = {finger.x: finger.finger.width for finger in cell.nrow + cell.prow}
    placed = Counter((round(x, 3), round(y, 3)) for x, y, _ in devices)
    origins = {(round(f.origin[0], 3), round(f.origin[1], 3)): f for f in cell.nrow + cell.prow}
    assert sum(placed.values()) == len(origins) == 12
    for finger in cell.nrow + cell.prow:
        image = next(f for f in cell.nrow + cell.prow
                     if abs(f.x - (2 * axis - finger.x - width[finger.x])) < 1e-6 and f.turned == finger.turned)
        assert image.finger == finger.finger
        assert cell.images[finger.left] == image.right and cell.images[finger.gate] == image.gate


def test_slave_latch_pairs_are_its_inputs_outputs_and_inner_nodes():
    cell = OWN["slave_latch"](KIT)
    cell.layout()
    assert cell.images["INP"] == "INN" and cell.images["SB"] == "RB" and cell.images["P1"] == "P2"
    assert cell.images["CLK"] == "CLK" and cell.images["T"] == "T"


# Layers

# The drawing stack from the bottom up; tools that use it (build, layoutcheck, pairs) sit above it
LAYERS = [{"kit", "sizes"}, {"magic"}, {"devices", "rings"}, {"rows"}, {"cmos"}, {"primitives", "own"}]
PACKAGE = ROOT / "src" / "pretrack"


def imported(path, text=None):
    """The pretrack modules, by their first name, that the file at path imports."""
    parts = path.relative_to(PACKAGE).parts
    package = list(parts[:-1])
    found = set()
    for node in ast.walk(ast.parse(text if text is not None else path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            name = package[:len(package) - (node.level - 1)] + (node.module.split(".") if node.module else [])
            found.update([name[0]] if name else [alias.name for alias in node.names])
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("pretrack."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("pretrack."))
    return found


def layer(module):
    return next((index for index, members in enumerate(LAYERS) if module in members), None)


def upward(path, text=None):
    module = path.relative_to(PACKAGE).parts[0].removesuffix(".py")
    own = layer(module)
    if own is None:
        return []
    return sorted(name for name in imported(path, text) - {module} if layer(name) is None or layer(name) > own)


def test_no_module_of_the_drawing_stack_imports_upward():
    print("checking that each module of the drawing stack imports only from the layers below it")
    checked = 0
    for path in sorted(PACKAGE.rglob("*.py")):
        assert upward(path) == [], f"{path.relative_to(PACKAGE)} imports from above it"
        checked += layer(path.relative_to(PACKAGE).parts[0].removesuffix(".py")) is not None
    assert checked >= 15


@pytest.mark.parametrize("old, new", [("from .rings import", "from .primitives.ptap_ring import"),
                                      ("from .rings import", "from .own import")])
def test_an_upward_import_is_seen(old, new):
    path = PACKAGE / "rows.py"
    assert upward(path, path.read_text().replace(old, new, 1))


def test_a_tool_module_counts_as_above_the_stack():
    path = PACKAGE / "cmos.py"
    assert upward(path, "from .layoutcheck import check\n") == ["layoutcheck"]
