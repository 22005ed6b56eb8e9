"""Regeneration bench figures"""

import math
import re
from pathlib import Path

import pytest

from benchtools import run_post
from pretrack.regen import FAILED_TAU_PS, RegenError, measure, slope

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

TAU = 200e-12
GAIN = 4.0
MAGNITUDES = [10e-6, 30e-6, 100e-6, 300e-6, 1e-3, 3e-3, 10e-3]

RECORDS = {
    "trip": "regen trip 1.234560e-04",
    "resolution": "regen resolution 6.103516e-08",
    "end -": "regen end -0.02 -3.29996",
    "end +": "regen end 0.02 3.3",
}

# Gain 4, residues 4 uV and 2 uV away from the reference, so 1 uV at the input
SETTLING = {
    "reference": "settling reference 1.000000e-03",
    "residue +": "settling residue + 1.004000e-03",
    "residue -": "settling residue - 9.980000e-04",
    "load": "settling load 9.900000e+01 1.000000e+02",
    "sampled +": "settling sampled 1e-03 5.000000e-03",
    "sampled -": "settling sampled -1e-03 -3.000000e-03",
}


def decision_time(dvin, tau=TAU, error=0.1e-6):
    return tau * math.log(0.4 / (GAIN * abs(dvin + error)))


def points(tau_pos=TAU, tau_neg=TAU, error=0.1e-6):
    """(dVin, t, d) on both sides, with t from a known tau and a trip point off by error."""
    found = []
    for sign, tau in ((1, tau_pos), (-1, tau_neg)):
        for magnitude in MAGNITUDES:
            dvin = sign * magnitude
            found.append((dvin, decision_time(dvin, tau, error), sign))
    return found


def point_line(dvin, time, decision):
    shown = "miss" if time is None else f"{time:.6e}"
    return f"regen point {dvin:.6e} {shown} {decision:+d}"


def sampled_lines(gain=GAIN, error=0.1e-6):
    return [f"regen sampled {sign * magnitude:.6e} {gain * (sign * magnitude + error):.6e}"
            for magnitude in MAGNITUDES for sign in (1, -1)]


def regen_log(rows=None, extra=(), sampled=None, **changes):
    """A log around the given points; a change of None drops that record."""
    records = {**RECORDS, **changes}
    lines = ["Circuit: * regen bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [line for line in records.values() if line is not None]
    lines += [point_line(*row) for row in (points() if rows is None else rows)]
    lines += sampled_lines() if sampled is None else sampled
    lines += list(extra)
    return "\n".join(lines) + "\n"


def settling_log(extra=(), **changes):
    """A settling bench log; a change of None drops that record."""
    records = {**SETTLING, **changes}
    lines = ["Circuit: * settling bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [line for line in records.values() if line is not None]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def settling(text):
    return measure(text, "settling")


def run_module(*arguments, folder=None):
    return run_post("regen", *arguments, folder=folder)


# Tau fit

def test_known_tau():
    figures = measure(regen_log())
    print(f"tau {figures['tau_ps']:.2f} ps, pos {figures['tau_pos_ps']:.2f}, neg {figures['tau_neg_ps']:.2f}")
    for name in ("tau_ps", "tau_pos_ps", "tau_neg_ps"):
        assert figures[name] == pytest.approx(200, rel=0.02)


@pytest.mark.parametrize("error", [50e-6, -50e-6])
def test_coarse_trip_point_reads_low(error):
    # The side that the trip error moves away from zero is compressed at small dVin.
    side = 1 if error > 0 else -1
    pairs = [(dvin, time) for dvin, time, sign in points(error=error) if sign == side]
    ratio = slope(pairs) / TAU
    print(f"trip point off by {error * 1e6:+.0f} uV: side {side:+d} reads {ratio:.3f} of tau")
    assert ratio < 0.8


@pytest.mark.parametrize("error", [50e-6, -50e-6])
def test_coarse_trip_point_flips_decisions(error):
    # Points nearer the trip point than its error decide the other way, so the figure fails outright.
    rows = [(dvin, time, 1 if dvin + error > 0 else -1) for dvin, time, _ in points(error=error)]
    figures = measure(regen_log(rows))
    print(f"trip point off by {error * 1e6:+.0f} uV: tau_ps = {figures['tau_ps']:g}")
    assert figures["tau_ps"] == FAILED_TAU_PS


@pytest.mark.parametrize("missed", [10e-6, -10e-6, 10e-3])
def test_miss_fails_tau(missed):
    rows = [(dvin, None if dvin == missed else time, sign) for dvin, time, sign in points()]
    figures = measure(regen_log(rows))
    print(f"miss at {missed:g} V: {figures}")
    assert figures["tau_ps"] == figures["tau_pos_ps"] == figures["tau_neg_ps"] == FAILED_TAU_PS
    assert figures["gain"] == pytest.approx(GAIN)


@pytest.mark.parametrize("wrong", [30e-6, -30e-6])
def test_wrong_sign_fails_tau(wrong):
    rows = [(dvin, time, -sign if dvin == wrong else sign) for dvin, time, sign in points()]
    figures = measure(regen_log(rows))
    print(f"wrong decision at {wrong:g} V: tau_ps = {figures['tau_ps']:g}")
    assert figures["tau_ps"] == figures["tau_pos_ps"] == figures["tau_neg_ps"] == FAILED_TAU_PS


@pytest.mark.parametrize("tau_pos, tau_neg", [(250e-12, 200e-12), (200e-12, 250e-12)])
def test_unequal_sides_take_the_larger(tau_pos, tau_neg):
    figures = measure(regen_log(points(tau_pos, tau_neg)))
    print(f"pos {figures['tau_pos_ps']:.2f} ps, neg {figures['tau_neg_ps']:.2f} ps, tau {figures['tau_ps']:.2f} ps")
    assert figures["tau_ps"] == pytest.approx(250, rel=0.02)
    assert figures["tau_pos_ps"] == pytest.approx(tau_pos * 1e12, rel=0.02)
    assert figures["tau_neg_ps"] == pytest.approx(tau_neg * 1e12, rel=0.02)


@pytest.mark.parametrize("side", [1, -1])
def test_flat_side_fails_tau(side):
    rows = [(dvin, 1e-9 if sign == side else time, sign) for dvin, time, sign in points()]
    figures = measure(regen_log(rows))
    print(f"flat side {side:+d}: {figures['tau_pos_ps']:g} / {figures['tau_neg_ps']:g}")
    assert figures["tau_ps"] == FAILED_TAU_PS
    assert figures["tau_pos_ps" if side > 0 else "tau_neg_ps"] == FAILED_TAU_PS
    assert figures["tau_neg_ps" if side > 0 else "tau_pos_ps"] == pytest.approx(200, rel=0.02)


def test_slope_bench_prints_no_settling_figure():
    figures = measure(regen_log())
    print(f"regen bench figures: {', '.join(figures)}")
    assert list(figures) == ["tau_ps", "tau_pos_ps", "tau_neg_ps", "gain", "trip_uv"]


# Tail and residue

@pytest.mark.parametrize("strobe, final, percent", [(96, 100, 4.0), (104, 100, 4.0), (94.9, 100, 5.1)])
def test_tail_error(strobe, final, percent):
    figures = settling(settling_log(load=f"settling load {strobe} {final}"))
    print(f"load {strobe} of {final}: tail_error_pct = {figures['tail_error_pct']:.4f}")
    assert figures["tail_error_pct"] == pytest.approx(percent)
    assert figures["tail_pct"] == pytest.approx(100 * float(strobe) / float(final))


def test_residue_hand_point():
    # |1.004 mV - 1 mV| / 4 = 1 uV, above the 0.5 uV of the minus side
    figures = settling(settling_log())
    print(f"residue_uv = {figures['residue_uv']:g}, gain = {figures['gain']:g}")
    assert figures["residue_uv"] == pytest.approx(1.0)
    assert figures["gain"] == pytest.approx(4.0)
    assert list(figures) == ["tail_pct", "tail_error_pct", "residue_uv", "gain"]


@pytest.mark.parametrize("plus, minus", [(1.008e-3, 0.998e-3), (1.002e-3, 0.992e-3)])
def test_residue_takes_the_larger(plus, minus):
    log = settling_log(**{"residue +": f"settling residue + {plus:.6e}",
                          "residue -": f"settling residue - {minus:.6e}"})
    figures = settling(log)
    print(f"residues {plus:g} and {minus:g}: residue_uv = {figures['residue_uv']:g}")
    assert figures["residue_uv"] == pytest.approx(2.0)


def test_residue_follows_the_linear_cycles():
    # Twice the master difference at the linear strobes halves the residue at the input
    figures = settling(settling_log(**{"sampled +": "settling sampled 1e-03 9e-03",
                                       "sampled -": "settling sampled -1e-03 -7e-03"}))
    assert figures["gain"] == pytest.approx(8.0)
    assert figures["residue_uv"] == pytest.approx(0.5)


# Settling logs that must fail

@pytest.mark.parametrize("missing", [("sampled +", "sampled -"), ("sampled +",), ("sampled -",)])
def test_settling_without_linear_cycles_fails(missing):
    log = settling_log(**{record: None for record in missing})
    with pytest.raises(RegenError, match="no sampled record|both sides") as caught:
        settling(log)
    print(f"without {', '.join(missing)}: {caught.value}")


def test_settling_with_only_large_inputs_fails():
    # A sampled point beyond the linear range does not stand in for a linear-input cycle
    with pytest.raises(RegenError, match="both sides"):
        settling(settling_log(**{"sampled -": "settling sampled -1e-02 -4e-02"}))


@pytest.mark.parametrize("negative", ["-1e-03", "-3e-03"])
def test_settling_gain_not_positive_fails(negative):
    with pytest.raises(RegenError, match="gain"):
        settling(settling_log(**{"sampled -": f"settling sampled -1e-03 {negative}",
                                 "sampled +": "settling sampled 1e-03 -5e-03"}))


SETTLING_GARBLED = [
    ("number", "reference", "settling reference 1e-3V"),
    ("finite", "reference", "settling reference -nan"),
    ("expected 2 values", "load", "settling load 99"),
    ("number", "load", "settling load 99 1,00"),
    ("residue is not", "residue +", "settling residue 1e-3"),
    ("residue is not", "residue +", "settling residue pos 1e-3"),
    ("number", "residue -", "settling residue - 1e-3mV"),
    ("expected 2 values", "sampled +", "settling sampled 1e-3"),
    ("finite", "sampled -", "settling sampled -1e-3 inf"),
    ("not a settling record", None, "settling trip 1e-4"),
    ("not a settling record", None, "settling point 1e-5 1e-9 +1"),
    ("not a settling record", None, "settling"),
]


@pytest.mark.parametrize("reason, record, line", SETTLING_GARBLED)
def test_garbled_settling_record_fails(reason, record, line):
    log = settling_log(**{record: line}) if record else settling_log(extra=[line])
    with pytest.raises(RegenError, match=reason) as caught:
        settling(log)
    print(f"{line!r}: {caught.value}")


SETTLING_SINGLES = ["reference", "residue +", "residue -", "load"]


@pytest.mark.parametrize("record", SETTLING_SINGLES)
def test_duplicate_settling_record_fails(record):
    with pytest.raises(RegenError, match="a second"):
        settling(settling_log(extra=[SETTLING[record]]))


@pytest.mark.parametrize("record", SETTLING_SINGLES)
def test_missing_settling_record_fails(record):
    with pytest.raises(RegenError, match=re.escape(f"no {record} record")):
        settling(settling_log(**{record: None}))


@pytest.mark.parametrize("final", ["0", "-100"])
def test_final_load_not_positive_fails(final):
    with pytest.raises(RegenError, match="final load"):
        settling(settling_log(load=f"settling load 99 {final}"))


def test_settling_ngspice_error_fails():
    with pytest.raises(RegenError, match="ngspice error"):
        settling(settling_log(extra=[" Reference value :  0.00000e+00error: no such vector load"]))


def test_logs_of_the_other_bench_fail():
    # Each bench reads its own records alone, so a log of the other bench has none
    with pytest.raises(RegenError, match="no reference"):
        settling(regen_log())
    with pytest.raises(RegenError, match="no trip"):
        measure(settling_log())


def test_unknown_bench_fails():
    with pytest.raises(RegenError, match="no bench 'slope'"):
        measure(regen_log(), "slope")


# Logs that must fail

# reason, the record that the line stands in for (None to add it), line
GARBLED = [
    ("number", "trip", "regen trip 1.2.3e-4"),
    ("number", "trip", "regen trip 1.2e-4V"),
    ("expected 1 values", "trip", "regen trip"),
    ("expected 2 values", None, "regen sampled 1e-3"),
    ("expected 2 values", "end +", "regen end 0.02"),
    ("finite", "trip", "regen trip nan"),
    ("finite", None, "regen sampled 1e-3 inf"),
    ("number", "end -", "regen end -0.02 low"),
    ("not a regen record", None, "regen reference 1e-3"),
    ("not a regen record", None, "regen residue + 1e-3"),
    ("not a regen record", None, "regen load 99 100"),
    ("number", None, "regen point 1e-5 fast +1"),
    ("expected dVin", None, "regen point 1e-5 1e-9"),
    ("decision", None, "regen point 1e-5 1e-9 2"),
    ("OUTP equals OUTN", None, "regen point 1e-5 1e-9 0"),
    ("no side", None, "regen point 0 1e-9 +1"),
    ("not a regen record", None, "regen slope 2e-10"),
    ("not a regen record", None, "regen"),
    ("OUTP equal to OUTN", None, "regen void at dVin 1e-05"),
]


@pytest.mark.parametrize("reason, record, line", GARBLED)
def test_garbled_record_fails(reason, record, line):
    log = regen_log(**{record: line}) if record else regen_log(extra=[line])
    with pytest.raises(RegenError, match=reason) as caught:
        measure(log)
    print(f"{line!r}: {caught.value}")


SINGLE_RECORDS = [record for record in RECORDS if not record.startswith("end")]


@pytest.mark.parametrize("record", SINGLE_RECORDS)
def test_duplicate_record_fails(record):
    with pytest.raises(RegenError, match="a second"):
        measure(regen_log(extra=[RECORDS[record]]))


@pytest.mark.parametrize("record", SINGLE_RECORDS)
def test_missing_record_fails(record):
    with pytest.raises(RegenError, match=re.escape(f"no {record} record")):
        measure(regen_log(**{record: None}))


@pytest.mark.parametrize("side", [1, -1])
def test_too_few_points_fail(side):
    rows = [row for row in points() if row[2] != side or abs(row[0]) < 50e-6]
    with pytest.raises(RegenError, match="2 distinct points"):
        measure(regen_log(rows))


def test_repeated_magnitude_does_not_count():
    rows = [row for row in points() if row[2] > 0 or abs(row[0]) < 50e-6]
    rows.append((-10e-6, decision_time(-10e-6), -1))
    with pytest.raises(RegenError, match="2 distinct points on the negative side"):
        measure(regen_log(rows))


@pytest.mark.parametrize("resolution", ["2e-7", "-1e-9"])
def test_coarse_resolution_fails(resolution):
    with pytest.raises(RegenError, match="resolution"):
        measure(regen_log(resolution=f"regen resolution {resolution}"))


def test_resolution_at_the_limit_passes():
    figures = measure(regen_log(resolution="regen resolution 1e-7"))
    assert figures["tau_ps"] == pytest.approx(200, rel=0.02)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.mp)",
    "regen gain 4.000000e+00Error: RHS \"vd / vin\" invalid",
    " Reference value :  0.00000e+00error: no such vector vbias",
])
def test_ngspice_error_fails(line):
    with pytest.raises(RegenError, match="ngspice error"):
        measure(regen_log(extra=[line]))


def test_gain_not_positive_fails():
    with pytest.raises(RegenError, match="gain"):
        measure(regen_log(sampled=sampled_lines(gain=-4)))


def test_gain_from_the_linear_points():
    # Points beyond 1 mV are left out of the fit, so a compressed 10 mV point does not count
    lines = sampled_lines() + ["regen sampled 2e-2 1e-3"]
    assert measure(regen_log(sampled=lines))["gain"] == pytest.approx(GAIN, rel=1e-6)


@pytest.mark.parametrize("lines", [
    [],
    ["regen sampled 1e-3 4e-3", "regen sampled 3e-4 1.2e-3"],
    ["regen sampled -1e-3 -4e-3", "regen sampled 1e-2 4e-2"],
])
def test_gain_needs_both_sides(lines):
    with pytest.raises(RegenError, match="sampled|gain"):
        measure(regen_log(sampled=lines))


@pytest.mark.parametrize("low, high", [("-3.3", "-3.3"), ("3.3", "3.3"), ("3.3", "-3.3")])
def test_comparator_that_never_flips_fails(low, high):
    with pytest.raises(RegenError, match="does not flip"):
        measure(regen_log(**{"end -": f"regen end -0.02 {low}", "end +": f"regen end 0.02 {high}"}))


def test_third_end_fails():
    with pytest.raises(RegenError, match="3 end records"):
        measure(regen_log(extra=["regen end 0.01 3.3"]))


def test_one_end_only_fails():
    with pytest.raises(RegenError, match="1 end records"):
        measure(regen_log(**{"end +": None}))


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_text_fails(text):
    with pytest.raises(RegenError, match="empty"):
        measure(text)


def test_no_points_fail():
    with pytest.raises(RegenError, match="0 distinct points"):
        measure(regen_log([]))


# As a post script

def test_module_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "regen_known_tau.txt").read_text())
    result = run_module(folder=tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["tau_ps", "tau_pos_ps", "tau_neg_ps", "gain", "trip_uv"]
    values = dict((name, float(line.split(" = ")[1])) for name, line in zip(names, lines))
    assert values["tau_ps"] == pytest.approx(200, rel=0.02)


def test_module_reads_a_settling_log(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "settling_known.txt").read_text())
    result = run_module("--bench", "settling", folder=tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["tail_pct", "tail_error_pct", "residue_uv", "gain"]
    values = dict((name, float(line.split(" = ")[1])) for name, line in zip(names, lines))
    assert values["tail_error_pct"] == pytest.approx(100 * 2.1 / 100.2, rel=1e-4)
    assert values["gain"] == pytest.approx(4.0)
    assert values["residue_uv"] == pytest.approx(1.5)


def test_module_fails_a_settling_log_without_linear_cycles(tmp_path):
    text = (CASES / "settling_known.txt").read_text()
    (tmp_path / "run.log").write_text("".join(line for line in text.splitlines(keepends=True)
                                              if not line.startswith("settling sampled")))
    result = run_module("--bench", "settling", folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1] == "settling: FAIL no sampled record"


@pytest.mark.parametrize("arguments", [["--bench"], ["--bench", "slope"], ["--bench", "settling", "a", "b"]])
def test_module_refuses_bad_arguments(arguments):
    result = run_module(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "FAIL" in result.stderr


def test_module_prints_failed_tau_for_a_miss():
    result = run_module(str(CASES / "regen_one_miss.txt"))
    assert result.returncode == 0
    assert "tau_ps = 9999" in result.stdout.splitlines()
    assert "missed the window" in result.stderr


@pytest.mark.parametrize("case", ["missing", "empty", "glued error"])
def test_module_fails_without_figures(tmp_path, case):
    if case == "empty":
        (tmp_path / "run.log").write_text("")
    elif case == "glued error":
        (tmp_path / "run.log").write_text((CASES / "regen_glued_error.txt").read_text())
    result = run_module(folder=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("regen: FAIL ")


def test_module_fails_without_signoff_dir():
    result = run_module()
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
