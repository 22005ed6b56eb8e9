"""Comparator netlist against the size table"""

import re
from collections import Counter

import pytest

from benchtools import CELLS, MODELS, BenchError, figure_from, run_bench
from pretrack.idle import IDLE_CURRENT
from pretrack.primitives import CELLS as PRIMITIVE_CLASSES
from pretrack.sizes import COMPARATOR, OWN_CELLS, PRIMITIVES

NETLIST = CELLS / "comparator.spice"
MOS_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RESISTOR_MODEL = re.compile(r"^sky130_fd_pr__res_high_po_\w+$")
PARAMETER = re.compile(r"^(\w+)=(.+)$")

IDLE_LIMIT = IDLE_CURRENT
INPUT_LEVELS = [1.65, 0.0, 3.3]
STORED = {"free": None, "OUTP low": (0.0, 3.3), "OUTP high": (3.3, 0.0)}


class NetlistError(Exception):
    pass


# Netlist text

def logical_lines(text):
    """(line number, text) with continuations joined, blank and comment lines left out."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))
    return [(number, " ".join(line.split())) for number, line in lines]


def words_of(line_number, line):
    # Split like SPICE, keeping a quoted expression such as ad='W * 0.29' in one word
    if line.count("'") % 2:
        raise NetlistError(f"line {line_number}: unbalanced quote: {line!r}")
    return re.findall(r"(?:[^\s']+|'[^']*')+", line)


def decimal(text, where):
    try:
        return round(float(text), 6)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def element(line_number, words):
    """Name and record of one X line: a device of the kit or an instance of a subcircuit."""
    where = f"line {line_number}"
    name = words[0]
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models:
        if len(words) < 3 or any("=" in word for word in words):
            raise NetlistError(f"{where}: not an instance line: {' '.join(words)!r}")
        return name, ("instance", words[-1], tuple(words[1:-1]))

    if len(models) != 1:
        raise NetlistError(f"{where}: more than one model: {' '.join(words)!r}")
    model = words[models[0]]
    nodes = tuple(words[1:models[0]])
    values = {}
    for word in words[models[0] + 1:]:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"{where}: {word!r} is not a parameter")
        values[match.group(1)] = match.group(2)
    for key in ("m", "mult"):
        if values.get(key, "1") != "1":
            raise NetlistError(f"{where}: {key}={values[key]} on {name}")

    # Strip the spiceprefix so that names read as in sizes.py
    device = name[1:] if name[:1] in "Xx" else name
    if model in MOS_MODELS:
        if len(nodes) != 4 or "W" not in values or "L" not in values or values.get("nf") != "1":
            raise NetlistError(f"{where}: MOS line needs d g s b, W, L and nf=1: {' '.join(words)!r}")
        return device, ("mos", model, nodes, decimal(values["W"], where), decimal(values["L"], where))
    if RESISTOR_MODEL.match(model):
        if len(nodes) != 3 or "L" not in values:
            raise NetlistError(f"{where}: resistor line needs two ends, a body and L: {' '.join(words)!r}")
        return device, ("resistor", model, nodes, None, decimal(values["L"], where))
    raise NetlistError(f"{where}: model {model} is not allowed in a cell")


def subcircuits(text):
    """name -> {"ports": [...], "elements": {name: record}} for every .subckt of a netlist."""
    found = {}
    current = None
    for line_number, line in logical_lines(text):
        words = words_of(line_number, line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2 or words[1] in found:
                raise NetlistError(f"line {line_number}: misplaced or repeated .subckt: {line!r}")
            current = {"ports": words[2:], "elements": {}}
            found[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {line_number}: .ends with no .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            name, record = element(line_number, words)
            if name in current["elements"]:
                raise NetlistError(f"line {line_number}: {name} appears twice")
            current["elements"][name] = record
        else:
            raise NetlistError(f"line {line_number}: not a device, an instance or a .subckt line: {line!r}")
    if current is not None:
        raise NetlistError("the last .subckt has no .ends")

    # Check that every instance calls a subcircuit of the same file
    for name, subcircuit in found.items():
        for element_name, record in subcircuit["elements"].items():
            if record[0] == "instance" and record[1] not in found:
                raise NetlistError(f"{name}: {element_name} calls {record[1]}, which has no .subckt")
    return found


# Comparisons

def expected_device(device):
    return ("mos", device["model"], (device["d"], device["g"], device["s"], device["b"]),
            round(device["w"], 6), round(device["l"], 6))


def element_misses(where, found, expected):
    misses = [f"{where}: {name} is missing" for name in sorted(expected.keys() - found.keys())]
    misses += [f"{where}: {name} is not in sizes.py" for name in sorted(found.keys() - expected.keys())]
    misses += [f"{where}: {name} is {found[name]}, sizes.py has {expected[name]}"
               for name in sorted(found.keys() & expected.keys()) if found[name] != expected[name]]
    return misses


def own_cell_misses(found, cell):
    if cell not in found:
        return [f"{cell}: no .subckt"]
    spec = OWN_CELLS[cell]
    misses = []
    if found[cell]["ports"] != spec["ports"]:
        misses.append(f"{cell}: ports {found[cell]['ports']}, sizes.py has {spec['ports']}")
    expected = {device["name"]: expected_device(device) for device in spec["devices"]}
    return misses + element_misses(cell, found[cell]["elements"], expected)


def top_misses(found):
    if "comparator" not in found:
        return ["comparator: no .subckt"]
    top = found["comparator"]
    misses = []
    if top["ports"] != COMPARATOR["ports"]:
        misses.append(f"comparator: ports {top['ports']}, sizes.py has {COMPARATOR['ports']}")

    # Read instance nets by the port names of the subcircuit they call
    elements = {}
    for name, record in top["elements"].items():
        if record[0] != "instance":
            elements[name] = record
            continue
        _, cell, nodes = record
        ports = found.get(cell, {}).get("ports")
        if ports is None or len(ports) != len(nodes):
            elements[name] = ("instance", cell, f"{len(nodes)} nets for ports {ports}")
        else:
            elements[name] = ("instance", cell, dict(zip(ports, nodes)))

    expected = {name: ("instance", cell, nets) for name, cell, nets in COMPARATOR["instances"]}
    return misses + element_misses("comparator", elements, expected)


def generated(name):
    base, parameters = PRIMITIVES[name]
    return PRIMITIVE_CLASSES[base](**parameters, name=name).netlist()


def primitive_misses(found, name):
    if name not in found:
        return [f"{name}: no .subckt"]
    reference = subcircuits(generated(name))[name]
    misses = []
    if found[name]["ports"] != reference["ports"]:
        misses.append(f"{name}: ports {found[name]['ports']}, the generator has {reference['ports']}")

    # Finger numbering differs between the drawing and the generator, so compare without names
    drawn = Counter(found[name]["elements"].values())
    written = Counter(reference["elements"].values())
    misses += [f"{name}: {record} drawn {drawn[record]} times, generated {written[record]} times"
               for record in sorted(drawn.keys() | written.keys(), key=str) if drawn[record] != written[record]]
    return misses


def subcircuit_misses(found):
    wanted = {"comparator", *OWN_CELLS, *PRIMITIVES}
    misses = [f"{name}: no .subckt" for name in sorted(wanted - found.keys())]
    return misses + [f"{name}: .subckt not in sizes.py" for name in sorted(found.keys() - wanted)]


def check(text):
    """Every miss of a comparator netlist against sizes.py and the generators, raised at once."""
    found = subcircuits(text)
    misses = subcircuit_misses(found) + top_misses(found)
    for cell in OWN_CELLS:
        misses += own_cell_misses(found, cell)
    for name in PRIMITIVES:
        if name in found:
            misses += primitive_misses(found, name)
    if misses:
        raise NetlistError("\n".join(misses))
    return found


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run scripts/netlist.sh comparator")
    return subcircuits(NETLIST.read_text())


# Netlist against sizes.py

def test_subcircuits(netlist):
    print(f"comparator.spice: {', '.join(netlist)}")
    assert subcircuit_misses(netlist) == []


@pytest.mark.parametrize("cell", list(OWN_CELLS))
def test_own_cell(netlist, cell):
    print(f"{cell}: {len(netlist.get(cell, {}).get('elements', {}))} devices")
    assert own_cell_misses(netlist, cell) == []


def test_top_level(netlist):
    print(f"comparator: {len(netlist.get('comparator', {}).get('elements', {}))} instances and devices")
    assert top_misses(netlist) == []


@pytest.mark.parametrize("name", list(PRIMITIVES))
def test_primitive_equals_generator(netlist, name):
    print(f"{name}: {len(netlist.get(name, {}).get('elements', {}))} devices")
    assert primitive_misses(netlist, name) == []


def test_whole_netlist_passes():
    found = check(NETLIST.read_text())
    print(f"comparator.spice: {len(found)} subcircuits match")


def test_single_cell_netlists_agree():
    for cell in OWN_CELLS:
        alone = subcircuits((CELLS / f"{cell}.spice").read_text())
        print(f"{cell}.spice: {len(alone[cell]['elements'])} devices")
        assert own_cell_misses(alone, cell) == []


# Planted netlists

PLANTS = [
    ("own cell W", r"^(XMN1 T CLK VSS VSS \S+ L=0\.5) W=2 ", r"\1 W=2.01 ", "slave_latch: MN1 is"),
    ("own cell L", r"^(XMP2 ENI ENB VDD VDD \S+) L=2 ", r"\1 L=2.01 ", "enable: MP2 is"),
    ("own cell net", r"^XMN4 N2 Q VSS VSS ", "XMN4 N2 QB VSS VSS ", "sr_latch: MN4 is"),
    ("capacitor W", r"^(XMC3 VSS CS VSS VSS \S+ L=5) W=5 ", r"\1 W=5.01 ", "cs_cap: MC3 is"),
    ("capacitor nets", r"^xcs CS VSS ", "xcs VSS CS ", "comparator: xcs is"),
    ("primitive W", r"^(XM1 D1 G1 S VSS \S+ L=1) W=16 ", r"\1 W=16.01 ", "diff_pair_input: "),
    ("instance net", r"^xsr SB RB OUTP OUTN ", "xsr RB SB OUTP OUTN ", "comparator: xsr is"),
]
REMOVALS = [
    ("own cell device", r"^XMP5 P1 CLK VDD VDD .*\n(\+.*\n)*", "slave_latch: MP5 is missing"),
    ("capacitor", r"^XMC4 .*\n(\+.*\n)*", "cs_cap: MC4 is missing"),
    ("capacitor instance", r"^xcs .*\n", "comparator: xcs is missing"),
    ("instance", r"^xequalisers .*\n", "comparator: xequalisers is missing"),
    ("primitive finger", r"^XR12 .*\n", "resistor_array_load: "),
]
GARBLED = [
    ("missing body node", r"^(XMN1 X1 ENB X2) VSS ", r"\1 ", "MOS line needs"),
    ("truncated device", r"^(XMN1 X1 ENB X2) VSS .*\n\+.*$", r"\1", "calls X2, which has no .subckt"),
    ("bad number", r"^(XMN3 QB RB N2 VSS \S+ L=0\.5) W=1 ", r"\1 W=1.0.0 ", "is not a number"),
    ("stray word", r"^(XMP1 ENB EN VDD VDD \S+ L=0\.5 W=1) ", r"\1 oops ", "is not a parameter"),
    ("m on a device", r"^(XMN1 T CLK VSS .*\n\+.*) m=1$", r"\1 m=2", "m=2 on XMN1"),
    ("m on an instance", r"^(xslave .*)$", r"\1 m=2", "not an instance line"),
    ("lost .ends", r"^\.ends\n(?![\s\S]*^\.ends)", "", "has no .ends"),
    ("text line", r"^(\.subckt sr_latch .*)$", r"\1\nnot a netlist line", "not a device"),
]


def planted(tmp_path, pattern, replacement):
    text = NETLIST.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"pattern {pattern!r} is not in comparator.spice"
    copy = tmp_path / "comparator.spice"
    copy.write_text(changed)
    return copy.read_text()


@pytest.mark.parametrize("case, pattern, replacement, message", PLANTS, ids=[row[0] for row in PLANTS])
def test_changed_device_fails(tmp_path, case, pattern, replacement, message):
    print(f"planted: {case}")
    with pytest.raises(NetlistError, match=re.escape(message)):
        check(planted(tmp_path, pattern, replacement))


@pytest.mark.parametrize("case, pattern, message", REMOVALS, ids=[row[0] for row in REMOVALS])
def test_removed_device_fails(tmp_path, case, pattern, message):
    print(f"planted: {case} removed")
    with pytest.raises(NetlistError, match=re.escape(message)):
        check(planted(tmp_path, pattern, ""))


@pytest.mark.parametrize("case, pattern, replacement, message", GARBLED, ids=[row[0] for row in GARBLED])
def test_garbled_line_fails(tmp_path, case, pattern, replacement, message):
    print(f"planted: {case}")
    with pytest.raises(NetlistError, match=re.escape(message)):
        check(planted(tmp_path, pattern, replacement))


def test_empty_netlist_fails():
    print("planted: empty netlist")
    with pytest.raises(NetlistError, match="comparator: no .subckt"):
        check("")


# Idle supply current

def idle_deck(level, outputs):
    nodeset = [] if outputs is None else [f".nodeset v(OUTP)={outputs[0]} v(OUTN)={outputs[1]}"]
    return "\n".join([
        "Comparator idle supply current",
        f".lib {MODELS} tt",
        ".include comparator.spice",
        "Vdd VDD 0 3.3",
        f"Vinp INP 0 {level}",
        "Vinn INN 0 1.65",
        "Ven EN 0 0",
        "Vstrobe STROBE 0 0",
        "xdut VDD 0 INP INN EN STROBE OUTP OUTN comparator",
        *nodeset,
        ".control",
        "set num_threads=1",
        "op",
        "let idd = -i(vdd)",
        "print idd",
        ".endc",
        ".end",
        "",
    ])


def idle_current(log):
    """Supply current from an ngspice log, refused at or above the limit in either direction."""
    current = figure_from(log, "idd")
    if abs(current) >= IDLE_LIMIT:
        raise BenchError(f"idle supply current {current:.3e} A is not below {IDLE_LIMIT:.0e} A")
    return current


# The SR latch holds with SB and RB high, so a free operating point can also settle on its
# metastable balance, which draws crowbar current that no real idle state has. A nodeset
# then picks each stored state in turn.
@pytest.mark.parametrize("stored", list(STORED))
@pytest.mark.parametrize("level", INPUT_LEVELS)
def test_idle_supply_current(tmp_path, level, stored):
    print(f"idle: INP {level} V, INN 1.65 V, EN and STROBE low, {stored}")
    deck = idle_deck(level, STORED[stored])
    figure = run_bench(tmp_path, "idle", "idd", deck, [("comparator.spice", NETLIST.read_text())])
    current = idle_current((tmp_path / "idle.log").read_text())
    print(f"idle: INP {level} V, {stored}: {current * 1e9:.4f} nA from VDD")
    assert figure == current


@pytest.mark.parametrize("log", [
    "idd = 1.001e-08\n",
    "idd = -1.001e-08\n",
    "idd = 1e-08\n",
])
def test_idle_limit_refuses(log):
    print(f"log: {log!r}")
    with pytest.raises(BenchError, match="not below"):
        idle_current(log)


def test_idle_limit_passes_just_below():
    assert idle_current("idd = 9.99e-09\n") == 9.99e-09
    assert idle_current("idd = -9.99e-09\n") == -9.99e-09


@pytest.mark.parametrize("log", [
    "",
    "idd = \n",
    "idd = nan\n",
    "idd = 1e-12\nidd = 2e-12\n",
    "Error: no such vector vdd#branch\nidd = 1e-12\n",
    "Warning: Dynamic gmin stepping failed\nop simulation(s) aborted\n",
])
def test_idle_garbled_log_fails(log):
    print(f"log: {log!r}")
    with pytest.raises(BenchError):
        idle_current(log)
