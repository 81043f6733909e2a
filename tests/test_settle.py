import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
sys.path.insert(0, str(MEAS))

import settle  # noqa: E402

PERIOD = 50e-9
HOLD = 2
OFFSET = 45e-9
BAND = 0.6e-3
DELAY = 2e-9
STEP = 1e-11


def exponential_settle(delta, tau, band=BAND):
    """Leave-to-enter time of a single exponential step of size delta."""
    return tau * math.log(abs(delta) / band - 1)


def record(levels, shapes, windows=None, stop=None):
    """Held output that steps to levels[k] at the start of window k (plus DELAY).

    shapes[k - 1] maps the time since the step (s) to the fraction of the step
    still to go, 1 at the step and 0 when settled.
    """
    windows = windows or len(levels)
    stop = stop if stop is not None else windows * HOLD * PERIOD
    time = np.arange(0, round(stop / STEP) + 1) * STEP
    value = np.full_like(time, levels[0])
    for k in range(1, len(levels)):
        begin = k * HOLD * PERIOD + DELAY
        after = time >= begin
        remaining = shapes[k - 1](time[after] - begin)
        value[after] = levels[k] + (levels[k - 1] - levels[k]) * remaining
    return time, value


def exponential(tau):
    return lambda x: np.exp(-x / tau)


def run_record(time, value, windows=3):
    return settle.settle_record(time, value, 0.0, PERIOD, HOLD, windows, OFFSET, BAND)


def write_record(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.10e")
    return path


def cli(paths, windows=3, *extra):
    return [*map(str, paths), "--t0", "0", "--period", "50n", "--hold", str(HOLD),
            "--windows", str(windows), "--sample-offset", "45n", "--band", "0.6m",
            "--name", "t_settle_ns", *extra]


def run_main(capsys, argv):
    settle.main(argv)
    lines = capsys.readouterr().out.strip().splitlines()
    name, value = lines[-1].split(" = ")
    return name, float(value), lines[:-1]


# known answers

def test_rising_and_falling_steps():
    time, value = record([0.3, 0.9, 0.3], [exponential(2e-9), exponential(3e-9)])
    windows = run_record(time, value)
    assert [w.index for w in windows] == [1, 2]
    assert windows[0].initial == pytest.approx(0.3)
    assert windows[0].final == pytest.approx(0.9)
    assert windows[1].final == pytest.approx(0.3)
    assert windows[0].settle == pytest.approx(exponential_settle(0.6, 2e-9), abs=1e-11)
    assert windows[1].settle == pytest.approx(exponential_settle(0.6, 3e-9), abs=1e-11)


def test_leave_time_counts_from_band_edge():
    time, value = record([0.3, 0.9], [exponential(2e-9)])
    (window,) = run_record(time, value, windows=2)
    leave_after_step = -2e-9 * math.log(1 - BAND / 0.6)
    assert window.leave == pytest.approx(HOLD * PERIOD + DELAY + leave_after_step, abs=1e-12)


def test_small_steps():
    time, value = record([0.6, 0.6 + 2.5 * BAND], [exponential(1e-9)])
    (window,) = run_record(time, value, windows=2)
    assert window.settle == pytest.approx(exponential_settle(2.5 * BAND, 1e-9), abs=1e-11)

    # a step under two bands is inside the final band before it leaves the initial one
    time, value = record([0.6, 0.6 - 1.5 * BAND], [exponential(1e-9)])
    (window,) = run_record(time, value, windows=2)
    assert window.settle == 0.0


def test_slow_tail_sets_the_time():
    share, fast, slow = 0.005, 1e-9, 10e-9
    tail = lambda x: (1 - share) * np.exp(-x / fast) + share * np.exp(-x / slow)  # noqa: E731
    time, value = record([0.3, 0.9], [tail])
    (window,) = run_record(time, value, windows=2)

    # the final level is taken 93 ns after the step, while the tail still has 0.3 uV to go
    remaining = lambda x: 0.6 * (tail(x) - tail(93e-9))  # noqa: E731
    low, high = 5e-9, 50e-9
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if remaining(middle) > BAND else (low, middle)
    enter = low
    assert enter == pytest.approx(slow * math.log(share * 0.6 / BAND), abs=1e-11)

    x = np.linspace(0, 1e-10, 100001)
    leave = x[np.argmax(0.6 * (1 - tail(x)) > BAND)]
    assert window.settle == pytest.approx(enter - leave, abs=2e-12)
    assert window.settle > 2 * exponential_settle(0.6, fast)


def test_late_excursion_counts():
    # out settles, then wanders out of the band 30 ns later and comes back
    bump = lambda x: np.exp(-x / 1e-9) - (2 * BAND / 0.6) * np.exp(-((x - 30e-9) / 5e-9) ** 2)  # noqa: E731
    time, value = record([0.3, 0.9], [bump])
    (window,) = run_record(time, value, windows=2)
    enter = 30e-9 + 5e-9 * math.sqrt(math.log(2))
    leave = -1e-9 * math.log(1 - BAND / 0.6)
    assert window.settle == pytest.approx(enter - leave, abs=5e-12)


def test_worst_of_two_windows_in_either_order(tmp_path, capsys):
    early = record([0.3, 0.9, 0.3], [exponential(4e-9), exponential(1e-9)])
    late = record([0.3, 0.9, 0.3], [exponential(1e-9), exponential(4e-9)])
    for label, (time, value) in (("early", early), ("late", late)):
        path = write_record(tmp_path / f"{label}.txt", time, value)
        _, worst, _ = run_main(capsys, cli([path]))
        assert worst == pytest.approx(exponential_settle(0.6, 4e-9) * 1e9, abs=2e-3)


def test_worst_of_two_files_in_either_order(tmp_path, capsys):
    fast = write_record(tmp_path / "fast.txt", *record([0.3, 0.9, 0.3], [exponential(2e-9), exponential(1.5e-9)]))
    slow = write_record(tmp_path / "slow.txt", *record([0.9, 0.3, 0.9], [exponential(1e-9), exponential(3e-9)]))
    expected = exponential_settle(0.6, 3e-9) * 1e9
    for paths in ((fast, slow), (slow, fast)):
        name, value, extra = run_main(capsys, cli(paths))
        assert name == "t_settle_ns"
        assert value == pytest.approx(expected, abs=2e-3)
        assert extra == []


def test_verbose_lists_every_window(tmp_path, capsys):
    path = write_record(tmp_path / "out.txt", *record([0.3, 0.9, 0.3], [exponential(2e-9), exponential(3e-9)]))
    _, value, extra = run_main(capsys, cli([path], 3, "--verbose"))
    assert len(extra) == 2
    assert "window 1" in extra[0] and "window 2" in extra[1]
    assert all(" = " not in line for line in extra)
    assert value == pytest.approx(exponential_settle(0.6, 3e-9) * 1e9, abs=2e-3)


def test_script_runs_as_command(tmp_path):
    path = write_record(tmp_path / "out.txt", *record([0.3, 0.9], [exponential(2e-9)]))
    result = subprocess.run([sys.executable, str(MEAS / "settle.py"), *cli([path], 2)],
                            capture_output=True, text=True, check=True)
    name, value = result.stdout.strip().split(" = ")
    assert name == "t_settle_ns"
    assert float(value) == pytest.approx(exponential_settle(0.6, 2e-9) * 1e9, abs=2e-3)


# failures

def expect_failure(argv, fragment):
    with pytest.raises(SystemExit) as caught:
        settle.main(argv)
    assert caught.value.code not in (0, None)
    assert fragment in str(caught.value.code)


def test_no_step_seen(tmp_path):
    path = write_record(tmp_path / "flat.txt", *record([0.3, 0.9, 0.9], [exponential(1e-9), exponential(1e-9)]))
    expect_failure(cli([path]), "window 2: no step seen")


def test_never_enters_final_band(tmp_path):
    # still ringing by 50 mV when the held sample is taken
    ringing = lambda x: np.exp(-x / 1e-9) + (0.05 / 0.6) * np.sin(2 * np.pi * x / 1e-9)  # noqa: E731
    path = write_record(tmp_path / "ring.txt", *record([0.3, 0.9], [ringing]))
    expect_failure(cli([path], 2), "never enters")


def test_record_too_short(tmp_path):
    time, value = record([0.3, 0.9, 0.3], [exponential(1e-9), exponential(1e-9)], stop=290e-9)
    expect_failure(cli([write_record(tmp_path / "short.txt", time, value)]), "shorter than")


def test_missing_file(tmp_path):
    expect_failure(cli([tmp_path / "absent.txt"]), "cannot read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    expect_failure(cli([path]), "no data")


def test_garbled_file(tmp_path):
    path = write_record(tmp_path / "out.txt", *record([0.3, 0.9, 0.3], [exponential(1e-9), exponential(1e-9)]))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(cli([path]), ":501: not a row of numbers")


def test_one_bad_file_fails_the_set(tmp_path):
    good = write_record(tmp_path / "good.txt", *record([0.3, 0.9, 0.3], [exponential(1e-9), exponential(1e-9)]))
    expect_failure(cli([good, tmp_path / "absent.txt"]), "absent.txt")


def with_glitch(time, value, at, width=2e-9, size=5e-3):
    """A square excursion of size V for width s starting at at."""
    value = value.copy()
    value[(time >= at) & (time < at + width)] += size
    return value


def test_first_period_ignores_a_later_transfer_glitch():
    # a glitch in the second period of window 1 spoils 'stays' over the window but not over the first period
    tau = 2e-9
    time, value = record([0.3, 0.9, 0.3], [exponential(tau)] * 2)
    value = with_glitch(time, value, 1 * HOLD * PERIOD + PERIOD + 30e-9)
    expected = exponential_settle(0.6, tau)
    first = settle.settle_record(time, value, 0.0, PERIOD, HOLD, 3, OFFSET, BAND, first_period=True)
    whole = settle.settle_record(time, value, 0.0, PERIOD, HOLD, 3, OFFSET, BAND)
    assert first[0].settle == pytest.approx(expected, rel=1e-3)
    assert whole[0].settle > PERIOD


def test_first_period_must_reach_the_last_periods_level():
    # the first period holds 1 mV short of where the window ends, which is memory, not settling
    time, value = record([0.3, 0.9, 0.3], [exponential(1e-9)] * 2)
    start = 1 * HOLD * PERIOD
    first_hold = (time >= start + DELAY) & (time < start + PERIOD)
    value[first_hold] -= 1e-3
    with pytest.raises(settle.MeasureError, match="never enters"):
        settle.settle_record(time, value, 0.0, PERIOD, HOLD, 3, OFFSET, BAND, first_period=True)


def test_offset_past_one_period_reads_the_next_periods_held_sample():
    # the held output of a period is read early in the next one, so the record must reach that far
    time, value = record([0.3, 0.9, 0.3], [exponential(2e-9)] * 2, stop=3 * HOLD * PERIOD + PERIOD)
    windows = settle.settle_record(time, value, 0.0, PERIOD, HOLD, 3, PERIOD + 1e-9, BAND, first_period=True)
    assert windows[0].final == pytest.approx(0.9, abs=1e-6)
    short_time, short_value = time[time <= 3 * HOLD * PERIOD], value[time <= 3 * HOLD * PERIOD]
    with pytest.raises(settle.MeasureError):
        settle.settle_record(short_time, short_value, 0.0, PERIOD, HOLD, 3, PERIOD + 1e-9, BAND)
    with pytest.raises(settle.MeasureError):
        settle.settle_record(time, value, 0.0, PERIOD, HOLD, 3, 2 * PERIOD, BAND)
