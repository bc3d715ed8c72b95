`timescale 1ns / 1ps

module dilstim_model_pulse_tb #(
  parameter int unsigned WakeCycles = 32
);

  localparam realtime StartAt = 48370;
  localparam realtime RowStep = 20;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       vddl_ok = 1'b1;
  logic       start = 1'b0;
  logic [4:0] code;
  logic [7:0] tph, tgap, tsh;
  logic [4:0] bit_on;
  logic       cath, anin, anout, shrt;
  real        v_ret, i_norton, g_norton, v_norton, v_elec, i_elec, q;

  dilstim_model #(.WakeCycles(WakeCycles)) model (
    .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
    .code(code), .tph(tph), .tgap(tgap), .tsh(tsh), .v_ret(v_ret),
    .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt),
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton)
  );

  dilstim_randles load (
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton), .v_ret(v_ret),
    .v_elec(v_elec), .i_elec(i_elec), .q(q)
  );

  always @* v_ret = model.vddh / 2.0;

  // clock of the transistor bench, rising at 0.25 us + k * 1 us
  initial begin
    #250;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    #(StartAt);
    start = 1'b1;
    #3000;
    start = 1'b0;
  end

  // words
  function automatic int word(input string name, input int fallback, input int limit);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    if (value < 0 || value > limit) $fatal(1, "dilstim_model_pulse_tb: +%s=%0d out of range", name, value);
    return value;
  endfunction

  // charge of each phase, from the load's exact running charge at the phase edges
  real q_from, qc, qa;
  bit  cath_open = 1'b0;
  bit  anod_open = 1'b0;
  int  cath_phases = 0;
  int  anod_phases = 0;

  always @(posedge cath) begin
    q_from = load.charge_now();
    cath_open = 1'b1;
  end

  always @(negedge cath) if (cath_open) begin
    qc = q_from - load.charge_now();
    cath_open = 1'b0;
    cath_phases++;
  end

  always @(posedge anout) begin
    q_from = load.charge_now();
    anod_open = 1'b1;
  end

  always @(negedge anout) if (anod_open) begin
    qa = load.charge_now() - q_from;
    anod_open = 1'b0;
    anod_phases++;
  end

  // words and record
  initial begin
    string   path;
    int      out;
    realtime short_at, stop_at;

    code = 5'(word("code", 31, 31));
    tph = 8'(word("tph", 100, 255));
    tgap = 8'(word("tgap", 4, 255));
    tsh = 8'(word("tsh", 4, 255));
    if (tph == 0) $fatal(1, "dilstim_model_pulse_tb: tph 0 runs no pulse");

    short_at = StartAt + 2880 + 2000 + tph * 1000.0 + ((tgap > 2) ? tgap - 2 : 0) * 1000.0
             + 2000 + tph * 1000.0;
    stop_at = short_at + 22000;

    out = 0;
    if ($value$plusargs("out=%s", path)) begin
      out = $fopen(path, "w");
      if (out == 0) $fatal(1, "dilstim_model_pulse_tb: cannot write %s", path);
      $fdisplay(out, "time i_load cath anin anout vddl");
    end

    while ($realtime <= stop_at) begin
      if (out != 0)
        $fdisplay(out, "%.6e %.9e %.1f %.1f %.1f 1.8", $realtime / 1s, load.current_now(),
                  cath ? 1.8 : 0.0, anin ? 1.8 : 0.0, anout ? 1.8 : 0.0);
      #(RowStep);
    end
    if (out != 0) $fclose(out);

    if (cath_phases != 1 || anod_phases != 1)
      $fatal(1, "dilstim_model_pulse_tb: %0d cathodic and %0d anodic phases, expected one each",
             cath_phases, anod_phases);
    $display("qc_nc = %.6f", qc * 1e9);
    $display("qa_nc = %.6f", qa * 1e9);
    $finish;
  end

endmodule
