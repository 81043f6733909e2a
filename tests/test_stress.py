import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

MEAS = pathlib.Path(__file__).resolve().parent.parent / "meas"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(MEAS))

import stress  # noqa: E402

NETLISTS = [CASES / "stress_run.sp", CASES / "stress_cells.spice"]
BOOSTER = ["--booster", "pump", "--boosted-ports", "ga,gb"]
NETS = ["vdd", "in", "out", "ck", "xdut.ga", "xdut.gb", "xdut.xpump.top", "xdut.xpump.k",
        "xdut.xcore.mid", "xdut.xcore.xinv.n1"]
POINTS = 200
STEP = 1e-10


def baseline():
    """Every net wanders between 0.1 and 0.4 V, so no ordinary pair passes 0.3 V."""
    time = np.arange(POINTS) * STEP
    return time, {net: 0.25 + 0.15 * np.sin(2 * np.pi * time / 7e-9 + index) for index, net in enumerate(NETS)}


def write_raw(path, time, voltages, binary=True):
    names = [f"v({net})" for net in voltages]
    columns = [time, *voltages.values()]
    lines = ["Title: * stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    table = np.column_stack(columns)
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            body = [f" {row}\t" + "\n\t".join(f"{value:.15e}" for value in values) + "\n"
                    for row, values in enumerate(table)]
            handle.write(("\n".join(lines) + "\nValues:\n" + "\n".join(body)).encode())
    return path


def run(capsys, record, *extra, netlists=NETLISTS):
    stress.main([*map(str, netlists), "--record", str(record), *BOOSTER, *extra])
    lines = capsys.readouterr().out.strip().splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    notes = [line for line in lines if "=" not in line]
    return {name: float(value) for name, value in figures.items()}, notes


def worst_note(notes, label="worst"):
    """Device and terminal pair of the first line under label."""
    line = next(note for note in notes if note.startswith(label + ":"))
    return line[len(label) + 1:].split()[:2]


# netlist

def test_flattened_names_and_boosted_nets():
    subcircuits, top, global_nets = stress.read_netlists(NETLISTS)
    devices, boosted = stress.flatten(subcircuits, top, global_nets, booster="pump", boosted_ports=["ga", "gb"])
    found = {device.name: device.nets for device in devices}
    assert len(found) == 9
    assert boosted == {"xdut.ga", "xdut.gb"}
    assert found["xdut.xcore.xinv.xmn"] == {"d": "out", "g": "in", "s": "xdut.xcore.xinv.n1", "b": "0"}
    assert found["xdut.xcore.xinv.xmp"] == {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}
    assert found["xdut.xcore.xsw2"] == {"d": "xdut.xcore.mid", "g": "xdut.gb", "s": "in", "b": "0"}
    assert found["xdut.xpump.xmd"] == {"d": "xdut.xpump.k", "g": "ck", "s": "0", "b": "0"}
    assert found["xdut.xpump.xmc"]["b"] == "xdut.xpump.top"


def test_default_booster_is_the_reference_driver(tmp_path):
    ports = " ".join(stress.BOOSTED_PORTS)
    deck = tmp_path / "run.sp"
    deck.write_text("* top\n"
                    f".subckt dac_refdriver p {ports} vss\nxm {stress.BOOSTED_PORTS[3]} p vss vss sg13_lv_nmos\n.ends\n"
                    f"xdriver p {' '.join('n' + port for port in stress.BOOSTED_PORTS)} 0 dac_refdriver\n"
                    "xsw a ngfb b 0 sg13_lv_nmos w=1u l=0.13u\n")
    devices, boosted = stress.flatten(*stress.read_netlists([deck]))
    assert boosted == {"n" + port for port in stress.BOOSTED_PORTS}
    assert {device.name: device.nets["d"] for device in devices} == {"xdriver.xm": "ngfb", "xsw": "a"}


def test_gate_behind_a_series_resistor_is_boosted(tmp_path):
    # a switch whose gate is fed from a boosted net through an rppd delay is a boosted switch too
    deck = tmp_path / "run.sp"
    deck.write_text("* top\n"
                    ".subckt dac_refdriver p gfa vss\nxm gfa p vss vss sg13_lv_nmos\n.ends\n"
                    "xdriver p ng 0 dac_refdriver\n"
                    "xr ng ng_late 0 rppd w=0.5u l=20u\n"
                    "xsw a ng_late b 0 sg13_lv_nmos w=1u l=0.13u\n"
                    "xplain c p d 0 sg13_lv_nmos w=1u l=0.13u\n")
    devices, boosted = stress.flatten(*stress.read_netlists([deck]), boosted_ports=["gfa"])
    assert boosted == {"ng", "ng_late"}
    assert {device.name for device in devices if device.nets["g"] in boosted} == {"xsw"}


def test_save_list(tmp_path):
    devices, _ = stress.flatten(*stress.read_netlists(NETLISTS))
    path = tmp_path / "saves.cmd"
    assert stress.write_saves(path, devices) == len(NETS)
    lines = path.read_text().splitlines()
    assert lines[0] == "*ng_script"
    saved = [word for line in lines[1:] for word in line.split() if word.startswith("v(")]
    assert sorted(saved) == sorted(f"v({net})" for net in NETS)


# known answers

def test_worst_pair_is_exact(tmp_path, capsys):
    time, voltages = baseline()
    # mid and in meet on xsw2 alone, as its drain and source
    voltages["xdut.xcore.mid"][120] = 0.9
    voltages["in"][120] = -0.334
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages), "--limit", "1.2")
    assert figures["stress_max_v"] == pytest.approx(1.234, abs=1e-4)
    assert worst_note(notes) == ["xdut.xcore.xsw2", "d-s"]
    assert f"at {time[120] * 1e6:.4f} us" in [note for note in notes if note.startswith("worst:")][0]


@pytest.mark.parametrize("first, second", [(1.1, 1.2), (1.2, 1.1)])
def test_worst_device_in_either_order(tmp_path, capsys, first, second):
    time, voltages = baseline()
    # top to vdd meets on xmc alone, which comes before xsw2 (mid to in) in the netlist
    voltages["xdut.xpump.top"][50] = first
    voltages["vdd"][50] = 0.0
    voltages["xdut.xcore.mid"][150] = 0.9
    voltages["in"][150] = 0.9 - second
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages))
    assert figures["stress_max_v"] == pytest.approx(max(first, second), abs=1e-4)
    expected = "xdut.xpump.xmc" if first > second else "xdut.xcore.xsw2"
    assert worst_note(notes) == [expected, "d-s"]


def test_boosted_gates_are_counted_apart(tmp_path, capsys):
    time, voltages = baseline()
    # ga high over out (xsw1 gate to drain), and far above ground, which is xsw1's body
    voltages["xdut.ga"][:] = 0.3
    voltages["xdut.ga"][80] = 1.7
    voltages["out"][80] = 0.05
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages), "--worst", "3")
    assert figures["stress_boot_max_v"] == pytest.approx(1.65, abs=1e-4)
    assert worst_note(notes, "worst boosted") == ["xdut.xcore.xsw1", "g-d"]

    # ga is also the drain of the cascode xmk: 1.7 V to its ground body is a junction, judged apart
    assert figures["stress_junction_max_v"] == pytest.approx(1.7, abs=1e-4)
    assert worst_note(notes, "worst junction") == ["xdut.xpump.xmk", "d-b"]
    assert figures["stress_max_v"] < 1.7 - 0.05


def test_junctions_are_counted_apart(tmp_path, capsys):
    time, voltages = baseline()
    # the cascode xmk has its drain on ga, 1.7 V over its grounded body and only 0.5 V over its gate
    voltages["xdut.ga"][80] = 1.7
    voltages["vdd"][80] = 1.2
    voltages["xdut.xpump.k"][80] = 1.1
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages))
    assert figures["stress_junction_max_v"] == pytest.approx(1.7, abs=1e-4)
    assert worst_note(notes, "worst junction") == ["xdut.xpump.xmk", "d-b"]
    assert figures["stress_max_v"] < 1.7 - 1e-3


def test_range_of_the_nets_inside_an_instance(tmp_path, capsys):
    time, voltages = baseline()
    # the inverter's stack node dips below vss and the pump's k rises over vdd; top is a bootstrap plate
    voltages["xdut.xcore.xinv.n1"][40] = -0.3
    voltages["xdut.xpump.k"][60] = 0.25 + 0.2 + voltages["vdd"][60]
    voltages["xdut.xpump.top"][70] = 5.0
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages), "--inside", "xdut", "--rail", "vdd")
    assert figures["node_min_v"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["node_over_rail_v"] == pytest.approx(0.45, abs=1e-4)
    assert any(note.startswith("lowest net: xdut.xcore.xinv.n1") for note in notes)
    assert any(note.startswith("highest net over vdd: xdut.xpump.k") for note in notes)


def test_gate_to_body_of_a_switch_is_left_out(tmp_path, capsys):
    time, voltages = baseline()
    # gb is 1.5 V over xsw2's grounded body, and only 1.0 V over its drain
    voltages["xdut.gb"][30] = 1.5
    voltages["xdut.xcore.mid"][30] = 0.5
    voltages["in"][30] = 0.6
    figures, notes = run(capsys, write_raw(tmp_path / "r.raw", time, voltages))
    assert figures["stress_boot_max_v"] == pytest.approx(1.0, abs=1e-4)
    assert worst_note(notes, "worst boosted") == ["xdut.xcore.xsw2", "g-d"]

    # the plain pull-down on gb sees all of it
    assert figures["stress_max_v"] == pytest.approx(1.5, abs=1e-4)
    assert worst_note(notes) == ["xdut.xpump.xmb", "d-s"]


def test_ascii_record_and_start_time(tmp_path, capsys):
    time, voltages = baseline()
    voltages["ck"][10] = 1.3
    voltages["out"][150] = 1.25
    voltages["vdd"][150] = 0.0
    path = write_raw(tmp_path / "r.raw", time, voltages, binary=False)
    figures, _ = run(capsys, path)
    assert figures["stress_max_v"] == pytest.approx(1.3, abs=1e-4)
    figures, notes = run(capsys, path, "--from", "4.95n")
    assert figures["stress_max_v"] == pytest.approx(1.25, abs=1e-4)
    assert "0.0050 to 0.0199 us" in " ".join(notes)


def test_limits_come_from_the_supply(tmp_path, capsys, monkeypatch):
    time, voltages = baseline()
    path = write_raw(tmp_path / "r.raw", time, voltages)
    monkeypatch.setenv("SIGNOFF_VDDS", "1.32")
    _, notes = run(capsys, path)
    assert "limits 1.320 V, boosted gates 1.620 V, junctions 12.0 V" in notes
    _, notes = run(capsys, path, "--limit", "1.08")
    assert "limits 1.080 V, boosted gates 1.380 V, junctions 12.0 V" in notes


NGSPICE_DECK = """* stress record written by ngspice
.subckt sg13_lv_nmos d g s b w=1u l=1u
rd d 0 1g
rg g 0 1g
rs s 0 1g
rb b 0 1g
.ends
.subckt pump g
vg g 0 pwl(0 0 1n 1.9 2n 1.9 3n 0)
.ends
.subckt leaf a g
vinner inner 0 pwl(0 0 1n 0.5 2n -0.7 3n 0)
xm a g inner 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt branch g
va a 0 0.4
xleaf a g leaf
.ends
xp boost pump
xb boost branch
xm2 boost q 0 0 sg13_lv_nmos w=1u l=0.13u
vq q 0 -0.2
.tran 0.1n 4n
.control
shell {python} {script} run.sp --saves saves.cmd --booster pump --boosted-ports g
source saves.cmd
if $?stress_nets = 1
save $stress_nets
run
write binary.raw
set filetype=ascii
write ascii.raw
end
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("name", ["binary.raw", "ascii.raw"])
def test_record_written_by_ngspice(tmp_path, name):
    deck = tmp_path / "run.sp"
    deck.write_text(NGSPICE_DECK.format(python=sys.executable, script=MEAS / "stress.py"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert (tmp_path / name).exists(), result.stdout + result.stderr
    result = subprocess.run([sys.executable, str(MEAS / "stress.py"), "run.sp", "--record", name,
                             "--booster", "pump", "--boosted-ports", "g"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}

    # the gate reaches 1.9 V at 1 ns, and the leaf's inner node -0.7 V at 2 ns
    assert figures["stress_max_v"] == pytest.approx(2.1, abs=1e-6)
    assert figures["stress_boot_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert "worst: xm2 d-g 2.1000 V at 0.0010 us" in lines
    assert "worst boosted: xb.xleaf.xm g-s 2.6000 V at 0.0020 us" in lines
    assert "2 MOSFETs, 1 on boosted gates" in result.stdout

    # the record holds the four terminal nets that are not ground, and nothing more
    _, voltages = stress.read_raw(tmp_path / name)
    assert sorted(voltages) == ["boost", "q", "xb.a", "xb.xleaf.inner"]


# failures

def expect_failure(argv, fragment):
    with pytest.raises(SystemExit) as caught:
        stress.main([*map(str, argv[1:]), "--record", str(argv[0]), *BOOSTER])
    assert caught.value.code not in (0, None)
    assert fragment in str(caught.value.code)


@pytest.fixture
def record(tmp_path):
    return write_raw(tmp_path / "r.raw", *baseline())


def test_missing_netlist(tmp_path, record):
    expect_failure([record, tmp_path / "absent.sp"], "cannot read")


def test_empty_netlist(tmp_path, record):
    path = tmp_path / "empty.spice"
    path.write_text("\n\n")
    expect_failure([record, path], "empty netlist")


def test_garbled_netlists(tmp_path, record):
    cells = (CASES / "stress_cells.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(cells.replace(".ends inverter", ""))
    expect_failure([record, NETLISTS[0], path], "inverter has no .ends")

    path.write_text(cells.replace("xinv a y vdd vss inverter", "xinv a y vdd inverter"))
    expect_failure([record, NETLISTS[0], path], "connects 3 nodes to inverter, which has 4 ports")

    path.write_text(cells.replace("xmn2 n1 a vss vss", "xmn2 n1 a vss"))
    expect_failure([record, NETLISTS[0], path], "xmn2 of sg13_lv_nmos has 3 nodes")


def test_no_mosfet(tmp_path, record):
    path = tmp_path / "cells.spice"
    path.write_text("* no devices\n.subckt top_cell vdd vss in out ck\nr1 in out 1k\n.ends\n")
    expect_failure([record, NETLISTS[0], path], "no MOSFET")


def test_missing_record(tmp_path):
    expect_failure([tmp_path / "absent.raw", *NETLISTS], "cannot read")


def test_empty_record(tmp_path):
    path = tmp_path / "r.raw"
    path.write_bytes(b"")
    expect_failure([path, *NETLISTS], "empty record")


def test_truncated_record(tmp_path, record):
    data = record.read_bytes()
    record.write_bytes(data[:-100])
    expect_failure([record, *NETLISTS], "bytes of values")


def test_garbled_record(tmp_path, record):
    record.write_bytes(b"some text\nthat is no raw file\n")
    expect_failure([record, *NETLISTS], "not an ngspice raw file")

    path = write_raw(tmp_path / "a.raw", *baseline(), binary=False)
    text = path.read_text().splitlines()
    text[-3] = "\tnan-ish"
    path.write_text("\n".join(text) + "\n")
    expect_failure([path, *NETLISTS], "not a number")


def test_net_without_saved_voltage(tmp_path):
    time, voltages = baseline()
    del voltages["xdut.xcore.xinv.n1"]
    path = write_raw(tmp_path / "r.raw", time, voltages)
    expect_failure([path, *NETLISTS], "xdut.xcore.xinv.xmn: no saved voltage for terminal s on xdut.xcore.xinv.n1")
