import pathlib
import subprocess
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(MEAS))

import fft  # noqa: E402

PERIOD = 50e-9
POINTS = 64
CARRIER = 5
AMPLITUDE = 0.28


def held_record(samples, period=PERIOD):
    """Staircase like the held output: flat from 0.1 to 0.9 of each period."""
    times, values = [], []
    for k, level in enumerate(samples):
        times += [(k + 0.1) * period, (k + 0.9) * period]
        values += [level, level]
    return np.array(times), np.array(values)


def tone(bins_and_dbc, points=POINTS, carrier=CARRIER, offset=0.6):
    """Coherent carrier plus tones at given bins and levels in dBc."""
    k = np.arange(points)
    signal = offset + AMPLITUDE * np.sin(2 * np.pi * carrier * k / points + 0.3)
    for index, (bin_number, dbc) in enumerate(bins_and_dbc):
        level = AMPLITUDE * 10 ** (dbc / 20)
        signal += level * np.cos(2 * np.pi * bin_number * k / points + 1.1 * index)
    return signal


def write_record(path, times, values, header=False):
    with open(path, "w") as handle:
        if header:
            handle.write(" time            v(out)          \n")
        for t, v in zip(times, values):
            handle.write(f" {t:.8e}  {v:.8e} \n")
    return path


def run_main(capsys, argv):
    fft.main(argv)
    out = capsys.readouterr().out.strip()
    name, value = out.split(" = ")
    return name, float(value)


def cli(path, *extra):
    return [str(path), "--t0", "25n", "--period", "50n", "--points", str(POINTS),
            "--carrier-bin", str(CARRIER), "--name", "sfdr_db", *extra]


# known answers

def test_third_harmonic_sets_sfdr():
    samples = tone([(3 * CARRIER, -55.0), (2 * CARRIER, -61.0)])
    assert fft.sfdr_db(samples, CARRIER) == pytest.approx(55.0, abs=0.01)


def test_spur_at_named_bin_beats_harmonics():
    samples = tone([(17, -58.0), (3 * CARRIER, -62.0), (2 * CARRIER, -70.0)])
    assert fft.sfdr_db(samples, CARRIER) == pytest.approx(58.0, abs=0.01)


def test_spur_at_nyquist_counts():
    k = np.arange(POINTS)
    samples = tone([]) + AMPLITUDE * 10 ** (-50 / 20) * np.cos(np.pi * k)
    # a tone at N/2 falls in one bin instead of two, so it reads 6 dB above its level
    assert fft.sfdr_db(samples, CARRIER) == pytest.approx(50.0 - 20 * np.log10(2), abs=0.01)


def test_offset_is_removed():
    samples = tone([(3 * CARRIER, -52.0)], offset=0.9)
    assert fft.sfdr_db(samples, CARRIER) == pytest.approx(52.0, abs=0.01)


def test_spur_bins_give_largest_in_dbc():
    samples = tone([(11, -47.0), (16, -40.0), (21, -45.0), (3 * CARRIER, -30.0)])
    value = fft.spur_dbc(samples, CARRIER, [16, 11, 21])
    assert value == pytest.approx(-40.0, abs=0.01)
    assert fft.spur_dbc(samples, CARRIER, [11]) == pytest.approx(-47.0, abs=0.01)


def test_spur_above_carrier_is_positive():
    samples = tone([(9, 6.0)])
    assert fft.spur_dbc(samples, CARRIER, [9]) == pytest.approx(6.0, abs=0.01)


def test_sampling_picks_end_of_held_period():
    samples = tone([(3 * CARRIER, -55.0)])
    times, values = held_record(samples)
    picked = fft.sample(times, values, 0.5 * PERIOD, PERIOD, POINTS)
    assert np.allclose(picked, samples, atol=1e-12)


def test_linear_interpolation_between_points():
    times = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 1.0, 3.0])
    picked = fft.sample(times, values, 0.25e-9, 0.5e-9, 4)
    assert np.allclose(picked, [0.25, 0.75, 1.5, 2.5])


# command line

def test_cli_sfdr(tmp_path, capsys):
    times, values = held_record(tone([(3 * CARRIER, -55.0)]))
    path = write_record(tmp_path / "out.txt", times, values)
    name, value = run_main(capsys, cli(path))
    assert name == "sfdr_db"
    assert value == pytest.approx(55.0, abs=0.01)


def test_cli_spur_bins_with_header(tmp_path, capsys):
    times, values = held_record(tone([(16, -42.5), (11, -60.0)]))
    path = write_record(tmp_path / "out.txt", times, values, header=True)
    argv = cli(path, "--spur-bins", "11,16,21")
    argv[argv.index("--name") + 1] = "spur_dbc"
    name, value = run_main(capsys, argv)
    assert name == "spur_dbc"
    assert value == pytest.approx(-42.5, abs=0.01)


def test_cli_uses_first_column_pair(tmp_path, capsys):
    times, values = held_record(tone([(3 * CARRIER, -55.0)]))
    _, other = held_record(tone([(3 * CARRIER, -20.0)]))
    path = tmp_path / "two.txt"
    with open(path, "w") as handle:
        for t, v, w in zip(times, values, other):
            handle.write(f" {t:.8e}  {v:.8e}  {t:.8e}  {w:.8e} \n")
    _, value = run_main(capsys, cli(path))
    assert value == pytest.approx(55.0, abs=0.01)


def test_script_runs_as_command(tmp_path):
    times, values = held_record(tone([(3 * CARRIER, -55.0)]))
    path = write_record(tmp_path / "out.txt", times, values)
    result = subprocess.run([sys.executable, str(MEAS / "fft.py"), *cli(path)],
                            capture_output=True, text=True, check=True)
    assert result.stdout.startswith("sfdr_db = 55.0")
    assert result.stdout.count("\n") == 1


def test_reads_ngspice_wrdata():
    time, value = fft.read_wrdata(CASES / "rc_step.txt")
    assert len(time) == 66
    assert time[-1] == pytest.approx(3e-9)
    # RC of 1 ns driven by a 1 V step centred at 1.05 ns
    assert value[-1] == pytest.approx(1 - np.exp(-1.95), abs=2e-3)


@pytest.mark.parametrize("text, expected", [
    ("25n", 25e-9), ("1.5e-9", 1.5e-9), ("50ns", 50e-9), ("2meg", 2e6), (".5u", 0.5e-6), ("3", 3.0),
])
def test_parse_quantity(text, expected):
    assert fft.parse_quantity(text) == pytest.approx(expected)


# failures

def expect_failure(argv, fragment):
    with pytest.raises(SystemExit) as caught:
        fft.main(argv)
    assert caught.value.code not in (0, None)
    assert fragment in str(caught.value.code)


def good_file(tmp_path):
    times, values = held_record(tone([(3 * CARRIER, -55.0)]))
    return write_record(tmp_path / "out.txt", times, values)


def test_missing_file(tmp_path):
    expect_failure(cli(tmp_path / "absent.txt"), "cannot read")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    expect_failure(cli(path), "no data")


def test_garbled_line(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = " 2.0e-06  0.6x "
    path.write_text("\n".join(lines) + "\n")
    expect_failure(cli(path), ":41: not a row of numbers")


def test_ragged_columns(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[10] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    expect_failure(cli(path), "columns")


def test_non_finite_value(tmp_path):
    times, values = held_record(tone([]))
    values[30] = np.nan
    expect_failure(cli(write_record(tmp_path / "nan.txt", times, values)), "non-finite")


def test_time_not_increasing(tmp_path):
    times, values = held_record(tone([]))
    times[20] = times[19]
    expect_failure(cli(write_record(tmp_path / "flat.txt", times, values)), "not strictly increasing")


@pytest.mark.parametrize("t0", ["1n", "50n"])
def test_samples_outside_record(tmp_path, t0):
    argv = cli(good_file(tmp_path))
    argv[argv.index("--t0") + 1] = t0
    expect_failure(argv, "outside the record")


@pytest.mark.parametrize("carrier", ["0", "32", "40", "-5"])
def test_carrier_out_of_range(tmp_path, carrier):
    argv = cli(good_file(tmp_path))
    argv[argv.index("--carrier-bin") + 1] = carrier
    expect_failure(argv, "carrier bin")


@pytest.mark.parametrize("bins, fragment", [
    ("11;16", "not a comma-separated list"),
    ("11,,16", "not a comma-separated list"),
    ("", "not a comma-separated list"),
    ("x", "not a comma-separated list"),
    ("-3", "not a comma-separated list"),
    ("1.5", "not a comma-separated list"),
    ("33", "outside 1 .. 32"),
    ("0", "outside 1 .. 32"),
    ("11,5", "is the carrier bin"),
])
def test_bad_spur_bins(tmp_path, bins, fragment):
    expect_failure(cli(good_file(tmp_path), "--spur-bins", bins), fragment)


def test_bad_time_argument(tmp_path):
    argv = cli(good_file(tmp_path))
    argv[argv.index("--period") + 1] = "50q"
    expect_failure(argv, "is not a number")
