#!/usr/bin/env python3
"""Write circuits/dilstim_vhdet.sp: the vddh detector, its resistor chains and PNP array typed out."""

import re
import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent.parent / "circuits" / "dilstim_vhdet.sp"

RESISTOR = "sky130_fd_pr__res_high_po_0p35"
UNIT_LENGTH = 53
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"


def chain(name, first, last, count):
    """count like 60 kohm units in series from first to last."""
    lines = []
    previous = first
    for index in range(1, count + 1):
        node = last if index == count else f"{name}{index}"
        lines.append(f"x{name}{index} {previous} {node} vss {RESISTOR} l={UNIT_LENGTH}")
        previous = node
    return lines


def pnps(name, emitter, count):
    """count vertical PNPs in parallel, base and collector at vss."""
    return [f"x{name}_{index} vss vss {emitter} {PNP}" for index in range(1, count + 1)]


DIRECTIVES = {"chain": chain, "pnps": pnps}

# the hand-written netlist; each @ line stands for a regular run of devices
TEMPLATE = """.subckt dilstim_vhdet en vh_ok_h vddh vss

* en into the vddh domain
* the pull-up stack is gated by en itself: strongly on in standby, and in the
* subthreshold or weakly on while en is high (0.3 uA at 5.0 V, ff_hot), so no vddl is needed
xen_n en_hb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p1 en_s1 en vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p2 en_s2 en en_s1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p3 en_s3 en en_s2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p4 en_hb en en_s3 vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_inv_n en_h en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_h en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
* two 0.42/20 in series, gated by en, set the unit current without the external reference
xbias_n1 vbp en bias_s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n2 bias_s1 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_p vbp vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider and bandgap core
* every resistor is a 60 kohm unit of 0.35 um high_po (x2 is the top of r1).
* The branch tops x1 and x2 cross where I*r1 = VT*ln(96), a PTAT current, so the trip is
* (1 + rtop/rbot)*(VBE + r2*I) + 2*rtop*I: a bandgap voltage scaled by resistor ratios.
* Without en every branch is open, and there is no state other than the one wanted
xcore_sw core_top en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* trims the trip by 1.8 mV per um
xcore_trim core_top rtop0 vss sky130_fd_pr__res_high_po_0p35 l=36
* rtop, 20 units
@chain("rtop", "rtop0", "tap", 20)
* rbot, 16 units
@chain("rbot", "tap", "hys", 16)
* shorted while bad, which lifts the release by 24 to 30 mV over the trip
xhys_r hys vss vss sky130_fd_pr__res_high_po_0p35 l=20
xhys_sw hys bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* r2, 11 units each, and r1, 7 units
@chain("r2a", "tap", "x1", 11)
@chain("r2b", "tap", "x2", 11)
@chain("r1", "x2", "e2", 7)
* 1 and 96 vertical pnp, collector and base at vss. The 118 mV of delta VBE makes
* x2 - x1 change by about 60 mV for each volt of vddh (33 mV at 1 and 8), so input offset
* counts 16 times in the trip. q1 alone adds 0.43 mV of that offset (the kit's Is mismatch)
xq1 vss vss x1 sky130_fd_pr__pnp_05v5_W0p68L0p68
@pnps("q2", "e2", 96)
* 0.8 pF slows x1 towards the time constant of x2, which sits behind r1 and 1 pF of
* pair gates. Without it a falling vddh first lifts x2 - x1, and the fall takes 50 ns longer
xcx1 x1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* comparator
* the offset is what spreads the trip. Each input is two 40/6 (480 um2, 0.8 mV of VT
* mismatch), drawn in four fingers with the drain strips shared to halve the load on c1.
* At L 10 their gates loaded x1 and x2 so much that the fall took up to 1.1 us at ss_cold
* eight bias units, 2.2 uA: with less, c1 slews too slowly for the 1 us fall at ss_cold
xcmp_tail tail vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_in1 c1 x1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcmp_in2 c2 x2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcmp_in1_2 c1 x1 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcmp_in2_2 c2 x2 tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6 ad=5.8 as=8.7 pd=41.16 ps=61.74
* each load is two 4/16 in series (the models stop at L 20): 128 um2 at low gm/Id,
* so its mismatch counts at about a third. A higher overdrive would push c2 up against the
* tail at ff_hot, where only 0.22 V is left
xcmp_ld2a c2 c2 ld2_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ld2b ld2_mid c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ld1a c1 c2 ld1_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_ld1b ld1_mid c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* n2 at the loads' current density, so c3 flips with c1 at c2
xcmp_n2 c3 c1 n2_src vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* c3 can fall only once the mirror diode conducts and vbp is an NMOS threshold up, that is
* with vddh above 1.9 to 2.2 V. Below it the pnps barely conduct, x1 and x2 nearly meet,
* and without the lock the comparator read good near 0.9 V on a 1 V/ms ramp at ff_hot
xcmp_n2_en n2_src c2 n2_lock vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_n2_lock n2_lock vbp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_p2 c3 vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* standby: c1 low and c3 high, so the next wake starts from bad
xcmp_rst c1 en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmp_set c3 en_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decision and rising-edge filter
* 0.8 pF charged by a 1/6 from vbp delays the rise of vh_ok_h by 3 to 12 us, so a wrong
* good of up to 1 us while the core settles, after en rises or on a fast vddh ramp, never
* reaches the output. bad empties it at once
xinv1_n good c3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_p good c3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n bad good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p bad good vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_p filt vbp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_n filt bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflt_rst filt en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflt_c filt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xinv3_n filt_b filt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv3_p filt_b filt vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, forced low by en_hb
xout_n1 vh_ok_h filt_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n2 vh_ok_h en_hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p1 out_mid en_hb vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xout_p2 vh_ok_h filt_b out_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* estimated wire loads
cw_x1 x1 vss 2f
cw_x2 x2 vss 2f
cw_tail tail vss 2f
cw_c1 c1 vss 2f
cw_c2 c2 vss 2f
cw_c3 c3 vss 2f
cw_good good vss 2f
cw_bad bad vss 5f
cw_filt_b filt_b vss 2f
cw_en_hb en_hb vss 5f
cw_en_h en_h vss 2f
cw_vbp vbp vss 5f
.ends dilstim_vhdet"""


def netlist():
    lines = ["* dilstim_vhdet", f"* generated by scripts/{Path(__file__).name}, do not edit by hand"]
    for line in TEMPLATE.splitlines():
        match = re.fullmatch(r'@(\w+)\((.*)\)', line)
        if not match:
            lines.append(line)
            continue
        arguments = [field.strip() for field in match.group(2).split(",")]
        values = [int(field) if field.isdigit() else field.strip('"') for field in arguments]
        lines.extend(DIRECTIVES[match.group(1)](*values))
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
