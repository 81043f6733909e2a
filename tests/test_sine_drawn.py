import argparse
import pathlib
import subprocess
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
sys.path.insert(0, str(MEAS))

import sine_drawn  # noqa: E402
from fft import MeasureError  # noqa: E402

PERIOD = 50e-9
POINTS = 64
FIRST = 5
CARRIER = 5
AMPLITUDE = 0.28
STEP = 0.1e-9
P3_RISE, P3_FALL = 22e-9, 41e-9


def record(ripple_dbc=None, ripple_bin=16, continuous_ripple=False):
    """out and p3 of FIRST + POINTS + 1 periods: each code's level from its p3 rise to the next.

    A tone planted at ripple_bin on the held levels (or on the continuous output) stands for the ripple.
    """
    periods = FIRST + POINTS + 1
    time = np.arange(0, periods * PERIOD, STEP)
    phase_in_period = np.mod(time, PERIOD)
    index = np.floor(time / PERIOD).astype(int)
    # the level converted in period n shows from its p3 rise on
    converted = np.where(phase_in_period >= P3_RISE, index, index - 1)
    code = np.mod(converted - (FIRST - 1), POINTS)
    level = 0.6 + AMPLITUDE * np.sin(2 * np.pi * CARRIER * code / POINTS)
    if ripple_dbc is not None:
        size = AMPLITUDE * 10 ** (ripple_dbc / 20)
        if continuous_ripple:
            level = level + size * np.cos(2 * np.pi * ripple_bin * time / (POINTS * PERIOD))
        else:
            level = level + size * np.cos(2 * np.pi * ripple_bin * code / POINTS)
    p3 = np.where((phase_in_period > P3_RISE) & (phase_in_period < P3_FALL), 1.2, 0.0)
    return time, level, p3


def write(path, time, out, p3):
    np.savetxt(path, np.column_stack([time, out, p3]))


def measure(tmp_path, quiet, ripple):
    write(tmp_path / "q.txt", *quiet)
    write(tmp_path / "r.txt", *ripple)
    args = argparse.Namespace(period="50n", before="0.5n", step="0.1n", spur_bins="11,16,21",
                              points=POINTS, carrier_bin=CARRIER, first=FIRST)
    return sine_drawn.figures(tmp_path / "q.txt", tmp_path / "r.txt", args)


def test_planted_held_tone(tmp_path):
    results = measure(tmp_path, record(), record(ripple_dbc=-40.0))
    assert results["spur_held_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert results["spur_hold_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_distortion_common_to_both_runs_cancels(tmp_path):
    # the same tone at bin 11 in both runs is distortion, not the ripple's own spur
    quiet = record(ripple_dbc=-30.0, ripple_bin=11)
    ripple = record(ripple_dbc=-30.0, ripple_bin=11)
    time, out, p3 = ripple
    out = out + AMPLITUDE * 10 ** (-60 / 20) * np.cos(2 * np.pi * 16 * time / (POINTS * PERIOD))
    results = measure(tmp_path, quiet, (time, out, p3))
    assert results["spur_continuous_dbc"] == pytest.approx(-60.0, abs=1.0)
    assert results["spur_held_dbc"] < -55


def test_continuous_tone(tmp_path):
    results = measure(tmp_path, record(), record(ripple_dbc=-45.0, continuous_ripple=True))
    assert results["spur_continuous_dbc"] == pytest.approx(-45.0, abs=0.3)


def test_missing_p3_edge_fails(tmp_path):
    time, out, p3 = record()
    p3[(time > 30 * PERIOD) & (time < 31 * PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="p3 rises"):
        measure(tmp_path, (time, out, p3), record(ripple_dbc=-40.0))


def test_deck_needs_one_ripple_param(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.param period=50n ripple=0\n.include common/harness.inc\n.end\n")
    lines = sine_drawn.deck_lines(deck, "20m")
    assert ".param period=50n ripple=20m" in lines
    assert lines[2] == f'.include "{tmp_path / "common/harness.inc"}"'
    deck.write_text("* title\n.param period=50n ripple=1m\n.end\n")
    with pytest.raises(MeasureError, match="ripple=0"):
        sine_drawn.deck_lines(deck, "20m")


def test_run_without_signoff_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.param ripple=0\n.end\n")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(MEAS / "sine_drawn.py"), str(deck), "--ripple", "20m",
                             "--period", "50n", "--first", "5", "--points", "64", "--carrier-bin", "5",
                             "--spur-bins", "11,16,21"], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
