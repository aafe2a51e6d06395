"""Section bias-ratio bench against ideal fixtures"""

import math
import re
from pathlib import Path

import pytest

from benchrun import FIGURE, deck_setting, figures, fixture_parameters, load_module, run_bench, variant
from echolattice import Kit
from echolattice.blocks.sos_lowpass import section_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sos"
RATIO = BENCHES / "ratio.sp"
CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "sos_ideal.spice"
IDEAL_RATIO = CASES / "sos_ideal_ratio.spice"
GARBLED = CASES / "netlist_garbled.spice"

Q_TOLERANCE = 0.02
PEAK_TOLERANCE_DB = 0.02
RATIO_TOLERANCE = 0.01
DECAY_TOLERANCE = 0.03
PEAK_LIMIT_DB = 6.0
RATIO_POST_FIGURES = ["ratio_6db_100hz", "peak_safe_100hz_db", "ring_decay_100hz", "ratio_6db_10khz",
                      "peak_safe_10khz_db", "ring_decay_10khz", "ratio_6db", "peak_safe_db", "ring_decay"]

# Put C2 at 368 times C1, so that Q at the safe ratio of 1.5 is near 23.5 and the tenth period is near 0.3 of the first
RINGING_C1 = 0.5e-12
RINGING_C2 = 184e-12
RINGING_K = 10


RATIO_DECK = load_module(BENCHES / "ratio_deck.py")
RATIO_POST = load_module(BENCHES / "ratio_post.py")


def hand_peak_db(q):
    """Peak of an ideal second-order low-pass, 0 dB where it has none above DC."""
    if q * q <= 0.5:
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def hand_q_at_peak(peak_db):
    peak = 10 ** (peak_db / 20)
    return math.sqrt((peak * peak + peak * math.sqrt(peak * peak - 1)) / 2)


def hand_decay(q):
    """Tenth ringing period over the first, exp(-9 pi / (Q sqrt(1 - 1/(4 Q^2))))."""
    return math.exp(-9 * math.pi / (q * math.sqrt(1 - 1 / (4 * q * q))))


def deck_ratios():
    found = re.findall(r"^foreach ratio (.+)$", RATIO.read_text(), flags=re.MULTILINE)
    assert len(found) == 2, "ratio.sp has no foreach line over the ratio at each end"
    assert found[0] == found[1]
    return [float(word) for word in found[0].split()]


def deck_safe_ratio():
    found = re.findall(r"^let safe_ratio = (\S+)$", RATIO.read_text(), flags=re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def read_table(run_dir):
    return RATIO_POST.read_points(run_dir / "ratio_tt" / RATIO_POST.POINTS_FILE)


# Generated deck

def test_deck_steps_its_input():
    print("reading the input step of ratio.sp")
    line = "vin vin 0 dc 1.2 ac 1 pulse(1.2 1.22 0 0 0 1e3 2e3)"
    assert re.search(rf"^{re.escape(line)}$", RATIO.read_text(), flags=re.MULTILINE), f"ratio.sp has no line '{line}'"


def test_deck_steps_through_equal_bias_and_the_kit_safe_ratio():
    safe = section_table(Kit("sky130A")).safe_ratio
    ratios = deck_ratios()
    print(f"kit safe ratio {safe}, deck ratios {ratios}")
    assert deck_safe_ratio() == safe
    assert 1.0 in ratios and safe in ratios
    assert ratios == sorted(ratios)
    assert ratios[-1] >= 2 * safe


def test_generator_refuses_a_bad_kit_ratio(tmp_path):
    kit = tmp_path / "nokit.toml"
    for text in ["[section]\nunit_pf = 0.25\n", "[section]\nsafe_ratio = 0.9\n", "[section]\nsafe_ratio = nan\n",
                 "[section]\nsafe_ratio = \"1.5\"\n"]:
        kit.write_text(text)
        print(f"  kit {text.splitlines()[-1]!r}")
        with pytest.raises(ValueError, match="safe_ratio"):
            RATIO_DECK.kit_safe_ratio(kit)


# Sense and scale on an ideal section

def test_q_rises_as_the_square_root_of_the_ratio(tmp_path):
    # With equal capacitors and gm = k IB, Q = sqrt(IB1 / IB2)
    values = figures(run_bench(RATIO, IDEAL, tmp_path), RATIO_POST_FIGURES)
    ends = read_table(tmp_path)
    safe = deck_safe_ratio()
    for label, points in ends.items():
        print(f"  {label} end")
        for point in points:
            q = math.sqrt(point["ratio"])
            print(f"    ratio {point['ratio']:g}: q {point['q']:.5g}, hand {q:.5g}; "
                  f"peak {point['peak_db']:.4f} dB, hand {hand_peak_db(q):.4f} dB")
            assert point["trimmed"] == 1 and point["crossed"] == 1
            assert point["q"] == pytest.approx(q, rel=Q_TOLERANCE)
            assert abs(point["peak_db"] - hand_peak_db(q)) <= PEAK_TOLERANCE_DB
        qs = [point["q"] for point in points]
        assert all(low < high for low, high in zip(qs, qs[1:])), "q does not rise with IB1 / IB2"

        # Check the 6 dB ratio against the closed form
        hand = hand_q_at_peak(PEAK_LIMIT_DB) ** 2
        print(f"    ratio at 6 dB {values[f'ratio_6db_{label}']:.5g}, hand {hand:.5g}")
        assert values[f"ratio_6db_{label}"] == pytest.approx(hand, rel=RATIO_TOLERANCE)
    assert abs(values["peak_safe_db"] - hand_peak_db(math.sqrt(safe))) <= PEAK_TOLERANCE_DB


def test_ring_decay_matches_the_ideal_envelope(tmp_path):
    netlist = variant(IDEAL_RATIO, tmp_path / "fixture", c1=RINGING_C1, c2=RINGING_C2, k=RINGING_K)
    values = figures(run_bench(RATIO, netlist, tmp_path), RATIO_POST_FIGURES)
    q = math.sqrt(deck_safe_ratio() * RINGING_C2 / RINGING_C1)
    hand = hand_decay(q)
    print(f"  hand: Q {q:.4g} at the safe ratio, tenth period over the first {hand:.4g}")
    for label in RATIO_POST.ENDS.values():
        assert values[f"ring_decay_{label}"] == pytest.approx(hand, rel=DECAY_TOLERANCE)


def test_equal_capacitor_ring_is_below_tolerance(tmp_path):
    # At Q = sqrt(1.5) the tenth period is about 1e-11 of the first, so the post takes it at the voltage tolerance
    result = run_bench(RATIO, IDEAL, tmp_path)
    values = figures(result, RATIO_POST_FIGURES)
    floor = RATIO_POST.VOLTAGE_TOLERANCE_V / RATIO_DECK.STEP_V
    assert values["ring_decay"] == pytest.approx(floor, rel=0.01)
    assert "the voltage tolerance" in result.stderr


def test_failed_trim_prints_failing_figures(tmp_path):
    # Set k so that 10 kHz needs 0.6 % more than the trim's upper bias limit, while 100 Hz trims
    parameters = fixture_parameters(IDEAL)
    limit = deck_setting(RATIO, "i_max")
    k = 2 * math.pi * 10000 * parameters["cap"] / (limit * 1.006)
    values = figures(run_bench(RATIO, variant(IDEAL, tmp_path / "fixture", k=k), tmp_path), RATIO_POST_FIGURES)
    assert values["ratio_6db_10khz"] == 0 and values["ratio_6db"] == 0
    assert values["peak_safe_10khz_db"] == 99 and values["peak_safe_db"] == 99
    assert values["ring_decay_10khz"] == 99 and values["ring_decay"] == 99
    assert values["ratio_6db_100hz"] == pytest.approx(hand_q_at_peak(PEAK_LIMIT_DB) ** 2, rel=RATIO_TOLERANCE)


# Runs that cannot give a figure

def no_figures(result):
    return not re.search(rf"^\w+ = {FIGURE}\s*$", result.stdout, flags=re.MULTILINE)


def test_missing_netlist_fails(tmp_path):
    result = run_bench(RATIO, tmp_path / "absent.spice", tmp_path)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert no_figures(result)


def test_garbled_netlist_fails(tmp_path):
    result = run_bench(RATIO, GARBLED, tmp_path)
    assert result.returncode != 0
    assert no_figures(result)

