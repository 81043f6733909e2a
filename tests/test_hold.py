import pathlib
import subprocess
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
sys.path.insert(0, str(MEAS))

import hold  # noqa: E402

PERIOD = 50e-9
HOLD = 3
WINDOWS = 2
OFFSET = 21e-9
STEP = 4e-12
VDDS = 1.2
# rise and fall of each phase within a period
TIMING = {"p1": (0.5e-9, 16e-9), "p1e": (0.5e-9, 15.7e-9), "p2": (16.5e-9, 21.5e-9), "p3": (22e-9, 41e-9)}
EDGE = 48e-12


def phase_wave(time, rise, fall):
    position = np.mod(time, PERIOD)
    up = np.clip((position - rise) / EDGE, 0, 1)
    down = np.clip((position - fall) / EDGE, 0, 1)
    return VDDS * (up - down)


def kick(time, at, size, tau):
    """A step of size at each instant in at, decaying with tau."""
    wave = np.zeros_like(time)
    for instant in at:
        after = time >= instant
        wave[after] += size * np.exp(-(time[after] - instant) / tau)
    return wave


def instants(phase, edge, periods):
    rise, fall = TIMING[phase]
    # at half swing, where the script finds the edge
    return [k * PERIOD + (rise if edge == "rise" else fall) + EDGE / 2 for k in range(periods)]


def record(kicks=(), level=0.6, periods=None):
    periods = periods or WINDOWS * HOLD + 2
    time = np.arange(0, round(periods * PERIOD / STEP) + 1) * STEP
    out = np.full_like(time, level)
    for phase, edge, size, tau in kicks:
        out += kick(time, instants(phase, edge, periods), size, tau)
    phases = [phase_wave(time, *TIMING[name]) for name in hold.PHASES]
    return time, out, phases


def figures(time, out, phases):
    return hold.hold_record(time, out, phases, 0.0, PERIOD, HOLD, WINDOWS, OFFSET)


def write(path, time, out, phases):
    columns = []
    for wave in (out, *phases):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt=" %.10e")
    return path


def cli(paths):
    return [*map(str, paths), "--t0", "0", "--period", "50n", "--hold", str(HOLD),
            "--windows", str(WINDOWS), "--sample-offset", "21n"]


def run_main(capsys, argv):
    hold.main(argv)
    lines = capsys.readouterr().out.strip().splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    return {name: float(value) for name, value in values.items()}, [line for line in lines if " = " not in line]


# known answers

def test_transfer_kick_sets_the_hold_move():
    # the joining feedback capacitor kicks out by 3 mV at every p3, and out returns within p3
    time, out, phases = record([("p3", "rise", 3e-3, 1e-9)])
    result = figures(time, out, phases)
    assert result.hold_move == pytest.approx(3e-3, rel=1e-3)
    assert result.edge_move == pytest.approx(0.0, abs=1e-9)
    assert result.sx_step == pytest.approx(3e-3 * np.exp(-(19e-9 - 0.1e-9) / 1e-9), abs=1e-9)


def test_sx_step_and_its_recovery():
    tau = 0.5e-9
    time, out, phases = record([("p3", "fall", -1.5e-3, tau)])
    result = figures(time, out, phases)
    assert result.sx_step == pytest.approx(1.5e-3, rel=1e-3)
    assert result.sx_recover == pytest.approx(1.5e-3 * np.exp(-2.5e-9 / tau), rel=1e-2)
    assert result.hold_move == pytest.approx(1.5e-3, rel=1e-3)


def test_sx_step_that_stays_is_not_recovered():
    # a step that never decays leaves out away from where it was held before
    time, out, phases = record([("p3", "fall", 2e-3, 1.0)])
    result = figures(time, out, phases)
    assert result.sx_step == pytest.approx(2e-3, rel=1e-3)
    # held_after already carries the step, so the recovery reads the next period's added step only
    assert result.hold_move >= 2e-3 * 0.99


@pytest.mark.parametrize("first,second", [("p1e", "p2"), ("p2", "p1e")])
def test_largest_edge_move_in_either_order(first, second):
    time, out, phases = record([(first, "fall", 0.4e-3, 0.2e-9), (second, "rise", 0.1e-3, 0.2e-9)])
    result = figures(time, out, phases)
    assert result.edge_move == pytest.approx(0.4e-3, rel=1e-2)
    assert result.worst_edge.startswith(f"{first} fall")


def test_edge_kick_is_told_from_its_edge():
    time, out, phases = record([("p1", "fall", 0.25e-3, 0.3e-9)])
    result = figures(time, out, phases)
    assert result.edge_move == pytest.approx(0.25e-3, rel=1e-2)
    assert result.worst_edge.startswith("p1 fall")


def test_worst_of_two_files_in_either_order(tmp_path, capsys):
    quiet = write(tmp_path / "quiet.txt", *record([("p2", "rise", 0.1e-3, 0.2e-9)]))
    loud = write(tmp_path / "loud.txt", *record([("p1", "fall", 0.5e-3, 0.2e-9), ("p3", "rise", 4e-3, 1e-9)]))
    for paths in ((quiet, loud), (loud, quiet)):
        values, extra = run_main(capsys, cli(paths))
        assert values["edge_move_mv"] == pytest.approx(0.5, rel=1e-2)
        assert values["hold_move_mv"] == pytest.approx(4.0, rel=1e-3)
        assert any("p1 fall" in line for line in extra)


def test_script_runs_as_command(tmp_path):
    path = write(tmp_path / "out.txt", *record([("p3", "fall", 1e-3, 0.3e-9)]))
    result = subprocess.run([sys.executable, str(MEAS / "hold.py"), *cli([path])],
                            capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(values) == {"hold_move_mv", "edge_move_mv", "sx_step_mv", "sx_recover_mv"}
    assert float(values["sx_step_mv"]) == pytest.approx(1.0, rel=1e-3)


# failures

def expect_failure(argv, fragment):
    with pytest.raises(SystemExit) as caught:
        hold.main(argv)
    assert caught.value.code not in (0, None)
    assert fragment in str(caught.value.code)


def test_missing_file(tmp_path):
    expect_failure(cli([tmp_path / "absent.txt"]), "cannot read")


def test_missing_phase_columns(tmp_path):
    time, out, _ = record()
    np.savetxt(tmp_path / "out.txt", np.column_stack((time, out)))
    expect_failure(cli([tmp_path / "out.txt"]), "expected 10")


def test_garbled_line(tmp_path):
    path = write(tmp_path / "out.txt", *record())
    with open(path, "a") as handle:
        handle.write("1e-6 nan-ish\n")
    expect_failure(cli([path]), "not a row of numbers")


def test_phase_that_never_switches(tmp_path):
    time, out, phases = record()
    phases[3] = np.zeros_like(time)
    expect_failure(cli([write(tmp_path / "out.txt", time, out, phases)]), "p3 never switches")


def test_record_too_short(tmp_path):
    path = write(tmp_path / "out.txt", *record(periods=WINDOWS * HOLD - 1))
    expect_failure(cli([path]), "does not reach")
