#!/usr/bin/env python3
"""Largest voltage between any two terminals of every MOSFET over a whole-circuit record."""

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import MeasureError, parse_quantity  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
BOOSTER = "dac_refdriver"
RESISTORS = ("rppd", "rsil", "rhigh")
BOOSTED_PORTS = ("gt", "gx", "gfa", "gfb", "gfa_r", "gfb_r", "gaz", "gaz_b", "gvs", "gvh", "gx_b")
GROUND = ("0", "gnd")

# A boosted gate is at most vref + vdds, and its switch terminals stay above 0.3 V.
BOOST_HEADROOM = 0.6 - 0.3
# junction breakdown of the process, drain and source to the body
JUNCTION_LIMIT = 12.0
JUNCTIONS = ("d-b", "s-b")


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict


@dataclass
class Pair:
    device: str
    terminals: str
    value: float
    time: float


# netlist

def logical_lines(path):
    """Lines of a SPICE file, lower case, with continuations joined and comments and .control blocks left out."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise StressError(f"{path}: empty netlist")

    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.split(r"\s\$\s|\s\$$|;", line)[0].strip().lower()
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))

    kept, control = [], False
    for number, line in lines:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            kept.append((number, line))
    return kept


def instance_words(line):
    """Nodes and subcircuit name of an X line, without its parameters."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: match[0].replace(" ", ""), line)
    words = line.split()
    if "params:" in words:
        words = words[:words.index("params:")]
    return [word for word in words if "=" not in word]


def read_netlists(paths):
    """Subcircuits {name: (ports, instances)}, the top-level instances and the global nets of every file together."""
    subcircuits, top, global_nets = {}, [], set(GROUND)
    for path in paths:
        stack = []
        for number, line in logical_lines(path):
            words = line.split()
            where = f"{path}:{number}"
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise StressError(f"{where}: .subckt without a name")
                stack.append((words[1], instance_words(line)[2:], []))
            elif words[0] == ".ends":
                if not stack:
                    raise StressError(f"{where}: .ends without .subckt")
                name, ports, instances = stack.pop()
                subcircuits.setdefault(name, (ports, instances))
            elif words[0] == ".global":
                global_nets.update(words[1:])
            elif words[0][0] == "x":
                parts = instance_words(line)
                if len(parts) < 3:
                    raise StressError(f"{where}: instance line with fewer than two words after its name")
                (stack[-1][2] if stack else top).append((parts[0], parts[1:-1], parts[-1], where))
        if stack:
            raise StressError(f"{path}: .subckt {stack[-1][0]} has no .ends")
    return subcircuits, top, global_nets


def flatten(subcircuits, top, global_nets, models=MOS_MODELS, booster=BOOSTER, boosted_ports=BOOSTED_PORTS):
    """Every MOSFET with its terminal nets as ngspice names them, and the nets on the booster's boosted ports.

    A net fed from a boosted net through a series resistor (a gate delay) counts as boosted too.
    """
    devices, boosted, resistors = [], set(), []

    def net_name(net, prefix, mapping):
        if net in global_nets:
            return "0" if net in GROUND else net
        return mapping.get(net, prefix + net)

    def walk(instances, prefix, mapping, path):
        for name, nodes, cell, where in instances:
            full = prefix + name
            nets = [net_name(node, prefix, mapping) for node in nodes]
            if cell in RESISTORS:
                resistors.append((nets[0], nets[1]))
                continue
            if cell in models:
                if len(nets) != len(TERMINALS):
                    raise StressError(f"{where}: {name} of {cell} has {len(nets)} nodes, expected {len(TERMINALS)}")
                devices.append(Device(full, cell, dict(zip(TERMINALS, nets))))
                continue
            if cell not in subcircuits:
                continue
            if cell in path:
                raise StressError(f"{where}: {cell} instantiates itself")
            ports, body = subcircuits[cell]
            if len(ports) != len(nets):
                raise StressError(f"{where}: {name} connects {len(nets)} nodes to {cell}, which has {len(ports)} ports")
            inner = dict(zip(ports, nets))
            if cell == booster:
                for port in boosted_ports:
                    if port not in inner:
                        raise StressError(f"{booster} has no port {port}")
                    boosted.add(inner[port])
            walk(body, full + ".", inner, path + (cell,))

    walk(top, "", {}, ())
    grown = True
    while grown:
        grown = False
        for one, other in resistors:
            if (one in boosted) != (other in boosted):
                boosted.update((one, other))
                grown = True
    return devices, boosted


# record

def read_raw(path, currents=False):
    """Time and node voltages {net: values} of an ngspice raw file, binary or ASCII; with currents,
    the branch currents {name: values} as well."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}") from None
    if not data.strip():
        raise StressError(f"{path}: empty record")

    header, points, count, names, kinds, flags, binary, offset = {}, None, None, [], [], "", None, 0
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            binary, offset = key == "binary", position
            break
        if key == "variables":
            if count is None:
                raise StressError(f"{path}: no 'No. Variables' before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end if end >= 0 else len(data)].decode("latin-1").split()
                position = end + 1 if end >= 0 else len(data)
                if len(words) < 3:
                    raise StressError(f"{path}: garbled variable list")
                names.append(words[1].lower())
                kinds.append(words[2].lower())
            continue
        header[key] = value.strip()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            count = _count(path, key, value)
        elif key == "no. points":
            points = _count(path, key, value)
    if "title" not in header or binary is None or not names or points is None:
        raise StressError(f"{path}: not an ngspice raw file (no title, variables, points or values)")
    if "complex" in flags:
        raise StressError(f"{path}: complex data, expected a transient record")
    if names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, expected time")

    if binary:
        size = points * count * 8
        if len(data) - offset < size:
            raise StressError(f"{path}: {len(data) - offset} bytes of values, expected {size}")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset).reshape(points, count)
    else:
        words = data[offset:].decode("latin-1").split()
        if len(words) < points * (count + 1):
            raise StressError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
        try:
            table = np.array(words[:points * (count + 1)], dtype=float).reshape(points, count + 1)
        except ValueError:
            raise StressError(f"{path}: a value is not a number") from None
        values = table[:, 1:]

    if points < 2:
        raise StressError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: non-finite values")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")

    voltages, branches = {}, {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        if kind == "current":
            branches[name] = values[:, index]
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match[1] if match else name] = values[:, index]
    return (time, voltages, branches) if currents else (time, voltages)


def _count(path, key, value):
    try:
        number = int(value)
    except ValueError:
        raise StressError(f"{path}: '{key}: {value.strip()}' is not a count") from None
    if number < 1:
        raise StressError(f"{path}: {key} is {number}")
    return number


# stress

def stress(devices, boosted, time, voltages):
    """Every pair of terminals of every device with its largest |V(a) - V(b)|.

    Pairs are split by the limit that holds them: oxide pairs of ordinary devices and drain to
    source of every device (vdds), the gate pairs of boosted switches (vdds + 0.3 V), and the
    junctions to the body (the process's breakdown).
    """
    if not devices:
        raise StressError(f"no MOSFET ({', '.join(MOS_MODELS)}) in the netlist")
    zero = np.zeros_like(time)

    def trace(net):
        return zero if net == "0" else voltages.get(net)

    ordinary, gates, junctions, cache = [], [], [], {}
    for device in devices:
        waves = {terminal: trace(net) for terminal, net in device.nets.items()}
        if any(wave is None for wave in waves.values()):
            absent = [f"{t} on {device.nets[t]}" for t, wave in waves.items() if wave is None]
            raise StressError(f"{device.name}: no saved voltage for terminal {', '.join(absent)}")
        switch = device.nets["g"] in boosted
        for first, second in itertools.combinations(TERMINALS, 2):
            key = tuple(sorted((device.nets[first], device.nets[second])))
            if key not in cache:
                difference = np.abs(waves[first] - waves[second])
                index = int(np.argmax(difference))
                cache[key] = (float(difference[index]), float(time[index]))
            terminals = f"{first}-{second}"
            if terminals in JUNCTIONS:
                junctions.append(Pair(device.name, terminals, *cache[key]))
            elif switch and "g" in (first, second):
                other = second if first == "g" else first
                # the channel shields the body while the gate is boosted, and the gate is at vss otherwise
                if other != "b":
                    gates.append(Pair(device.name, f"g-{other}", *cache[key]))
            else:
                ordinary.append(Pair(device.name, terminals, *cache[key]))
    return ordinary, gates, junctions


def node_range(nets, boosted, skip, rail, time, voltages):
    """Lowest voltage and highest excess over the rail among the given nets, boosted nets and skipped ones left out."""
    pattern = re.compile(skip) if skip else None
    rail_wave = voltages.get(rail)
    if rail_wave is None:
        raise StressError(f"no saved voltage for the rail {rail}")
    low, high = None, None
    for net in sorted(nets):
        if net in boosted or net == "0" or (pattern and pattern.search(net)):
            continue
        wave = voltages.get(net)
        if wave is None:
            raise StressError(f"no saved voltage for {net}")
        index = int(np.argmin(wave))
        if low is None or wave[index] < low[1]:
            low = (net, float(wave[index]), float(time[index]))
        excess = wave - rail_wave
        index = int(np.argmax(excess))
        if high is None or excess[index] > high[1]:
            high = (net, float(excess[index]), float(time[index]))
    if low is None:
        raise StressError("no net to check inside the instance")
    return low, high


def worst(pairs, count):
    return sorted(pairs, key=lambda pair: -pair.value)[:count]


def describe(label, pairs):
    return [f"{label}: {pair.device} {pair.terminals} {pair.value:.4f} V at {pair.time * 1e6:.4f} us" for pair in pairs]


def write_saves(path, devices):
    """ngspice script that lists every MOSFET terminal net in the variable stress_nets, for save $stress_nets."""
    if not devices:
        raise StressError(f"no MOSFET ({', '.join(MOS_MODELS)}) in the netlist")
    nets = sorted({net for device in devices for net in device.nets.values() if net != "0"})

    # a save command in a sourced script does not reach the circuit, but a variable does
    lines = ["*ng_script"]
    for start in range(0, len(nets), 16):
        words = " ".join(f"v({net})" for net in nets[start:start + 16])
        lines.append(f"set stress_nets = ( {'$stress_nets ' if start else ''}{words} )")
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except OSError as error:
        raise StressError(f"cannot write {path}: {error.strerror}") from None
    return len(nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="the run's SPICE files (run.sp and cells.spice)")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--record", help="ngspice raw file of the node voltages")
    action.add_argument("--saves", help="write the ngspice script that lists the nets to save, and stop")
    parser.add_argument("--limit", type=float, help="vdds (V), by default SIGNOFF_VDDS")
    parser.add_argument("--from", dest="start", help="ignore the record before this time (s, SPICE suffixes allowed)")
    parser.add_argument("--worst", type=int, default=1, help="worst pairs listed of each kind")
    parser.add_argument("--booster", default=BOOSTER, help="subcircuit that drives the boosted gates")
    parser.add_argument("--boosted-ports", default=",".join(BOOSTED_PORTS), help="its boosted outputs, comma separated")
    parser.add_argument("--inside", help="judge only the devices under this instance (xdrv, say), and print its nets' range")
    parser.add_argument("--skip", default=r"\.(top|bot)$", help="nets left out of the range (regular expression)")
    parser.add_argument("--rail", default="vdds", help="the rail that no net inside may exceed")
    args = parser.parse_args(argv)

    try:
        limit = args.limit
        if limit is None and os.environ.get("SIGNOFF_VDDS"):
            try:
                limit = float(os.environ["SIGNOFF_VDDS"])
            except ValueError:
                raise StressError(f"SIGNOFF_VDDS is '{os.environ['SIGNOFF_VDDS']}', not a number") from None

        subcircuits, top, global_nets = read_netlists(args.netlists)
        devices, boosted = flatten(subcircuits, top, global_nets, booster=args.booster.lower(),
                                   boosted_ports=[port.strip().lower() for port in args.boosted_ports.split(",")])
        if args.saves:
            count = write_saves(args.saves, devices)
            print(f"{args.saves}: {count} nets of {len(devices)} MOSFETs")
            return

        time, voltages = read_raw(args.record)
        if args.start is not None:
            try:
                start = parse_quantity(args.start)
            except MeasureError as error:
                raise StressError(f"--from: {error}") from None
            keep = time >= start
            if np.count_nonzero(keep) < 2:
                raise StressError(f"{args.record}: fewer than two time points after {start:g} s")
            time, voltages = time[keep], {net: wave[keep] for net, wave in voltages.items()}
        span = None
        if args.inside:
            prefix = args.inside.lower() + "."
            devices = [device for device in devices if device.name.startswith(prefix)]
            if not devices:
                raise StressError(f"no MOSFET under {args.inside}")
            nets = {net for device in devices for net in device.nets.values() if net.startswith(prefix)}
            span = node_range(nets, boosted, args.skip, args.rail.lower(), time, voltages)
        ordinary, gates, junctions = stress(devices, boosted, time, voltages)
    except StressError as error:
        sys.exit(f"stress.py: {error}")

    switches = len({pair.device for pair in gates})
    if ordinary:
        print(f"stress_max_v = {max(pair.value for pair in ordinary):.4f}")
    if gates:
        print(f"stress_boot_max_v = {max(pair.value for pair in gates):.4f}")
    print(f"stress_junction_max_v = {max(pair.value for pair in junctions):.4f}")
    if span:
        (low_net, low, low_time), (high_net, high, high_time) = span
        print(f"node_min_v = {low:.4f}")
        print(f"node_over_rail_v = {high:.4f}")
        print(f"lowest net: {low_net} {low:.4f} V at {low_time * 1e6:.4f} us")
        print(f"highest net over {args.rail}: {high_net} {high:.4f} V at {high_time * 1e6:.4f} us")
    print(f"{len(devices)} MOSFETs, {switches} on boosted gates, {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    if not boosted:
        print(f"no boosted gates: no instance of {args.booster} in the netlist")
    if limit is not None:
        print(f"limits {limit:.3f} V, boosted gates {limit + BOOST_HEADROOM:.3f} V, junctions {JUNCTION_LIMIT:.1f} V")
    lines = describe("worst", worst(ordinary, args.worst)) + describe("worst boosted", worst(gates, args.worst))
    for line in lines + describe("worst junction", worst(junctions, args.worst)):
        print(line)


if __name__ == "__main__":
    main()
