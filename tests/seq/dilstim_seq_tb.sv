`timescale 1ns / 1ps

module dilstim_seq_tb;

  localparam int Period = 1000;
  localparam int Skew = 100;
  localparam int MaxReports = 20;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       start = 1'b0;
  logic       vddl_ok = 1'b1;
  logic [4:0] code = 5'd31;
  logic [7:0] tph = 8'd100;
  logic [7:0] tgap = 8'd4;
  logic [7:0] tsh = 8'd4;
  logic [4:0] bit_on;
  logic       cath, anin, anout, shrt;

  int failures = 0;
  int checks = 0;
  int cycle = 0;

  real        v_ret, i_norton, g_norton, v_norton, v_elec, i_elec, q;

  dilstim_model dut (
    .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
    .code(code), .tph(tph), .tgap(tgap), .tsh(tsh), .v_ret(v_ret),
    .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt),
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton)
  );

  dilstim_randles load (
    .i_norton(i_norton), .g_norton(g_norton), .v_norton(v_norton), .v_ret(v_ret),
    .v_elec(v_elec), .i_elec(i_elec), .q(q)
  );

  always @* v_ret = dut.vddh / 2.0;

  always #(Period / 2) clk = ~clk;
  always @(posedge clk) cycle++;

  task automatic fail(input string what);
    failures++;
    if (failures <= MaxReports) $display("FAIL at %0t: %s", $time, what);
  endtask

  task automatic check(input logic condition, input string what);
    checks++;
    if (!condition) fail(what);
  endtask

  // reference model, stepped on every clock edge that the gate passes

  typedef enum int {
    M_STANDBY, M_WAKE, M_IDLE, M_WARM, M_CATH, M_GAP, M_PRE, M_ANOD, M_SHORT
  } phase_t;

  phase_t     phase = M_STANDBY;
  int         elapsed = 0;
  int         released = 0;
  logic [2:0] start_pipe = '0;
  logic [8:0] rise_seen = '0;
  logic [4:0] held_code = '0;
  logic [7:0] held_tph = '0;

  function automatic int phase_length(input phase_t p);
    case (p)
      M_WAKE:  return 1024;
      M_WARM:  return 2;
      M_CATH:  return int'(held_tph);
      M_GAP:   return (tgap > 2) ? int'(tgap) - 2 : 0;
      M_PRE:   return 2;
      M_ANOD:  return int'(held_tph);
      M_SHORT: return int'(tsh);
      default: return 0;
    endcase
  endfunction

  function automatic phase_t phase_after(input phase_t p);
    case (p)
      M_STANDBY: return M_WAKE;
      M_WARM:    return M_CATH;
      M_CATH:    return M_GAP;
      M_GAP:     return M_PRE;
      M_PRE:     return M_ANOD;
      M_ANOD:    return M_SHORT;
      default:   return M_IDLE;
    endcase
  endfunction

  task automatic model_enter(input phase_t p);
    phase = p;
    elapsed = 0;
    while (phase != M_IDLE && phase_length(phase) == 0) phase = phase_after(phase);
  endtask

  task automatic model_clear();
    phase = M_STANDBY;
    elapsed = 0;
    released = 0;
    start_pipe = '0;
  endtask

  task automatic model_step();
    logic rise;
    if (released < 2) begin
      released++;
      return;
    end
    rise = start_pipe[1] & ~start_pipe[2];
    start_pipe = {start_pipe[1:0], start};
    if (rise) rise_seen[phase] = 1'b1;
    case (phase)
      M_STANDBY: model_enter(M_WAKE);
      M_IDLE:
        if (rise && tph != 0) begin
          held_code = code;
          held_tph = tph;
          model_enter(M_WARM);
        end
      default: begin
        elapsed++;
        if (elapsed >= phase_length(phase)) model_enter(phase_after(phase));
      end
    endcase
  endtask

  always @(posedge clk) if (en && vddl_ok) model_step();
  always @(negedge en or negedge vddl_ok) model_clear();

  function automatic logic [8:0] expected_outputs();
    logic [4:0] bits;
    bits = (phase == M_WARM || phase == M_CATH || phase == M_PRE || phase == M_ANOD) ? held_code : 5'd0;
    case (phase)
      M_WARM, M_PRE: return {bits, 4'b0100};
      M_CATH:        return {bits, 4'b1000};
      M_ANOD:        return {bits, 4'b0110};
      M_GAP:         return {bits, 4'b0000};
      default:       return {bits, 4'b0001};
    endcase
  endfunction

  always @(negedge clk) begin
    logic [8:0] seen, wanted;
    seen = {bit_on, cath, anin, anout, shrt};
    wanted = expected_outputs();
    check(seen === wanted, $sformatf("outputs %b, model %b in phase %0d", seen, wanted, phase));
  end

  // pulse monitor: runs of output patterns between stretches of short

  string pulses [$];
  string pulse_text = "";
  string run_name = "S";
  int    run_length = 0;
  int    short_length = 0;
  int    shorts [$];
  int    cath_runs = 0;
  int    anod_runs = 0;

  function automatic string pattern_name();
    if (shrt && !cath && !anin && !anout && bit_on == 0) return "S";
    if (!shrt && !cath && anin && !anout && bit_on == held_code) return "W";
    if (!shrt && cath && !anin && !anout && bit_on == held_code) return "C";
    if (!shrt && !cath && !anin && !anout && bit_on == 0) return "G";
    if (!shrt && !cath && anin && anout && bit_on == held_code) return "A";
    return "?";
  endfunction

  always @(negedge clk) begin
    string name;
    name = pattern_name();
    check(name != "?", $sformatf("illegal output pattern %b", {bit_on, cath, anin, anout, shrt}));
    check(!(name == "G" && bit_on != 0), "bit_on high in the gap");
    if (name == run_name) begin
      run_length++;
    end else begin
      if (run_name == "C") cath_runs++;
      if (run_name == "A") anod_runs++;
      if (run_name == "S") begin
        shorts.push_back(run_length);
      end else begin
        pulse_text = {pulse_text, (pulse_text == "") ? "" : " ",
                      $sformatf("%s%0d", run_name, run_length)};
        if (name == "S") begin
          pulses.push_back(pulse_text);
          pulse_text = "";
        end
      end
      run_name = name;
      run_length = 1;
    end
  end

  // delivered charge of each phase, from the load's exact charge at the output edges

  // Each phase must carry code * i_unit * width within 0.5 %, with i_unit the model's i_bit0, and
  // the two phases of a whole pulse must agree within |1 - mirror_ratio| + 0.1 %. The typical DAC
  // is exactly binary and the output conductances move a phase by less than g_source * 1 V /
  // i_unit = 5e-4, while a factor of 2, a swapped phase or a wrong sign misses by 50 % or more.
  real     charge_from, cath_charge;
  realtime phase_from;
  logic    cath_open = 1'b0;
  logic    anod_open = 1'b0;
  logic    cath_whole = 1'b0;
  int      cath_phases = 0;
  int      anod_phases = 0;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic phase_begin();
    charge_from = load.charge_now();
    phase_from = $realtime;
  endtask

  // a phase cut by a clear is judged on the time it ran
  task automatic phase_end(input logic anodic);
    real   charge, nominal, width;
    logic  whole;
    string name;
    whole = en && vddl_ok;
    width = whole ? held_tph * 1e-6 : ($realtime - phase_from) * 1e-9;
    nominal = held_code * dut.i_bit[0] * width;
    charge = anodic ? load.charge_now() - charge_from : charge_from - load.charge_now();
    name = anodic ? "anodic" : "cathodic";
    check(charge > 0.995 * nominal && charge < 1.005 * nominal,
          $sformatf("%s charge %.4f nC, nominal %.4f nC", name, charge * 1e9, nominal * 1e9));
    if (!anodic) begin
      cath_charge = charge;
      cath_whole = whole;
    end else if (whole && cath_whole) begin
      check(magnitude(charge / cath_charge - 1.0) <= magnitude(dut.mirror_ratio - 1.0) + 1e-3,
            $sformatf("phases of %.4f and %.4f nC", cath_charge * 1e9, charge * 1e9));
      cath_whole = 1'b0;
    end
  endtask

  always @(posedge cath) begin
    phase_begin();
    cath_open = 1'b1;
  end

  always @(negedge cath) if (cath_open) begin
    phase_end(1'b0);
    cath_open = 1'b0;
    cath_phases++;
  end

  always @(posedge anout) begin
    phase_begin();
    anod_open = 1'b1;
  end

  always @(negedge anout) if (anod_open) begin
    phase_end(1'b1);
    anod_open = 1'b0;
    anod_phases++;
  end

  // stimulus helpers, all changes a fixed skew after the clock edge

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #(Skew);
  endtask

  task automatic strobe(input int high_cycles);
    start = 1'b1;
    cycles(high_cycles);
    start = 1'b0;
  endtask

  task automatic wait_phase(input phase_t p, input int at_elapsed);
    int guard;
    guard = 0;
    while (!(phase == p && elapsed == at_elapsed) && guard < 5000) begin
      @(posedge clk);
      #(Skew);
      guard++;
    end
    check(guard < 5000, $sformatf("phase %0d never reached", p));
  endtask

  task automatic expect_pulses(input int count, input string first, input string second,
                               input string what);
    check(pulses.size() == count, $sformatf("%s: %0d pulses, expected %0d", what, pulses.size(), count));
    if (count > 0 && pulses.size() > 0)
      check(pulses[0] == first, $sformatf("%s: pulse '%s', expected '%s'", what, pulses[0], first));
    if (count > 1 && pulses.size() > 1)
      check(pulses[1] == second, $sformatf("%s: pulse '%s', expected '%s'", what, pulses[1], second));
    pulses.delete();
  endtask

  task automatic set_words(input int ph, input int gap, input int sh);
    tph = 8'(ph);
    tgap = 8'(gap);
    tsh = 8'(sh);
  endtask

  function automatic string pulse_shape(input int ph, input int gap);
    string text;
    text = $sformatf("W2 C%0d", ph);
    if (gap > 2) text = {text, $sformatf(" G%0d", gap - 2)};
    return {text, $sformatf(" W2 A%0d", ph)};
  endfunction

  task automatic wake();
    en = 1'b1;
    cycles(1040);
  endtask

  initial begin
    int    released_at;

    // enable dropped after power-up, then the first wake
    $timeformat(-9, 0, " ns", 12);
    #(Skew);
    en = 1'b0;
    cycles(5);
    check(shrt === 1'b1 && cath === 1'b0 && anin === 1'b0 && anout === 1'b0 && bit_on === 5'd0,
          "standby outputs before enable");
    wake();
    expect_pulses(0, "", "", "wake");

    // full pulse
    set_words(100, 4, 4);
    strobe(2);
    cycles(260);
    expect_pulses(1, pulse_shape(100, 4), "", "tph 100 tgap 4 tsh 4");

    // short gaps
    for (int gap = 0; gap <= 3; gap++) begin
      set_words(10, gap, 4);
      strobe(2);
      cycles(40);
      expect_pulses(1, pulse_shape(10, gap), "", $sformatf("tgap %0d", gap));
    end

    // zero width ignored
    set_words(0, 4, 4);
    strobe(2);
    cycles(40);
    expect_pulses(0, "", "", "tph 0");

    // start held through the pulse
    set_words(10, 4, 4);
    strobe(50);
    cycles(20);
    expect_pulses(1, pulse_shape(10, 4), "", "start held 50 cycles");

    // two-cycle strobes at several offsets within the cycle
    for (int offset = 0; offset < 3; offset++) begin
      if (offset == 1) #400;
      if (offset == 2) #800;
      strobe(2);
      cycles(40);
      expect_pulses(1, pulse_shape(10, 4), "", $sformatf("2-cycle strobe, offset %0d ns", Skew + offset * 400));
    end

    // strobes every 4 cycles through a pulse, each phase of the strobe train
    set_words(10, 8, 8);
    for (int shift = 0; shift < 4; shift++) begin
      strobe(2);
      cycles(2 + shift);
      while (phase != M_SHORT) begin
        strobe(2);
        cycles(2);
      end
      cycles(30);
      expect_pulses(1, pulse_shape(10, 8), "", $sformatf("strobe train, shift %0d", shift));
    end

    // one-cycle strobes make a second edge inside warm
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(1);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(50);
    expect_pulses(1, pulse_shape(10, 8), "", "second edge in warm");

    // every state saw an edge that was ignored
    check(rise_seen[M_WARM] && rise_seen[M_CATH] && rise_seen[M_GAP] &&
          rise_seen[M_PRE] && rise_seen[M_ANOD] && rise_seen[M_SHORT],
          "a start edge missed some phase");

    // start inside short ignored, right after short accepted
    set_words(10, 4, 4);
    strobe(2);
    wait_phase(M_SHORT, 0);
    strobe(2);
    cycles(30);
    expect_pulses(1, pulse_shape(10, 4), "", "start in short");
    strobe(2);
    wait_phase(M_SHORT, 0);
    cycles(2);
    strobe(2);
    cycles(60);
    expect_pulses(2, pulse_shape(10, 4), pulse_shape(10, 4), "start at the end of short");
    // tsh cycles of short, then the idle cycle that takes the start
    check(shorts[shorts.size() - 1] == 5,
          $sformatf("short of %0d cycles between pulses, expected 5", shorts[shorts.size() - 1]));

    // enable low for 2 cycles at the end of cath
    set_words(100, 4, 4);
    strobe(2);
    wait_phase(M_CATH, 98);
    en = 1'b0;
    #1;
    check(shrt === 1'b1 && cath === 1'b0 && anin === 1'b0 && bit_on === 5'd0, "enable low not cleared at once");
    cycles(2);
    en = 1'b1;
    released_at = cycle;
    cycles(1000);
    check(phase == M_WAKE, "not in wake 1000 cycles after enable");

    // the last strobe's edge arrives in the last cycle of wake
    wait_phase(M_WAKE, 1001);
    repeat (6) begin
      strobe(2);
      cycles(2);
    end
    cycles(60);
    expect_pulses(1, "W2 C98", "", "start in wake after an abort");
    check(rise_seen[M_WAKE], "no start edge seen in wake");
    cycles(10);
    strobe(2);
    cycles(260);
    expect_pulses(1, pulse_shape(100, 4), "", "first pulse after the abort");
    check(shorts[shorts.size() - 1] >= 1024,
          $sformatf("short of %0d cycles after the abort", shorts[shorts.size() - 1]));
    check(cycle - released_at > 1024, "wake shorter than 1024 cycles");

    // vddl dip in the middle of anod
    strobe(2);
    wait_phase(M_ANOD, 50);
    vddl_ok = 1'b0;
    #1;
    check(shrt === 1'b1 && anout === 1'b0 && anin === 1'b0 && bit_on === 5'd0, "vddl_ok low not cleared at once");
    cycles(3);
    vddl_ok = 1'b1;
    cycles(500);
    strobe(2);
    cycles(600);
    strobe(2);
    cycles(260);
    expect_pulses(2, "W2 C100 G2 W2 A50", pulse_shape(100, 4), "vddl dip in anod");

    // bit_on in a long gap
    set_words(10, 20, 4);
    strobe(2);
    cycles(60);
    expect_pulses(1, pulse_shape(10, 20), "", "long gap");

    // words rewritten during a pulse: both phases keep the words of the accepted start
    code = 5'd31;
    set_words(100, 6, 4);
    strobe(2);
    wait_phase(M_CATH, 40);
    tph = 8'd60;
    code = 5'd8;
    wait_phase(M_ANOD, 50);
    check(bit_on === 5'd31, $sformatf("bit_on %0d in anod after code changed in cath", bit_on));
    cycles(60);
    expect_pulses(1, pulse_shape(100, 6), "", "words changed in cath");
    code = 5'd31;
    set_words(100, 12, 4);
    strobe(2);
    wait_phase(M_GAP, 3);
    tph = 8'd60;
    code = 5'd8;
    wait_phase(M_ANOD, 10);
    check(bit_on === 5'd31, $sformatf("bit_on %0d in anod after code changed in the gap", bit_on));
    cycles(100);
    expect_pulses(1, pulse_shape(100, 12), "", "words changed in the gap");
    strobe(2);
    cycles(150);
    expect_pulses(1, pulse_shape(60, 12), "", "next pulse takes the new words");
    check(held_code == 5'd8, "model holds the new code");
    code = 5'd31;

    // every phase's charge was judged
    check(cath_phases == cath_runs && anod_phases == anod_runs && cath_runs > 20,
          $sformatf("charge of %0d cathodic and %0d anodic phases, %0d and %0d ran",
                    cath_phases, anod_phases, cath_runs, anod_runs));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
