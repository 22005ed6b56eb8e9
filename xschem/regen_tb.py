"""Regeneration testbench writer"""

import benchwriter
from benchwriter import HERE, ns, pwl
from pretrack.sizes import TIMING

OUTPUT = HERE / "regen_tb.sch"

# Keep EN high after the strobe until a 600 ps latch has taken 10 uV at a gain of 4 to 0.4 V
WINDOW = 8e-9
START = 2e-9
AFTER = 1e-9
BISECTION_STEPS = 19
RANGE = 0.02
POINTS = [10e-6, 30e-6, 100e-6, 300e-6, 1e-3, 3e-3, 10e-3]


def cycle(lead):
    """(EN rise, strobe, EN fall, strobe fall) of the one decision that each transient holds."""
    strobe = START + lead
    return START, strobe, strobe + WINDOW, strobe + WINDOW + AFTER


def sources(times):
    rise, sample, fall, release = times
    enable, strobe = [(0, 0)], [(0, 0)]
    benchwriter.pulse(enable, rise, fall)
    benchwriter.pulse(strobe, sample, release)
    return pwl(enable), pwl(strobe)


def control(times):
    _, sample, decide, stop = times
    lines = [
        ".control",
        "set num_threads=1",
        "option reltol=1e-5 vntol=1e-9",
        "save v(strobe) v(vdd) v(outp) v(outn) v(x1.mp) v(x1.mn)",
        "",
        "* Decision at the two ends of the search range",
        f"set low = -{RANGE}",
        f"set high = {RANGE}",
        "foreach end $low $high",
        "  let half = $end / 2",
        "  let minus = -half",
        "  alter vdp dc = $&half",
        "  alter vdn dc = $&minus",
        f"  tran 10p {ns(stop)}",
        "  meas tran supply find v(vdd) at=1n",
        "  let half_supply = supply / 2",
        "  set half_supply = \"$&half_supply\"",
        f"  meas tran high_p find v(outp) at={ns(decide)}",
        f"  meas tran high_n find v(outn) at={ns(decide)}",
        "  let decision = high_p - high_n",
        "  if abs(decision) < $half_supply",
        "    echo \"regen void outputs equal at $end V\"",
        "  end",
        "  echo \"regen end $end $&decision\"",
        "  destroy all",
        "end",
        "",
        "* Trip point by bisection",
        f"repeat {BISECTION_STEPS}",
        "  let middle = ($low + $high) / 2",
        "  let half = middle / 2",
        "  let minus = -half",
        "  alter vdp dc = $&half",
        "  alter vdn dc = $&minus",
        "  set now = \"$&middle\"",
        f"  tran 10p {ns(stop)}",
        f"  meas tran high_p find v(outp) at={ns(decide)}",
        f"  meas tran high_n find v(outn) at={ns(decide)}",
        "  let decision = high_p - high_n",
        "  if abs(decision) < $half_supply",
        "    echo \"regen void outputs equal at $now V\"",
        "  end",
        "  if decision > 0",
        "    set high = \"$now\"",
        "  else",
        "    set low = \"$now\"",
        "  end",
        "  destroy all",
        "end",
        "let trip = ($low + $high) / 2",
        "let resolution = $high - $low",
        "set trip = \"$&trip\"",
        "echo \"regen trip $&trip\"",
        "echo \"regen resolution $&resolution\"",
        "",
        "* Decision times on both sides of the trip point",
        "foreach input " + " ".join(f"{sign}{value:g}" for value in POINTS for sign in ("", "-")),
        "  let half = ($trip + $input) / 2",
        "  let minus = -half",
        "  alter vdp dc = $&half",
        "  alter vdn dc = $&minus",
        f"  tran 10p {ns(stop)}",
        "  let master = v(x1.mp) - v(x1.mn)",
        f"  meas tran sampled find master at={ns(sample)}",
        f"  meas tran last find master at={ns(decide)}",
        "  meas tran strobe_time when v(strobe)=$half_supply rise=1",
        f"  meas tran high_p find v(outp) at={ns(decide)}",
        f"  meas tran high_n find v(outn) at={ns(decide)}",
        "  let decision = high_p - high_n",
        "  let sign = decision / abs(decision)",
        "  if abs(decision) < $half_supply",
        "    echo \"regen void outputs equal at $input V from the trip point\"",
        "  end",
        "  if last * $input > 0 and abs(last) >= 0.4",
        "    if $input > 0",
        f"      meas tran crossing when master=0.4 rise=1 from={ns(sample)}",
        "    else",
        f"      meas tran crossing when master=-0.4 fall=1 from={ns(sample)}",
        "    end",
        "    let delay = crossing - strobe_time",
        "    echo \"regen point $input $&delay $&sign\"",
        "  else",
        "    echo \"regen point $input miss $&sign\"",
        "  end",
        "  echo \"regen sampled $input $&sampled\"",
        "  destroy all",
        "end",
        ".endc",
    ]
    return "\n".join(lines)


def parts():
    times = cycle(TIMING["lead"])
    enable, strobe = sources(times)
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vcm", "CM", "GND", "1.65"),
        ("Vdp", "INP", "CM", "0"),
        ("Vdn", "INN", "CM", "0"),
        ("Ven", "EN", "GND", enable),
        ("Vst", "STROBE", "GND", strobe),
    ], control(times)


def schematic():
    sources_, control_ = parts()
    return benchwriter.schematic("regen_tb.py", sources_, control_)


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"regen_tb: wrote {OUTPUT.relative_to(HERE.parent)} with a lead of {TIMING['lead'] * 1e9:g} ns")
