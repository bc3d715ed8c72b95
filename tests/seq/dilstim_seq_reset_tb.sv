`timescale 1ns / 1ps

module dilstim_seq_reset_tb;

  localparam int Period = 1000;

  logic       clk;
  logic       en;
  logic       start;
  logic       vddl_ok;
  logic [4:0] code;
  logic [7:0] tph, tgap, tsh;
  logic [4:0] bit_on;
  logic       cath, anin, anout, shrt;

  int unknown = 0;
  int samples = 0;

  dilstim_seq dut (
    .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
    .code(code), .tph(tph), .tgap(tgap), .tsh(tsh),
    .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt)
  );

  task automatic sample(input string where);
    logic [8:0] outputs;
    outputs = {bit_on, cath, anin, anout, shrt};
    samples++;
    foreach (outputs[i]) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        if (unknown <= 10) $display("unknown output bit %0d at %0t ns (%s)", i, $time, where);
      end
    end
  endtask

  task automatic sample_cycles(input int n, input string where);
    repeat (n) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
      #1 sample(where);
    end
  endtask

  initial begin
    // every input unknown, then the clear alone
    #10 clk = 1'b0;
    #10 en = 1'b0;
    #5 sample("en low, other inputs unknown");
    sample_cycles(4, "en low, clock running");

    // vddl still low with en up
    vddl_ok = 1'b0;
    en = 1'b1;
    #5 sample("vddl_ok low");
    sample_cycles(4, "vddl_ok low, clock running");

    // release, wake and idle with the words still unknown
    start = 1'b0;
    vddl_ok = 1'b1;
    sample_cycles(1100, "wake and idle");

    // one pulse
    code = 5'd21;
    tph = 8'd5;
    tgap = 8'd4;
    tsh = 8'd4;
    start = 1'b1;
    sample_cycles(3, "start");
    start = 1'b0;
    sample_cycles(30, "pulse");

    // clear in the middle of a pulse
    start = 1'b1;
    sample_cycles(6, "second pulse");
    en = 1'b0;
    #5 sample("clear in a pulse");
    sample_cycles(3, "cleared");

    $display("samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
