"""Input common-mode testbench writer"""

import benchwriter
import offset_tb
from benchwriter import HERE

OUTPUT = HERE / "icmr_tb.sch"
MIDDLE = 1.65
RAILS = (0.0, 3.3)
INPUT = 0.01
HALVINGS = 7


# Common-mode levels at most: the middle, then each rail and each halving towards it. Each level takes a
# warm-up cycle and a decision of each sign.
LEVELS = 1 + 2 * (1 + HALVINGS)
CYCLES = 1 + 3 * LEVELS
indented = benchwriter.indented


def verdict(times):
    """Both signs of the input at the common mode $now, after a warm-up cycle at that level, each in the next
    cycle of the transient. The variable correct stays 1 only if both decide the right way with OUTP and OUTN
    at least half the supply apart."""
    return [
        "alter vcm dc = $now",
        f"alter vdp dc = {INPUT / 2:g}",
        f"alter vdn dc = -{INPUT / 2:g}",
        *benchwriter.next_cycle(times),
        "set correct = 1",
        "foreach sign 1 -1",
        f"  alter vdp dc = {INPUT / 2:g} * $sign",
        f"  alter vdn dc = -{INPUT / 2:g} * $sign",
        *indented(benchwriter.decision_lines(times, "icmr at $now V, sign $sign,"), 1),
        "  if $sign * decision < supply / 2",
        "    set correct = 0",
        "  end",
        "  if $correct = 0",
        "    break",
        "  end",
        "end",
        "if $correct = 1",
        '  echo "icmr at $now V: correct"',
        "else",
        '  echo "icmr at $now V: not correct"',
        "end",
    ]


def edge(figure, rail, times):
    """The rail when it decides correctly, else the correct end of a bracket halved from [rail, MIDDLE]."""
    return [
        f"set good = {MIDDLE:g}",
        f"set bad = {rail:g}",
        f"set now = {rail:g}",
        *verdict(times),
        "if $correct = 1",
        f"  set good = {rail:g}",
        "else",
        f"  repeat {HALVINGS}",
        "    let middle = ($good + $bad) / 2",
        '    set now = "$&middle"',
        *indented(verdict(times), 2),
        "    if $correct = 1",
        '      set good = "$now"',
        "    else",
        '      set bad = "$now"',
        "    end",
        "  end",
        f'  echo "icmr: {figure} edge between $bad and $good V"',
        "end",
        f'echo "{figure} = $good"',
    ]


def parts():
    times = offset_tb.cycles(CYCLES)

    # Common mode on a source of its own, so that the halves of the input keep their digits
    sources = [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vcm", "CM", "GND", f"{MIDDLE:g}"),
        ("Vdp", "INP", "CM", f"{INPUT / 2:g}"),
        ("Vdn", "INN", "CM", f"{-INPUT / 2:g}"),
        *benchwriter.timing_sources(times),
    ]

    low, high = RAILS
    # Alter only, never reset, because reset brings back the default reltol of 1e-3, at which decisions near the
    # low edge come out wrong. One transient, left where the last decision ends: a common-mode step just before
    # EN rises, with no warm-up cycle at the new level, read 0.53 V at tt_27 where direct transients decide wrong.
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "save v(vdd) v(outp) v(outn)",
        "",
        f"* Middle of the supply first, then {HALVINGS} halvings towards each rail that fails",
        f"set now = {MIDDLE:g}",
        f"alter vdp dc = {INPUT / 2:g}",
        f"alter vdn dc = -{INPUT / 2:g}",
        *benchwriter.begin(times),
        *verdict(times),
        "if $correct = 0",
        f'  echo "icmr: {MIDDLE:g} V is not decided correctly, no vcm_low_v or vcm_high_v"',
        "else",
        *indented(edge("vcm_low_v", low, times), 1),
        *indented(edge("vcm_high_v", high, times), 1),
        "end",
        "destroy all",
        ".endc",
    ])
    return sources, control


def schematic():
    sources, control = parts()
    return benchwriter.schematic("icmr_tb.py", sources, control)


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"icmr_tb: wrote {OUTPUT.relative_to(HERE.parent)} with {HALVINGS} halvings from {MIDDLE:g} V")
