"""Section distortion and noise benches against fixtures"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchrun import FIGURE, deck_setting, figures, fixture_parameters, load_module, run_bench, variant

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
THD = BENCHES / "thd.sp"
NOISE = BENCHES / "noise.sp"
CASES = Path(__file__).parent / "cases"
CUBIC = CASES / "sos_cubic.spice"
CUBIC_DOUBLE = CASES / "sos_cubic_double.spice"
OUTPUT_NOISE = CASES / "sos_resistor_noise.spice"
INPUT_NOISE = CASES / "sos_resistor_noise_input.spice"
GARBLED = CASES / "netlist_garbled.spice"

BOLTZMANN = 1.380649e-23
KELVIN_AT_TT = 27 + 273.15
TARGET_F0_HZ = 4000.0
TONE_HZ = 1000.0
TARGET_THD = 0.01
FAILED_AMPLITUDE_MV = 0.0
FAILED_RATIO_DB = -99.0
AMPLITUDE_TOLERANCE = 0.01
DOUBLE_TOLERANCE = 0.005
NOISE_TOLERANCE = 0.02
NUMPY_TOLERANCE = 0.02
RATIO_TOLERANCE_DB = 0.01
UNTRIMMED_A = 4e-9
BOUND_FLAGS = {"amp_high": 1, "amp_low": -1}
BOUND_NOTES = {"amp_high": "amp_1pct_mv is a lower bound", "amp_low": "amp_1pct_mv is the low bound"}
THD_FIGURES = ["trim_steps", "f0_hz", "iref_na", "thd_runs", "amp_1pct_mv", "at_bound", "thd_pct", "out_mv",
               "thd_floor_pct"]
NOISE_FIGURES = THD_FIGURES + ["noise_iref_na", "noise_iref2_na", "noise_uv", "dr_db"]


DISTORTION = load_module(BENCHES / "distortion.py")


def hand_gain(fixture, iref, f_hz):
    """|VF/VIN| of the fixture's filter, Q = 1 and w0 = k Iref / C."""
    x = f_hz / (fixture["k"] * iref / (2 * math.pi * fixture["cap"]))
    return 1.0 / abs(1.0 - x**2 + 1j * x)


def hand_cubic_amplitude(fixture, gain):
    """Input peak at 1 % THD for VOUT = a u + b u^3, from HD3 = (b U^3/4) / (a U + 3 b U^3/4)."""
    swing = math.sqrt(4 * TARGET_THD * fixture["a"] / (fixture["b"] * (1 - 3 * TARGET_THD)))
    return swing / gain


def hand_cubic_fundamental(fixture, swing):
    return fixture["a"] * swing + 0.75 * fixture["b"] * swing**3


def cubic_for_amplitude(fixture, amplitude):
    """The cubic coefficient that puts 1 % THD at this input peak, f0 at its target."""
    swing = amplitude * hand_gain(fixture, 2 * math.pi * TARGET_F0_HZ * fixture["cap"] / fixture["k"], TONE_HZ)
    return 4 * TARGET_THD * fixture["a"] / (swing**2 * (1 - 3 * TARGET_THD))


def hand_shaped_noise(fixture, iref):
    """RMS of 4kTR from the input resistor through the filter, 100 Hz to 10 kHz."""
    f_hz = np.geomspace(100.0, 10e3, 200001)
    density = 4 * BOLTZMANN * KELVIN_AT_TT * fixture["rinput"] * fixture["a"] ** 2
    x = f_hz / (fixture["k"] * iref / (2 * math.pi * fixture["cap"]))
    shaped = density / np.abs(1.0 - x**2 + 1j * x) ** 2
    return math.sqrt(float(np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(f_hz))))


def printed(result, name):
    return re.search(rf"^{name} = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE) is not None


def no_figures(result):
    return not re.search(rf"^\w+ = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def read_wave(run_dir):
    """Time, VOUT and VIN of the deck's last window, without the closing point."""
    path = run_dir / "thd_tt" / DISTORTION.WAVE_FILE
    assert path.is_file(), f"the bench wrote no {path.name}"
    table = np.loadtxt(path)
    assert table.ndim == 2 and table.shape[1] == 4, f"{path.name} does not hold two time and value pairs"
    return table[:-1, 0], table[:-1, 1], table[:-1, 3]


def numpy_harmonics(samples, periods, count):
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[[periods * h for h in range(1, count + 1)]])


# Generated decks

@pytest.mark.parametrize("deck", [THD, NOISE], ids=lambda deck: deck.stem)
def test_deck_counts_its_window(deck):
    print(f"reading the tone and the window of {deck.name}")
    body = deck.read_text()
    for line in ["vin vin 0 dc 1.2 ac 1 sin(1.2 10m 1k)", "tran $&t_step $&t_stop $&t_start $&t_step"]:
        assert re.search(rf"^\s*{re.escape(line)}$", body, flags=re.MULTILINE), f"{deck.name} has no line '{line}'"

    # Check that the window is set by counts of periods and samples
    assert deck_setting(deck, "f_tone") == TONE_HZ
    for name in ("settle_periods", "window_periods", "samples_per_period", "bisect_steps"):
        value = deck_setting(deck, name)
        assert value == int(value) and value > 0, f"{deck.name} sets {name} to {value}"
    assert deck_setting(deck, "window_periods") >= 2
    assert deck_setting(deck, "samples_per_period") > 2 * deck_setting(deck, "harmonics")


# Distortion of the section

def test_thd_matches_numpy_on_section(tmp_path, section_build):
    values = figures(run_bench(THD, section_build / "sos_lowpass.spice", tmp_path), THD_FIGURES)
    time, vout, vin = read_wave(tmp_path)
    periods = int(deck_setting(THD, "window_periods"))
    harmonics = int(deck_setting(THD, "harmonics"))
    assert len(time) == periods * deck_setting(THD, "samples_per_period")

    # Redo the transform on the written window
    out = numpy_harmonics(vout, periods, harmonics)
    inp = numpy_harmonics(vin, periods, harmonics)
    thd = math.sqrt(float(np.sum(out[1:] ** 2))) / out[0]
    print(f"  numpy: THD {thd * 100:.5f} %, output {out[0] * 1e3:.4f} mV, input {inp[0] * 1e3:.4f} mV, "
          f"HD2 {out[1] / out[0] * 100:.5f} %, HD3 {out[2] / out[0] * 100:.5f} %")
    assert values["thd_pct"] / 100 == pytest.approx(thd, rel=NUMPY_TOLERANCE)
    assert values["out_mv"] / 1e3 == pytest.approx(out[0], rel=1e-3)
    assert values["amp_1pct_mv"] / 1e3 == pytest.approx(inp[0], rel=1e-3)

    # Check that the interpolated amplitude lands on the target and that the transform floor lies far below it
    assert values["thd_pct"] / 100 == pytest.approx(TARGET_THD, rel=AMPLITUDE_TOLERANCE)
    assert values["thd_floor_pct"] / 100 < TARGET_THD * 1e-3


# Distortion of fixtures with known polynomials

def test_thd_cubic_matches_closed_form(tmp_path):
    found = {}
    for path in (CUBIC, CUBIC_DOUBLE):
        fixture = fixture_parameters(path)
        values = figures(run_bench(THD, path, tmp_path / path.stem), THD_FIGURES)
        gain = hand_gain(fixture, values["iref_na"] * 1e-9, TONE_HZ)
        amplitude = hand_cubic_amplitude(fixture, gain)
        fundamental = hand_cubic_fundamental(fixture, amplitude * gain)
        print(f"  hand at b = {fixture['b']:g}: {amplitude * 1e3:.4f} mV in, {fundamental * 1e3:.4f} mV out")
        assert values["f0_hz"] == pytest.approx(TARGET_F0_HZ, rel=deck_setting(THD, "tolerance"))
        assert values["amp_1pct_mv"] / 1e3 == pytest.approx(amplitude, rel=AMPLITUDE_TOLERANCE)
        assert values["out_mv"] / 1e3 == pytest.approx(fundamental, rel=AMPLITUDE_TOLERANCE)
        found[path] = values["amp_1pct_mv"]

    # Twice the cubic coefficient reads 1/sqrt(2) of the amplitude
    assert fixture_parameters(CUBIC_DOUBLE)["b"] == pytest.approx(2 * fixture_parameters(CUBIC)["b"])
    ratio = found[CUBIC_DOUBLE] / found[CUBIC]
    print(f"  twice b reads {ratio:.5f} of the amplitude")
    assert ratio == pytest.approx(1 / math.sqrt(2), rel=DOUBLE_TOLERANCE)


def test_thd_quadratic_matches_closed_form(tmp_path):
    # A pure square term gives HD2 = c U / (2 a) against an unchanged fundamental
    fixture = dict(fixture_parameters(CUBIC), b=0.0, c=0.1)
    values = figures(run_bench(THD, variant(CUBIC, tmp_path, b=fixture["b"], c=fixture["c"]), tmp_path), THD_FIGURES)
    gain = hand_gain(fixture, values["iref_na"] * 1e-9, TONE_HZ)
    swing = 2 * TARGET_THD * fixture["a"] / fixture["c"]
    print(f"  hand: {swing / gain * 1e3:.4f} mV in, {fixture['a'] * swing * 1e3:.4f} mV out")
    assert values["amp_1pct_mv"] / 1e3 == pytest.approx(swing / gain, rel=AMPLITUDE_TOLERANCE)
    assert values["out_mv"] / 1e3 == pytest.approx(fixture["a"] * swing, rel=AMPLITUDE_TOLERANCE)


@pytest.mark.parametrize("bound, factor", [
    ("amp_high", 1.01), ("amp_high", 0.99), ("amp_low", 0.99), ("amp_low", 1.01),
], ids=["past_high_bound", "within_high_bound", "past_low_bound", "within_low_bound"])
def test_thd_search_bounds(tmp_path, bound, factor):
    fixture = fixture_parameters(CUBIC)
    limit = deck_setting(THD, bound)
    amplitude = limit * factor
    b = cubic_for_amplitude(fixture, amplitude)
    print(f"  b = {b:.6g} puts 1 % THD at {amplitude * 1e3:.4f} mV against a bound of {limit * 1e3:g} mV")
    result = run_bench(THD, variant(CUBIC, tmp_path, b=b), tmp_path)
    values = figures(result, THD_FIGURES)
    log = (tmp_path / "thd_tt" / "run.log").read_text()
    if deck_setting(THD, "amp_low") <= amplitude <= deck_setting(THD, "amp_high"):
        assert values["amp_1pct_mv"] / 1e3 == pytest.approx(amplitude, rel=AMPLITUDE_TOLERANCE)
        assert values["at_bound"] == 0
        assert not any(note in log for note in BOUND_NOTES.values())
    else:
        assert values["amp_1pct_mv"] / 1e3 == pytest.approx(limit, rel=1e-9)
        assert values["at_bound"] == BOUND_FLAGS[bound]
        assert BOUND_NOTES[bound] in log


def test_thd_failed_trim_prints_a_failing_amplitude(tmp_path):
    # At this k the 4 kHz trim needs 250 nA, past the bias limit
    fixture = fixture_parameters(CUBIC)
    k = 2 * math.pi * TARGET_F0_HZ * fixture["cap"] / 250e-9
    result = run_bench(THD, variant(CUBIC, tmp_path, k=k), tmp_path)
    values = figures(result, ["trim_steps", "iref_na", "amp_1pct_mv"])
    assert values["iref_na"] == pytest.approx(deck_setting(THD, "i_max") * 1e9, rel=1e-5)
    assert values["amp_1pct_mv"] == FAILED_AMPLITUDE_MV
    assert not printed(result, "thd_pct")


# Noise and dynamic range

def test_noise_of_output_resistor(tmp_path):
    fixture = fixture_parameters(OUTPUT_NOISE)
    values = figures(run_bench(NOISE, OUTPUT_NOISE, tmp_path), NOISE_FIGURES)
    band = deck_setting(NOISE, "noise_high") - deck_setting(NOISE, "noise_low")
    noise = math.sqrt(4 * BOLTZMANN * KELVIN_AT_TT * fixture["rnoise"] * band)
    amplitude = hand_cubic_amplitude(fixture, hand_gain(fixture, values["iref_na"] * 1e-9, TONE_HZ))
    ratio_db = 20 * math.log10(values["out_mv"] * 1e-3 / math.sqrt(2) / (values["noise_uv"] * 1e-6))
    print(f"  hand: {noise * 1e6:.4f} uV over {band:g} Hz, {amplitude * 1e3:.4f} mV in, "
          f"ratio of the printed figures {ratio_db:.4f} dB")
    assert values["noise_uv"] * 1e-6 == pytest.approx(noise, rel=NOISE_TOLERANCE)
    assert values["amp_1pct_mv"] / 1e3 == pytest.approx(amplitude, rel=AMPLITUDE_TOLERANCE)
    assert values["dr_db"] == pytest.approx(ratio_db, abs=RATIO_TOLERANCE_DB)
    assert values["noise_iref_na"] == pytest.approx(values["iref_na"], rel=1e-6)
    assert values["noise_iref2_na"] == pytest.approx(values["iref_na"], rel=1e-6)


def test_noise_is_shaped_at_the_trimmed_bias(tmp_path):
    # The input resistor's noise passes the filter, so its total tells the trimmed bias from the deck's 4 nA
    fixture = fixture_parameters(INPUT_NOISE)
    values = figures(run_bench(NOISE, INPUT_NOISE, tmp_path), NOISE_FIGURES)
    trimmed = hand_shaped_noise(fixture, values["iref_na"] * 1e-9)
    untrimmed = hand_shaped_noise(fixture, UNTRIMMED_A)
    print(f"  hand: {trimmed * 1e6:.4f} uV at the trimmed bias, {untrimmed * 1e6:.4f} uV at 4 nA")
    assert abs(untrimmed / trimmed - 1) > 5 * NOISE_TOLERANCE
    assert values["noise_uv"] * 1e-6 == pytest.approx(trimmed, rel=NOISE_TOLERANCE)


def test_noise_failed_trim_prints_a_failing_ratio(tmp_path):
    fixture = fixture_parameters(OUTPUT_NOISE)
    k = 2 * math.pi * TARGET_F0_HZ * fixture["cap"] / 250e-9
    result = run_bench(NOISE, variant(OUTPUT_NOISE, tmp_path, k=k), tmp_path)
    values = figures(result, ["amp_1pct_mv", "dr_db"])
    assert values["amp_1pct_mv"] == FAILED_AMPLITUDE_MV
    assert values["dr_db"] == FAILED_RATIO_DB
    assert not printed(result, "noise_uv")


def test_noise_past_low_bound_prints_a_failing_ratio(tmp_path):
    # Under the low bound the output at the bound overstates the range, so the ratio must fail
    fixture = fixture_parameters(OUTPUT_NOISE)
    b = cubic_for_amplitude(fixture, deck_setting(NOISE, "amp_low") * 0.99)
    values = figures(run_bench(NOISE, variant(OUTPUT_NOISE, tmp_path, b=b), tmp_path), NOISE_FIGURES)
    assert values["amp_1pct_mv"] / 1e3 == pytest.approx(deck_setting(NOISE, "amp_low"), rel=1e-9)
    assert values["at_bound"] == BOUND_FLAGS["amp_low"]
    assert values["dr_db"] == FAILED_RATIO_DB


# Runs that cannot give a figure

@pytest.mark.parametrize("deck", [THD, NOISE], ids=lambda deck: deck.stem)
def test_missing_netlist_fails(tmp_path, deck):
    result = run_bench(deck, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert no_figures(result)


@pytest.mark.parametrize("deck", [THD, NOISE], ids=lambda deck: deck.stem)
def test_garbled_netlist_fails(tmp_path, deck):
    result = run_bench(deck, GARBLED, tmp_path)
    assert result.returncode != 0
    assert no_figures(result)
