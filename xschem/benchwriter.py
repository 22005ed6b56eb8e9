"""Comparator testbench sheets"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "src"))

EDGE = 0.1e-9
MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"


def ns(value):
    return f"{value * 1e9:.3f}n"


def pwl(points):
    return "PWL(" + " ".join(f"{ns(time)} {value}" for time, value in points) + ")"


def pulse(points, start, end, high="{vdd}"):
    """Append one high pulse from start to end, with EDGE ramps."""
    points += [(start, 0), (start + EDGE, high), (end, high), (end + EDGE, 0)]


def quoted(text):
    """A property value as xschem reads it inside double quotes."""
    for plain, escaped in (('"', '\\\\"'), ("{", "\\{"), ("}", "\\}")):
        text = text.replace(plain, escaped)
    return '"' + text + '"'


def symbol_pins(path):
    pins = {}
    for line in path.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x0, y0, x1, y1 = map(float, match.groups()[:4])
            pins[match.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    return pins


def schematic(writer, sources, control, params="vdd=3.3"):
    """An xschem sheet of the comparator symbol as x1, with a voltage source for each
    (name, plus net, minus net, value) and the control block."""
    pins = symbol_pins(HERE / "comparator.sym")
    origin = (600, 0)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{Written by xschem/{writer} from the timing in src/pretrack/sizes.py. Do not edit.}} "
        "-40 -420 0 0 0.3 0.3 {}",
        f"C {{comparator.sym}} {origin[0]} {origin[1]} 0 0 {{name=x1}}",
    ]
    label = 0
    for pin, (x, y) in pins.items():
        label += 1
        flip = 1 if x > 0 else 0
        lines.append(f"C {{devices/lab_pin.sym}} {origin[0] + x:g} {origin[1] + y:g} 0 {flip} "
                     f"{{name=l{label} sig_type=std_logic lab={pin}}}")

    for index, (name, plus, minus, value) in enumerate(sources):
        x = -40 + 120 * index
        lines.append(f"C {{devices/vsource.sym}} {x} -200 0 0 {{name={name} value={quoted(value)} savecurrent=false}}")
        label += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} -230 0 0 {{name=l{label} sig_type=std_logic lab={plus}}}")
        label += 1
        if minus == "GND":
            lines.append(f"C {{devices/gnd.sym}} {x} -170 0 0 {{name=l{label} lab=GND}}")
        else:
            lines.append(f"C {{devices/lab_pin.sym}} {x} -170 0 0 {{name=l{label} sig_type=std_logic lab={minus}}}")

    models = f".param {params}\n{MODELS}"
    lines.append(f"C {{devices/code_shown.sym}} -40 200 0 0 {{name=models only_toplevel=true\nvalue={quoted(models)}}}")
    lines.append(f"C {{devices/code_shown.sym}} -40 320 0 0 {{name=control only_toplevel=true\n"
                 f"value={quoted(control)}}}")
    return "\n".join(lines) + "\n"


def deck(sources, control, params=""):
    """The same bench as plain SPICE, without models or vdd, for a test that adds its own corner and cell."""
    lines = [f".param {params}"] if params else []
    lines.append("x1 VDD VSS INP INN EN STROBE OUTP OUTN comparator")
    lines += [f"{name} {plus} {'0' if minus == 'GND' else minus} {value}" for name, plus, minus, value in sources]
    return "\n".join(lines + [control]) + "\n"


def pause(times, index, late=0.0):
    """Time at which the transient waits after cycle index, once STROBE is low again."""
    return times[index][3] + EDGE + late


def begin(times, late=0.0):
    """Start one transient over every cycle, paused after the warm-up cycle."""
    return [
        "let cycle = 0",
        "delete all",
        f"stop when time > {ns(pause(times, 0, late))}",
        f"tran 100p {ns(pause(times, len(times) - 1, late))}",
    ]


def next_cycle(times, late=0.0):
    """Resume the transient to the end of the next cycle. The decision is read late after EN falls."""
    period = times[1][0] - times[0][0]
    return [
        "let cycle = cycle + 1",
        f"let decide_at = {ns(times[0][2] + late)} + cycle * {ns(period)}",
        f"let pause_at = {ns(pause(times, 0, late))} + cycle * {ns(period)}",
        "delete all",
        "stop when time > $&pause_at",
        "resume",
    ]


def decision_lines(times, where, late=0.0):
    """Resume the transient to the end of the next cycle and read its decision after the slave latch as +-1,
    with a void record when OUTP equals OUTN."""
    return [
        *next_cycle(times, late),
        "meas tran high_p find v(outp) at=$&decide_at",
        "meas tran high_n find v(outn) at=$&decide_at",
        "meas tran supply find v(vdd) at=$&decide_at",
        "let decision = high_p - high_n",
        "if abs(decision) < supply / 2",
        f'  echo "{where} void outputs equal"',
        "  set voids = 1",
        "end",
    ]


def search(name, figure, times, steps, span, late=0.0):
    """Successive approximation of INN against INP in one transient: a warm-up cycle at the low end, then a
    decision in each cycle, in steps halvings of +-span. The offset INP - INN at the middle of the last bracket is
    printed in mV. Nothing is printed when the bracket keeps an end of the span that no decision confirmed, or
    when a decision voids."""
    assert len(times) == steps + 1, "a warm-up cycle and a cycle for each halving"
    lines = [
        f"* {name}: a warm-up cycle, then {steps} halvings, in one transient",
        "set voids = 0",
        "set low_decided = 0",
        "set high_decided = 0",
        f"set low = -{span:g}",
        f"set high = {span:g}",
        "alter vdn dc = $low",
        *begin(times, late),
        f"repeat {steps}",
        "  let middle = ($low + $high) / 2",
        "  set now = \"$&middle\"",
        "  alter vdn dc = $now",
        *indented(decision_lines(times, f"{name} at $now V", late), 1),
        "  if decision > 0",
        "    set low = \"$now\"",
        "    set low_decided = 1",
        "  else",
        "    set high = \"$now\"",
        "    set high_decided = 1",
        "  end",
        "end",
        "",
        "* Void the run when either end of the bracket is still an end of the span",
        "let result = -($low + $high) / 2 * 1000",
        "if $low_decided = 0 | $high_decided = 0",
        f'  echo "{name}: the decision does not flip inside -{span:g} to {span:g} V, no {figure}"',
        "else",
        "  if $voids = 1",
        f'    echo "{name}: a decision voided, no {figure}"',
        "  else",
        f'    echo "{figure} = $&result"',
        "  end",
        "end",
        "destroy all",
    ]
    return lines


def indented(lines, depth):
    return ["  " * depth + line for line in lines]


# Two strobe periods of 10 MHz: a warm-up period and the period that counts
PERIOD = 100e-9
START = 5e-9
STROBE_HIGH = 50e-9


def strobe_periods(timing):
    """(EN rise, strobe, EN fall, strobe fall) of both periods, with the lead and hold of timing."""
    times = []
    for period in range(2):
        rise = START + period * PERIOD
        strobe = rise + timing["lead"]
        times.append((rise, strobe, strobe + timing["hold"], strobe + STROBE_HIGH))
    return times


def timing_sources(times):
    """EN and STROBE sources for the given (EN rise, strobe, EN fall, strobe fall) cycles."""
    enable, strobe = [(0, 0)], [(0, 0)]
    for rise, sample, fall, release in times:
        pulse(enable, rise, fall)
        pulse(strobe, sample, release)
    return [("Ven", "EN", "GND", pwl(enable)), ("Vst", "STROBE", "GND", pwl(strobe))]
