#!/usr/bin/env python3
"""Generate xschem/dac_array.sch, the charge-transfer array with its switches."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic, write_symbol  # noqa: E402

UNIT = dict(w="2u", l="2u")
# 1.14 x 1.714 um gives half of a 2 x 2 um unit once the perimeter term is counted
HALF = dict(w="1.14u", l="1.714u")
TRIM_BITS = (6, 7, 8, 9)
SHORT = 4
# dummy units that layout/dac_array.tcl draws on live top plates (the ring columns are shorted)
DUMMY_T = 78
DUMMY_F = 32
FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem")

PLATE_PINS = ["plate", "br", "bg", "vref", "vdds", "vss"]
TRIM_PINS = ["trim", "plate", "cap", "vdds", "vss"]

# 77 um of each device gives 300 ohm at ss_cold for bit 9, and 1 um keeps the small plates near 1 ns
REF_WIDTH = {9: 77, 8: 38.5, 7: 19.25, 6: 9.6, 5: 4.8, 4: 2.4, 3: 1.2, 2: 1, 1: 1, 0: 1, "x": 1}
GND_WIDTH = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 0.5, 3: 0.3, 2: 0.3, 1: 0.3, 0: 0.3, "x": 0.3}


def units(bit):
    return 2 ** bit - (SHORT if bit in TRIM_BITS else 0)


def fingers(width):
    return max(1, int(-(-width // 5)))


def plate_switch():
    sch = Schematic("dac_plate_switch", "dac_plate_switch: bottom-plate switches of one bit")
    for pin in PLATE_PINS:
        sch.port(pin)
    sch.text("Widths are set per bit by the instance (wr, ngr, wg, ngg, wi).")
    sch.nmos("MRN", "plate", "br", "vref", w="'wr'", l="0.5u", ng="'ngr'",
             note="to vref, L = 0.5 um: 45 kohm um at ss_cold where L = 0.13 um is off")
    sch.pmos("MRP", "plate", "br_n", "vref", b="vdds", w="'wr'", l="0.25u", ng="'ngr'",
             note="to vref, L = 0.25 um: 47 kohm um at ss_cold, the best PMOS length")
    sch.nmos("MG", "plate", "bg", "vss", w="'wg'", ng="'ngg'", note="to vss, full vdds of overdrive")
    sch.pmos("MIP", "br_n", "br", "vdds", b="vdds", w="'2*wi'", ng=1,
             note="local inverter: turns the PMOS off before bg rises")
    sch.nmos("MIN", "br_n", "br", "vss", w="'wi'", ng=1)
    return sch


def trim_switch():
    sch = Schematic("dac_trim_switch", "dac_trim_switch: one trim capacitor, on its bit's plate or on vss")
    for pin in TRIM_PINS:
        sch.port(pin)
    sch.pmos("MIP", "trim_n", "trim", "vdds", b="vdds", w="0.3u", note="static inverter")
    sch.nmos("MIN", "trim_n", "trim", "vss", w="0.15u")
    sch.nmos("MP", "cap", "trim", "plate", w="2u", l="0.5u",
             note="follows the plate: 23 kohm at ss_cold, 0.8 ns into 4 units, where L = 0.13 um passes no vref")
    sch.nmos("MK", "cap", "trim_n", "vss", w="0.3u", note="parks an unused trim on vss")
    return sch


def bottom_switches(sch, key, plate):
    ref, gnd = REF_WIDTH[key], GND_WIDTH[key]
    inverter = max(0.15, round(1.5 * ref / 77, 2))
    nets = dict(zip(PLATE_PINS, [plate, f"br{key}", f"bg{key}", "vref", "vdds", "vss"]))
    sch.instance("dac_plate_switch", f"XP{key}", nets, note=f"{ref:g} um to vref, {gnd:g} um to vss",
                 wr=f"{ref:g}u", ngr=fingers(ref), wg=f"{gnd:g}u", ngg=fingers(gnd), wi=f"{inverter:g}u")


def trim_switches(sch, bit, index, plate):
    sch.instance("dac_trim_switch", f"XT{bit}_{index}",
                 dict(zip(TRIM_PINS, [f"trim{bit}_{index}", plate, f"tb{bit}_{index}", "vdds", "vss"])))


def build(drawn=False):
    sch = Schematic("dac_array", "dac_array: binary MIM array, trims, feedback capacitors and their switches")
    ports = ["x", "out", "gt", "gx", "gx_b", "gfa", "gfa_b", "gfa_r", "gfb", "gfb_b", "gfb_r"]
    ports += [f"br{i}" for i in range(10)] + ["brx"] + [f"bg{i}" for i in range(10)] + ["bgx"]
    ports += [f"trim{bit}_{index}" for bit in TRIM_BITS for index in range(5)]
    ports += ["vref", "vdds", "vss"]
    for port in ports:
        sch.port(port)
    sch.text("Written by tools/dac_array.py: edit the generator, not this file.")
    sch.text("One instance per unit so that every unit draws its own mismatch; plus plates (top) face T or X.")
    sch.text("Bits 6 to 9 are drawn 4 units short and their 5-bit trims add 4 units at code 16.")

    # bit units and dummy
    for bit in range(10):
        for unit in range(units(bit)):
            sch.cmim(f"CB{bit}_{unit}", "t", f"b{bit}", **UNIT, note="unit 2 x 2 um, 6.3 fF" if unit == 0 else "")
        bottom_switches(sch, bit, f"b{bit}")
        if not drawn:
            sch.wire_load(f"CWB{bit}", f"b{bit}", c=f"{5 + 0.2 * units(bit):.1f}f", note="bottom net, estimated")
    sch.cmim("CDUM", "t", "bx", **UNIT, note="dummy unit, an extra LSB for calibration")
    bottom_switches(sch, "x", "bx")

    # trims: 0.25 as two half units in series, then 0.5, 1, 2, 4 units
    for bit in TRIM_BITS:
        sch.cmim(f"CT{bit}_0a", "t", f"tm{bit}", **HALF, note="0.25 unit: two half units in series")
        sch.cmim(f"CT{bit}_0b", f"tm{bit}", f"tb{bit}_0", **HALF)
        sch.nmos(f"MTK{bit}", f"tm{bit}", "vss", "vss", w="0.15u",
                 note="off device: leakage gives the series node its DC level")
        sch.cmim(f"CT{bit}_1", "t", f"tb{bit}_1", **HALF, note="0.5 unit")
        for index, count in ((2, 1), (3, 2), (4, 4)):
            for unit in range(count):
                sch.cmim(f"CT{bit}_{index}_{unit}", "t", f"tb{bit}_{index}", **UNIT)
        for index in range(5):
            trim_switches(sch, bit, index, f"b{bit}")

    # feedback capacitors, plate a toward x, plate b toward out
    for name in ("a", "b"):
        for unit in range(1024):
            sch.cmim(f"CF{name}_{unit}", f"f{name}x", f"f{name}o", **UNIT,
                     note="feedback unit, same cell as the bits" if unit == 0 else "")
        gate, reset = f"gf{name}", f"gf{name}_r"
        sch.nmos(f"MF{name}x", f"f{name}x", gate, "x", w="20u", note="joins x: 55 ohm at ss_cold, boosted gate")
        sch.rppd(f"RF{name}o", gate, f"{gate}_o", w="0.5u", l="20u",
                 note="10 kohm with the switch gate: out side opens 0.5 ns after the x side")
        sch.nmos(f"MF{name}o", f"f{name}o", f"{gate}_o", "out", w="40u", note="joins out: carries it at the low end of its range")
        sch.pmos(f"MF{name}p", f"f{name}o", f"{gate}_b", "out", b="vdds", w="60u",
                 note="joins out beside the NMOS, which a boosted gate leaves with little drive near 0.9 V")
        sch.nmos(f"MF{name}rx", f"f{name}x", reset, "vref", w="20u", note="reset to vref within p1 to 1e-6")
        sch.nmos(f"MF{name}ro", f"f{name}o", reset, "vref", w="20u", note="reset to vref within p1 to 1e-6")

    # top-plate switches
    sch.nmos("MST", "t", "gt", "vref", w="20u", note="S_T: 55 ohm at ss_cold, boosted gate")
    sch.nmos("MSX", "t", "gx", "x", w="20u", note="S_X: 55 ohm at 0.6 V, ss_cold, boosted gate")
    sch.nmos("MSXD", "x", "gx_b", "x", w="10u", note="S_X dummy: takes back the half of its channel charge that lands on x")

    if not drawn:
        # estimated wire loads
        sch.wire_load("CWT", "t", c="250f", note="T strips over the array, estimated")
        sch.wire_load("CWX", "x", c="50f", note="x route to the buffer, estimated")
        sch.wire_load("CWO", "out", c="100f", note="out route, estimated")
        # the feedback plates carry what Magic extracts from the drawn array, to every net but the
        # capacitor's other plate, lumped on vss
        for name, net, c in (("CWFax", "fax", "535f"), ("CWFao", "fao", "1213f"),
                             ("CWFbx", "fbx", "528f"), ("CWFbo", "fbo", "1096f")):
            sch.wire_load(name, net, c=c, note="feedback plate, drawn")
        return sch

    # dummy units of the drawn array: the ends of every T and feedback column and the spare places
    # among the bits carry their column's top plate over a bottom plate on vss
    for name, net, count in (("CDT", "t", DUMMY_T), ("CDA", "fax", DUMMY_F), ("CDB", "fbx", DUMMY_F)):
        for unit in range(count):
            sch.cmim(f"{name}_{unit}", net, "vss", **UNIT, note="dummy unit of the drawn array" if unit == 0 else "")
    return sch


if __name__ == "__main__":
    write_symbol(os.path.join(FOLDER, "dac_plate_switch.sym"), "dac_plate_switch", PLATE_PINS,
                 dict(wr="1u", ngr=1, wg="0.3u", ngg=1, wi="0.15u"))
    write_symbol(os.path.join(FOLDER, "dac_trim_switch.sym"), "dac_trim_switch", TRIM_PINS)
    plate_switch().write(os.path.join(FOLDER, "dac_plate_switch.sch"))
    trim_switch().write(os.path.join(FOLDER, "dac_trim_switch.sch"))
    # the drawn view, which LVS compares with the layout, has the dummy units and no estimated loads
    drawn = "--drawn" in sys.argv[1:]
    paths = [arg for arg in sys.argv[1:] if arg != "--drawn"]
    default = os.path.join(FOLDER, "drawn", "dac_array.sch") if drawn else os.path.join(FOLDER, "dac_array.sch")
    path = paths[0] if paths else default
    os.makedirs(os.path.dirname(path), exist_ok=True)
    build(drawn).write(path)
