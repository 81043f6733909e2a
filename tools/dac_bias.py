#!/usr/bin/env python3
"""Generate xschem/dac_bias.sch, the reference current of the buffer (vref across an rppd)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402


def build():
    sch = Schematic("dac_bias", "dac_bias: vref forced across an rppd, mirrored into the nbias diode")
    sch.text("The unit is vref / RR, about 10 uA, within a factor of 1.3 over the corners. "
             "nbias is the gate of MN1, 4 um by 1 um; copies use the same finger.")
    sch.text("The forcing loop has its dominant pole at o (CO to vdda) and about 73 degrees; MS1 to MS3 pull o low while nbias is down.")
    for net, direction in (("nbias", "out"), ("vref", "in"), ("vdda", "inout"), ("vss", "inout")):
        sch.port(net, direction)

    # reference branch
    sch.rppd("RR", "r", "vss", w="0.5u", l="128u", note="about 60 kohm, so vref gives 10 uA at tt")
    sch.pmos("MPR", "r", "o", "vdda", b="vdda", w="4u", l="1u", note="forcing device, one unit")
    sch.pmos("MPC", "nbias", "o", "vdda", b="vdda", w="4u", l="1u", note="copy of MPR into the diode")
    sch.nmos("MN1", "nbias", "nbias", "vss", w="4u", l="1u",
             note="reference diode; 4 um keeps the tail of the buffer in saturation at ss_cold")

    # forcing amplifier
    pair = dict(w="1u", l="2u")
    sch.nmos("MA1", "da", "r", "ta", **pair, note="r on the diode side, so a rise at r lifts o and cuts MPR")
    sch.nmos("MA2", "o", "vref", "ta", **pair, note="long pair: low gm, so CO can stay small")
    sch.nmos("MAT", "ta", "nbias", "vss", w="4u", l="1u", note="tail, one unit from its own output")
    sch.pmos("MA3", "da", "da", "vdda", b="vdda", w="1u", l="2u", note="mirror load")
    sch.pmos("MA4", "o", "da", "vdda", b="vdda", w="1u", l="2u", note="mirror load")
    sch.cmim("CO", "o", "vdda", w="30u", l="30u", note="1.35 pF to vdda: dominant pole, and o follows vdda")

    # start-up
    sch.pmos("MS1", "st", "vss", "vdda", b="vdda", w="0.15u", l="2u", note="weak pull-up, about 1 uA")
    sch.nmos("MS2", "st", "nbias", "vss", w="4u", l="0.5u", note="releases st once nbias is up")
    sch.nmos("MS3", "o", "st", "vss", w="0.5u", l="0.5u", note="pulls o low while st is high")
    return sch


if __name__ == "__main__":
    build().write(sys.argv[1])
