import pathlib
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
sys.path.insert(0, str(MEAS))

import convert  # noqa: E402
from fft import MeasureError  # noqa: E402

PERIOD = 50e-9
OFFSET = 25e-9
LSB = 0.6 / 1024


def record(codes, level_of, step=1e-10):
    """Held output: the code of period n shows from p3 of period n to p3 of period n + 1."""
    time = np.arange(0, (len(codes) + 1) * PERIOD + step / 2, step)
    value = np.empty_like(time)
    shown = np.minimum(((time - 29e-9) // PERIOD).astype(int), len(codes) - 1)
    for index, period in enumerate(shown):
        value[index] = level_of(codes[max(period, 0)])
    return time, value


def codes_file(tmp_path, codes):
    path = tmp_path / "codes.inc"
    path.write_text("* test\n* codes: " + " ".join(map(str, codes)) + "\n")
    return path


def run(tmp_path, codes, level_of, warmup=0):
    time, value = record(codes, level_of)
    data = tmp_path / "out.txt"
    np.savetxt(data, np.column_stack([time, value]))
    rows = convert.held_samples(time, value, codes, 0.0, PERIOD, OFFSET, warmup)
    return convert.endpoint_errors(rows)


STAIRS = [0, 0, 0, 512, 512, 512, 1023, 1023, 1023, 511, 511, 512, 512]


def test_ideal_line_has_no_error(tmp_path):
    low, high, errors = run(tmp_path, STAIRS, lambda code: 0.3 + LSB * code)
    assert low == pytest.approx(0.3)
    assert high == pytest.approx(0.3 + 1023 * LSB)
    assert max(map(abs, errors)) < 1e-9


def test_gain_error_is_not_counted(tmp_path):
    # twice the slope still lies on its own endpoint line
    _, high, errors = run(tmp_path, STAIRS, lambda code: 0.3 + 2 * LSB * code)
    assert high == pytest.approx(0.3 + 2046 * LSB)
    assert max(map(abs, errors)) < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_mid_scale_step_error_keeps_its_sign(tmp_path, sign):
    def level(code):
        return 0.3 + LSB * code + (sign * 1.5 * LSB if code >= 512 and code != 1023 else 0.0)
    _, _, errors = run(tmp_path, STAIRS, level)
    assert max(errors, key=abs) == pytest.approx(sign * 1.5, abs=1e-6)


def test_only_last_period_of_a_staircase_hold_counts(tmp_path):
    # a first period that lands 3 LSB off is forgiven when the hold ends on the line
    codes = [0, 0, 0, 300, 300, 300, 1023, 1023, 1023]
    time, value = record(codes, lambda code: 0.3 + LSB * code)
    instant = 4 * PERIOD + OFFSET
    value[np.abs(time - instant) < 2e-9] += 3 * LSB
    rows = convert.held_samples(time, value, codes, 0.0, PERIOD, OFFSET, 0)
    assert [row[2] for row in rows].count(True) == 3
    _, _, errors = convert.endpoint_errors(rows)
    assert max(map(abs, errors)) < 1e-6


@pytest.mark.parametrize("order", [(511, 512), (512, 511)])
def test_every_period_of_the_middle_codes_counts(tmp_path, order):
    codes = [0, 0, 1023, 1023] + [order[0]] * 4 + [order[1]] * 4
    drift = {order[0]: 0.8, order[1]: -2.5}
    time, value = record(codes, lambda code: 0.3 + LSB * code)
    # one early period of each middle code is off by its drift
    for index in (4, 8):
        instant = (index + 1) * PERIOD + OFFSET
        value[np.abs(time - instant) < 2e-9] += drift[codes[index]] * LSB
    rows = convert.held_samples(time, value, codes, 0.0, PERIOD, OFFSET, 0)
    _, _, errors = convert.endpoint_errors(rows)
    assert max(errors, key=abs) == pytest.approx(-2.5, abs=1e-6)


def test_inverted_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, STAIRS, lambda code: 0.9 - LSB * code)


def test_missing_end_code_fails(tmp_path):
    with pytest.raises(MeasureError):
        run(tmp_path, [0, 0, 512, 512], lambda code: 0.3 + LSB * code)


def test_short_record_fails(tmp_path):
    codes = [0, 0, 1023, 1023]
    time, value = record(codes, lambda code: 0.3 + LSB * code)
    keep = time < 3 * PERIOD
    with pytest.raises(MeasureError):
        convert.held_samples(time[keep], value[keep], codes, 0.0, PERIOD, OFFSET, 0)


def test_codes_file(tmp_path):
    assert convert.read_codes(codes_file(tmp_path, [0, 1023, 5])) == [0, 1023, 5]
    with pytest.raises(MeasureError):
        convert.read_codes(tmp_path / "absent.inc")
    bad = tmp_path / "bad.inc"
    bad.write_text("* codes: 0 2048\n")
    with pytest.raises(MeasureError):
        convert.read_codes(bad)
    empty = tmp_path / "empty.inc"
    empty.write_text("* nothing here\n")
    with pytest.raises(MeasureError):
        convert.read_codes(empty)


def test_command_line(tmp_path, capsys):
    codes = STAIRS
    time, value = record(codes, lambda code: 0.3 + LSB * code)
    data = tmp_path / "out.txt"
    np.savetxt(data, np.column_stack([time, value]))
    status = convert.main([str(data), "--codes", str(codes_file(tmp_path, codes)),
                           "--period", "50n", "--sample-offset", "25n"])
    printed = capsys.readouterr().out
    assert status == 0
    assert "max_error_lsb = 0.0000" in printed
    assert "vout_code0_v = 0.300000" in printed
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.3\n1e-9 abc\n")
    assert convert.main([str(garbled), "--codes", str(codes_file(tmp_path, codes)),
                         "--period", "50n", "--sample-offset", "25n"]) == 1


@pytest.mark.parametrize("offsets", [(0.0, 2.0), (2.0, 0.0)])
def test_hold_drift_takes_the_larger_change(offsets):
    # two holds whose first period is off by 0 and 2 LSB, in both orders
    codes = [0, 0, 0, 1023, 1023, 1023]
    rows = []
    for index, code in enumerate(codes):
        first = index in (0, 3)
        level = 0.3 + LSB * code + (offsets[index // 3] * LSB if first else 0.0)
        last = index in (2, 5)
        rows.append((code, level, last))
    assert convert.hold_drift(rows) == pytest.approx(2 * LSB)
