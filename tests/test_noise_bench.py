"""Noise bench"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy import stats

from benchtools import BENCHES, CELLS, ROOT, circuit_lines, once, subckt_block
from pretrack import noise

sys.path.insert(0, str(ROOT / "xschem"))
import noise_tb  # noqa: E402

PLANTED = 500e-6
PLANT_SEED = 5
LEVEL_STROBES = 60
METHOD_RUNS = 2


def planted_levels(centre, spread, count=9):
    return [centre + spread * (index - (count - 1) / 2) / 2 for index in range(count)]


# Deck

def test_schematic_is_the_writers_output():
    print("noise_tb: comparing with a fresh write")
    assert (ROOT / "xschem" / "noise_tb.sch").read_text() == noise_tb.schematic()


def test_bench_carries_the_comparator_schematic():
    ours = circuit_lines(subckt_block((BENCHES / "noise.spice").read_text(), "comparator"))
    cell = circuit_lines(subckt_block((CELLS / "comparator.spice").read_text(), "comparator"))
    assert ours == cell


def test_bench_deck_takes_the_given_cells_and_stop():
    deck = noise.bench_deck("* models\n.param vdd=3.3\n", ".subckt comparator A\n.ends\n", 3)
    assert ".lib " not in deck
    assert [line for line in deck.splitlines() if line.startswith(".subckt")] == [".subckt comparator A"]
    assert f"tran 100p {noise.stop_time(3) * 1e9:.3f}n" in deck


def test_bench_without_one_tran_fails():
    text = (BENCHES / "noise.spice").read_text().replace("tran 100p", "* tran 100p")
    with pytest.raises(noise.NoiseError, match="tran"):
        noise.bench_deck("", "", 3, bench_text=text)


# Sources

def test_sources_stay_inside_their_windows():
    class Fixed:
        preamp = noise.Source(1e-3, noise.PREAMP_STEP, 0, 0)
        latch = noise.Source(2e-7, noise.LATCH_STEP, 0, 0)

    rng = np.random.default_rng(1)
    centres = [noise.strobe_centre(cycle) for cycle in noise.cycles(3)]
    windows = [(c + noise.PREAMP_WINDOW[0], c + noise.PREAMP_WINDOW[1]) for c in centres]
    points = noise.window_points(windows, noise.PREAMP_STEP, 1e-3, rng)
    inside = [value for time, value in points if value != 0]
    assert all(any(start < time < end for start, end in windows) for time, value in points if value != 0)
    assert len(inside) == 3 * round((noise.PREAMP_WINDOW[1] - noise.PREAMP_WINDOW[0]) / noise.PREAMP_STEP)
    assert all(abs(time * 1e10 - round(time * 1e10)) > 1e-3 for time, value in points if value != 0)
    text = noise.sources_text(3, Fixed())
    assert text.count("PWL(") == 2 and "Vplant NQ CM 0" in text


def test_sample_train_has_its_amplitude():
    rng = np.random.default_rng(2)
    points = noise.window_points([(0.0, 2e-6)], 1e-10, 3e-4, rng)
    values = np.array([value for _, value in points[1:-1]])
    assert np.std(values) == pytest.approx(3e-4, rel=0.03)


# Gain crossing

def test_crossing_takes_the_first_delay_past_the_target():
    delays = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    upper = np.array([0.1, 0.6, 0.4, 0.8, 2.0])
    lower = -upper
    found = noise.crossing(delays, upper, lower, 0.01, 50)
    assert found.delay == 1.0 and found.gain == pytest.approx(60)
    found = noise.crossing(delays, upper, lower, 0.01, 61)
    assert found.delay == 3.0


def test_crossing_just_short_of_the_target_fails():
    delays = np.array([0.0, 1.0, 2.0])
    upper = np.array([0.1, 0.3, 0.4999])
    with pytest.raises(noise.NoiseError, match="never reaches"):
        noise.crossing(delays, upper, -upper, 0.01, 50)


def test_crossing_reads_the_offset():
    found = noise.crossing(np.array([0.0, 1.0]), np.array([0.2, 0.7]), np.array([0.0, 0.3]), 0.001, 150)
    assert found.gain == pytest.approx(200)
    assert found.offset == pytest.approx(-0.5 / 200)


# Decisions and waveforms

def test_equal_outputs_fail():
    time = np.array([0.0, 1.0])
    with pytest.raises(noise.NoiseError, match="equal"):
        noise.decisions(time, np.array([0.1, 0.1]), 2, 3.3)


def test_decisions_follow_the_output_sign():
    count = 3
    time = np.linspace(0, noise.stop_time(count), 1000)
    output = np.where(time < noise.cycles(count)[1][0], 3.3, -3.3)
    assert list(noise.decisions(time, output, count, 3.3)) == [1, -1, -1]


@pytest.mark.parametrize("text", ["", "time a b c d\n1 2 3 4 5\n", "time a b c d\n1 2 3 4 5\n2 3 4 5\n",
                                  "time a b c d\n1 2 3 4 5\n2 3 4 5 x\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "noise_wave.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_wave(path)


# S-curve fit

def test_probit_fit_recovers_a_known_curve():
    levels = np.linspace(-2e-3, 2e-3, 9)
    totals = np.full(9, 100000)
    highs = np.round(totals * stats.norm.cdf((levels - 2e-4) / 7e-4))
    mean, sigma = noise.probit_fit(levels, highs, totals)
    assert mean == pytest.approx(2e-4, abs=2e-5)
    assert sigma == pytest.approx(7e-4, rel=0.02)


@pytest.mark.parametrize("highs", [[0, 0, 0, 0, 0], [10, 10, 10, 10, 10], [0, 2, 11, 8, 10]])
def test_probit_fit_without_a_crossing_or_with_a_bad_count_fails(highs):
    with pytest.raises(noise.NoiseError):
        noise.probit_fit([-2, -1, 0, 1, 2], highs, [10] * 5)


def test_probit_fit_needs_three_levels():
    with pytest.raises(noise.NoiseError, match="three levels"):
        noise.probit_fit([-1, 1], [2, 8], [10, 10])


# Planted input noise, device sources off

def test_planted_noise_reads_back_sampled(tt_27, tt_gain, tmp_path):
    count = noise.STROBES + 1
    points, values = noise.held_points(noise.cycles(count), PLANTED, np.random.default_rng(PLANT_SEED))
    planted = float(np.std(values[1:], ddof=1))
    print(f"noise: planted {planted * 1e6:.1f} uV rms held through each of {noise.STROBES} decisions")
    result = noise.sampled_noise(tmp_path, *tt_27, None, tt_gain, planted=points)
    print(f"noise: sampled method reads {result.noise_uv:.1f} uV")
    assert result.noise_uv == pytest.approx(planted * 1e6, rel=0.2)


def test_planted_noise_reads_back_from_the_s_curve(tt_27, tt_gain, tmp_path):
    def plant(index, count):
        return noise.held_points(noise.cycles(count), PLANTED, np.random.default_rng(PLANT_SEED + index))[0]

    levels = planted_levels(tt_gain.offset, PLANTED)
    sigma, mean, highs = noise.scurve_noise(tmp_path, *tt_27, None, levels, LEVEL_STROBES, plant=plant)
    print(f"noise: S-curve of {len(levels)} levels by {LEVEL_STROBES}, high counts {highs}, "
          f"sigma {sigma:.1f} uV, mean {mean * 1e6:+.1f} uV, planted {PLANTED * 1e6:.0f} uV")
    assert sigma == pytest.approx(PLANTED * 1e6, rel=0.2)


# Device noise at tt_27: sampled, S-curve and hand figures

@pytest.fixture(scope="module")
def tt_sampled(tt_27, tt_gain, tt_noise_sources, session_folder):
    header_text, netlist_text = tt_27
    _, sources = tt_noise_sources

    def run(folder):
        with ThreadPoolExecutor(METHOD_RUNS) as pool:
            runs = list(pool.map(lambda index: noise.sampled_noise(folder / f"sampled_{index}", header_text,
                                                                   netlist_text, sources, tt_gain,
                                                                   seed=noise.SEED + 100 * index),
                                 range(METHOD_RUNS)))
        samples = np.concatenate([run.samples for run in runs])
        sampled = float(np.std(samples, ddof=1)) / tt_gain.gain * 1e6
        print(f"noise: sampled method {sampled:.1f} uV over {len(samples)} strobes")
        return sampled
    return sources, once(session_folder, "noise_sampled", run)


def test_sampled_and_s_curve_methods_agree(tt_27, tt_gain, tt_sampled, tmp_path):
    header_text, netlist_text = tt_27
    sources, sampled = tt_sampled
    levels = [tt_gain.offset + sampled * 1e-6 * (index - 3.5) / 2 for index in range(8)]
    sigma, mean, highs = noise.scurve_noise(tmp_path / "scurve", header_text, netlist_text, sources, levels,
                                            LEVEL_STROBES, seed=noise.SEED + 500)
    print(f"noise: S-curve of {len(levels)} levels by {LEVEL_STROBES}, high counts {highs}, "
          f"sigma {sigma:.1f} uV, mean {mean * 1e6:+.1f} uV")
    assert sigma == pytest.approx(sampled, rel=0.3)
    assert math.isfinite(mean)


def test_sampled_noise_against_the_hand_figure(tt_sampled, hand):
    """The hand figure leaves the cascodes out, about 13 % of the preamplifier's output power."""
    hand = hand["tt_27"]
    _, sampled = tt_sampled
    print(f"noise: hand {hand['noise_uv']:.1f} uV (preamplifier {hand['noise_preamp_uv']:.1f}, latch "
          f"{hand['noise_latch_uv']:.1f}), sampled {sampled:.1f} uV")
    assert 0.9 <= sampled / hand["noise_uv"] <= 1.4
