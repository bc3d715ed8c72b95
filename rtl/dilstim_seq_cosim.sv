`timescale 1ns / 1ns

// ngspice d_cosim wrapper. The instance lists the nodes MSB first, filling the
// ports in the order declared here. The Icarus shim carries at most 32 bits a
// port, so the clock has a port of its own.
module dilstim_seq_cosim #(
  parameter int unsigned WakeCycles = 1024
) (
  input  logic [31:0] pins_in,
  input  logic        clk_in,
  output logic [8:0]  pins_out
);

  dilstim_seq #(.WakeCycles(WakeCycles)) seq (
    .tsh     (pins_in[31:24]),
    .tgap    (pins_in[23:16]),
    .tph     (pins_in[15:8]),
    .code    (pins_in[7:3]),
    .vddl_ok (pins_in[2]),
    .start   (pins_in[1]),
    .en      (pins_in[0]),
    .clk     (clk_in),
    .shrt    (pins_out[8]),
    .anout   (pins_out[7]),
    .anin    (pins_out[6]),
    .cath    (pins_out[5]),
    .bit_on  (pins_out[4:0])
  );

endmodule
