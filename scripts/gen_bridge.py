#!/usr/bin/env python3
"""Write circuits/dilstim_bridge.sp: level shifters, electrode switches and vddl detector."""

import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "circuits" / "dilstim_bridge.sp"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

PORTS = ("bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en vh_ok_h clk_ok_h b0_h b1_h b2_h\n"
         "+ b3_h b4_h en_h en_hb vddl_ok nsink pin pout elec ret vddh vddl vss")

# shifters: name, input pin, state forced while vddl is low, true output,
# complement output (or None), final inverter strength of each, and the load
# those strengths were scaled to
SHIFTERS = [
    ("b0", "bit0", "low", "b0_h", None, 1, 0, "0.16 pF"),
    ("b1", "bit1", "low", "b1_h", None, 1.5, 0, "0.22 pF"),
    ("b2", "bit2", "low", "b2_h", None, 2.5, 0, "0.4 pF"),
    ("b3", "bit3", "low", "b3_h", None, 4.5, 0, "0.7 pF"),
    ("b4", "bit4", "low", "b4_h", None, 8, 0, "1.3 pF"),
    ("cath", "cath", "low", "cath_h", None, 1, 0, "S_cath gate, 0.1 pF"),
    ("anin", "anin", "low", "anin_h", None, 1, 0, "S_anin gate, 0.1 pF"),
    ("anout", "anout", "low", "anout_h", "anout_hb", 1, 2, "S_anout gate, 0.25 pF"),
    ("shrt", "shrt", "high", "shrt_h", "shrt_hb", 3, 3, "S_short gates, 0.45 pF each"),
    ("en", "en", "low", "en_h", "en_hb", 1, 1, "power-down gates, 0.15 pF each"),
]

# latch devices and the input inverter (see shifter())
LATCH_N = (6.4, 0.5)
LATCH_P = (0.42, 4)
NFET_LOW = "sky130_fd_pr__nfet_01v8"
PFET_LOW = "sky130_fd_pr__pfet_01v8"

DETECTOR_STACK = 8

DUMP_WIDTH = 20
DUMP_DELAY_LENGTH = 3


def device(name, drain, gate, source, bulk, model, width, length):
    """One transistor with unshared diffusion areas."""
    return [f"x{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"]


def inverter(name, output, node_in, supply, strength):
    """Inverter on supply; strength 1 is N 1/0.5 with P 2.5/0.5."""
    return (device(f"{name}_n", output, node_in, "vss", "vss", NFET, strength, 0.5)
            + device(f"{name}_p", output, node_in, supply, supply, PFET, 2.5 * strength, 0.5))


def shifter(name, pin, forced, true_out, comp_out, strength, comp_strength, load):
    lines = [f"* {pin}, {load}"]
    inb, x, y, yb = f"{name}_inb", f"{name}_x", f"{name}_y", f"{name}_yb"
    lines += device(f"{name}_in_n", inb, pin, "vss", "vss", NFET_LOW, 0.42, 0.15)
    lines += device(f"{name}_in_p", inb, pin, "vddl", "vddl", PFET_LOW, 1, 0.25)
    lines += device(f"{name}_m1", x, pin, "vss", "vss", NFET, *LATCH_N)
    lines += device(f"{name}_m2", y, inb, "vss", "vss", NFET, *LATCH_N)
    lines += device(f"{name}_p1", x, y, "vddh", "vddh", PFET, *LATCH_P)
    lines += device(f"{name}_p2", y, x, "vddh", "vddh", PFET, *LATCH_P)
    if forced == "low":
        lines += device(f"{name}_force", y, "force_h", "vss", "vss", NFET, 1, 0.5)
    else:
        lines += device(f"{name}_force", y, "ready_h", "vddh", "vddh", PFET, 2, 0.5)
    lines += inverter(f"{name}_buf1", yb, y, "vddh", 1)
    lines += inverter(f"{name}_buf2", true_out, yb, "vddh", strength)
    if comp_out:
        lines += inverter(f"{name}_buf3", comp_out, true_out, "vddh", comp_strength)
    for net in (x, y, yb):
        lines.append(f"cw_{net} {net} vss 2f")
    return lines


def detector():
    lines = ["* vddl detector"]
    lines.append("* trips at vddl 0.88 to 1.11 V with vddh 3.0 V and 1.21 to 1.44 V with vddh 5.0 V over")
    lines.append("* ss, ff, sf, fs at -20 and 85 C, at least 0.13 V above every shifter's lowest working")
    lines.append("* vddl and 0.18 V below 1.62 V (benches/trip.sp)")
    lines.append(f"* {DETECTOR_STACK} series P 0.42/20 hold the current from vddh with vddl up near 10 nA at 3.0 V")
    lines.append("* (0.2 uA at 5.0 V), and lift det fast enough that the switches open within 1.2 us")
    lines.append("* of vddl falling through 1.2 V at 0.3 V/us. A longer stack is slower in proportion")
    lines.append("* to its length squared, because its own gate capacitance loads det.")
    previous = "vddh"
    for index in range(DETECTOR_STACK):
        node = "det" if index == DETECTOR_STACK - 1 else f"det_s{index + 1}"
        lines += device(f"det_p{index + 1}", node, "vddl", previous, "vddh", PFET, 0.42, 20)
        previous = node
    lines.append("* long N puts the release at vddl 0.9 to 1.1 V with vddh 3.0 V and 1.3 to 1.45 V with")
    lines.append("* vddh 5.0 V, and a low-threshold first inverter follows det early")
    lines += device("det_n", "det", "vddl", "vss", "vss", NFET, 0.42, 20)
    lines.append("* 50 fF from vddh holds det up through a fast vddh ramp, which the stack is too")
    lines.append("* weak to follow, so the shifters are forced from the start of a power-up.")
    lines.append("* 200 fF did as well but slowed the detector by 2 us when vddl collapses")
    lines.append("xdet_c vddh det sky130_fd_pr__cap_mim_m3_1 w=5 l=5")
    lines += device("det_inv1_n", "det_b", "det", "vss", "vss", NFET, 2, 0.5)
    lines += device("det_inv1_p", "det_b", "det", "vddh", "vddh", PFET, 0.42, 2)
    lines += inverter("det_inv2", "off_h", "det_b", "vddh", 1)
    lines += inverter("det_inv3", "off_hb", "off_h", "vddh", 1)
    for net in ("det", "det_b"):
        lines.append(f"cw_{net} {net} vss 2f")
    for net in ("off_h", "off_hb"):
        lines.append(f"cw_{net} {net} vss 20f")
    return lines


def ready():
    lines = ["* ready_h: vddl, vddh and the clock all good"]
    lines.append("* active high, so that it reads 0 with vddh absent, when every node of this domain is at 0")
    lines += nand3("ready_nand", "force_h", ("off_hb", "vh_ok_h", "clk_ok_h"), "ready_mid")
    lines += inverter("ready_inv", "ready_h", "force_h", "vddh", 1)
    lines.append("* vddl_ok, a non-inverting copy on vddl. The first inverter's weak N against a wide P")
    lines.append("* keeps its threshold above 1 V, so a ready_h left floating on a partly powered vddh")
    lines.append("* reads as low. Its gate sees vddh, the second one's only vddl")
    lines += device("ok_in_n", "ok_b", "ready_h", "vss", "vss", NFET, 0.42, 1)
    lines += device("ok_in_p", "ok_b", "ready_h", "vddl", "vddl", PFET, 2, 0.5)
    lines += device("ok_out_n", "vddl_ok", "ok_b", "vss", "vss", NFET_LOW, 0.42, 0.15)
    lines += device("ok_out_p", "vddl_ok", "ok_b", "vddl", "vddl", PFET_LOW, 1, 0.25)
    for net in ("ready_mid1", "ready_mid2", "ok_b"):
        lines.append(f"cw_{net} {net} vss 2f")
    for net in ("force_h", "ready_h"):
        lines.append(f"cw_{net} {net} vss 20f")
    return lines


def switches():
    lines = ["* electrode switches, sized at ss_cold and vddh 3.0 V"]
    lines.append("* S_cath: 22 mV at 310 uA with elec at 0.7 V (28 mV at ff_hot)")
    lines += device("s_cath", "elec", "cath_h", "nsink", "vss", NFET, 40, 0.5)
    lines.append("* S_anin: as S_cath, so nsink sees one switch in either phase")
    lines += device("s_anin", "pin", "anin_h", "nsink", "vss", NFET, 40, 0.5)
    lines.append("* S_anout: 28 mV at 310 uA with elec at vddh - 0.7 V (30 mV at ff_hot)")
    lines += device("s_anout", "elec", "anout_hb", "pout", "vddh", PFET, 120, 0.5)
    lines.append("* S_short: 44 ohm with elec and ret at vddh/2, 12 ohm at 5.0 V, so the short adds")
    lines.append("* under 5% to the 100 us of the bench load")
    lines += device("s_short_n", "elec", "shrt_h", "ret", "vss", NFET, 200, 0.5)
    lines += device("s_short_p", "elec", "shrt_hb", "ret", "vddh", PFET, 200, 0.5)
    for net in ("cath_h", "anin_h", "anout_h", "anout_hb", "shrt_h", "shrt_hb"):
        lines.append(f"cw_{net} {net} vss 20f")
    lines.append("")
    lines += dump()
    return lines


def dump():
    lines = ["* pout dump to ret in PRE, while the mirror runs with S_anout open"]
    lines.append("* pout then waits near the electrode's voltage, not at vddh, so S_anout closes")
    lines.append("* without moving the charge of pout and the output cascodes into elec")
    lines.append("* long inverters delay the dump's release past S_anout's turn-on, which comes")
    lines.append("* only near the bottom of anout_hb's fall with pout at mid-rail. At L 3 both")
    lines.append("* conduct together for 2.2 ns (ff_hot, 5.0 V) to 3.5 ns (ss_cold, 3.0 V)")
    lines += device("dump_delay1_n", "anout_late_b", "anout_hb", "vss", "vss", NFET, 0.42, DUMP_DELAY_LENGTH)
    lines += device("dump_delay1_p", "anout_late_b", "anout_hb", "vddh", "vddh", PFET, 1, DUMP_DELAY_LENGTH)
    lines += device("dump_delay2_n", "anout_late", "anout_late_b", "vss", "vss", NFET, 0.42, DUMP_DELAY_LENGTH)
    lines += device("dump_delay2_p", "anout_late", "anout_late_b", "vddh", "vddh", PFET, 1, DUMP_DELAY_LENGTH)
    lines.append("* armed by S_cath's gate and cleared by the short's, so the dump runs in PRE and")
    lines.append("* not in WARM: a mirror output that stops conducting at the cathodic edge kicks vcp")
    lines.append("* and vsref, and the cathodic current then settles in 1.3 us instead of 0.1 us")
    lines += nor2("dump_arm1", "after_cath", "shrt_h", "after_cath_b")
    lines += nor2("dump_arm2", "after_cath_b", "cath_h", "after_cath")
    lines.append("* dump_hb low in PRE only: anin_h high, armed, and S_anout open")
    lines += nand3("dump_nand", "dump_hb", ("anin_h", "after_cath", "anout_late"), "dump_mid")
    lines += inverter("dump_inv", "dump_h", "dump_hb", "vddh", 1)
    lines.append("* S_dump: 0.18 V at 310 uA (ss_cold, 3.0 V), small against the 1.5 V swing it removes")
    lines += device("s_dump_n", "pout", "dump_h", "ret", "vss", NFET, DUMP_WIDTH, 0.5)
    lines += device("s_dump_p", "pout", "dump_hb", "ret", "vddh", PFET, DUMP_WIDTH, 0.5)
    for net in ("anout_late_b", "anout_late", "after_cath", "after_cath_b", "dump_mid1", "dump_mid2"):
        lines.append(f"cw_{net} {net} vss 2f")
    for net in ("dump_h", "dump_hb"):
        lines.append(f"cw_{net} {net} vss 10f")
    return lines


def nand3(name, output, inputs, middle):
    """Three-input NAND on vddh, series N 3/0.5 (the first input nearest the output) with P 2.5/0.5."""
    lines = []
    nodes = [output, f"{middle}1", f"{middle}2", "vss"]
    for index, node in enumerate(inputs):
        lines += device(f"{name}_n{index + 1}", nodes[index], node, nodes[index + 1], "vss", NFET, 3, 0.5)
    for index, node in enumerate(inputs):
        lines += device(f"{name}_p{index + 1}", output, node, "vddh", "vddh", PFET, 2.5, 0.5)
    return lines


def nor2(name, output, first, second):
    """Two-input NOR on vddh, N 1/0.5 with series P 2.5/0.5."""
    middle = f"{name}_mid"
    return (device(f"{name}_n1", output, first, "vss", "vss", NFET, 1, 0.5)
            + device(f"{name}_n2", output, second, "vss", "vss", NFET, 1, 0.5)
            + device(f"{name}_p1", middle, first, "vddh", "vddh", PFET, 2.5, 0.5)
            + device(f"{name}_p2", output, second, middle, "vddh", PFET, 2.5, 0.5))


def netlist():
    lines = ["* dilstim_bridge",
             f"* generated by scripts/{Path(__file__).name}, do not edit by hand",
             f".subckt dilstim_bridge {PORTS}",
             "",
             "* level shifters, input inverters on vddl",
             "* N 6.4/0.5 pull-downs against P 0.42/4 cross-coupled loads flip within 1 us down to",
             "* vddl 0.97 V at fs -20 C (0.91 V at ss -20 C, 0.58 V at sf 85 C), at vddh 3.0 and",
             "* 5.0 V alike, so they work below the vddl detector's trip at every corner (review",
             "* case R12: with N 3.2/0.5 against P 1/0.5 they stopped at 1.24 to 1.27 V, above it)",
             "* the input inverters are 1.8 V devices on vddl: a 5 V PMOS there (|VT| 1.05 V at",
             "* sf -20 C) could not lift inb below vddl 0.92 V. Their P is 0.25 um long: at",
             "* 0.15 um it leaks 57 nA at ff 85 C",
             "* y carries the state: force_h forces it, and every output is taken from it",
             "* final inverters scale with their loads, 1 pF per 16 DAC units and the switch gates",
             ""]
    for entry in SHIFTERS:
        lines += shifter(*entry)
        lines.append("")
    lines += detector()
    lines.append("")
    lines += ready()
    lines.append("")
    lines += switches()
    lines.append(".ends dilstim_bridge")
    return "\n".join(lines) + "\n"


def main():
    text = netlist()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        if OUTPUT.read_text() != text:
            print(f"{OUTPUT} is out of date", file=sys.stderr)
            return 1
        return 0
    OUTPUT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
