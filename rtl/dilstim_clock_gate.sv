`timescale 1ns / 1ns

module dilstim_clock_gate (
  input  logic clk,
  input  logic en,
  output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  // latch open while clk is low, as in the kit's cell
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
`endif

endmodule
