"""Readers of the datasheet plots"""

import math
from pathlib import Path

import numpy
import pytest

from benchrun import load_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet_plots"


PLOTS = load_module(ROOT / "benches" / "sos" / "datasheet_plots.py")


def test_reads_ac_columns():
    print("reading a trimmed response")
    columns = PLOTS.read_columns(CASES / "ac_good.txt", ("frequency", "mag_db", "phase_deg"))
    assert columns["frequency"] == [1.0, 10.0, 100.0]
    assert columns["phase_deg"][2] == -12.0


@pytest.mark.parametrize("name, message", [
    ("ac_short_row.txt", "fields"),
    ("ac_no_phase.txt", "no column phase_deg"),
    ("ac_nan.txt", "not finite"),
    ("ac_absent.txt", "missing"),
])
def test_bad_ac_files_fail(name, message):
    print(f"reading {name}, which must fail")
    with pytest.raises(PLOTS.PlotError, match=message):
        PLOTS.read_columns(CASES / name, ("frequency", "mag_db", "phase_deg"))


def test_search_points_in_amplitude_order():
    print("reading the amplitude search of a thd run")
    points = PLOTS.search_points(CASES / "thd_good.txt")
    assert [amplitude for amplitude, _ in points] == [10.0, 20.0, 113.137, 160.0]
    assert points[-1][1] == 1.07928


@pytest.mark.parametrize("name, message", [
    ("thd_garbled.txt", "cannot read"),
    ("thd_two_runs.txt", "2 valid search runs"),
    ("thd_absent.txt", "missing"),
])
def test_bad_search_logs_fail(name, message):
    print(f"reading {name}, which must fail")
    with pytest.raises(PLOTS.PlotError, match=message):
        PLOTS.search_points(CASES / name)


def test_harmonics_of_a_known_wave(tmp_path):
    print("taking the harmonics of 100 mV at 1 kHz with 2 mV at 2 kHz and 0.5 mV at 3 kHz")
    time = numpy.arange(2001) * 1e-6 + 4e-3
    vout = 1.2 + 0.1 * numpy.sin(2 * math.pi * 1e3 * time) + 0.002 * numpy.cos(2 * math.pi * 2e3 * time) \
        - 0.0005 * numpy.sin(2 * math.pi * 3e3 * time)
    vin = 1.2 + 0.1 * numpy.sin(2 * math.pi * 1e3 * time)
    path = tmp_path / "thd_wave.txt"
    numpy.savetxt(path, numpy.column_stack([time, vout, time, vin]))
    amplitudes = PLOTS.harmonics(path)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-6)
    assert amplitudes[1] == pytest.approx(0.002, rel=1e-6)
    assert amplitudes[2] == pytest.approx(0.0005, rel=1e-6)
    assert max(amplitudes[3:]) < 1e-9


def test_harmonics_need_four_columns(tmp_path):
    print("a waveform file with two columns must fail")
    path = tmp_path / "thd_wave.txt"
    numpy.savetxt(path, numpy.column_stack([numpy.arange(200) * 1e-6, numpy.ones(200)]))
    with pytest.raises(PLOTS.PlotError, match="four finite columns"):
        PLOTS.harmonics(path)
