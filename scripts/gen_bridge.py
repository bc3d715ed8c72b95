#!/usr/bin/env python3
"""Write circuits/dilstim_bridge.sp: level shifters, electrode switches and vddl detector."""

import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "circuits" / "dilstim_bridge.sp"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

PORTS = ("bit0 bit1 bit2 bit3 bit4 cath anin anout shrt en b0_h b1_h b2_h b3_h b4_h\n"
         "+ en_h en_hb vddl_ok nsink pin pout elec ret vddh vddl vss")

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

DETECTOR_STACK = 8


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
    lines += inverter(f"{name}_in", inb, pin, "vddl", 1)
    lines += device(f"{name}_m1", x, pin, "vss", "vss", NFET, 3.2, 0.5)
    lines += device(f"{name}_m2", y, inb, "vss", "vss", NFET, 3.2, 0.5)
    lines += device(f"{name}_p1", x, y, "vddh", "vddh", PFET, 1, 0.5)
    lines += device(f"{name}_p2", y, x, "vddh", "vddh", PFET, 1, 0.5)
    if forced == "low":
        lines += device(f"{name}_force", y, "off_h", "vss", "vss", NFET, 1, 0.5)
    else:
        lines += device(f"{name}_force", y, "off_hb", "vddh", "vddh", PFET, 2, 0.5)
    lines += inverter(f"{name}_buf1", yb, y, "vddh", 1)
    lines += inverter(f"{name}_buf2", true_out, yb, "vddh", strength)
    if comp_out:
        lines += inverter(f"{name}_buf3", comp_out, true_out, "vddh", comp_strength)
    for net in (x, y, yb):
        lines.append(f"cw_{net} {net} vss 2f")
    return lines


def detector():
    lines = ["* vddl detector"]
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
    lines.append("* vddl_ok on vddl, low while the detector holds the shifters")
    lines += device("ok_n", "vddl_ok", "off_h", "vss", "vss", NFET, 1, 0.5)
    lines += device("ok_p", "vddl_ok", "off_h", "vddl", "vddl", PFET, 2, 0.5)
    for net in ("det", "det_b"):
        lines.append(f"cw_{net} {net} vss 2f")
    for net in ("off_h", "off_hb"):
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
    return lines


def netlist():
    lines = ["* dilstim_bridge",
             f"* generated by scripts/{Path(__file__).name}, do not edit by hand",
             f".subckt dilstim_bridge {PORTS}",
             "",
             "* level shifters, input inverters on vddl",
             "* at -20 C, vddh 5.0 V and vddl 1.62 V the latch flips down to a pull-down to pull-up",
             "* W/L ratio of 1.6 at ss and 1.4 at fs (sf flips at 1.4 too), so N 3.2/0.5 against",
             "* P 1/0.5 gives twice the least",
             "* y carries the state: the detector forces it, and every output is taken from it",
             "* final inverters scale with their loads, 1 pF per 16 DAC units and the switch gates",
             ""]
    for entry in SHIFTERS:
        lines += shifter(*entry)
        lines.append("")
    lines += detector()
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
