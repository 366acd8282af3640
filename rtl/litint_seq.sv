// litint_seq: reset sequencer and period counter of the litint channel
//
// The integrator ramps until an armed comparator trips. The sequencer then latches a
// free-running clock counter, the number of counter wraps since the previous pulse and the
// sign, and runs the reset (gap, autozero, hold, preset) before the next ramp starts. SETTLE
// refreshes the gain stage's sampled load bias in the gap and the first part of each
// autozero, and for a longer settle step after RST_N. The host turns two successive latches
// into a period and a current. PD holds the channel as RST_N low does and its release restarts
// it the same way, with a longer settle step (N_WAKE) for the bias to come back. TEST runs the self-test pump, one packet every N_PUMP clocks while the ramp
// runs, its phases ordered so that plate A only moves while plate B is switched to IN or VREF.
// Timing, the period identity, OVF and arming are described in the litint sequencer document.

`timescale 1ns / 1ps

module litint_seq #(
  parameter int N_GAP       = 4,
  parameter int N_AZ        = 384,
  parameter int N_HOLD      = 4,
  parameter int N_PRESET    = 64,
  parameter int N_SETTLE    = 128,
  parameter int N_WAKE      = 384,
  parameter int N_SAMPLE    = 160,
  parameter int K_ARM       = 16,
  parameter int COUNT_WIDTH = 16,
  parameter int WRAPS_WIDTH = 10,
  parameter int N_PUMP      = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   pd,
  input  logic [1:0]             test,
  input  logic                   cmp_hi,
  input  logic                   cmp_lo,
  output logic                   phi_az,
  output logic                   phi_rst,
  output logic                   phi_int,
  output logic                   settle,
  output logic                   pump_in,
  output logic                   pump_ref,
  output logic                   pump_a,
  output logic                   sign,
  output logic                   valid,
  output logic                   ovf,
  output logic [COUNT_WIDTH-1:0] count,
  output logic [WRAPS_WIDTH-1:0] wraps
);

  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // One step timer serves every step; in integrate it counts the window reads.
  localparam int TMAX = max2(max2(max2(N_GAP, N_AZ), max2(N_HOLD, N_PRESET)),
                             max2(max2(N_SETTLE, N_WAKE), K_ARM + 1));
  localparam int TW   = $clog2(TMAX + 1);

  // The load's gate is held for the rest of autozero, which must absorb what it carries.
  if (N_AZ - N_SAMPLE < N_AZ / 2) begin : g_sample_check
    $error("litint_seq: N_SAMPLE leaves less than N_AZ / 2 clocks of autozero after it");
  end

  typedef enum logic [2:0] {S_INT, S_GAP, S_AZ, S_HOLD, S_PRE, S_SETTLE} state_t;

  if (N_PUMP < 16) begin : g_pump_check
    $error("litint_seq: N_PUMP below 16 clocks leaves no room for the pump's phases");
  end

  // Reset and power-down: asynchronous assert, two-flop synchronous release
  logic hold_n, rst_meta_n, rst_i_n;
  assign hold_n = rst_n & ~pd;
  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) {rst_i_n, rst_meta_n} <= 2'b00;
    else         {rst_i_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // Comparator synchronisers
  logic hi_meta, hi_s, lo_meta, lo_s;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) {hi_s, hi_meta, lo_s, lo_meta} <= 4'b0000;
    else          {hi_s, hi_meta, lo_s, lo_meta} <= {hi_meta, cmp_hi, lo_meta, cmp_lo};

  state_t                 state_q, state_d;
  logic [TW-1:0]          tmr_q, tmr_d;
  logic                   armed_hi_q, armed_lo_q;
  logic [COUNT_WIDTH-1:0] cnt_q;
  logic [WRAPS_WIDTH-1:0] wrap_acc_q;

  // After a power-down the bias lines and the load's held gate start from the rails, and the
  // first autozero needs them settled: the settle step then lasts N_WAKE clocks.
  logic wake_q, settle_end;
  assign settle_end = (tmr_q == TW'((wake_q ? N_WAKE : N_SETTLE) - 1));
  always_ff @(posedge clk or posedge pd)
    if (pd)                                  wake_q <= 1'b1;
    else if (!rst_n)                         wake_q <= 1'b0;
    else if (state_q == S_SETTLE && settle_end) wake_q <= 1'b0;

  // Pulse detect
  logic in_int, win, pulse_hi, pulse_lo, pulse;
  assign in_int   = (state_q == S_INT);
  assign win      = in_int && (tmr_q <= TW'(K_ARM));
  assign pulse_lo = in_int && lo_s && (armed_lo_q || win);
  assign pulse_hi = in_int && hi_s && (armed_hi_q || win);
  assign pulse    = pulse_lo || pulse_hi;              // tie: SIGN = pulse_lo = 1

  // Step sequencing
  always_comb begin
    state_d = state_q;
    tmr_d   = tmr_q + 1'b1;
    case (state_q)
      S_INT: begin
        if (pulse)                            begin state_d = S_GAP;    tmr_d = '0; end
        else if (tmr_q == TW'(K_ARM + 1))     tmr_d = tmr_q;             // window over
      end
      S_SETTLE: if (settle_end)                 begin state_d = S_AZ;     tmr_d = '0; end
      S_GAP:    if (tmr_q == TW'(N_GAP - 1))    begin state_d = S_AZ;     tmr_d = '0; end
      S_AZ:     if (tmr_q == TW'(N_AZ - 1))     begin state_d = S_HOLD;   tmr_d = '0; end
      S_HOLD:   if (tmr_q == TW'(N_HOLD - 1))   begin state_d = S_PRE;    tmr_d = '0; end
      S_PRE:    if (tmr_q == TW'(N_PRESET - 1)) begin state_d = S_INT;    tmr_d = '0; end
      default:                                begin state_d = S_SETTLE; tmr_d = '0; end
    endcase
  end

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state_q <= S_SETTLE;
      tmr_q   <= '0;
      phi_int <= 1'b0;
      phi_az  <= 1'b1;
      phi_rst <= 1'b1;
      settle  <= 1'b1;
    end else begin
      state_q <= state_d;
      tmr_q   <= tmr_d;
      // Phases are flops of the next state, so no decode glitch reaches the switches.
      phi_int <= (state_d == S_INT) || (state_d == S_PRE);
      phi_az  <= (state_d == S_AZ) || (state_d == S_SETTLE);
      phi_rst <= (state_d == S_AZ) || (state_d == S_HOLD) || (state_d == S_PRE)
                 || (state_d == S_SETTLE);
      settle  <= (state_d == S_SETTLE) || (state_d == S_GAP)
                 || ((state_d == S_AZ) && (tmr_d < TW'(N_SAMPLE)));
    end

  // Arming: set by a 0 read in integrate, cleared by every pulse
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      armed_hi_q <= 1'b0;
      armed_lo_q <= 1'b0;
    end else if (pulse) begin
      armed_hi_q <= 1'b0;
      armed_lo_q <= 1'b0;
    end else if (in_int) begin
      armed_hi_q <= armed_hi_q || !hi_s;
      armed_lo_q <= armed_lo_q || !lo_s;
    end

  // Self-test pump. TEST is synchronised and taken at the start of each pump period, so a
  // change reaches IN only as whole packets. Plate B leaves VREF at step 6, meets IN over steps
  // 7 to 12 and is back on VREF from step 14; plate A takes its dump level over steps 8 to 14.
  localparam int PW = $clog2(N_PUMP);
  logic [1:0]    test_meta, test_s, mode_q;
  logic [PW-1:0] pc_q;
  logic          want_in, want_ref, want_a, dump;

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) {test_s, test_meta} <= 4'b0000;
    else          {test_s, test_meta} <= {test_meta, test};

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      pc_q   <= '0;
      mode_q <= 2'b00;
    end else if (!in_int) begin
      pc_q   <= '0;
    end else begin
      pc_q   <= (pc_q == PW'(N_PUMP - 1)) ? '0 : pc_q + 1'b1;
      if (pc_q == '0) mode_q <= (test_s == 2'b01 || test_s == 2'b10) ? test_s : 2'b00;
    end

  assign dump     = (pc_q >= PW'(8)) && (pc_q <= PW'(14));
  // The ramp's last clock is the pulse's: the pump goes to rest on it.
  logic pumping;
  assign pumping  = in_int && !pulse;
  assign want_in  = pumping && (mode_q != 2'b00) && (pc_q >= PW'(7)) && (pc_q <= PW'(12));
  assign want_ref = !(pumping && (mode_q != 2'b00) && (pc_q >= PW'(6)) && (pc_q <= PW'(13)));
  assign want_a   = pumping && ((mode_q == 2'b01) ? dump : (mode_q == 2'b10) ? !dump : 1'b0);

  // Break before make on plate B; plate A moves only while B stays where it is.
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      pump_in  <= 1'b0;
      pump_ref <= 1'b1;
      pump_a   <= 1'b0;
    end else begin
      pump_in  <= want_in && !pump_ref;
      pump_ref <= want_ref && !pump_in;
      if ((pump_in && want_in) || (pump_ref && want_ref)) pump_a <= want_a;
    end

  // Counter, wraps of the period in progress, latch
  logic wrap_now;
  assign wrap_now = (cnt_q == '1);                      // this edge makes a wrap

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      cnt_q      <= '0;
      wrap_acc_q <= '0;
      count      <= '0;
      wraps      <= '0;
      sign       <= 1'b0;
      valid      <= 1'b0;
      ovf        <= 1'b0;
    end else begin
      cnt_q <= cnt_q + 1'b1;
      valid <= pulse;
      if (pulse) begin
        count      <= cnt_q;                            // before this edge's increment
        wraps      <= wrap_acc_q;                       // wraps in [L_prev, L)
        sign       <= pulse_lo;
        wrap_acc_q <= WRAPS_WIDTH'(wrap_now);           // a wrap at L is the next period's
      end else if (wrap_now) begin
        if (wrap_acc_q == '1) ovf <= 1'b1;              // saturate and flag
        else                  wrap_acc_q <= wrap_acc_q + 1'b1;
      end
      if (valid) ovf <= 1'b0;                           // next period starts after VALID
    end

endmodule
