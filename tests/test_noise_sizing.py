"""Noise source sizing"""

import math

import numpy as np
import pytest

from pretrack import noise

KELVIN = 300.15
RESISTANCE = 10e3
CAPACITANCE = 100e-15
RECORD = 1e-6


def resistor_deck():
    low, high = noise.band_edges(noise.PREAMP_STEP)
    return "\n".join([
        "* resistor noise through the sizing path",
        "Vin IN 0 dc 0 ac 1",
        f"R1 IN OUT {RESISTANCE:g}",
        f"C1 OUT 0 {CAPACITANCE:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec {noise.POINTS_PER_DECADE} {low:g} {high:g}",
        "let gain2 = mag(v(out))^2",
        "wrdata tracking_gain.txt gain2",
        f"noise v(out) vin dec {noise.POINTS_PER_DECADE} {low:g} {high:g} 1",
        "setplot noise2",
        "print all",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def resistor_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor")
    print("noise: a 10 kohm resistor into 100 fF, sized as the preamplifier source is")
    return folder, noise.run_ngspice(folder, resistor_deck(), "resistor")


@pytest.fixture(scope="module")
def tt_sizing(tt_27, tt_noise_sources):
    folder, sources = tt_noise_sources
    return folder, *tt_27, sources


# Reading .noise

def test_resistor_thermal_noise_comes_back(resistor_run):
    folder, log = resistor_run
    source = noise.source_for(log, noise.gain_table(folder / "tracking_gain.txt"), noise.PREAMP_STEP,
                              excluded=())
    expected = 4 * noise.BOLTZMANN * KELVIN * RESISTANCE
    print(f"noise: density {source.density:.4e} V2/Hz, 4kTR {expected:.4e} V2/Hz")
    assert source.density == pytest.approx(expected, rel=0.05)
    assert source.amplitude == pytest.approx(math.sqrt(expected / (2 * noise.PREAMP_STEP)), rel=0.05)


def test_missing_noise_output_fails():
    with pytest.raises(noise.NoiseError, match="no onoise_total"):
        noise.element_totals("Circuit: * resistor\nNo. of Data Rows : 21\n")


@pytest.mark.parametrize("line", [
    "onoise_total_r1 = 2.0e-04x",
    "onoise_total_r1 =",
    "onoise_total_r1 2.012276e-04",
])
def test_garbled_noise_output_fails(resistor_run, line):
    text = resistor_run[1] + line + "\n"
    with pytest.raises(noise.NoiseError):
        noise.element_totals(text)


def test_noise_output_reads_one_total_for_each_element(resistor_run):
    """The resistor prints r1, r1_thermal and r1_1overf, and only r1 counts."""
    total, elements = noise.element_totals(resistor_run[1])
    assert list(elements) == ["r1"]
    assert elements["r1"] == pytest.approx(total)
    expected = math.sqrt(noise.BOLTZMANN * KELVIN / CAPACITANCE)
    print(f"noise: resistor output {total * 1e6:.1f} uV rms, kT/C {expected * 1e6:.1f} uV rms")
    assert total == pytest.approx(expected, rel=0.05)


def test_nan_in_a_counted_element_fails():
    elements = {"m.x1.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5": 1e-4,
                "m.x1.xload.xm1.msky130_fd_pr__nfet_g5v0d10v5": math.nan}
    with pytest.raises(noise.NoiseError, match="xload"):
        noise.counted_power(elements)


def test_missing_group_fails():
    elements = {"m.x1.xinput.xm1.msky130_fd_pr__nfet_g5v0d10v5": 1e-4}
    with pytest.raises(noise.NoiseError, match="xcascode"):
        noise.counted_power(elements, needed=noise.PREAMP_GROUPS)


@pytest.mark.parametrize("text", ["", "frequency gain2\n", "frequency gain2\n1e6 1\n2e6\n",
                                  "frequency gain2\n2e6 1\n1e6 1\n", "frequency gain2\n1e6 1\n2e6 nan\n"])
def test_garbled_gain_table_fails(tmp_path, text):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.gain_table(path)


def test_missing_gain_table_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="no gain table"):
        noise.gain_table(tmp_path / "gain.txt")


# The switches left out

@pytest.mark.parametrize("point", ["tracking", "latching"])
def test_switches_left_out_are_named(tt_sizing, point):
    """The steering pair, the enable cell, the strobe buffer and the slave latch hold the switches that are
    fully on at one of the points; every nan element lies in them, and their finite noise is below 0.1 % of
    the counted power."""
    folder, *_ = tt_sizing
    _, elements = noise.element_totals((folder / f"{point}.log").read_text())
    power, groups = noise.counted_power(elements)
    print(f"noise: {point} point, counted groups " +
          ", ".join(f"{name} {value / power * 100:.2f} %" for name, value in sorted(groups.items())))
    nan = sorted({noise.group(name) for name, value in elements.items() if math.isnan(value)})
    print(f"noise: {point} point, groups with nan noise: {', '.join(nan)}")
    assert set(nan) <= set(noise.EXCLUDED)
    assert set(nan) & {"xsteer", "xenable", "xstrobe", "xslave"}
    left = sum(value ** 2 for name, value in elements.items()
               if noise.group(name) in noise.EXCLUDED and math.isfinite(value))
    assert left < 1e-3 * power


# Static cases

def static_deck(header_text, netlist_text, title, bias, source, record, node, saved, skip, step="100p"):
    """One transient of a held point with a sized source; prints the rms of node about its mean."""
    rng = np.random.default_rng(noise.SEED)
    points = noise.window_points([(0.0, record)], source.step, source.amplitude, rng)
    stop = f"{record * 1e9:.3f}n"
    return "\n".join([
        f"* {title}",
        noise.circuit(header_text, netlist_text),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Ven EN 0 {vdd}",
        *bias(points),
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {step} {stop}",
        f"let out = {node}",
        f"meas tran level avg out from={skip} to={stop}",
        f"meas tran spread rms out from={skip} to={stop}",
        "let ac_rms = sqrt(spread^2 - level^2)",
        'echo "static_rms = $&ac_rms"',
        ".endc",
        ".end",
        "",
    ])


def tracking_bias(points):
    return [
        f"Vcm CM 0 {noise.COMMON_MODE}",
        noise.pwl("Vnoise", "INP", "CM", points),
        f"Vinn INN 0 {noise.COMMON_MODE}",
        "Vst STROBE 0 0",
    ]


def latching_bias(points):
    return [
        f"Vinp INP 0 {noise.COMMON_MODE}",
        f"Vinn INN 0 {noise.COMMON_MODE}",
        "Vst STROBE 0 {vdd}",
        "Vhn HB x1.MN 0",
        "Vhp HB x1.MP 0",
        noise.pwl("Vlatch", "NL", "0", points),
        "Blatch x1.MN x1.MP I = v(NL) * v(x1.STP) / v(VDD)",
    ]


def static_rms(log):
    found = [line.split(" = ")[1] for line in log.splitlines() if line.startswith("static_rms = ")]
    assert len(found) == 1, "the static run printed no static_rms"
    return float(found[0])


def test_static_tracking_point_matches_noise(tt_sizing):
    folder, header_text, netlist_text, sizing = tt_sizing
    source = sizing.preamp
    print(f"noise: preamplifier source {source.amplitude * 1e6:.1f} uV every {source.step * 1e12:.0f} ps, "
          f"{RECORD * 1e6:.2f} us at the tracking point")
    deck = static_deck(header_text, netlist_text, "tracking point with the preamplifier source", tracking_bias,
                       source, RECORD, "v(x1.mp) - v(x1.mn)", "v(x1.mp) v(x1.mn)", "20n")
    value = static_rms(noise.run_ngspice(folder / "static", deck, "tracking"))
    expected = math.sqrt(source.target)
    print(f"noise: transient {value * 1e6:.1f} uV rms, .noise {expected * 1e6:.1f} uV rms at the master nodes")
    assert value == pytest.approx(expected, rel=0.2)


def test_static_latching_point_matches_noise(tt_sizing):
    """The hold current follows the latch source, whose spectrum has the noise bandwidth 1 / (3 step)."""
    folder, header_text, netlist_text, sizing = tt_sizing
    source = sizing.latch
    record = 200e-9
    deck = static_deck(header_text, netlist_text, "held latching point with the latch source", latching_bias,
                       source, record, "i(vhp)", "i(vhp)", "1n", step=f"{source.step * 1e12 / 2:g}p")
    value = static_rms(noise.run_ngspice(folder / "static_latch", deck, "latching"))
    frequency = np.linspace(0, 20 / source.step, 200001)
    band = noise.interpolated_band(frequency, np.ones_like(frequency), source.step)
    expected = math.sqrt(source.density * band)
    print(f"noise: transient {value * 1e9:.1f} nA rms, .noise {expected * 1e9:.1f} nA rms in the hold")
    assert band == pytest.approx(1 / (3 * source.step), rel=0.01)
    assert value == pytest.approx(expected, rel=0.2)


def test_ngspice_error_in_the_log_fails(tmp_path):
    deck = "* bad deck\nV1 a 0 1\nR1 a 0 1k\n.control\nmeas tran nothing find v(a) at=1n\n.endc\n.end\n"
    with pytest.raises(noise.NoiseError, match="ngspice bad"):
        noise.run_ngspice(tmp_path, deck, "bad")
