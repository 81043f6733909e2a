#!/usr/bin/env python3
"""Generate the switch-driver schematics: dac_clockgen, dac_refdriver and its leaf cells."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic import Schematic  # noqa: E402

FOLDER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem")

BITS = range(10)
OFS_BITS = (6, 7, 8, 9)

# copies of the unit plate-gate driver per bit; one unit drives bit 5's switch gates
PLATE_COPIES = {bit: max(1, 2 ** (bit - 5)) for bit in BITS}
PLATE_COPIES["x"] = 1
# extra MIM on br of the bits whose switches are smaller than bit 5's, so that no edge gets faster
BR_PAD = {0: "2.6u", 1: "2.6u", 2: "2.6u", 3: "2.5u", 4: "2u", "x": "2.6u"}

# booster copies: one unit is sized for 20 fF of switch gate
BOOSTERS = {"gt": 3, "gx": 3, "gfa": 6, "gfb": 6, "gfa_r": 3, "gfb_r": 3, "gaz": 1, "gvs": 1, "gvh": 1, "gx_b": 1}


class Cell(Schematic):
    def inv(self, name, out, inp, wn="0.3u", wp="0.6u", l="0.13u", note=""):
        self.nmos(f"MN{name}", out, inp, "vss", w=wn, l=l, note=note)
        self.pmos(f"MP{name}", out, inp, "vdds", b="vdds", w=wp, l=l)

    def nand(self, name, out, inputs, wn="0.4u", wp="0.6u", note=""):
        node = out
        for index, inp in enumerate(inputs):
            low = "vss" if index == len(inputs) - 1 else f"{out}_n{index}"
            self.nmos(f"MN{name}_{index}", node, inp, low, w=wn, note=note if index == 0 else "")
            node = low
        for index, inp in enumerate(inputs):
            self.pmos(f"MP{name}_{index}", out, inp, "vdds", b="vdds", w=wp)

    def nor(self, name, out, inputs, wn="0.3u", wp="0.8u", note=""):
        for index, inp in enumerate(inputs):
            self.nmos(f"MN{name}_{index}", out, inp, "vss", w=wn, note=note if index == 0 else "")
        node = "vdds"
        for index, inp in enumerate(inputs):
            high = out if index == len(inputs) - 1 else f"{out}_p{index}"
            self.pmos(f"MP{name}_{index}", high, inp, node, b="vdds", w=wp)
            node = high

    def aoi22(self, name, out, a, b, c, d, wn="0.4u", wp="0.8u", note=""):
        """out = not (a and b or c and d)"""
        self.nmos(f"MN{name}_a", out, a, f"{out}_na", w=wn, note=note)
        self.nmos(f"MN{name}_b", f"{out}_na", b, "vss", w=wn)
        self.nmos(f"MN{name}_c", out, c, f"{out}_nc", w=wn)
        self.nmos(f"MN{name}_d", f"{out}_nc", d, "vss", w=wn)
        self.pmos(f"MP{name}_a", f"{out}_p", a, "vdds", b="vdds", w=wp)
        self.pmos(f"MP{name}_b", f"{out}_p", b, "vdds", b="vdds", w=wp)
        self.pmos(f"MP{name}_c", out, c, f"{out}_p", b="vdds", w=wp)
        self.pmos(f"MP{name}_d", out, d, f"{out}_p", b="vdds", w=wp)

    def aoi21(self, name, out, a, b, c, wn="0.4u", wp="0.8u", note=""):
        """out = not (a and b or c); b and the pull-up group sit next to the rails"""
        self.nmos(f"MN{name}_a", out, a, f"{out}_n", w=wn, note=note)
        self.nmos(f"MN{name}_b", f"{out}_n", b, "vss", w=wn)
        self.nmos(f"MN{name}_c", out, c, "vss", w=wn)
        self.pmos(f"MP{name}_a", f"{out}_p", a, "vdds", b="vdds", w=wp)
        self.pmos(f"MP{name}_b", f"{out}_p", b, "vdds", b="vdds", w=wp)
        self.pmos(f"MP{name}_c", out, c, f"{out}_p", b="vdds", w=wp)

    def oai21(self, name, out, a, b, c, wn="0.4u", wp="0.6u", note=""):
        """out = not ((a or b) and c)"""
        self.nmos(f"MN{name}_a", out, a, f"{out}_n", w=wn, note=note)
        self.nmos(f"MN{name}_b", out, b, f"{out}_n", w=wn)
        self.nmos(f"MN{name}_c", f"{out}_n", c, "vss", w=wn)
        self.pmos(f"MP{name}_a", f"{out}_p", a, "vdds", b="vdds", w=wp)
        self.pmos(f"MP{name}_b", out, b, f"{out}_p", b="vdds", w=wp)
        self.pmos(f"MP{name}_c", out, c, "vdds", b="vdds", w=wp)

    def tgate(self, name, a, b, on, off, wn="0.3u", wp="0.6u", note=""):
        self.nmos(f"MN{name}", a, on, b, w=wn, note=note)
        self.pmos(f"MP{name}", a, off, b, b="vdds", w=wp)

    def rc_delay(self, name, out, inp, r_len, c_side, note):
        """stiff inverter into an rppd and a MIM, then an inverter: out follows inp late"""
        self.inv(f"{name}d", f"{name}_d0", inp, wn="1u", wp="2u", note=f"{note}, stiff so that the rppd sets the delay")
        self.rppd(f"R{name}", f"{name}_d0", f"{name}_d1", l=r_len, note=f"{note}, rppd 0.5 by {r_len}")
        self.cmim(f"C{name}", f"{name}_d1", "vss", w=c_side, l=c_side, note=f"{note}, MIM {c_side} square")
        self.inv(f"{name}o", out, f"{name}_d1", wn="0.3u", wp="0.6u")


# clock generator

# timers: rsil length, MIM side, discharge NMOS width. The silicided poly rises with temperature and the MIM
# falls, so their product holds within about 3 % over the corners, where rppd and MIM move by 18 to 20 %.
# Each MIM is charged to vdds once a period, so the MIMs are small (0.67, 0.33 and 0.67 pF) and the rsil long;
# the rsil's own capacitance to the substrate, which the kit's model carries, then lengthens each phase by
# about a tenth, and the lengths take that back.
TIMERS = {
    "t1": ("1894u", "21.08u", "8u"),
    "t2": ("1271u", "14.9u", "8u"),
    "t3": ("2351u", "21.08u", "8u"),
}


def timer(sch, name, start, fired, fired_b, purpose):
    r_len, c_side, w_dis = TIMERS[name]
    node = f"{name}_r"
    sch.pmos(f"MP{name}_pre", node, start, "vdds", b="vdds", w="4u", note=f"{purpose}: precharged high while its start is low")
    sch.nmos(f"MN{name}_dis", f"{node}_s", start, "vss", w=w_dis, note="discharge switch, wide so that the rsil sets the time")
    sch.rsil(f"R{name}", node, f"{node}_s", l=r_len, note=f"{purpose}: rsil 0.5 by {r_len}")
    sch.cmim(f"C{name}", node, "vss", w=c_side, l=c_side, note=f"{purpose}: MIM {c_side} square")
    sch.nmos(f"MN{name}_det", f"{name}_q", node, "vss", w="1u",
             note="detector; 1 to 0.8 um keeps its threshold the same share of vdds at every corner")
    sch.pmos(f"MP{name}_det", f"{name}_q", node, "vdds", b="vdds", w="0.8u")
    sch.inv(f"{name}_b", fired_b, f"{name}_q", wn="0.5u", wp="1u",
            note="the detector sees only this gate: the timer node crosses its threshold slowly")
    sch.inv(f"{name}_f", fired, fired_b, wn="0.5u", wp="1u")


def clockgen():
    sch = Cell("dac_clockgen")
    sch.text("dac_clockgen: p1, p1e, p2 and p3 with complements, every one timed from the clk rise, on vdds")
    sch.text("p1, p2 and p3 end on rsil and MIM timers. p2 and p3 are held by latches set as the phase before them ends, so the clk fall does not touch them.")
    sch.text("Each timer node discharges through an rsil into a MIM. The rsil's positive temperature coefficient offsets the MIM's spread over the corners.")
    sch.port("clk", "in")
    for phase in ("p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p3", "p3_b"):
        sch.port(phase, "out")
    sch.port("vdds")
    sch.port("vss")

    sch.inv("ck0", "ck_b", "clk", wn="0.5u", wp="1u", note="input buffer")
    sch.inv("ck1", "ck", "ck_b", wn="1u", wp="2u", note="input buffer, drives the p1 timer")

    # p1 and p1e
    timer(sch, "t1", "ck", "x1", "x1_b", "p1 timer, about 16 ns")
    sch.nand("p1e", "p1e_b", ["ck", "x1_b"], wn="1u", wp="1u", note="p1e from the clk rise until the p1 timer fires")
    sch.inv("p1eo", "p1e", "p1e_b", wn="1u", wp="2u")
    sch.rppd("Rlead", "x1_b", "x1d_b", l="6u", note="p1 ends after p1e: an RC lead, which moves less over the corners than gates, rppd 0.5 by 6u")
    sch.cmim("Clead", "x1d_b", "vss", w="8u", l="8u", note="p1e lead, MIM 8u square")
    sch.nand("p1", "p1_b", ["ck", "x1d_b", "p3_b"], wn="1.2u", wp="1u", note="p3 low is a guard, p3 ends long before the next clk rise")
    sch.inv("p1o", "p1", "p1_b", wn="1u", wp="2u")

    # p2, held by a latch past the clk fall
    sch.nor("s2", "s2_b", ["x1", "s2"], wn="0.6u", wp="1.6u", note="p2 latch, set as the p1 timer fires, so the clk fall cannot cut p2 short")
    sch.nor("r2", "s2", ["p1e", "s2_b"], wn="1u", wp="2.4u", note="p2 latch, reset by the next p1e; strong, as it drives the gap RC")
    sch.rppd("Rg1", "s2", "s2_d", l="8u", note="p1 to p2 gap, rppd 0.5 by 8u")
    sch.cmim("Cg1", "s2_d", "vss", w="7u", l="7u", note="p1 to p2 gap, MIM 7u square; few gates in the path, so the gap moves little")
    sch.inv("g1", "s2g_b", "s2_d")
    timer(sch, "t2", "s2", "x2", "x2_b", "p2 timer, about 5 ns from the latch, so p2 is shorter by the gap")
    sch.nor("p2", "p2", ["s2g_b", "x2"], wn="1u", wp="2.4u", note="p2 from the gap's end until its timer fires")
    sch.inv("p2o", "p2_b", "p2", wn="1u", wp="2u")

    # p3, held by a latch past the clk fall
    sch.nor("s3", "s3_b", ["x2", "s3"], wn="0.6u", wp="1.6u", note="p3 latch, set as the p2 timer fires")
    sch.nor("r3", "s3", ["p1", "s3_b"], wn="1u", wp="2.4u", note="p3 latch, reset by p1; strong, as it starts the p3 timer")
    sch.rppd("Rg2", "s3", "s3_d", l="4u", note="p2 to p3 gap: the latch and its loads give half of it, rppd 0.5 by 4u")
    sch.cmim("Cg2", "s3_d", "vss", w="4.5u", l="4.5u", note="p2 to p3 gap, MIM 4.5u square")
    sch.inv("g2", "s3g_b", "s3_d")
    timer(sch, "t3", "s3", "x3", "x3_b", "p3 timer, about 19 ns")
    sch.nor("p3", "p3", ["s3g_b", "x3"], wn="1u", wp="2.4u", note="p3 from the gap's end until its timer fires")
    sch.inv("p3o", "p3_b", "p3", wn="1u", wp="2u")
    return sch


# leaf cells of dac_refdriver

def booster():
    sch = Cell("dac_booster")
    sch.text("dac_booster: one bootstrapped gate, vss when en is low and near vref + vdds when en is high")
    sch.text("Sized for 20 fF of switch gate. Larger gates take copies (m), so every boosted edge has the same shape.")
    sch.text("No device sees more than vdds between two terminals once the gate has settled.")
    sch.port("en", "in")
    sch.port("g", "out")
    sch.port("vref")
    sch.port("vdds")
    sch.port("vss")
    sch.cmim("Cb", "top", "bot", w="11.5u", l="11.5u", note="bootstrap capacitor, about 200 fF, ten times the gate")
    sch.inv("en", "en_b", "en", wn="0.5u", wp="1u", note="drives the bottom-plate switch and the pull-down")
    sch.pmos("MPG", "pg", "en", "vdds", b="vdds", w="0.67u",
             note="pass gate to vdds while off; wide, so the pass device lets go of g quickly and the fall matches a rise")
    sch.nmos("MNG", "pg", "en", "bot", w="0.34u", note="pass gate to the bottom plate while on, so it never sees vref + vdds")
    sch.nmos("MNB", "bot", "en_b", "vss", w="0.8u",
             note="bottom plate to vss while off; wide, because g falls with the plate, which makes the fall as quick as a rise")
    sch.nmos("MNL", "bot", "g", "vref", w="0.67u",
             note="lifts the bottom plate to vref once g passes vdds; its gate stays within vdds of the plate")
    sch.pmos("MPP", "g", "pg", "top", b="top", w="1u", note="pass device, top plate to the gate")
    sch.pmos("MPR", "top", "g", "vdds", b="top", w="0.17u", note="recharges the top plate to vdds while the gate is low")
    sch.nmos("MNP", "g", "vdds", "gm", w="1.5u", note="pull-down cascode: keeps the pull-down within vdds")
    sch.nmos("MNQ", "gm", "en_b", "vss", w="0.35u",
             note="pull-down; it and MNB set the fall so that g crosses 1.1 V as late as a rising gate does")
    return sch


def plategate():
    sch = Cell("dac_plategate")
    sch.text("dac_plategate: br and bg of one bit whose phase-3 level is 0; one copy drives bit 5's switch gates")
    sch.text("br = d and A, bg = not d or C. A (p1 state) falls before C (p3 state) rises and rises after C falls, which keeps br and bg apart.")
    for port in ("d", "db", "ab", "cb"):
        sch.port(port, "in")
    sch.port("br", "out")
    sch.port("bg", "out")
    sch.port("vdds")
    sch.port("vss")
    sch.nor("br", "brn", ["ab", "db"], wn="1u", wp="2u", note="br = d and A; A next to vdds, so the stack node cannot float while d moves")
    sch.rppd("Rbr", "brn", "br", l="70u", note="sets the br edge near 1.3 ns into bit 5's switch gates, rppd 0.5 by 70u")
    sch.nand("bg", "bgn", ["d", "cb"], wn="1u", wp="1u", note="bg = not d or C")
    sch.rppd("Rbg", "bgn", "bg", l="50u", note="sets the bg edge near 1.3 ns, rppd 0.5 by 50u")
    sch.cmim("Cbg", "bg", "vss", w="3.5u", l="3.5u", note="bg pad, about 19 fF, so the edge does not follow the small vss switch")
    return sch


def plategate_ofs():
    sch = Cell("dac_plategate_ofs")
    sch.text("dac_plategate_ofs: br and bg of one bit with a phase-3 level o; one copy drives bit 5's switch gates")
    sch.text("br = d and A, or o and C, or d and o; bg is the same for the complements. Same edges as dac_plategate.")
    for port in ("d", "db", "o", "ab", "cb"):
        sch.port(port, "in")
    sch.port("br", "out")
    sch.port("bg", "out")
    sch.port("vdds")
    sch.port("vss")
    sch.inv("ob", "ob", "o", wn="0.5u", wp="1u", note="o complement, one per copy, so it is as strong as the gates it drives")
    sch.aoi22("br", "brn", "ob", "ab", "db", "cb", wn="1u", wp="2u", note="br = not (not o and not A, or not d and not C)")
    sch.rppd("Rbr", "brn", "br", l="80u", note="as in dac_plategate, longer because the complex gate is stronger")
    sch.aoi22("bg", "bgn", "o", "ab", "d", "cb", wn="1u", wp="2u", note="bg = not (o and not A, or d and not C)")
    sch.rppd("Rbg", "bgn", "bg", l="50u", note="as in dac_plategate")
    sch.cmim("Cbg", "bg", "vss", w="3.5u", l="3.5u", note="bg pad, as in dac_plategate")
    return sch


def latch():
    sch = Cell("dac_latch")
    sch.text("dac_latch: code bit, transparent while en is high; q and qb both driven")
    sch.port("d", "in")
    sch.port("en", "in")
    sch.port("en_b", "in")
    sch.port("q", "out")
    sch.port("qb", "out")
    sch.port("vdds")
    sch.port("vss")
    sch.tgate("tg", "s", "d", "en", "en_b", note="input switch; d does not change while the latch holds, so s keeps its level")
    sch.inv("qb", "qb", "s", wn="0.3u", wp="0.6u", note="logic, minimum")
    sch.inv("q", "q", "qb", wn="0.5u", wp="1u")
    return sch


def refdriver():
    sch = Cell("dac_refdriver")
    sch.text("dac_refdriver: code latches, bottom-plate gates and bootstrapped switch gates, on vdds")
    sch.text("The plates take their phase-1 level in the p1 state (A) and their phase-3 level in the p3 state (C).")
    sch.text("C ends as ph rises and A starts 2.5 ns later, after the code has settled. A ends as ph falls and C starts about 1.2 ns later.")
    sch.text("ph is p1e in normal operation and the stretched az in calibration, exchanged by swap.")
    sch.text("gfa, gx and the joining feedback gate switch from one p3 edge through paths of equal depth.")
    for port in ("p1", "p1_b", "p1e", "p1e_b", "p2", "p2_b", "p3", "p3_b"):
        sch.port(port, "in")
    for bit in BITS:
        sch.port(f"d{bit}", "in")
    sch.port("dx", "in")
    for bit in OFS_BITS:
        sch.port(f"ofs{bit}", "in")
    for port in ("swap", "cal", "az"):
        sch.port(port, "in")
    for bit in list(BITS) + ["x"]:
        sch.port(f"br{bit}", "out")
    for bit in list(BITS) + ["x"]:
        sch.port(f"bg{bit}", "out")
    for port in ("gt", "gx", "gfa", "gfb", "gfa_b", "gfb_b", "gfa_r", "gfb_r", "gaz", "gaz_b", "gvs", "gvh", "gx_b"):
        sch.port(port, "out")
    sch.port("vref")
    sch.port("vdds")
    sch.port("vss")

    # controls
    sch.inv("cal", "cal_b", "cal", note="logic, minimum")
    sch.inv("swap", "swap_b", "swap")
    sch.nor("en", "en_b", ["p1", "cal"], wn="1.5u", wp="4u", note="latches open in p1 and throughout calibration; strong, as the code edges couple into it")
    sch.inv("en", "en", "en_b", wn="1.5u", wp="3u", note="drives the latch switches")

    # stretched az
    sch.rc_delay("az", "azd", "az", "30u", "12u", "az stretch, so the plates move well after S_AZ opens")
    sch.nor("azs", "azs_b", ["az", "azd"])

    # ph, its late copy, and the p1 and p3 states
    sch.tgate("seln", "selb", "p1e_b", "cal_b", "cal", note="ph source: p1e in normal operation")
    sch.tgate("selc", "selb", "azs_b", "cal", "cal_b", note="ph source: the stretched az in calibration")
    sch.inv("sel", "sel", "selb")
    sch.tgate("swn", "phx", "sel", "swap_b", "swap", note="swap exchanges the two levels")
    sch.tgate("sws", "phx", "selb", "swap", "swap_b")
    sch.inv("phe_b", "phe_b", "phx", wn="0.5u", wp="1u")
    sch.inv("phe", "phe", "phe_b", wn="1u", wp="2u")
    sch.nmos("MNphl", "phl_n", "phe", "vss", w="1u", note="ph delay: slow fall through the long rppd")
    sch.rppd("Rphl_dn", "phl_n", "phl", l="36u", note="2.5 ns from ph rising to A: the code is valid 2 ns after the clk rise, rppd 0.5 by 36u")
    sch.pmos("MPphl", "phl_p", "phe", "vdds", b="vdds", w="2u", note="ph delay: faster rise through the short rppd")
    sch.rppd("Rphl_up", "phl_p", "phl", l="24u", note="about 1.2 ns from ph falling to C, the break before make, rppd 0.5 by 24u")
    sch.cmim("Cphl", "phl", "vss", w="10u", l="10u", note="ph delay MIM, 10u square")
    sch.inv("phd", "phd", "phl", wn="0.5u", wp="1u")
    sch.inv("phd_b", "phd_b", "phd", wn="0.5u", wp="1u")
    sch.nand("ab", "ab", ["phe", "phd"], wn="4u", wp="4u", note="A: p1 state, drives every plate-gate driver")
    sch.nand("cb", "cb", ["phe_b", "phd_b"], wn="4u", wp="4u", note="not C: p3 state, drives every plate-gate driver")

    # code latches and plate gates
    for bit in BITS:
        sch.instance("dac_latch", f"xl{bit}", {"d": f"d{bit}", "en": "en", "en_b": "en_b", "q": f"q{bit}",
                                               "qb": f"qb{bit}", "vdds": "vdds", "vss": "vss"}, m=PLATE_COPIES[bit],
                     note="as many copies as the bit's plate-gate driver, so q and qb hold against its gates")
    sch.inv("dx", "dx_b", "dx")
    for bit in list(BITS) + ["x"]:
        d, db = ("dx", "dx_b") if bit == "x" else (f"q{bit}", f"qb{bit}")
        nets = {"d": d, "db": db, "ab": "ab", "cb": "cb", "br": f"br{bit}", "bg": f"bg{bit}", "vdds": "vdds", "vss": "vss"}
        if bit in OFS_BITS:
            nets["o"] = f"ofs{bit}"
            sch.instance("dac_plategate_ofs", f"xp{bit}", nets, m=PLATE_COPIES[bit],
                         note=f"{PLATE_COPIES[bit]} units for bit {bit}'s switch gates")
        else:
            sch.instance("dac_plategate", f"xp{bit}", nets, m=PLATE_COPIES[bit])
    for bit, side in BR_PAD.items():
        sch.cmim(f"Cbr{bit}", f"br{bit}", "vss", w=side, l=side, note=f"br{bit} pad to bit 5's load, so its edge is no faster")

    # feedback toggle: master open in p2, slave open in p3, both slave sides written, so r and r_b come out together
    sch.tgate("tm", "mq", "r_b", "p2", "p2_b", note="toggle master, open in p2, fed from the slave's complement")
    sch.inv("mq", "mq_b", "mq")
    sch.inv("mk", "mq", "mq_b", wn="0.15u", wp="0.15u", l="0.5u", note="weak keeper")
    sch.inv("mq2", "mq2", "mq_b")
    sch.tgate("ts", "sn", "mq_b", "p3", "p3_b", note="toggle slave, open in p3")
    sch.tgate("tsb", "snb", "mq2", "p3", "p3_b")
    sch.inv("sk", "snb", "sn", wn="0.15u", wp="0.15u", l="0.5u", note="weak cross-coupled keepers")
    sch.inv("skb", "sn", "snb", wn="0.15u", wp="0.15u", l="0.5u")
    sch.inv("r", "r", "sn", wn="0.5u", wp="1u", note="r: C_FA active")
    sch.inv("rb", "r_b", "snb", wn="0.5u", wp="1u")

    # booster enables
    sch.nor("gfa", "gfa_en", ["cal", "r_b"], wn="1.5u", wp="4.8u", note="hand-over: same depth from p3 as gx, twice its strength for twice the load")
    sch.nor("gfb", "gfb_en", ["cal", "r"], wn="1.5u", wp="4.8u")
    sch.inv("gfab", "gfa_bn", "gfa_en", wn="0.5u", wp="1u",
            note="gfa_b: vdds-swing complement for the PMOS of C_FA's out-side switch")
    sch.rppd("Rgfab", "gfa_bn", "gfa_b", l="20u",
             note="10 kohm into the PMOS gate, as on the NMOS beside it, so that the out side opens after the x side")
    sch.inv("gfbb", "gfb_bn", "gfb_en", wn="0.5u", wp="1u")
    sch.rppd("Rgfbb", "gfb_bn", "gfb_b", l="20u")
    sch.oai21("gfar", "gfa_r_en", "r", "p1_b", "cal_b", note="gfa_r = cal or p1 and C_FA idle")
    sch.oai21("gfbr", "gfb_r_en", "r_b", "p1_b", "cal_b")
    sch.nor("gt", "gt_en", ["p1e_b", "cal"], note="gt = p1e and not cal")
    sch.nand("caz", "caz_b", ["cal", "az"])
    sch.inv("caz", "gaz_en", "caz_b")
    sch.inv("gaz_b", "gaz_b", "gaz_en", wn="0.5u", wp="1u", note="gaz_b is not boosted: it only drives the dummy of S_AZ and the compensation switch")
    sch.nand("gvs", "gvs_en", ["p1e_b", "caz_b"], note="gvs = p1e or cal and az")
    sch.nand("gvh", "gvh_en", ["p2_b", "caz_b"], note="gvh = p2 or cal and az")
    sch.nand("azp", "azp_b", ["az", "p1"], note="az and p1, when gx lets its booster recharge in calibration")
    sch.nor("azc", "azc", ["cal_b", "azp_b"], note="cal and az and p1")
    sch.inv("p3a", "p3x", "p3_b", note="three stages from p3_b, as the clock generator's p3 inverter, the toggle's switch and inverter ahead of gfa and gfb")
    sch.nor("p3n", "p3n", ["cal", "p3x"], wn="0.75u", wp="2.4u", note="held low in calibration, so no stack node below it floats while p3 toggles")
    sch.nor("gx", "gx_en", ["azc", "p3n"], wn="0.75u", wp="2.4u",
            note="gx = p3, or in calibration not az and p1; the same gate as gfa and gfb at half their strength for half their load")
    sch.inv("gxb", "gx_b_en", "gx_en", wn="0.3u", wp="0.6u", note="gx_b = not gx")
    for gate, copies in BOOSTERS.items():
        sch.instance("dac_booster", f"xb_{gate}", {"en": f"{gate}_en", "g": gate, "vref": "vref", "vdds": "vdds", "vss": "vss"},
                     m=copies)
    return sch


def main(argv):
    cells = {"dac_clockgen": clockgen, "dac_booster": booster, "dac_plategate": plategate,
             "dac_plategate_ofs": plategate_ofs, "dac_latch": latch, "dac_refdriver": refdriver}
    leaves = ("dac_booster", "dac_plategate", "dac_plategate_ofs", "dac_latch")
    for name in leaves:
        sch = cells[name]()
        sch.write_symbol(os.path.join(FOLDER, f"{name}.sym"))
    for name, build in cells.items():
        build().write(os.path.join(FOLDER, f"{name}.sch"))


if __name__ == "__main__":
    main(sys.argv[1:])
