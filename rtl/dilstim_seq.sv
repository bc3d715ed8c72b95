`timescale 1ns / 1ns

// WakeCycles is the product's 1024. Only the transistor-level benches that start from a
// discharged electrode build a copy with a shorter WAKE (mk/rtl.mk); the wake, wake_tied
// and abort benches, the sequencer benches and the flow keep 1024.
module dilstim_seq #(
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
  output logic [4:0] bit_on,
  output logic       cath,
  output logic       anin,
  output logic       anout,
  output logic       shrt
);

  if (WakeCycles < 1 || WakeCycles > 1024) begin : g_wake_range
    $error("dilstim_seq: WakeCycles must lie in 1 to 1024");
  end

  // the count runs from WakeCycles - 1 down to zero, one clock each
  localparam logic [9:0] WakeLoad = 10'(WakeCycles - 1);

  typedef enum logic [3:0] {
    STANDBY,
    WAKE,
    IDLE,
    WARM,
    CATH,
    GAP,
    PRE,
    ANOD,
    SHORT
  } state_t;

  state_t     state, state_next;
  logic [9:0] count, count_next;
  logic       gclk;
  logic       clear;
  logic [1:0] release_sync;
  logic       run_n;
  logic [2:0] start_sync;
  logic       start_rise;
  logic       accept;
  logic [4:0] code_held, code_pulse;
  logic [7:0] tph_held;
  logic       cath_next;
  logic       anin_next;

  // clock gate
  dilstim_clock_gate clock_gate (.clk(clk), .en(en), .gclk(gclk));

  // clear and its synchronised release
  assign clear = ~(en & vddl_ok);

  always_ff @(posedge gclk or posedge clear) begin
    if (clear) release_sync <= 2'b00;
    else       release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = ~release_sync[1];

  // start synchroniser and edge detect
  always_ff @(posedge gclk or posedge run_n) begin
    if (run_n) start_sync <= 3'b000;
    else       start_sync <= {start_sync[1:0], start};
  end

  assign start_rise = start_sync[1] & ~start_sync[2];
  assign accept = state == IDLE && start_rise && tph != '0;

  // words held from the accepted start, so both phases use the same code and width
  always_ff @(posedge gclk or posedge run_n) begin
    if (run_n) begin
      code_held <= '0;
      tph_held  <= '0;
    end else if (accept) begin
      code_held <= code;
      tph_held  <= tph;
    end
  end

  assign code_pulse = accept ? code : code_held;

  // next state
  always_comb begin
    state_next = state;
    count_next = count - 10'd1;

    case (state)
      STANDBY: begin
        state_next = WAKE;
        count_next = WakeLoad;
      end

      WAKE:
        if (count == '0) state_next = IDLE;

      IDLE: begin
        count_next = count;
        if (accept) begin
          state_next = WARM;
          count_next = 10'd1;
        end
      end

      WARM:
        if (count == '0) begin
          state_next = CATH;
          count_next = {2'b00, tph_held} - 10'd1;
        end

      CATH:
        if (count == '0) begin
          if (tgap > 8'd2) begin
            state_next = GAP;
            count_next = {2'b00, tgap} - 10'd3;
          end else begin
            state_next = PRE;
            count_next = 10'd1;
          end
        end

      GAP:
        if (count == '0) begin
          state_next = PRE;
          count_next = 10'd1;
        end

      PRE:
        if (count == '0) begin
          state_next = ANOD;
          count_next = {2'b00, tph_held} - 10'd1;
        end

      ANOD:
        if (count == '0) begin
          if (tsh != '0) begin
            state_next = SHORT;
            count_next = {2'b00, tsh} - 10'd1;
          end else begin
            state_next = IDLE;
          end
        end

      SHORT:
        if (count == '0) state_next = IDLE;

      default: begin
        state_next = STANDBY;
        count_next = '0;
      end
    endcase
  end

  assign cath_next = state_next == CATH;
  assign anin_next = state_next == WARM || state_next == PRE || state_next == ANOD;

  // state and registered outputs
  always_ff @(posedge gclk or posedge run_n) begin
    if (run_n) begin
      state  <= STANDBY;
      count  <= '0;
      bit_on <= '0;
      cath   <= 1'b0;
      anin   <= 1'b0;
      anout  <= 1'b0;
      shrt   <= 1'b1;
    end else begin
      state  <= state_next;
      count  <= count_next;
      bit_on <= (anin_next | cath_next) ? code_pulse : '0;
      cath   <= cath_next;
      anin   <= anin_next;
      anout  <= state_next == ANOD;
      shrt   <= ~(anin_next | cath_next | state_next == GAP);
    end
  end

endmodule
