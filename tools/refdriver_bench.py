#!/usr/bin/env python3
"""Write benches/refdriver_blk.sp: dac_refdriver driven by dac_clockgen into the array's switches."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 50
CLK0 = 4
BITS = list(range(10)) + ["x"]
KEYS = [str(bit) for bit in BITS]

# codes of the normal periods 1 to 5 (period 0 is code 0), then two votes of calibration
CODES = [0, 1023, 0, 341, 682, 512]
CAL_FROM = 6
CAL_CODE = 0b0111111111
AZ = {6, 9}
SWAP_FROM = 9
OFS = {6: 0, 7: 0, 8: 0, 9: 1}
PERIODS = 12
P1_SAMPLE = 12
P3_SAMPLE = 32
LEVEL_SAMPLE = 40
CAL_SAMPLE = 20


def clk_rise(period):
    return CLK0 + PERIOD * period


def code(period):
    return CODES[period] if period < CAL_FROM else CAL_CODE


def dx(period):
    return 1 if period in (1,) or period >= CAL_FROM else 0


def bit_level(period, bit):
    return dx(period) if bit == "x" else (code(period) >> bit) & 1


def ofs(bit):
    return OFS.get(bit, 0) if bit != "x" else 0


def pwl(values):
    """one value per period, changing 1 ns after the clk rise with a 200 ps edge"""
    points = [f"0 {{{values[0]}*vdds}}"]
    for period in range(1, PERIODS):
        if values[period] != values[period - 1]:
            t = clk_rise(period) + 1
            points.append(f"{t}n {{{values[period - 1]}*vdds}} {t + 0.2:g}n {{{values[period]}*vdds}}")
    return "pwl(" + " ".join(points) + ")"


def plate_phase1(period, bit):
    cal = period >= CAL_FROM
    swap = period >= SWAP_FROM
    if not cal:
        return True
    return (period in AZ) != swap


def expected_level(period, bit, sample):
    """br level (1 = plate on vref) at a sample time inside the period"""
    if period < CAL_FROM:
        phase1 = sample == "p1"
    else:
        phase1 = plate_phase1(period, bit)
    return bit_level(period, bit) if phase1 else ofs(bit)


def widths(bit):
    """array switch sizes in um, scaled by bit from bit 9's transmission gate"""
    scale = 2 ** ((9 if bit == "x" else bit) - 9) if bit != "x" else 2 ** -9
    return max(0.15, 77 * scale), max(0.15, 16 * scale), max(0.15, 2 * scale)


def main():
    out = []
    w = out.append
    w("* refdriver_blk: dac_refdriver driven by dac_clockgen into the array's plate switches, through codes and calibration votes")
    w("")
    w("* reltol stays at 1e-3, which keeps this run near a minute a corner")
    w(".option method=gear")
    w(f".param period={PERIOD}n")
    w("")
    w("* supplies through 0.5 ohm and 1 nH, vref through 50 ohm into the macro decoupling")
    w("vclkgen sup_c 0 pwl(0 0 2n {vdds})")
    w("rclkgen sup_c sup_cl 0.5")
    w("lclkgen sup_cl vdds_c 1n")
    w("vdrv sup_d 0 pwl(0 0 2n {vdds})")
    w("rdrv sup_d sup_dl 0.5")
    w("ldrv sup_dl vdds 1n")
    w("vref_src vref_s 0 0.6")
    w("rref vref_s vref 50")
    w("xdecap vref vdds vdds vss dac_decap")
    w("vgnd vss 0 0")
    w("")
    w("* clk through 50 ohm with 100 ps edges")
    w(f"vclk clk_src vss pulse(0 {{vdds}} {CLK0}n 100p 100p {{0.5*period-100p}} {{period}})")
    w("rclk clk_src clk 50")
    w("xclk clk p1 p1_b p1e p1e_b p2 p2_b p3 p3_b vdds_c vss dac_clockgen")
    w("")
    w("* codes and controls through 100 ohm with 200 ps edges, 1 ns after the clk rise")
    for bit in range(10):
        w(f"vd{bit} d{bit}_src vss {pwl([(code(p) >> bit) & 1 for p in range(PERIODS)])}")
        w(f"rd{bit} d{bit}_src d{bit} 100")
    w(f"vdx dx_src vss {pwl([dx(p) for p in range(PERIODS)])}")
    w("rdx dx_src dx 100")
    for bit, value in OFS.items():
        w(f"vofs{bit} ofs{bit}_src vss pwl(0 {{{value}*vdds}})")
        w(f"rofs{bit} ofs{bit}_src ofs{bit} 100")
    w(f"vswap swap_src vss {pwl([int(p >= SWAP_FROM) for p in range(PERIODS)])}")
    w("rswap swap_src swap 100")
    w(f"vcal cal_src vss {pwl([int(p >= CAL_FROM) for p in range(PERIODS)])}")
    w("rcal cal_src cal 100")
    w(f"vaz az_src vss {pwl([int(p in AZ) for p in range(PERIODS)])}")
    w("raz az_src az 100")
    w("")
    ports = ("p1 p1_b p1e p1e_b p2 p2_b p3 p3_b " + " ".join(f"d{b}" for b in range(10)) + " dx ofs6 ofs7 ofs8 ofs9 swap cal az "
             + " ".join(f"br{k}" for k in KEYS) + " " + " ".join(f"bg{k}" for k in KEYS)
             + " gt gx gfa gfb gfa_b gfb_b gfa_r gfb_r gaz gaz_b gvs gvh gx_b vref vdds vss")
    w(f"xdrv {ports} dac_refdriver")
    w("")
    w("* the array's plate switches: a transmission gate to vref (NMOS at L = 0.5 um on br, PMOS at L = 0.25 um through")
    w("* a local inverter) and an NMOS to vss on bg, 77, 77 and 16 um for bit 9 and scaled by bit, into the bit's capacitor")
    for bit in BITS:
        k = str(bit)
        wn, wg, wi = widths(bit)
        units = 1 if bit == "x" else 2 ** bit
        w(f"xsn{k} b{k} br{k} vref vss sg13_lv_nmos w={wn:.3g}u l=0.5u ng={max(1, round(wn / 5))} m=1")
        w(f"xsp{k} b{k} brn{k} vref vref sg13_lv_pmos w={wn:.3g}u l=0.25u ng={max(1, round(wn / 5))} m=1")
        w(f"xsg{k} b{k} bg{k} vss vss sg13_lv_nmos w={wg:.3g}u l=0.13u ng={max(1, round(wg / 5))} m=1")
        w(f"xin{k} brn{k} br{k} vss vss sg13_lv_nmos w={wi:.3g}u l=0.13u ng=1 m=1")
        w(f"xip{k} brn{k} br{k} vdds vdds sg13_lv_pmos w={2 * wi:.3g}u l=0.13u ng=1 m=1")
        w(f"cb{k} b{k} vss {units * 6.3:.4g}f")
        w(f"cwr{k} br{k} vss 2f")
        w(f"cwg{k} bg{k} vss 2f")
    w("")
    w("* boosted gate loads: the array's own switches with their channels held at 0.6 V, because a falling gate")
    w("* carries the inversion charge down to the threshold and a rising one meets it only above; the buffer's are capacitors")
    w("vq q_src vss 0.6")
    w("rq q_src q 10")
    w("cq q vss 10p")
    for name, gate, width, fingers in (("st", "gt", 20, 4), ("sx", "gx", 20, 4), ("sxd", "gx_b", 10, 2),
                                       ("fax", "gfa", 20, 4), ("fbx", "gfb", 20, 4), ("farx", "gfa_r", 20, 4),
                                       ("faro", "gfa_r", 20, 4), ("fbrx", "gfb_r", 20, 4), ("fbro", "gfb_r", 20, 4)):
        w(f"xl{name} q {gate} q vss sg13_lv_nmos w={width}u l=0.13u ng={fingers} m=1")
    for gate in ("gfa", "gfb"):
        w(f"xr{gate}o {gate} {gate}_o vss rppd w=0.5u l=20u m=1 b=0")
        w(f"xl{gate}o q {gate}_o q vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1")
    w("* the PMOS halves of the out-side feedback switches, 60 um, on gfa_b and gfb_b")
    for gate in ("gfa_b", "gfb_b"):
        w(f"xl{gate}p q {gate} q vdds sg13_lv_pmos w=60u l=0.13u ng=12 m=1")
        w(f"cwire_{gate} {gate} vss 10f")
    for gate, load in (("gaz", 10), ("gaz_b", 10), ("gvs", 10), ("gvh", 10)):
        w(f"c{gate} {gate} vss {load}f")
    for gate in ("gt", "gx", "gfa", "gfb", "gfa_r", "gfb_r", "gx_b"):
        w(f"cwire_{gate} {gate} vss 10f")
    w("")
    end = clk_rise(PERIODS) - 2
    w(f".tran 0.1n {end}n uic")
    w("")
    measures = []
    m = measures.append

    def when(name, expr, value, edge, after):
        m(f".meas tran {name} when {expr}={value} {edge}=1 td={after:g}n")

    def find(name, expr, at):
        m(f".meas tran {name} find {expr} at={at:g}n")

    def let(name, expr):
        m(f".meas tran {name} param='{expr}'")

    # plate levels against the code, periods 1 to 11
    errors = []
    for period in range(1, PERIODS):
        # in calibration ph follows the stretched az, which ends about 6 ns into the clock
        first = P1_SAMPLE if period < CAL_FROM else CAL_SAMPLE
        for sample, offset in (("p1", first), ("p3", LEVEL_SAMPLE)):
            for k, bit in zip(KEYS, BITS):
                name = f"lv_{period}_{sample}_{k}"
                find(name, f"v(br{k})", clk_rise(period) + offset)
                expected = expected_level(period, bit, sample)
                errors.append(f"abs(({name} > 0.5*vdds) - {expected})")
                name = f"lg_{period}_{sample}_{k}"
                find(name, f"v(bg{k})", clk_rise(period) + offset)
                errors.append(f"abs(({name} > 0.5*vdds) - {1 - expected})")
    chunks = [errors[i:i + 24] for i in range(0, len(errors), 24)]
    for index, chunk in enumerate(chunks):
        let(f"lerr{index}", " + ".join(chunk))
    let("level_errors", " + ".join(f"lerr{i}" for i in range(len(chunks))))

    # boosted gates against their logic
    gerrors = []
    for period in range(1, PERIODS):
        cal = period >= CAL_FROM
        az = period in AZ
        for sample, offset in (("p1", P1_SAMPLE), ("p3", P3_SAMPLE)):
            values = {}
            for gate in ("gt", "gx", "gaz", "gaz_b", "gvs", "gvh", "gx_b", "gfa", "gfb", "gfa_b", "gfb_b", "gfa_r", "gfb_r"):
                name = f"gv_{period}_{sample}_{gate}"
                find(name, f"v({gate})", clk_rise(period) + offset)
                values[gate] = f"({name} > 0.5*vdds)"
            p1 = sample == "p1"
            if not cal:
                expect = {"gt": int(p1), "gx": int(not p1), "gaz": 0, "gaz_b": 1, "gvs": int(p1), "gvh": 0, "gx_b": int(p1)}
            else:
                expect = {"gt": 0, "gx": int(not (az and p1)), "gaz": int(az), "gaz_b": int(not az),
                          "gvs": int(p1 or az), "gvh": int(az), "gx_b": int(az and p1)}
            for gate, value in expect.items():
                gerrors.append(f"abs({values[gate]} - {value})")
            if not cal:
                gerrors.append(f"abs({values['gfa']} + {values['gfb']} - 1)")
                gerrors.append(f"abs({values['gfa_b']} + {values['gfa']} - 1)")
                gerrors.append(f"abs({values['gfb_b']} + {values['gfb']} - 1)")
                gerrors.append(f"abs({values['gfa_r']} - {int(p1)}*{values['gfb']})")
                gerrors.append(f"abs({values['gfb_r']} - {int(p1)}*{values['gfa']})")
                if period > 1:
                    gerrors.append(f"(1 - abs({values['gfa']} - (gv_{period - 1}_{sample}_gfa > 0.5*vdds)))")
            else:
                gerrors += [f"{values['gfa']}", f"{values['gfb']}", f"abs({values['gfa_r']} - 1)", f"abs({values['gfb_r']} - 1)",
                            f"abs({values['gfa_b']} - 1)", f"abs({values['gfb_b']} - 1)"]
    chunks = [gerrors[i:i + 24] for i in range(0, len(gerrors), 24)]
    for index, chunk in enumerate(chunks):
        let(f"gerr{index}", " + ".join(chunk))
    let("gate_errors", " + ".join(f"gerr{i}" for i in range(len(chunks))))

    # hand-over at the start of p3, at 1.1 V, in two periods so that both capacitors leave once
    for period in (3, 4):
        start = clk_rise(period) + 18
        when(f"hx{period}", "v(gx)", 1.1, "rise", start)
        when(f"ha{period}", "v(gfa)", 1.1, "cross", start)
        when(f"hb{period}", "v(gfb)", 1.1, "cross", start)
        let(f"hand{period}", f"max(max(abs(ha{period} - hb{period}), abs(ha{period} - hx{period})), abs(hb{period} - hx{period}))")
        let(f"lead_a{period}", f"(ha{period} - hx{period})*1e12")
        let(f"lead_b{period}", f"(hb{period} - hx{period})*1e12")
    let(f"handover_skew_ps", f"max(hand3, hand4)*1e12")
    # the PMOS half of each out-side switch against its boosted x-side gate: gfa_b (gfb_b) should cross half
    # of vdds after gfa (gfb) crosses 1.1 V, on leaving and on joining
    for period in (3, 4):
        start = clk_rise(period) + 18
        for side in ("a", "b"):
            when(f"hp{side}{period}", f"v(gf{side}_b)", "{0.5*vdds}", "cross", start)
            let(f"plag_{side}{period}", f"(hp{side}{period} - h{side}{period})*1e12")
    let("pmos_lag_min_ps", "min(min(plag_a3, plag_b3), min(plag_a4, plag_b4))")
    let("pmos_lag_max_ps", "max(max(plag_a3, plag_b3), max(plag_a4, plag_b4))")

    # gx and its dummy
    for label, period, offset in (("n", 4, 30), ("c", 9, -2)):
        start = clk_rise(period) + offset
        when(f"gxf_{label}", "v(gx)", 1.1, "fall", start)
        when(f"gxbr_{label}", "v(gx_b)", 1.1, "rise", start)
        let(f"gxb_skew_{label}_ps", f"(gxbr_{label} - gxf_{label})*1e12")
        m(f".meas tran gxfall_{label} trig v(gx) val=1.3 fall=1 td={start:g}n targ v(gx) val=0.9 fall=1 td={start:g}n")
        m(f".meas tran gxbrise_{label} trig v(gx_b) val=0.9 rise=1 td={start:g}n targ v(gx_b) val=1.3 rise=1 td={start:g}n")
        let(f"gx_fall_{label}_ps", f"gxfall_{label}*1e12")
        let(f"gxb_rise_{label}_ps", f"gxbrise_{label}*1e12")
    start = clk_rise(4) + 18
    when("gxr_p3", "v(gx)", 1.1, "rise", start)
    when("gxbf_p3", "v(gx_b)", 1.1, "fall", start)
    let(f"gxb_skew_p3_ps", f"(gxbf_p3 - gxr_p3)*1e12")

    # boosted levels and droop
    find("gx_on", "v(gx)", clk_rise(4) + 27)
    find("gx_end", "v(gx)", clk_rise(4) + 39)
    find("gt_on", "v(gt)", clk_rise(4) + 3)
    find("gt_end", "v(gt)", clk_rise(4) + 14)
    m(f".meas tran gfa_hi max v(gfa) from={clk_rise(3)}n to={clk_rise(5)}n")
    m(f".meas tran gfb_hi max v(gfb) from={clk_rise(3)}n to={clk_rise(5)}n")
    m(f".meas tran gfar_hi max v(gfa_r) from={clk_rise(3)}n to={clk_rise(5)}n")
    m(f".meas tran gvs_hi max v(gvs) from={clk_rise(4)}n to={clk_rise(4) + 15}n")
    m(f".meas tran gvh_hi max v(gvh) from={clk_rise(4) + 17}n to={clk_rise(4) + 21}n")
    m(f".meas tran gxb_hi max v(gx_b) from={clk_rise(4)}n to={clk_rise(4) + 20}n")
    let(f"boost_min_v", f"min(min(min(gx_on, gt_on), min(min(gfa_hi, gfb_hi), gvs_hi)), min(min(gfar_hi, gvh_hi), gxb_hi))")
    let(f"boost_max_v", f"max(max(max(gx_on, gt_on), max(max(gfa_hi, gfb_hi), gvs_hi)), max(max(gfar_hi, gvh_hi), gxb_hi))")
    let(f"droop_gx_mv", f"(gx_on - gx_end)*1e3")
    let(f"droop_gt_mv", f"(gt_on - gt_end)*1e3")

    # plates at the start of p3: bits 0 to 8 and the dummy fall in period 1, bit 9 rises in period 2
    for period, keys in ((1, [k for k in KEYS if k != "9"]), (2, ["9"])):
        for k in keys:
            m(f".meas tran vb{k} find v(b{k}) when v(p3)={{vdds/2}} rise=1 td={clk_rise(period) + 15}n")
    settle = [f"abs(vb{k})" for k in KEYS if k != "9"] + ["abs(0.6 - vb9)"]
    let(f"plate_error_pct", f"100*max(" + ", max(".join(settle[:-1]) + ", " + settle[-1] + ")" * (len(settle) - 1) + "/0.6")
    let(f"plate9_error_pct", f"100*abs(0.6 - vb9)/0.6")
    m(f".meas tran vref9 find v(vref) when v(p3)={{vdds/2}} rise=1 td={clk_rise(2) + 15}n")
    let("plate9_vs_vref_pct", "100*abs(vref9 - vb9)/0.6")

    # plate-gate edges and break-before-make, both moves of each plate
    edges, gaps_03, gaps_10 = [], [], []
    moves = []
    for k in KEYS:
        period_off, period_on = (2, 2) if k == "9" else (1, 1)
        moves.append((k, period_off))
    for k, period in moves:
        rising_plate = k == "9"
        fall_start = clk_rise(period) + 14
        start_rise = clk_rise(period) - 1
        # at the p1e fall: the p1-state gate turns off, the p3-state gate turns on
        off, on = (f"bg{k}", f"br{k}") if rising_plate else (f"br{k}", f"bg{k}")
        for label, (gate_off, gate_on, start) in (("a", (off, on, fall_start)), ("b", (on, off, start_rise))):
            name = f"{k}{label}"
            m(f".meas tran ef_{name} trig v({gate_off}) val={{0.9*vdds}} fall=1 td={start:g}n targ v({gate_off}) val={{0.1*vdds}} fall=1 td={start:g}n")
            m(f".meas tran er_{name} trig v({gate_on}) val={{0.1*vdds}} rise=1 td={start:g}n targ v({gate_on}) val={{0.9*vdds}} rise=1 td={start:g}n")
            when(f"off03_{name}", f"v({gate_off})", 0.3, "fall", start)
            when(f"on03_{name}", f"v({gate_on})", 0.3, "rise", start)
            when(f"off10_{name}", f"v({gate_off})", "{0.1*vdds}", "fall", start)
            when(f"on10_{name}", f"v({gate_on})", "{0.1*vdds}", "rise", start)
            edges += [f"ef_{name}", f"er_{name}"]
            gaps_03.append(f"(on03_{name} - off03_{name})")
            gaps_10.append(f"(on10_{name} - off10_{name})")

    def fold(function, items):
        text = items[0]
        for item in items[1:]:
            text = f"{function}({text}, {item})"
        return text
    let(f"edge_min_ns", f"{fold('min', edges)}*1e9")
    let(f"edge_max_ns", f"{fold('max', edges)}*1e9")
    let(f"bbm_gap_03_min_ns", f"{fold('min', gaps_03)}*1e9")
    let(f"bbm_gap_10_min_ns", f"{fold('min', gaps_10)}*1e9")

    # calibration: plates move after gaz falls
    when("gaz_fall", "v(gaz)", 0.6, "fall", clk_rise(6) + 40)
    when("plate_move", "v(br0)", "{0.9*vdds}", "fall", clk_rise(6) + 40)
    let(f"cal_lag_ns", f"(plate_move - gaz_fall)*1e9")

    # supply currents over two normal periods
    m(f".meas tran idrv avg i(vdrv) from={clk_rise(3)}n to={clk_rise(5)}n")
    m(f".meas tran iclk avg i(vclkgen) from={clk_rise(3)}n to={clk_rise(5)}n")
    let(f"idd_refdriver_ua", f"-idrv*1e6")
    let(f"idd_clockgen_ua", f"-iclk*1e6")

    for line in measures:
        w(line)
    w("")
    w(".control")
    w("* the deck saves the MOSFET terminal nets that meas/stress.py finds in this run's own netlist,")
    w("* passed in a variable because a save inside a sourced script does not reach the circuit")
    w("shell rm -f stress_nets.cmd")
    w("shell python3 $ROOT/meas/stress.py run.sp cells.spice --saves stress_nets.cmd")
    w("source stress_nets.cmd")
    w("if $?stress_nets = 0")
    w("echo \"refdriver_blk: no list of MOSFET terminal nets, nothing simulated\"")
    w("quit 1")
    w("end")
    saved = ["p1", "p1e", "p2", "p3", "clk", "az"] + [f"b{k}" for k in KEYS] + [f"br{k}" for k in KEYS] + [f"bg{k}" for k in KEYS] \
        + ["gt", "gx", "gfa", "gfb", "gfa_b", "gfb_b", "gfa_r", "gfb_r", "gaz", "gaz_b", "gvs", "gvh", "gx_b"]
    w("save " + " ".join(f"v({net})" for net in saved) + " i(vdrv) i(vclkgen) $stress_nets")
    w("run")
    w("write stress.raw")
    w("* batch mode would run the transient a second time after this block")
    w("quit")
    w("")
    w(".endc")
    w("")
    w(".end")
    with open(os.path.join(ROOT, "benches", "refdriver_blk.sp"), "w") as handle:
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
