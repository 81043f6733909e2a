"""Write placed, label-connected xschem schematics for leaf cells.

Each device goes on a grid with a net label on every terminal and its sizing
reason as a text beside it, so the file opens in xschem and netlists exactly
like a drawn schematic.
"""
import os
import re

KIT_SYMBOLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem")
XSCHEM_DEVICES = "/usr/local/share/xschem/xschem_library/devices"
PROJECT_SYMBOLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem")

PITCH_X = 360
PITCH_Y = 160
ROWS = 12


def symbol_pins(symbol):
    for root in (PROJECT_SYMBOLS, KIT_SYMBOLS, XSCHEM_DEVICES):
        path = os.path.join(root, symbol)
        if os.path.exists(path):
            break
    else:
        raise FileNotFoundError(symbol)
    pins = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*name=(\w+)", line)
            if match:
                x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
                pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


MAX_FINGER_UM = 5.0


def _microns(text):
    match = re.fullmatch(r"([0-9.]+)(u?)", str(text))
    if not match:
        raise ValueError(f"width {text} is not in um")
    return float(match.group(1))


def _fingers(w, ng):
    """Split wide devices: the kit's PSP cards lose most of a PMOS's current above 10 um a finger.

    A width given as a parameter ('wr') keeps the ng it comes with, which the instance must set."""
    if ng != 1 or str(w).startswith("'"):
        return ng
    if _microns(w) > MAX_FINGER_UM:
        return -(-_microns(w) // MAX_FINGER_UM)
    return ng


def _num(value):
    return f"{value:g}"


class Schematic:
    def __init__(self, name, title=""):
        self.name = name
        self.title = title
        self.ports = []
        self.devices = []
        self.lines = []
        self.label_count = 0

    def port(self, net, direction="inout"):
        self.ports.append((net, {"in": "ipin.sym", "out": "opin.sym"}.get(direction, "iopin.sym")))

    def device(self, symbol, name, nets, note="", **params):
        self.devices.append((symbol, name, nets, note, params))

    # kit devices
    def nmos(self, name, d, g, s, b="vss", w="1u", l="0.13u", ng=1, m=1, note=""):
        ng = _fingers(w, ng)
        ng = ng if isinstance(ng, str) else int(ng)
        self.device("sg13g2_pr/sg13_lv_nmos.sym", name, {"D": d, "G": g, "S": s, "B": b}, note,
                    l=l, w=w, ng=ng, m=m, model="sg13_lv_nmos", spiceprefix="X")

    def pmos(self, name, d, g, s, b="vdd", w="1u", l="0.13u", ng=1, m=1, note=""):
        ng = _fingers(w, ng)
        ng = ng if isinstance(ng, str) else int(ng)
        self.device("sg13g2_pr/sg13_lv_pmos.sym", name, {"D": d, "G": g, "S": s, "B": b}, note,
                    l=l, w=w, ng=ng, m=m, model="sg13_lv_pmos", spiceprefix="X")

    def cmim(self, name, top, bottom, w="2u", l="2u", m=1, note=""):
        self.device("sg13g2_pr/cap_cmim.sym", name, {"c0": top, "c1": bottom}, note,
                    model="cap_cmim", w=w, l=l, m=m, spiceprefix="X")

    def rppd(self, name, plus, minus, w="0.5u", l="5u", b=0, m=1, body="vss", note=""):
        self.device("sg13g2_pr/rppd.sym", name, {"P": plus, "M": minus}, note,
                    w=w, l=l, model="rppd", body=body, b=b, m=m, spiceprefix="X")

    def rsil(self, name, plus, minus, w="0.5u", l="5u", b=0, m=1, body="vss", note=""):
        self.device("sg13g2_pr/rsil.sym", name, {"P": plus, "M": minus}, note,
                    w=w, l=l, model="rsil", body=body, b=b, m=m, spiceprefix="X")

    def wire_load(self, name, net, ground="vss", c="10f", note="estimated wire load"):
        self.device("sg13g2_pr/cap_cpara.sym", name, {"c0": net, "c1": ground}, note,
                    model="cparasitic", C=c, spiceprefix="X")

    def instance(self, cell, name, nets, note="", **params):
        """Place a leaf cell of this folder by its symbol; m copies share the instance."""
        self.device(f"{cell}.sym", name, nets, note, **params)

    def text(self, line):
        self.lines.append(line)

    def _label(self, x, y, net):
        self.label_count += 1
        return f"C {{lab_pin.sym}} {_num(x)} {_num(y)} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}"

    def render(self):
        out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        y0 = -200 - 40 * len(self.lines)
        if self.title:
            out.append(f"T {{{self.title}}} 0 {_num(y0 - 60)} 0 0 0.5 0.5 {{}}")
        for index, line in enumerate(self.lines):
            out.append(f"T {{{line}}} 0 {_num(y0 + 40 * index)} 0 0 0.3 0.3 {{}}")
        for index, (net, symbol) in enumerate(self.ports):
            out.append(f"C {{{symbol}}} -200 {_num(index * 40)} 0 0 {{name=p{index + 1} lab={net}}}")
        cell_y = 0
        primitives = 0
        for symbol, name, nets, note, params in self.devices:
            pins = symbol_pins(symbol)
            if os.path.exists(os.path.join(PROJECT_SYMBOLS, symbol)):
                # own cells go in a column of their own, spaced by their height, so no two pins meet
                ys = [py for _, _, py in pins]
                x = -1200
                y = cell_y - min(ys) + 40
                cell_y = y + max(ys) + 120
            else:
                x = (primitives // ROWS) * PITCH_X
                y = (primitives % ROWS) * PITCH_Y
                primitives += 1
            body = " ".join(f"{key}={value}" for key, value in [("name", name)] + list(params.items()))
            out.append(f"C {{{symbol}}} {_num(x)} {_num(y)} 0 0 {{{body}}}")
            for pin, px, py in pins:
                if pin not in nets:
                    raise KeyError(f"{name}: pin {pin} of {symbol} has no net")
                out.append(self._label(x + px, y + py, nets[pin]))
            if note:
                out.append(f"T {{{note}}} {_num(x + 45)} {_num(y + 35)} 0 0 0.2 0.2 {{layer=8}}")
        return "\n".join(out) + "\n"

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.render())

    def write_symbol(self, path):
        """A box symbol with inputs on the left, outputs on the right and the rest below."""
        left = [net for net, symbol in self.ports if symbol == "ipin.sym"]
        right = [net for net, symbol in self.ports if symbol == "opin.sym"]
        bottom = [net for net, symbol in self.ports if symbol == "iopin.sym"]
        height = 20 * max(len(left), len(right), 1) + 20
        width = max(160, 40 * len(bottom) + 40)
        direction = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}
        place = {}
        for index, net in enumerate(left):
            place[net] = (-width / 2 - 20, -height / 2 + 20 * (index + 1))
        for index, net in enumerate(right):
            place[net] = (width / 2 + 20, -height / 2 + 20 * (index + 1))
        for index, net in enumerate(bottom):
            place[net] = (-width / 2 + 40 * (index + 1), height / 2 + 20)
        out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
               'K {type=subcircuit\nformat="@name @pinlist @symname m=@m"\ntemplate="name=x1 m=1"\n}',
               "V {}", "S {}", "E {}"]
        out.append(f"B 4 {_num(-width / 2)} {_num(-height / 2)} {_num(width / 2)} {_num(height / 2)} {{fill=false}}")
        for net, symbol in self.ports:
            x, y = place[net]
            edge = -width / 2 if net in left else width / 2
            if net in bottom:
                out.append(f"L 4 {_num(x)} {_num(height / 2)} {_num(x)} {_num(y)} {{}}")
            else:
                out.append(f"L 4 {_num(edge)} {_num(y)} {_num(x)} {_num(y)} {{}}")
            out.append(f"B 5 {_num(x - 2.5)} {_num(y - 2.5)} {_num(x + 2.5)} {_num(y + 2.5)} "
                       f"{{name={net} dir={direction[symbol]}}}")
            out.append(f"T {{{net}}} {_num(x)} {_num(y - 14)} 0 0 0.15 0.15 {{}}")
        out.append(f"T {{@symname}} {_num(-width / 2 + 5)} {_num(-height / 2 - 20)} 0 0 0.2 0.2 {{}}")
        out.append(f"T {{@name}} {_num(-width / 2 + 5)} {_num(-height / 2 - 36)} 0 0 0.2 0.2 {{}}")
        with open(path, "w") as handle:
            handle.write("\n".join(out) + "\n")


def write_symbol(path, name, pins, params=None):
    """Write a boxed subcircuit symbol with its pins down the left side, in port order."""
    params = params or {}
    height = 20 * len(pins) + 20
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}"]
    arguments = "".join(f" {key}=@{key}" for key in params)
    defaults = "".join(f" {key}={value}" for key, value in params.items())
    out.append(f'K {{type=subcircuit\nformat="@name @pinlist @symname{arguments}"\n'
               f'template="name=x1{defaults}"\n}}')
    out += ["V {}", "S {}", "E {}"]
    out.append(f"P 4 5 -60 -10 60 -10 60 {height} -60 {height} -60 -10 {{}}")
    for index, pin in enumerate(pins):
        y = 10 + 20 * index
        out.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir=inout}}")
        out.append(f"L 4 -80 {y} -60 {y} {{}}")
        out.append(f"T {{{pin}}} -55 {y - 5} 0 0 0.15 0.15 {{}}")
    out.append(f"T {{{name}}} -55 {height + 5} 0 0 0.2 0.2 {{}}")
    out.append("T {@name} -55 -30 0 0 0.2 0.2 {}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
