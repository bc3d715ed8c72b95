`timescale 1ns / 1ps

// ngspice d_cosim wrapper with one input and one output vector, because
// vlnggen reorders ports. The instance lists each vector's nodes MSB first.
module dilstim_seq_cosim (
  input  logic [32:0] pins_in,
  output logic [8:0]  pins_out
);

  dilstim_seq seq (
    .tsh     (pins_in[32:25]),
    .tgap    (pins_in[24:17]),
    .tph     (pins_in[16:9]),
    .code    (pins_in[8:4]),
    .vddl_ok (pins_in[3]),
    .start   (pins_in[2]),
    .en      (pins_in[1]),
    .clk     (pins_in[0]),
    .shrt    (pins_out[8]),
    .anout   (pins_out[7]),
    .anin    (pins_out[6]),
    .cath    (pins_out[5]),
    .bit_on  (pins_out[4:0])
  );

endmodule
