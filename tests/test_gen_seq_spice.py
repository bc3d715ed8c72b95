import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "gen_seq_spice.py")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_seq_spice  # noqa: E402
sys.path.pop(0)

# a kit with unusual pin orders, so that the order can only come from this file
KIT = """\
* test kit
.subckt sky130_fd_sc_hd__nand2_1 Y A B VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

NETLIST = """\
// gate netlist
module seq (clk, rst_n, d, q, tied);
 input clk;
 input rst_n;
 input [1:0] d;
 output q;
 output tied;

 wire n1;
 wire \\state.q ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(d[1]), .B(1'b1), .Y(n1));
 sky130_fd_sc_hd__dfrtp_1 \\state.reg  (.CLK(clk),
    .D(n1),
    .Q(\\state.q ),
    .RESET_B(rst_n));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 assign q = \\state.q ;
 assign tied = 1'b0;
endmodule
"""

EXPECTED = [
    "* seq: 3 kit cells from seq.v",
    ".subckt seq clk rst_n d1 d0 q tied vpwr vgnd",
    "vtie0 vgnd tied 0",
    "x_1_ n1 d1 vpwr vgnd vgnd vpwr vpwr sky130_fd_sc_hd__nand2_1",
    "xstate_reg clk n1 rst_n vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1",
    "xTAP_0 vgnd vpwr sky130_fd_sc_hd__tapvpwrvgnd_1",
    ".ends seq",
]


def write(tmp_path, netlist=NETLIST, kit=KIT):
    (tmp_path / "kit.spice").write_text(kit)
    (tmp_path / "seq.v").write_text(netlist)
    return str(tmp_path / "seq.v"), str(tmp_path / "kit.spice")


def run(tmp_path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "seq.v"), str(tmp_path / "out.sp"),
                           "--kit", str(tmp_path / "kit.spice"), *extra],
                          capture_output=True, text=True)


def test_known_netlist(tmp_path):
    write(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.sp").read_text().splitlines() == EXPECTED


def test_port_order_option(tmp_path):
    write(tmp_path)
    result = run(tmp_path, "--ports", "d q tied clk rst_n")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.sp").read_text().splitlines()[1] == ".subckt seq d1 d0 q tied clk rst_n vpwr vgnd"
    assert run(tmp_path, "--ports", "d q clk rst_n").returncode == 1


def test_bus_to_bus_assign_keeps_bit_order(tmp_path):
    netlist = NETLIST.replace(" wire n1;", " wire n1;\n wire [1:0] w;").replace(
        "assign tied = 1'b0;", "assign tied = 1'b0;\n assign w = {d[0], d[1]};").replace(
        ".A(d[1])", ".A(w[1])")
    netlist_path, kit = write(tmp_path, netlist)
    lines = gen_seq_spice.generate(netlist_path, kit)
    # w[1] is d[0] after the swap
    assert "x_1_ n1 d0 vpwr vgnd vgnd vpwr vpwr sky130_fd_sc_hd__nand2_1" in lines


def test_kit_port_order_from_kit_file():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    cells = gen_seq_spice.read_kit(os.path.join(pdk_root, gen_seq_spice.KIT_SPICE))
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert cells["sky130_fd_sc_hd__dlclkp_1"] == ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
    assert cells["sky130_fd_sc_hd__decap_4"] == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("change, message", [
    (("sky130_fd_sc_hd__nand2_1 _1_", "sky130_fd_sc_hd__nand9_1 _1_"), "no subcircuit in the kit"),
    (("assign q", "always @(posedge clk) q"), "unparsed"),
    ((".B(1'b1)", ".C(1'b1)"), "has no pin C"),
    ((".A(d[1])", ".A(d)"), "takes 2 bits"),
    ((".A(d[1])", ".A(d[2])"), "outside its range"),
    ((".A(d[1])", ".A(x)"), "not declared"),
    ((".B(1'b1)", ".B(1'bx)"), "x or z"),
    (("assign tied = 1'b0;", "assign tied = 2'b00;"), "2 bits to 1"),
    (("wire n1;", "wire n1 ~;"), "unparsed text"),
    (("endmodule", ""), "no endmodule"),
    ((" wire n1;", " wire n1;\n wire N1;"), "both become node"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    old, new = change
    assert old in NETLIST
    write(tmp_path, NETLIST.replace(old, new))
    result = run(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out.sp").exists()


def test_missing_inputs_fail(tmp_path):
    write(tmp_path)
    os.remove(tmp_path / "kit.spice")
    result = run(tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr
    write(tmp_path)
    os.remove(tmp_path / "seq.v")
    result = run(tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr
    write(tmp_path, kit="* no cells\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "no subcircuits" in result.stderr
