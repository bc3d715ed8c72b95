`timescale 1ns / 1ps

module dilstim_model_train_tb;

  localparam realtime FirstStart = 2_000_000;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       vddl_ok = 1'b1;
  logic       start = 1'b0;
  logic [4:0] code = 5'd31;
  logic [7:0] tph = 8'd100;
  logic [7:0] tgap = 8'd4;
  logic [7:0] tsh = 8'd4;
  logic [4:0] bit_on;
  logic       cath, anin, anout, shrt;
  real        v_ret, i_norton, g_norton, v_norton, v_elec, i_elec, q;

  dilstim_model model (
    .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
    .code(code), .tph(tph), .tgap(tgap), .tsh(tsh), .v_ret(v_ret),
    .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt),
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton)
  );

  // the load's outputs are not read here, so a coarse observation step is enough
  dilstim_randles #(.Step(10e-6)) load (
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton), .v_ret(v_ret),
    .v_elec(v_elec), .i_elec(i_elec), .q(q)
  );

  always @* v_ret = model.vddh / 2.0;

  initial begin
    #250;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // charge left on the double layer at the end of each anodic phase
  real after_anodic = 0.0;
  bit  anodic_open = 1'b0;
  int  anodic_phases = 0;

  always @(posedge anout) anodic_open = 1'b1;

  always @(negedge anout) if (anodic_open) begin
    after_anodic = load.vc_now();
    anodic_open = 1'b0;
    anodic_phases++;
  end

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // pulse train, with the residue read just before each start and one period after the last
  initial begin
    int      pulses, period_us, worst_pulse;
    real     residual, worst;
    realtime period;

    if (!$value$plusargs("pulses=%d", pulses)) pulses = 1000;
    if (!$value$plusargs("period_us=%d", period_us)) period_us = 10000;
    if (pulses < 1 || period_us < 300) $fatal(1, "dilstim_model_train_tb: +pulses or +period_us out of range");
    period = period_us * 1000.0;

    worst = 0.0;
    worst_pulse = 0;
    #(FirstStart);
    for (int k = 1; k <= pulses + 1; k++) begin
      residual = load.across_now();
      if (k <= pulses && magnitude(residual) > magnitude(worst)) begin
        worst = residual;
        worst_pulse = k;
      end
      if (k > pulses) break;
      start = 1'b1;
      #3000;
      start = 1'b0;
      #(period - 3000);
    end

    if (anodic_phases != pulses)
      $fatal(1, "dilstim_model_train_tb: %0d anodic phases for %0d starts", anodic_phases, pulses);
    $display("pulses = %0d", anodic_phases);
    $display("residual_worst_uv = %.6g", worst * 1e6);
    $display("residual_worst_pulse = %0d", worst_pulse);
    $display("residual_last_uv = %.6g", residual * 1e6);
    $display("vc_after_last_anodic_mv = %.6g", after_anodic * 1e3);
    $finish;
  end

endmodule
