"""Noise testbench writer"""

import benchwriter
from benchwriter import HERE, ns
from pretrack import noise

OUTPUT = HERE / "noise_tb.sch"
COUNT = noise.STROBES + 1


def sources():
    return [
        ("Vdd", "VDD", "GND", "{vdd}"),
        ("Vss", "VSS", "GND", "0"),
        ("Vcm", "CM", "GND", f"{noise.COMMON_MODE:g}"),
        ("Vinp", "INP", "NP", "{vin}"),
        ("Vinn", "INN", "CM", "0"),
        *benchwriter.timing_sources(noise.cycles(COUNT)),
    ]


def control():
    # The noise command writes noise_sources.spice for each run: vin, the preamplifier source from NP to CM
    # and the latch source on NL. The latch source drives the master nodes only while STP steers the tail
    # into the latch.
    return "\n".join([
        ".include noise_sources.spice",
        "Blatch x1.MN x1.MP I = v(NL) * v(x1.STP) / v(VDD)",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-4",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(x1.mp) v(x1.mn) v(outp) v(outn)",
        f"tran 100p {ns(noise.stop_time(COUNT))}",
        "wrdata noise_wave.txt v(x1.mp) v(x1.mn) v(outp) v(outn)",
        ".endc",
    ])


def parts():
    return sources(), control()


def schematic():
    return benchwriter.schematic("noise_tb.py", sources(), control())


if __name__ == "__main__":
    OUTPUT.write_text(schematic())
    print(f"noise_tb: wrote {OUTPUT.relative_to(HERE.parent)} with {COUNT} decisions of "
          f"{noise.PERIOD * 1e9:.1f} ns")
