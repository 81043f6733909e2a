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


# pull-down and pull-up (two in series) of the hand-over final stages, per booster copy. The leaving gate falls
# behind a slave input that rises through a PMOS, so its pull-down is the stronger of the two.
FALL = "2.4u"
RISE = "6u"


def scaled(width, copies):
    """a width for a gate that drives this many booster copies, in um"""
    return f"{float(width.rstrip('u')) * copies:g}u"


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
TIMERS = {
    "t1": ("710u", "36.5u", "8u"),
    "t2": ("495u", "25.8u", "8u"),
    "t3": ("900u", "36.5u", "8u"),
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
    sch.text("p1, p2 and p3 end on rppd and MIM timers. p2 and p3 are held by latches set as the phase before them ends, so the clk fall does not touch them.")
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
    sch.text("dac_booster: one bootstrapped gate, vss while en is low and near vref + vdds while en is high")
    sch.text("en is the bottom plate of Cb. While en is low the top plate charges to vref and g is held at en.")
    sch.text("As en rises, the top plate rises to vref + vdds and the pass device, whose gate sits at vref, joins it to g.")
    sch.text("Sized for 20 fF of switch gate. Larger gates take copies (m), so every boosted edge has the same shape.")
    sch.port("en", "in")
    sch.port("g", "out")
    sch.port("vref")
    sch.port("vdds")
    sch.port("vss")
    sch.cmim("Cb", "top", "en", w="11.5u", l="11.5u", note="bootstrap capacitor, about 200 fF, ten times the gate")
    sch.pmos("MPR", "top", "g", "vref", b="top", w="0.5u", l="0.25u",
             note="recharges the top plate to vref while g is low; L of 0.25 um passes 0.6 V best at ss_cold")
    sch.pmos("MPP", "g", "vref", "top", b="top", w="4u",
             note="pass device; its gate on vref keeps it off while the top plate sits at vref, and within vdds of both ends")
    sch.nmos("MNX", "g", "vdds", "en", w="2u",
             note="holds g at en while off, and drags g down with en, so that no pair sees more than vdds")
    return sch


def plategate():
    sch = Cell("dac_plategate")
    sch.text("dac_plategate: br and bg of one bit whose phase-3 level is 0; one copy drives bit 5's switch gates")
    sch.text("br = A and d from the rail a. bg = en and not br from the rail e, which is high in both states and low between them.")
    for port in ("d", "db", "a", "e", "z"):
        sch.port(port, "in")
    sch.port("br", "out")
    sch.port("bg", "out")
    sch.port("vdds")
    sch.port("vss")
    sch.nmos("MNA", "brn", "d", "a", w="1u", note="passes the rail a while d is high")
    sch.pmos("MPA", "brn", "db", "a", b="vdds", w="2u")
    sch.nmos("MNB", "brn", "db", "vss", w="1u", note="holds br low while d is low")
    sch.cmim("Cbrn", "brn", "vss", w="5u", l="5u", note="keeps the edges of d and bg off br while d moves")
    sch.rppd("Rbr", "brn", "br", l="60u", note="sets the br edge near 1.3 ns into bit 5's switch gates, rppd 0.5 by 60u")
    sch.pmos("MPE", "bgn", "brn", "e", b="vdds", w="2u",
             note="bg from the rail e; e rises after br and falls before it, so bg never pulses while br moves")
    sch.nmos("MNE", "bgn", "brn", "vss", w="1u")
    sch.nmos("MNZ", "bgn", "z", "vss", w="1.5u", note="pulls bg fully low between the two states")
    sch.cmim("Cbgn", "bgn", "vss", w="4u", l="4u", note="keeps the br edge off bg while no device holds it")
    sch.rppd("Rbg", "bgn", "bg", l="50u", note="sets the bg edge near 1.3 ns, rppd 0.5 by 50u")
    sch.cmim("Cbg", "bg", "vss", w="3.5u", l="3.5u", note="bg pad, about 19 fF, so the edge does not follow the small vss switch")
    return sch


def plategate_ofs():
    sch = Cell("dac_plategate_ofs")
    sch.text("dac_plategate_ofs: br and bg of one bit with a phase-3 level o; one copy drives bit 5's switch gates")
    sch.text("bg takes not d in the p1 state and not o in the p3 state through switches, and is pulled low between them.")
    sch.text("br = e and not bg, from the rail e as in dac_plategate.")
    for port in ("d", "o", "a", "ab", "c", "cb", "e", "z"):
        sch.port(port, "in")
    sch.port("br", "out")
    sch.port("bg", "out")
    sch.port("vdds")
    sch.port("vss")
    sch.inv("db", "db", "d", wn="0.5u", wp="1u", note="drives bg through the A switch, one per copy")
    sch.inv("ob", "ob", "o", wn="0.5u", wp="1u", note="drives bg through the C switch, one per copy")
    sch.tgate("ta", "bgn", "db", "a", "ab", wn="1u", wp="2u", note="p1 state: bg = not d")
    sch.tgate("tc", "bgn", "ob", "c", "cb", wn="1u", wp="2u", note="p3 state: bg = not o")
    sch.nmos("MNZ", "bgn", "z", "vss", w="3u", note="bg low between the states, quickly, as it is the gate turning off")
    sch.cmim("Cbgn", "bgn", "vss", w="4u", l="4u", note="keeps the edges of br off bg while no switch holds it")
    sch.rppd("Rbg", "bgn", "bg", l="50u", note="as in dac_plategate")
    sch.cmim("Cbg", "bg", "vss", w="3.5u", l="3.5u", note="bg pad, as in dac_plategate")
    sch.pmos("MPE", "brn", "bgn", "e", b="vdds", w="2u", note="br from the rail e, which rises after bg has settled")
    sch.nmos("MNE", "brn", "bgn", "vss", w="1u")
    sch.nmos("MNZ2", "brn", "z", "vss", w="2u", note="br low between the states")
    sch.rppd("Rbr", "brn", "br", l="80u", note="br edge near 1.3 ns into bit 5's switch gates, rppd 0.5 by 80u")
    return sch


def static_inverter(sch, name, out, inp, length, note):
    """an NMOS with a high-ohmic pull-up, for a static control that only drives gates"""
    sch.nmos(f"MN{name}", out, inp, "vss", w="0.5u", note=note)
    sch.rhigh(f"R{name}", "vdds", out, l=length, note=f"pull-up, rhigh 0.5 by {length}; draws current only while the control is high")


def refdriver():
    sch = Cell("dac_refdriver")
    sch.text("dac_refdriver: bottom-plate gates and bootstrapped switch gates, on vdds")
    sch.text("The plates take their phase-1 level in the A state and their phase-3 level in the C state, and both gates are low between.")
    sch.text("ph is p1e in normal operation and az, delayed, in calibration, exchanged by swap; az and swap are low outside calibration.")
    sch.text("A starts 2.5 ns after ph rises, C about 1.2 ns after ph falls, and either ends as soon as ph moves.")
    sch.text("The leaving feedback gate, gx and the joining one switch from one p3 edge through final stages of one kind.")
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
    for port in ("gt", "gx", "gfa", "gfb", "gfa_r", "gfb_r", "gaz", "gaz_b", "gvs", "gvh", "gx_b"):
        sch.port(port, "out")
    sch.port("vref")
    sch.port("vdds")
    sch.port("vss")

    # static controls
    static_inverter(sch, "cal", "cal_b", "cal", "37u", "cal complement, a gate load only")
    static_inverter(sch, "swap", "swap_b", "swap", "46u", "swap complement, a gate load only")
    for node in ("cal_b", "swap_b"):
        sch.cmim(f"C{node}", node, "vss", w="4u", l="4u", note="holds the weak node against the edges of the gates it drives")
    
    # az, exchanged by swap and delayed, so that the plates move well after S_AZ has opened
    sch.inv("az", "gaz_b", "az", wn="1u", wp="2u", note="gaz_b: az is low outside calibration, so not az is not (cal and az)")
    sch.tgate("azn", "azx", "az", "swap_b", "swap", note="az, or its complement with swap")
    sch.tgate("azs", "azx", "gaz_b", "swap", "swap_b")
    sch.rppd("Raz", "azx", "azd", l="30u", note="az delay, rppd 0.5 by 26u")
    sch.cmim("Caz", "azd", "vss", w="12u", l="12u", note="az delay, MIM 12u square")

    # ph: p1e (gt's enable, which is low in calibration) or the delayed az
    sch.nor("ph", "ph_b", ["azd", "gt_en"], wn="4u", wp="16u", note="ph = p1e and not cal, or az; strong, as it drives the fast side of the A delay")
    sch.inv("ph", "ph", "ph_b", wn="4u", wp="8u", note="strong, as it drives the fast side of the C delay")
    sch.cmim("Cph", "ph", "vss", w="4u", l="4u", note="keeps the gate edge of the C bypass off ph")

    # A and C: a slow RC edge one way and a bypass the other
    sch.rppd("RnA", "ph_b", "na", l="26u", note="A starts 2.5 ns after ph rises, once the code has settled, rppd 0.5 by 26u")
    sch.cmim("CnA", "na", "vss", w="12u", l="12u", note="A delay, MIM 12u square, large against the edges of e that couple in")
    sch.pmos("MPnA", "na", "gt_en", "ph_b", b="vdds", w="4u",
             note="bypass: A ends as soon as ph falls; its gate is ahead of ph_b, so it is off before na starts to fall")
    sch.rppd("RnC", "ph", "nc", l="21u", note="C starts about 1.5 ns after ph falls, the break before make, rppd 0.5 by 21u")
    sch.cmim("CnC", "nc", "vss", w="10u", l="10u", note="C delay, MIM 10u square")
    sch.pmos("MPnC", "nc", "ph_b", "ph", b="vdds", w="4u", note="bypass: C ends as soon as ph rises")
    sch.inv("A", "a", "na", wn="6u", wp="24u", note="A rail of the plate gates; a high threshold, so A leads e at both edges")
    sch.inv("Ab", "ab", "a", wn="8u", wp="16u", note="strong: the p1-state switches of 30 copies couple into it")
    sch.inv("C", "c", "nc", wn="8u", wp="32u", note="C, gates the p3-state switches of 30 copies")
    sch.inv("Cb", "cb", "c", wn="4u", wp="8u")
    sch.nand("e", "e", ["cb", "na"], wn="12u", wp="16u",
             note="e = A or C, the rail of the plate gates; its low threshold on na makes it rise after A and fall before it")
    sch.tgate("z", "z", "ab", "cb", "c", wn="4u", wp="8u", note="z: neither A nor C")
    sch.nmos("MNzl", "z", "c", "vss", w="1u")

    # plate gates
    for bit in list(range(6)) + ["x"]:
        sch.inv(f"d{bit}", f"d{bit}_b", "dx" if bit == "x" else f"d{bit}", wn="0.3u", wp="0.6u",
                note="d changes while the plate gate holds, so its complement must follow at once" if bit == 0 else "")
    for bit in list(range(6)) + ["x"]:
        d, db = ("dx", "dx_b") if bit == "x" else (f"d{bit}", f"d{bit}_b")
        sch.instance("dac_plategate", f"xp{bit}", {"d": d, "db": db, "a": "a", "e": "e", "z": "z", "br": f"br{bit}",
                                                   "bg": f"bg{bit}", "vdds": "vdds", "vss": "vss"}, m=1)
    for bit in OFS_BITS:
        sch.instance("dac_plategate_ofs", f"xp{bit}", {"d": f"d{bit}", "o": f"ofs{bit}", "a": "a", "ab": "ab", "c": "c",
                                                       "cb": "cb", "e": "e", "z": "z", "br": f"br{bit}", "bg": f"bg{bit}",
                                                       "vdds": "vdds", "vss": "vss"},
                     m=PLATE_COPIES[bit], note=f"{PLATE_COPIES[bit]} units for bit {bit}'s switch gates")
    for bit, side in BR_PAD.items():
        sch.cmim(f"Cbr{bit}", f"br{bit}", "vss", w=side, l=side, note=f"br{bit} pad to bit 5's load, so its edge is no faster")

    # feedback toggle: master open in p2, slave open in p3 with both sides written
    sch.tgate("tm", "m", "gfa_en", "p2", "p2_b", note="toggle master, open in p2")
    sch.cmim("Cm", "m", "vss", w="7u", l="7u", note="holds the master for 45 ns of leakage at ff_hot and against the inverter it drives")
    sch.inv("mb", "mb", "m", wn="6u", wp="12u", note="drives the final stages through the slave")
    sch.inv("mbb", "mbb", "mb", wn="6u", wp="12u")
    sch.tgate("sa", "xa", "mbb", "p3", "p3_b", wn="3.7u", wp="20u", note="toggle slave, open in p3; xa high while C_FA is idle")
    sch.tgate("sb", "xb", "mb", "p3", "p3_b", wn="3.7u", wp="20u")
    for node in ("xa", "xb"):
        sch.cmim(f"C{node}", node, "vss", w="10u", l="10u", note="holds the slave against the edges of the gates it drives")
        sch.cmim(f"Ck{node}", node, "p3", w="1.8u", l="1.8u",
                 note="as p3 ends, takes back the charge that the wider PMOS of the slave switch leaves on the node")

    # booster enables, each the bottom plate of its boosters
    sch.nor("gt", "gt_en", ["p1e_b", "cal"], wn=scaled("1u", 3), wp=scaled("4u", 3), note="gt = p1e and not cal")
    sch.inv("gaz", "gaz_en", "gaz_b", wn="2u", wp="4u", note="gaz = az")
    sch.nand("gvs", "gvs_en", ["p1e_b", "gaz_b"], wn="4u", wp="2u", note="gvs = p1e or az")
    sch.nand("gvh", "gvh_en", ["p2_b", "gaz_b"], wn="4u", wp="2u", note="gvh = p2 or az")
    for node in ("gvs_en_n0", "gvh_en_n0"):
        sch.cmim(f"C{node}", node, "vss", w="5u", l="5u", note="stack node, floats in calibration while az is high")
    gx_n, gx_p = scaled(FALL, 3), scaled(RISE, 3)
    sch.nmos("MNgx_a", "gx_en", "p3_b", "gx_en_na", w=gx_n,
             note="gx = p3, or in calibration not az and p1; pulled up through two PMOS, as the final stages of gfa and gfb")
    sch.nmos("MNgx_b", "gx_en_na", "cal_b", "vss", w=gx_n, note="cal_b next to vss, so the stack node is tied while p3 toggles")
    sch.nmos("MNgx_c", "gx_en", "p1", "gx_en_nc", w="1u", note="az and p1 only matter in calibration, small")
    sch.nmos("MNgx_d", "gx_en_nc", "az", "vss", w="1u")
    sch.cmim("Cgx", "gx_en_nc", "vss", w="5u", l="5u", note="the stack node floats while az is low; this keeps the p1 edges off it")
    sch.pmos("MPgx_a", "gx_en_p", "p3_b", "vdds", b="vdds", w=gx_p)
    sch.pmos("MPgx_b", "gx_en_p", "cal_b", "vdds", b="vdds", w="2u", note="calibration only, small, so its edges stay off cal_b")
    sch.pmos("MPgx_c", "gx_en", "p1", "gx_en_p", b="vdds", w="7u", note="narrower than the NOR stages, so gx does not lead")
    sch.pmos("MPgx_d", "gx_en", "az", "gx_en_p", b="vdds", w="2u", note="calibration only")
    sch.inv("gxb", "gx_b_en", "gx_en", wn="2u", wp="4u", note="gx_b = not gx")
    sch.nor("gfa", "gfa_en", ["xa", "cal"], wn=scaled(FALL, 6), wp=scaled(RISE, 6), note="gfa = C_FA active and not cal")
    sch.nor("gfb", "gfb_en", ["xb", "cal"], wn=scaled(FALL, 6), wp=scaled(RISE, 6))
    sch.oai21("gfar", "gfa_r_en", "xb", "p1_b", "cal_b", wn="1u", wp="2u",
              note="gfa_r = p1 while C_FA is idle, or cal")
    sch.oai21("gfbr", "gfb_r_en", "xa", "p1_b", "cal_b", wn="1u", wp="2u")
    # stack nodes that float while a series device is off, held against the edges that couple in
    for node, side in (("gfa_r_en_p", "5u"), ("gfb_r_en_p", "5u"), ("gfa_r_en_n", "4u"), ("gfb_r_en_n", "4u"),
                       ("gfa_en_p0", "8u"), ("gfb_en_p0", "8u"), ("gt_en_p0", "8u")):
        sch.cmim(f"C{node}", node, "vss", w=side, l=side, note=f"stack node, MIM {side} square")
    for gate, copies in BOOSTERS.items():
        sch.instance("dac_booster", f"xb_{gate}", {"en": f"{gate}_en", "g": gate, "vref": "vref", "vdds": "vdds", "vss": "vss"},
                     m=copies)
    return sch


def main(argv):
    cells = {"dac_clockgen": clockgen, "dac_booster": booster, "dac_plategate": plategate,
             "dac_plategate_ofs": plategate_ofs, "dac_refdriver": refdriver}
    leaves = ("dac_booster", "dac_plategate", "dac_plategate_ofs")
    for name in leaves:
        sch = cells[name]()
        sch.write_symbol(os.path.join(FOLDER, f"{name}.sym"))
    for name, build in cells.items():
        build().write(os.path.join(FOLDER, f"{name}.sch"))


if __name__ == "__main__":
    main(sys.argv[1:])
