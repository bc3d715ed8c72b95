`timescale 1ns / 1ps

// without +params=FILE the model reads this file, relative to the working folder
`ifndef DILSTIM_TYPICAL_PARAMS
`define DILSTIM_TYPICAL_PARAMS "model/dilstim_typical.params"
`endif

module dilstim_model #(
  parameter int unsigned WakeCycles = 1024
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic       vddl_ok,
  input  logic [4:0] code,
  input  logic [7:0] tph,
  input  logic [7:0] tgap,
  input  logic [7:0] tsh,
  input  real        v_ret,
  output logic [4:0] bit_on,
  output logic       cath,
  output logic       anin,
  output logic       anout,
  output logic       shrt,
  output real        i_norton,
  output real        g_norton,
  output real        v_norton
);

  localparam int Count = 10;

  string names [Count] = '{"vddh", "i_bit0", "i_bit1", "i_bit2", "i_bit3", "i_bit4",
                           "mirror_ratio", "g_sink", "g_source", "r_short"};
  real   values [Count];

  real vddh = 0.0;
  real i_bit [5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real mirror_ratio = 0.0;
  real g_sink = 0.0;
  real g_source = 0.0;
  real r_short = 1.0;
  real i_dac;

  // sequencer
  // The product's WAKE instantiates dilstim_seq without an override, so that its gate-level
  // netlist, which has no parameters, can stand in for it.
  if (WakeCycles == 1024) begin : core
    dilstim_seq seq (
      .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
      .code(code), .tph(tph), .tgap(tgap), .tsh(tsh),
      .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt)
    );
  end else begin : core
    dilstim_seq #(.WakeCycles(WakeCycles)) seq (
      .clk(clk), .en(en), .start(start), .vddl_ok(vddl_ok),
      .code(code), .tph(tph), .tgap(tgap), .tsh(tsh),
      .bit_on(bit_on), .cath(cath), .anin(anin), .anout(anout), .shrt(shrt)
    );
  end

  // parameter file
  // character codes, because Icarus reads "\r" as a plain r
  function automatic bit is_space(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // number of words in line, and the first two
  task automatic split(input string line, output int count, output string first, output string second);
    int from;
    count = 0;
    from = 0;
    first = "";
    second = "";
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || is_space(line[k])) begin
        if (k > from) begin
          if (count == 0) first = line.substr(from, k - 1);
          if (count == 1) second = line.substr(from, k - 1);
          count++;
        end
        from = k + 1;
      end
    end
  endtask

  // decimal number with optional sign, fraction and exponent
  function automatic bit is_number(input string text);
    int k, digits;
    k = 0;
    digits = 0;
    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (k < text.len() && text[k] == ".") k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (digits == 0) return 1'b0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      digits = 0;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return k == text.len();
  endfunction

  task automatic read_parameters();
    string      path, line, name, text;
    int         file, words, number, index;
    bit [Count-1:0] seen;

    if (!$value$plusargs("params=%s", path)) path = `DILSTIM_TYPICAL_PARAMS;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dilstim_model: cannot open parameter file %s", path);

    seen = '0;
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      split(line, words, name, text);
      if (words == 0 || name[0] == "#") continue;
      if (words != 2 || !is_number(text))
        $fatal(1, "dilstim_model: %s line %0d is not 'name value'", path, number);
      index = -1;
      for (int k = 0; k < Count; k++) if (names[k] == name) index = k;
      if (index < 0) $fatal(1, "dilstim_model: %s line %0d: unknown parameter %s", path, number, name);
      if (seen[index]) $fatal(1, "dilstim_model: %s line %0d: %s given twice", path, number, name);
      seen[index] = 1'b1;
      values[index] = text.atoreal();
    end
    $fclose(file);

    for (int k = 0; k < Count; k++) begin
      if (!seen[k]) $fatal(1, "dilstim_model: %s has no %s", path, names[k]);
      if (values[k] < 0.0) $fatal(1, "dilstim_model: %s: %s is negative", path, names[k]);
    end
    if (values[9] == 0.0) $fatal(1, "dilstim_model: %s: r_short is zero", path);

    vddh = values[0];
    for (int k = 0; k < 5; k++) i_bit[k] = values[1 + k];
    mirror_ratio = values[6];
    g_sink = values[7];
    g_source = values[8];
    r_short = values[9];
  endtask

  initial read_parameters();

  // channel seen from the electrode: i = i_norton - g_norton * (v_elec - v_norton)
  always @* begin
    i_dac = 0.0;
    for (int k = 0; k < 5; k++) if (bit_on[k]) i_dac = i_dac + i_bit[k];

    if (cath) begin
      i_norton = -i_dac;
      g_norton = g_sink;
      v_norton = vddh / 2.0;
    end else if (anout) begin
      i_norton = mirror_ratio * i_dac;
      g_norton = g_source;
      v_norton = vddh / 2.0;
    end else if (shrt) begin
      i_norton = 0.0;
      g_norton = 1.0 / r_short;
      v_norton = v_ret;
    end else begin
      i_norton = 0.0;
      g_norton = 0.0;
      v_norton = vddh / 2.0;
    end
  end

endmodule
