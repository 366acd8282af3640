// litint_seq: reset sequencer, sign and period counter of the litint channel.
//
// The integrator ramps until a comparator trips; this block then runs the reset
// sequence (gap, autozero, hold, preset) and restarts the ramp. At each pulse it
// latches a free-running 16-bit clock counter, the number of counter wraps since the
// previous pulse, and the sign.
//
//   step        clocks      phi_int phi_az phi_rst
//   detect      to a pulse     1      0      0
//   gap         N_GAP          0      0      0    S_fb opens first (break before make)
//   autozero    N_AZ           0      1      1
//   hold        N_HOLD         0      0      1    S_az opens, IN still held
//   preset      N_PRESET       1      0      1    S_fb closes, F = OUT = VREF
//   integrate   to a pulse     1      0      0
//
// Host identity. COUNT is the counter value before the latch edge's increment; WRAPS
// counts the wraps (0xFFFF -> 0) made at edges e with L_prev <= e < L, so a wrap made at a
// latch edge belongs to the next period. The period in clocks is then
//     N = WRAPS * 65536 + COUNT - COUNT_prev          (COUNT - COUNT_prev signed)
// e.g. COUNT_prev = 5, WRAPS = 1, COUNT = 4 gives N = 65535. The first VALID after reset
// has COUNT_prev = 0: the counter starts from 0 at the reset release.
//
// Latencies at CLK = 8 MHz (T = 125 ns), the host's dead-time constant:
//   comparator rising edge -> latch edge: the latch edge is the third rising CLK edge
//     after the comparator edge (two synchroniser flops, then the registered detect),
//     so 2 to 3 clocks, 2.5 clocks = 312.5 ns on average; one clock more when the edge
//     falls in the first flop's aperture.
//   latch edge -> phi_rst falling: N_GAP + N_AZ + N_HOLD + N_PRESET = 38 clocks = 4.75 us.
//   Clocks lost per pulse, from the comparator edge: 40.5 on average (5.0625 us).
//   A comparator that reads 1 at integrate start latches one clock after phi_rst falls:
//   the shortest period (overrange) is 39 clocks = 4.875 us.
// At the latch edge VALID rises for exactly one clock; COUNT, WRAPS, SIGN hold until the
// next latch edge. SIGN = 1 for a cmp_lo pulse (positive input current, OUT ramps down),
// SIGN = 0 for cmp_hi.
//
// OVF: a period of 256 wraps or more (2^24 clocks = 2.1 s, a 0.14 pA floor) does not
// fit WRAPS. At the edge that would make the 256th wrap, WRAPS of the period in progress
// stays at 255 and OVF rises; OVF stays high through the VALID that ends that period and
// falls one clock after the latch edge, together with VALID, as the next period starts.
// The reading of a period ended with OVF = 1 is below the floor, not N.
//
// Arming. A pulse is a synchronised comparator value of 1 in integrate from an armed
// comparator. A comparator is armed once it has read 0 in integrate; every pulse
// disarms both. During the first K_ARM + 1 reads of integrate (the read at integrate
// start and K_ARM more) a 1 counts without arming, so a comparator that stays high
// through the reset (overrange) pulses once per sequence. If both comparators make a
// pulse on the same clock, cmp_lo wins (SIGN = 1). OUT cannot be above VTH_HI and below
// VTH_LO at once, so in a tie one comparator is stale; the fixed choice keeps the
// outcome defined, and the host reads it as a positive pulse. The first read of
// integrate is at the edge one clock after phi_rst falls and, through the
// synchroniser, sees the comparator as it was about one clock before phi_rst fell.
//
// Reset: rst_n asserts asynchronously and is released through two flops. While it is
// low the outputs hold autozero (phi_az = phi_rst = 1, phi_int = 0), VALID, OVF, COUNT,
// WRAPS and the counter are 0. After release an autozero of N_AZ clocks runs out, then
// hold, preset and integrate: phi_rst falls at the 39th CLK edge after rst_n rises (38
// to 39 clocks), and the counter counts from the third edge. Each step lasts at least
// one clock (N_* >= 1).

`timescale 1ns / 1ps

module litint_seq #(
  parameter int N_GAP    = 1,
  parameter int N_AZ     = 20,
  parameter int N_HOLD   = 1,
  parameter int N_PRESET = 16,
  parameter int K_ARM    = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp_hi,
  input  logic        cmp_lo,
  output logic        phi_az,
  output logic        phi_rst,
  output logic        phi_int,
  output logic        sign,
  output logic        valid,
  output logic        ovf,
  output logic [15:0] count,
  output logic [7:0]  wraps
);

  function automatic int max2(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // One step timer serves every step; in integrate it counts the window reads.
  localparam int TMAX = max2(max2(max2(N_GAP, N_AZ), max2(N_HOLD, N_PRESET)), K_ARM + 1);
  localparam int TW   = $clog2(TMAX + 1);

  typedef enum logic [2:0] {S_INT, S_GAP, S_AZ, S_HOLD, S_PRE} state_t;

  // Reset: asynchronous assert, two-flop synchronous release.
  logic rst_meta_n, rst_i_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_i_n, rst_meta_n} <= 2'b00;
    else        {rst_i_n, rst_meta_n} <= {rst_meta_n, 1'b1};

  // Comparator synchronisers, two flops each.
  logic hi_meta, hi_s, lo_meta, lo_s;
  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) {hi_s, hi_meta, lo_s, lo_meta} <= 4'b0000;
    else          {hi_s, hi_meta, lo_s, lo_meta} <= {hi_meta, cmp_hi, lo_meta, cmp_lo};

  state_t          state_q, state_d;
  logic [TW-1:0]   tmr_q, tmr_d;
  logic            armed_hi_q, armed_lo_q;
  logic [15:0]     cnt_q;
  logic [7:0]      wrap_acc_q;

  // Pulse detect.
  logic in_int, win, pulse_hi, pulse_lo, pulse;
  assign in_int   = (state_q == S_INT);
  assign win      = in_int && (tmr_q <= TW'(K_ARM));
  assign pulse_lo = in_int && lo_s && (armed_lo_q || win);
  assign pulse_hi = in_int && hi_s && (armed_hi_q || win);
  assign pulse    = pulse_lo || pulse_hi;              // tie: SIGN = pulse_lo = 1

  // Step sequencing.
  always_comb begin
    state_d = state_q;
    tmr_d   = tmr_q + 1'b1;
    case (state_q)
      S_INT: begin
        if (pulse)                          begin state_d = S_GAP;  tmr_d = '0; end
        else if (tmr_q == TW'(K_ARM + 1))   tmr_d = tmr_q;           // window over
      end
      S_GAP:  if (tmr_q == TW'(N_GAP - 1))    begin state_d = S_AZ;   tmr_d = '0; end
      S_AZ:   if (tmr_q == TW'(N_AZ - 1))     begin state_d = S_HOLD; tmr_d = '0; end
      S_HOLD: if (tmr_q == TW'(N_HOLD - 1))   begin state_d = S_PRE;  tmr_d = '0; end
      S_PRE:  if (tmr_q == TW'(N_PRESET - 1)) begin state_d = S_INT;  tmr_d = '0; end
      default:                              begin state_d = S_AZ;   tmr_d = '0; end
    endcase
  end

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      state_q <= S_AZ;
      tmr_q   <= '0;
      // Phases are flops of the next state: no decode glitch reaches the switches.
      phi_int <= 1'b0;
      phi_az  <= 1'b1;
      phi_rst <= 1'b1;
    end else begin
      state_q <= state_d;
      tmr_q   <= tmr_d;
      phi_int <= (state_d == S_INT) || (state_d == S_PRE);
      phi_az  <= (state_d == S_AZ);
      phi_rst <= (state_d == S_AZ) || (state_d == S_HOLD) || (state_d == S_PRE);
    end

  // Arming: set by a 0 read in integrate, cleared by every pulse.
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

  // Free-running counter, wraps of the period in progress, latch.
  logic wrap_now;
  assign wrap_now = (cnt_q == 16'hFFFF);                // this edge makes a wrap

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
        wrap_acc_q <= {7'd0, wrap_now};                 // a wrap at L is the next period's
      end else if (wrap_now) begin
        if (wrap_acc_q == 8'hFF) ovf <= 1'b1;           // 256th wrap: saturate, flag
        else                     wrap_acc_q <= wrap_acc_q + 1'b1;
      end
      if (valid) ovf <= 1'b0;                           // next period starts after VALID
    end

endmodule
