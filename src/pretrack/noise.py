"""Comparator noise"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from . import ngspice, sizes
from .benchlog import ERROR
from .corners import corner as find_corner
from .corners import header

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "noise.spice"
CELL = ROOT / "cells" / "comparator.spice"

COMMON_MODE = 1.65
BOLTZMANN = 1.380649e-23

# Bench timing, as in the offset bench: a warm-up decision, then the counted ones
TIMING = sizes.TIMING
START = 2e-9
EDGE = 0.1e-9
STROBES = 100
PERIOD = TIMING["lead"] + TIMING["hold"] + TIMING["release"] + EDGE + TIMING["idle"]

# Source steps and windows around each strobe. The sample grid is moved off the 0.1 ns grid of the EN and
# STROBE edges, because coincident breakpoints stop ngspice with a timestep too small.
PREAMP_STEP = 100e-12
LATCH_STEP = 20e-12
PREAMP_WINDOW = (-5e-9, 1e-9)
LATCH_WINDOW = (0.0, 2e-9)
GRID_OFFSET = 3.7e-12
SEED = 11

# Decision variable: the master difference where the small-signal gain from the input reaches GAIN_TARGET
GAIN_STEP = 50e-6
GAIN_TARGET = 50.0

# Sizing bands: from a 100-strobe record up to the preamplifier step's Nyquist frequency, and for the latch
# up to a few times the regeneration bandwidth, above which the held current noise rises
LOW_FREQUENCY = 1 / (STROBES * PERIOD)
LATCH_BAND = 5e9
POINTS_PER_DECADE = 40

# Switches that are fully on at one of the two points, where the kit's thermal noise goes negative or nan,
# and the slave and SR latches, which do not drive the master nodes. Their noise is common mode at the master
# nodes of the symmetric cell.
EXCLUDED = ("xsteer", "xenable", "xstrobe", "xslave", "xsr")
PREAMP_GROUPS = ("xinput", "xcascode", "xload")
LATCH_GROUPS = ("xlatch", "xload")

TOTAL = re.compile(r"^(onoise_total)([._]\S+)? = (\S+)$")


class NoiseError(RuntimeError):
    pass


# Timing

def cycles(count):
    """(EN rise, strobe, EN fall, strobe fall) of count decisions."""
    times = []
    rise = START
    for _ in range(count):
        strobe = rise + TIMING["lead"]
        fall = strobe + TIMING["hold"]
        release = fall + TIMING["release"]
        times.append((rise, strobe, fall, release))
        rise = release + EDGE + TIMING["idle"]
    return times


def stop_time(count):
    return cycles(count)[-1][3] + EDGE + 0.5e-9


def strobe_centre(cycle):
    return cycle[1] + EDGE / 2


# ngspice

def run_ngspice(folder, deck, name):
    """Run a deck and return its log; NoiseError when ngspice fails or its log reports trouble."""
    print(f"noise: ngspice {name} in {folder}", file=sys.stderr, flush=True)
    log = ngspice.run(folder, deck, name, NoiseError, timeout=1800)
    for line in log.splitlines():
        if ERROR.search(line) or re.search(r"timestep too small|aborted", line, re.I):
            raise NoiseError(f"ngspice {name}: {line.strip()}")
    return log


def circuit(header_text, netlist_text):
    return f"{header_text}\n{netlist_text}\nx1 VDD VSS INP INN EN STROBE OUTP OUTN comparator\n"


# Reading .noise

def element_totals(log):
    """Integrated output noise (V rms) of each element from the noise2 plot, and the total.

    Sub-contributions (a device's id, 1overf, rd, or a resistor's _thermal) are dropped, so every element
    counts once. A line that does not parse fails, and so does a log without a total.
    """
    values = {}
    for line in log.splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = TOTAL.match(line.strip())
        if not match:
            raise NoiseError(f"unreadable .noise line {line!r}")
        name = (match.group(2) or "")[1:]
        word = match.group(3)
        if word.lower().lstrip("+-") == "nan":
            value = math.nan
        else:
            try:
                value = float(word)
            except ValueError:
                raise NoiseError(f"not a number in .noise line {line!r}") from None
        if name in values:
            raise NoiseError(f".noise line printed twice: {line!r}")
        values[name] = value
    if "" not in values:
        raise NoiseError("the log holds no onoise_total")
    total = values.pop("")
    if not values:
        raise NoiseError("the log holds no element noise")
    elements = {name: value for name, value in values.items()
                if not any(name.startswith(other + sep) for other in values if other != name for sep in "._")}
    return total, elements


def group(element):
    """The instance of the comparator an element belongs to (xinput, xload, ...), or the element itself."""
    parts = element.split(".")
    if len(parts) > 2 and parts[1] == "x1":
        return parts[2]
    return element


def counted_power(elements, excluded=EXCLUDED, needed=()):
    """Output power (V2) summed over every element outside the excluded groups, with the power of each group.

    A counted element with nan or negative noise fails, since the sum would then be undecided.
    """
    groups = {}
    for element, value in elements.items():
        name = group(element)
        if name in excluded:
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"counted element {element} has noise {value}")
        groups[name] = groups.get(name, 0.0) + value * value
    missing = [name for name in needed if name not in groups]
    if missing:
        raise NoiseError("no noise from " + ", ".join(missing))
    if not groups:
        raise NoiseError("no counted element")
    return sum(groups.values()), groups


def numeric_table(path, columns, what):
    """The rows of a wrdata file with one header line, as an array of the given number of columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"no {what} at {path}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no {what}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != columns:
            raise NoiseError(f"expected {columns} columns of {what} in {path}: {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"not a number in {path}: {line!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return table


def gain_table(path):
    """Frequency and squared gain of the ac run."""
    table = numeric_table(path, 2, "gain table")
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(table[:, 1] < 0):
        raise NoiseError(f"{path} is not a gain table of rising frequency")
    return table[:, 0], table[:, 1]


def interpolated_band(frequency, gain2, step):
    """Integral of the squared gain, shaped by the spectrum of a linearly interpolated sample train."""
    shape = np.sinc(frequency * step) ** 4
    return float(np.trapezoid(shape * gain2, frequency))


# Sizing

@dataclass
class Source:
    """A white source: its amplitude per sample and its step; density is the one-sided level at DC."""
    amplitude: float
    step: float
    density: float
    target: float


def source_for(log, table, step, excluded=EXCLUDED, needed=()):
    """The source that gives the counted output power of a .noise run through the gain table.

    The output power P is matched through the sample shape: 2 A^2 T integral(sinc^4(f T) |H|^2) = P.
    """
    _, elements = element_totals(log)
    power, _ = counted_power(elements, excluded, needed)
    frequency, gain2 = table
    band = interpolated_band(frequency, gain2, step)
    if band <= 0:
        raise NoiseError("the gain table has no band")
    density = power / band
    return Source(math.sqrt(density / (2 * step)), step, density, power)


def level_source(log, step, bandwidth, excluded=EXCLUDED, needed=()):
    """The source whose level at low frequency, 2 A^2 T, is the mean counted density over the bandwidth."""
    _, elements = element_totals(log)
    power, _ = counted_power(elements, excluded, needed)
    density = power / bandwidth
    return Source(math.sqrt(density / (2 * step)), step, density, power)


def band_edges(step):
    return LOW_FREQUENCY, 1 / (2 * step)


def tracking_deck(header_text, netlist_text, step=PREAMP_STEP):
    low, high = band_edges(step)
    return "\n".join([
        "* comparator noise at the tracking point",
        circuit(header_text, netlist_text),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vinp INP 0 dc {COMMON_MODE} ac 1",
        f"Vinn INN 0 {COMMON_MODE}",
        "Ven EN 0 {vdd}",
        "Vst STROBE 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"ac dec {POINTS_PER_DECADE} {low:g} {high:g}",
        "let gain2 = mag(v(x1.mp) - v(x1.mn))^2",
        "wrdata tracking_gain.txt gain2",
        f"noise v(x1.mp,x1.mn) vinp dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
        "",
    ])


def latching_deck(header_text, netlist_text):
    """The latch with its master nodes tied to one floating node, so that the hold sources carry the
    differential current alone. Hd reads the current of one hold as a voltage across 1 ohm, and Ibridge is
    the place of the latch source in the bench."""
    low, high = LOW_FREQUENCY, LATCH_BAND
    return "\n".join([
        "* comparator noise at the held latching point",
        circuit(header_text, netlist_text),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vinp INP 0 {COMMON_MODE}",
        f"Vinn INN 0 {COMMON_MODE}",
        "Ven EN 0 {vdd}",
        "Vst STROBE 0 {vdd}",
        "Vhn HB x1.MN 0",
        "Vhp HB x1.MP 0",
        "Hd ND 0 Vhp 1",
        "Ibridge x1.MN x1.MP dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "print v(x1.mn) v(x1.mp)",
        f"ac dec {POINTS_PER_DECADE} {low:g} {high:g}",
        "let gain2 = mag(v(nd))^2",
        "wrdata latching_gain.txt gain2",
        f"noise v(nd) ibridge dec {POINTS_PER_DECADE} {low:g} {high:g} 1",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Sizing:
    preamp: Source
    latch: Source


def size(folder, header_text, netlist_text):
    """Preamplifier source at the input and latch source across the master nodes, from .noise."""
    folder = Path(folder)
    log = run_ngspice(folder, tracking_deck(header_text, netlist_text), "tracking")
    preamp = source_for(log, gain_table(folder / "tracking_gain.txt"), PREAMP_STEP, needed=PREAMP_GROUPS)

    # Take the latch level as the mean density up to 5 GHz, because the held current noise is flat from
    # 100 MHz to there and the regeneration takes its noise below it. The hold must follow the bridge 1:1.
    log = run_ngspice(folder, latching_deck(header_text, netlist_text), "latching")
    _, hold = gain_table(folder / "latching_gain.txt")
    if np.max(np.abs(hold - 1)) > 1e-3:
        raise NoiseError(f"the hold current does not follow a bridging source one to one ({hold.min():g} to "
                         f"{hold.max():g})")
    latch = level_source(log, LATCH_STEP, LATCH_BAND - LOW_FREQUENCY, needed=LATCH_GROUPS)
    return Sizing(preamp, latch)


# Sources

def window_points(windows, step, amplitude, rng, offset=GRID_OFFSET):
    """PWL points of a linearly interpolated Gaussian sample train inside each window, zero outside."""
    points = []
    for start, end in windows:
        grid = np.arange(start + offset, end, step)
        values = amplitude * rng.standard_normal(len(grid))
        points.append((start, 0.0))
        points += list(zip(grid, values))
        points.append((end, 0.0))
    return points


def held_points(cycles_list, amplitude, rng):
    """One value held through each decision, changed in the idle time before EN rises."""
    points = [(0.0, 0.0)]
    values = amplitude * rng.standard_normal(len(cycles_list))
    for cycle, value in zip(cycles_list, values):
        change = cycle[0] - 2 * EDGE
        points += [(change - EDGE, points[-1][1]), (change, float(value))]
    return points, values


def pwl(name, plus, minus, points):
    if not points:
        return f"{name} {plus} {minus} 0"
    words = [f"{time * 1e9:.5f}n {value:.6e}" for time, value in points]
    lines = [f"{name} {plus} {minus} PWL("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def sources_text(count, sizing=None, seed=SEED, vin=0.0, planted=None):
    """The include of one bench run: the input difference, the preamplifier source in series with INP and
    the latch source, and a planted input of its own when given as (points)."""
    rng = np.random.default_rng(seed)
    times = cycles(count)
    lines = ["* noise sources of one run", f".param vin={vin:.9g}"]
    preamp, latch = [], []
    if sizing is not None:
        centres = [strobe_centre(cycle) for cycle in times]
        preamp = window_points([(c + PREAMP_WINDOW[0], c + PREAMP_WINDOW[1]) for c in centres],
                               sizing.preamp.step, sizing.preamp.amplitude, rng)
        latch = window_points([(c + LATCH_WINDOW[0], c + LATCH_WINDOW[1]) for c in centres],
                              sizing.latch.step, sizing.latch.amplitude, rng)
    lines.append(pwl("Vnoise", "NP", "NQ", preamp))
    lines.append(pwl("Vplant", "NQ", "CM", planted or []))
    lines.append(pwl("Vlatch", "NL", "0", latch))
    return "\n".join(lines) + "\n"


# Bench runs

def bench_deck(header_text, netlist_text, count, bench_text=None):
    """The bench on the given models and cells, stopped after count decisions."""
    text = bench_text if bench_text is not None else BENCH.read_text()
    text = re.sub(r"^\.subckt\b.*?^\.ends\b[^\n]*\n", "", text, flags=re.M | re.S | re.I)
    text = re.sub(r"^\.(lib|param vdd)\b[^\n]*\n", "", text, flags=re.M | re.I)
    text, stops = re.subn(r"^(\s*tran \S+ )\S+", rf"\g<1>{stop_time(count) * 1e9:.3f}n", text, flags=re.M)
    if stops != 1:
        raise NoiseError(f"expected one tran line in the bench, found {stops}")
    lines = text.splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise NoiseError("the bench does not end with .end")
    return "\n".join([lines[0], header_text, netlist_text, *lines[1:]]) + "\n"


def read_wave(path):
    """time, MP, MN, OUTP, OUTN from the bench's wrdata file."""
    return numeric_table(path, 5, "waveform").T


def run_bench(folder, header_text, netlist_text, count, sources, name="bench"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_sources.spice").write_text(sources)
    wave = folder / "noise_wave.txt"
    wave.unlink(missing_ok=True)
    run_ngspice(folder, bench_deck(header_text, netlist_text, count), name)
    time, mp, mn, outp, outn = read_wave(wave)
    if time[-1] < stop_time(count) * (1 - 1e-6):
        raise NoiseError(f"the run in {folder} ended at {time[-1]:g} s, before its last decision")
    return time, mp - mn, outp - outn


def decisions(time, output, count, supply):
    """+1 or -1 for each decision, read after the slave latch as EN falls; equal outputs fail."""
    found = []
    for index, cycle in enumerate(cycles(count)):
        value = np.interp(cycle[2], time, output)
        if abs(value) < supply / 2:
            raise NoiseError(f"decision {index}: OUTP and OUTN are equal")
        found.append(1 if value > 0 else -1)
    return np.array(found)


@dataclass
class Gain:
    delay: float
    gain: float
    offset: float


def decision_gain(folder, header_text, netlist_text, step=GAIN_STEP, target=GAIN_TARGET):
    """Delay after the strobe where the master difference reaches target times the input, and the gain
    and input offset there, from noiseless runs at +step and -step."""
    strobe = strobe_centre(cycles(2)[1])
    waves = []
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(run_bench, Path(folder) / f"gain_{sign}", header_text, netlist_text, 2,
                            sources_text(2, vin=value), "gain")
                for sign, value in (("plus", step), ("minus", -step))]
        for job in jobs:
            waves.append(job.result())
    (time_plus, plus, _), (time_minus, minus, _) = waves
    grid = np.linspace(strobe, cycles(2)[1][2], 40001)
    return crossing(grid - strobe, np.interp(grid, time_plus, plus), np.interp(grid, time_minus, minus), step,
                    target)


def crossing(delays, upper, lower, step, target):
    """The first delay where the master differences of the +step and -step runs are target times the input
    apart, with the gain and the input offset there."""
    gain = (np.asarray(upper) - np.asarray(lower)) / (2 * step)
    reached = np.nonzero(gain >= target)[0]
    if len(reached) == 0:
        raise NoiseError(f"the gain never reaches {target:g} before EN falls (largest {gain.max():.3g})")
    index = reached[0]
    middle = (upper[index] + lower[index]) / 2
    return Gain(float(delays[index]), float(gain[index]), float(-middle / gain[index]))


def sampled(time, difference, count, delay):
    """The master difference at the delay after each counted strobe (the first decision warms up)."""
    return np.array([np.interp(strobe_centre(cycle) + delay, time, difference)
                     for cycle in cycles(count)[1:]])


@dataclass
class Result:
    noise_uv: float
    samples: np.ndarray
    decisions: np.ndarray
    gain: Gain


def sampled_noise(folder, header_text, netlist_text, sizing, gain, strobes=STROBES, seed=SEED, planted=None):
    """Input-referred noise as the spread of the sampled master difference over the gain to that point."""
    count = strobes + 1
    time, difference, output = run_bench(Path(folder) / "noise", header_text, netlist_text, count,
                                         sources_text(count, sizing, seed, planted=planted), "noise")
    samples = sampled(time, difference, count, gain.delay)
    supply = supply_from(header_text)
    found = decisions(time, output, count, supply)[1:]
    spread = float(np.std(samples, ddof=1))
    return Result(spread / gain.gain * 1e6, samples, found, gain)


def supply_from(header_text):
    match = re.search(r"^\.param vdd=(\S+)", header_text, re.M)
    if not match:
        raise NoiseError("the header sets no vdd")
    return float(match.group(1))


# S-curve

def probit_fit(levels, highs, totals):
    """Mean and sigma of a Gaussian S-curve through the fraction of high decisions, by maximum likelihood."""
    levels = np.asarray(levels, float)
    highs = np.asarray(highs, float)
    totals = np.asarray(totals, float)
    if len(levels) < 3 or np.any(totals <= 0) or np.any(highs < 0) or np.any(highs > totals):
        raise NoiseError("an S-curve needs three levels or more with decisions at each")
    fraction = highs / totals
    if not (np.any(fraction < 0.5) and np.any(fraction > 0.5)):
        raise NoiseError("the S-curve does not cross one half inside its levels")
    span = levels.max() - levels.min()

    def cost(parameters):
        mean, log_sigma = parameters
        z = (levels - mean) / math.exp(log_sigma)
        return -np.sum(highs * stats.norm.logcdf(z) + (totals - highs) * stats.norm.logsf(z))

    start = [float(np.interp(0.5, np.sort(fraction), levels[np.argsort(fraction)])), math.log(span / 4)]
    fit = optimize.minimize(cost, start, method="Nelder-Mead",
                            options={"xatol": 1e-9 * span, "fatol": 1e-9, "maxiter": 4000})
    if not fit.success:
        raise NoiseError(f"the S-curve fit did not converge: {fit.message}")
    mean, sigma = fit.x[0], math.exp(fit.x[1])
    if not (levels.min() < mean < levels.max()) or sigma > span:
        raise NoiseError(f"the S-curve fit lies outside its levels (mean {mean:g}, sigma {sigma:g})")
    return mean, sigma


def scurve_noise(folder, header_text, netlist_text, sizing, levels, strobes, seed=SEED, plant=None, workers=None):
    """Input-referred noise as the sigma of the S-curve of the decision against the input difference; each
    level is its own run with its own seed. plant(index, count) gives PWL points of an input of the caller's
    own for the run of a level."""
    count = strobes + 1
    supply = supply_from(header_text)

    def level_run(index, level):
        planted = plant(index, count) if plant else None
        time, _, output = run_bench(Path(folder) / f"level_{index:02d}", header_text, netlist_text, count,
                                    sources_text(count, sizing, seed + index, vin=level, planted=planted),
                                    "level")
        return int(np.sum(decisions(time, output, count, supply)[1:] > 0))

    with ThreadPoolExecutor(workers or min(len(levels), len(os.sched_getaffinity(0)))) as pool:
        highs = list(pool.map(level_run, range(len(levels)), levels))
    mean, sigma = probit_fit(levels, highs, [strobes] * len(levels))
    return sigma * 1e6, mean, highs


# Command

def environment():
    """Models and cells from signoff, or from the kit and cells/ for a named corner."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header_path and netlist_path and folder):
        raise NoiseError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set, or give --corner")
    try:
        return Path(header_path).read_text(), Path(netlist_path).read_text(), Path(folder)
    except FileNotFoundError as missing:
        raise NoiseError(f"cannot read {missing.filename}") from None


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pretrack.noise", description=__doc__)
    parser.add_argument("--corner", help="a corner of the specification, outside signoff")
    parser.add_argument("--work", default="build/noise", help="run folder with --corner")
    parser.add_argument("--strobes", type=int, default=STROBES)
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            header_text = header(find_corner(arguments.corner))
            netlist_text = CELL.read_text()
            folder = Path(arguments.work) / arguments.corner
        else:
            header_text, netlist_text, folder = environment()
        if arguments.strobes < 2:
            raise NoiseError("at least two strobes are needed")

        # Sources from .noise
        sizing = size(folder / "sizing", header_text, netlist_text)
        report("preamp_density_nv", math.sqrt(sizing.preamp.density) * 1e9)
        report("preamp_output_uv", math.sqrt(sizing.preamp.target) * 1e6)
        report("preamp_amplitude_uv", sizing.preamp.amplitude * 1e6)
        report("latch_density_pa", math.sqrt(sizing.latch.density) * 1e12)
        report("latch_amplitude_na", sizing.latch.amplitude * 1e9)

        # Gain to the decision variable
        gain = decision_gain(folder, header_text, netlist_text)
        report("sample_delay_ps", gain.delay * 1e12)
        report("sample_gain", gain.gain)
        report("offset_uv", gain.offset * 1e6)

        # Noise over the strobes
        result = sampled_noise(folder, header_text, netlist_text, sizing, gain, arguments.strobes)
        agree = np.mean(np.sign(result.samples) == result.decisions)
        report("largest_sample_mv", float(np.max(np.abs(result.samples))) * 1e3)
        report("sign_agreement", float(agree))
        report("noise_uv", result.noise_uv)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
