#!/usr/bin/env python3
"""Generate xschem/dac_buffer.sch, the output buffer with its V+ sampler and auto-zero switch."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

# currents in units of the 10 uA that dac_bias copies into every 4 um by 1 um NMOS finger
SIZES = dict(
    tail=24,          # MT fingers
    fold=26,          # MP1, MP2 fingers of MPB1 (3 um by 2 um)
    pair_w=48, pair_ng=12, pair_l=0.7,
    casp_ng=15,       # MP3, MP4 5 um fingers
    casn_ng=15,       # MN5, MN6 4.8 um fingers
    mirror_ng=10,     # MN3, MN4 fingers
    mirror_fw=2.0, mirror_l=0.5,
    out_n=48,         # MNO fingers of MNB4
    out_p_ng=21,      # MPO 5 um fingers
    out_p_l=0.18,
    cc=21.8,          # Cc side in um
    cb=26.0,
    unit_w=4.0,       # width of the nbias finger, L 1 um
    rc_l=5.0,         # RC length in um, 0 for none
    rc_w=4.0,
    rd_l=2.0,         # source degeneration of the pair, length in um, 0 for none
    rd_w=4.0,
)


def um(value):
    return f"{value:g}u"


def build(s):
    sch = Schematic("dac_buffer", "dac_buffer: folded-cascode two-stage Miller buffer, class-AB output, V+ sampler and S_AZ")
    sch.text("Every current is a whole number of the 10 uA unit that dac_bias holds over the corners. "
             "Mirrors use equal fingers because the PSP cards depend on finger width.")
    sch.text("Cc goes to the source of the NMOS cascode (s6), not to g1, so g1 follows vdda at 5 MHz.")
    sch.text("gn is quasi-floating: RB to its bias diode and Cb to g1, so the output NMOS also pulls on fast edges.")
    for net, direction in (("x", "in"), ("out", "out"), ("gaz", "in"), ("gaz_b", "in"), ("gvs", "in"),
                           ("gvh", "in"), ("vref", "in"), ("nbias", "in"), ("vdda", "inout"), ("vss", "inout")):
        sch.port(net, direction)

    # input pair and tail
    pair = dict(w=um(s["pair_w"]), l=um(s["pair_l"]), ng=s["pair_ng"])
    degenerated = s["rd_l"] > 0
    sch.nmos("M1", "f1", "x", "s1" if degenerated else "ns", **pair, note="x side; wide for weak inversion, so gm1 costs little tail current and the tail keeps 0.1 V at ss_cold")
    sch.nmos("M2", "f2", "vp", "s2" if degenerated else "ns", **pair, note="V+ side, same as M1")
    if degenerated:
        rd = dict(w=um(s["rd_w"]), l=um(s["rd_l"]))
        sch.rppd("RD1", "s1", "ns", **rd, note="about 150 ohm: lowers gm1 by about a fifth against the tail current, so Cc can shrink and the slew rise")
        sch.rppd("RD2", "s2", "ns", **rd, note="same as RD1")
    sch.nmos("MT", "ns", "nbias", "vss", w=um(s["unit_w"] * s["tail"]), l="1u", ng=s["tail"],
             note=f"tail, {s['tail']} units")

    # folded cascode
    fold = dict(w=um(3 * s["fold"]), l="2u", ng=s["fold"], b="vdda")
    sch.pmos("MP1", "f1", "pb1", "vdda", **fold, note=f"fold source, {s['fold']} units, 2 more than the tail, so the mirror side keeps some current in a falling step; L 2 um keeps its gm and noise low")
    sch.pmos("MP2", "f2", "pb1", "vdda", **fold, note="fold source, same as MP1")
    casp = dict(w=um(5 * s["casp_ng"]), l="0.3u", ng=s["casp_ng"], b="vdda")
    sch.pmos("MP3", "d3", "pbc", "f1", **casp, note="PMOS cascode, short for a fast fold node")
    sch.pmos("MP4", "g1", "pbc", "f2", **casp, note="PMOS cascode")
    casn = dict(w=um(4.8 * s["casn_ng"]), l="0.3u", ng=s["casn_ng"])
    sch.nmos("MN5", "d3", "ncb", "s5", **casn, note="mirror cascode")
    sch.nmos("MN6", "g1", "ncb", "s6", **casn, note="mirror cascode; it carries the Cc current, so its gm sets the zero")
    mirror = dict(w=um(s["mirror_fw"] * s["mirror_ng"]), l=um(s["mirror_l"]), ng=s["mirror_ng"])
    sch.nmos("MN3", "s5", "d3", "vss", **mirror, note="low-voltage cascode mirror; 2 by 0.5 um fingers keep its pole well above the hold crossover")
    sch.nmos("MN4", "s6", "d3", "vss", **mirror, note="low-voltage cascode mirror")
    if s["rc_l"] > 0:
        sch.rppd("RC", "out", "cc", w=um(s["rc_w"]), l=um(s["rc_l"]), note="about 340 ohm: a lead zero with Cc near 0.65 GHz; much more lets the loop gain flatten at gm1 R")
    sch.cmim("CC", "cc" if s["rc_l"] > 0 else "out", "s6", w=um(s["cc"]), l=um(s["cc"]), note="Cc 0.71 pF, sets the crossover with gm1 (about 95 MHz in transfer)")

    # class-AB output
    sch.pmos("MPO", "out", "g1", "vdda", w=um(5 * s["out_p_ng"]), l=um(s["out_p_l"]), ng=s["out_p_ng"], b="vdda",
             note="L 0.18 um: less gate on g1, so the output pole and the slew rise; at 0.13 um MP4 left saturation at ff_hot")
    sch.nmos("MNO", "out", "gn", "vss", w=um(4.5 * s["out_n"]), l="0.3u", ng=s["out_n"],
             note=f"{s['out_n']} fingers of MNB4, about 1 mA; with MPO its gm sets the output pole, which the feedback plates load")
    sch.cmim("CB", "g1", "gn", w=um(s["cb"]), l=um(s["cb"]), note="1 pF, couples g1 into gn, so MNO also pulls on fast edges")
    sch.rppd("RB", "gnb", "gn", w="0.5u", l="192u", note="100 kohm, DC level of gn")

    # bias branches
    sch.nmos("MB1", "pb1", "nbias", "vss", w=um(s["unit_w"]), l="1u", note="one unit")
    sch.pmos("MPB1", "pb1", "pb1", "vdda", w="3u", l="2u", b="vdda", note="fold source reference")
    sch.nmos("MB2", "pbc", "nbias", "vss", w=um(s["unit_w"]), l="1u", note="one unit")
    sch.pmos("MPB2T", "ra", "pbc", "vdda", w="1u", l="1u", b="vdda",
             note="self-cascode: its Vds tracks the Vdsat of MP1 and MP2")
    sch.pmos("MPB2", "pbc", "pbc", "ra", w="5u", l="0.3u", b="vdda", note="one cascode finger")
    sch.pmos("MPB3", "ncb", "pb1", "vdda", w="3u", l="2u", b="vdda", note="one unit")
    sch.nmos("MNB", "ncb", "ncb", "nd", w="4.8u", l="0.3u", note="one cascode finger")
    sch.nmos("MNBT", "nd", "ncb", "vss", w="1u", l="2u", note="self-cascode: Vds of MN3 and MN4")
    sch.pmos("MPB4", "gnb", "pb1", "vdda", w="6u", l="2u", ng=2, b="vdda", note="output quiescent reference, 2 units")
    sch.nmos("MNB4", "gnb", "gnb", "vss", w="4.5u", l="0.3u", note="one finger of MNO")

    # V+ sampler
    sch.nmos("SS", "vref", "gvs", "vs", w="4u",
             note="4 um: vs must follow vref back from the plate currents of p1 by the end of p1e, under 1 ns at ss_cold")
    sch.cmim("CS", "vs", "vss", w="25.82u", l="25.82u", note="Cs 1 pF, sampled when gvs falls")
    sch.nmos("SH", "vs", "gvh", "vp", w="1u", note="shares Cs onto Chold within p2 at ss_cold")
    sch.cmim("CH", "vp", "vss", w="25.82u", l="25.82u", note="Chold 1 pF")

    # auto-zero
    sch.nmos("SAZ", "x", "gaz", "out", w="4u", note="S_AZ: 4 um; a wider switch does not help once C_T is on x, CCZ does")
    sch.nmos("SAZD", "x", "gaz_b", "x", w="2u", note="half-size dummy, cancels the channel charge of S_AZ")
    sch.cmim("CCZ", "out", "kz", w="36.51u", l="36.51u",
             note="2 pF beside Cc while gaz_b is low: x then carries C_T through S_AZ")
    sch.nmos("SCZ", "kz", "czen", "s6", w="4u", note="on the s6 side, so that a vdda-level gate is enough")
    sch.pmos("MPZ1", "zm", "gaz_b", "vdda", w="0.5u", l="1u", b="vdda",
             note="pulls czen up while gaz_b is low; L of 1 um so that an unboosted gaz_b does not")
    sch.pmos("MPZ2", "czen", "vss", "zm", w="0.5u", b="vdda",
             note="holds zm near 0.5 V while gaz_b is boosted, so MPZ1 sees at most vdds + 0.3 V")
    sch.pmos("MPZK", "zm", "pb1", "vdda", w="0.3u", l="4u", b="vdda", note="keeper, about 0.5 uA")
    sch.nmos("MNZ", "czen", "nbias", "vss", w="0.8u", l="2u", note="pull-down, about 2 uA, four times the keeper")

    for net, c in (("x", "5f"), ("vp", "5f"), ("f2", "10f"), ("s6", "10f"), ("g1", "10f"), ("gn", "5f"), ("out", "20f")):
        sch.wire_load(f"CW_{net}", net, c=c)
    return sch


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path")
    parser.add_argument("--set", nargs="*", default=[], help="override a size, NAME=VALUE")
    args = parser.parse_args()
    sizes = dict(SIZES)
    for item in args.set:
        key, value = item.split("=")
        sizes[key] = type(SIZES[key])(float(value)) if isinstance(SIZES[key], float) else int(value)
    build(sizes).write(args.path)
