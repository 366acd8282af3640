// litint_seq_tb: self-checking testbench of the sequencer

`timescale 1ns/1ps

// One sequencer with its own clock, monitor and directed run. PROGRAM 0 runs the sequencer as
// built (every parameter at its default) through the reset, the steps, the latencies, arming,
// overrange and the periods across counter wraps. PROGRAM 1 runs a sequencer whose counter is
// 4 bits wide, so that 1023 and 1024 wraps of the full 10-bit WRAPS take 16 k clocks, not 2^26.
module litint_seq_harness #(
  parameter int PROGRAM     = 0,
  parameter int COUNT_WIDTH = 16,
  parameter int WRAPS_WIDTH = 10
) (
  output bit done,
  output int checks,
  output int failures,
  output int x_outputs
);

  // Design values
  localparam int  N_GAP = 4, N_AZ = 384, N_HOLD = 4, N_PRESET = 64, K_ARM = 16;
  localparam int  N_SETTLE = 128, N_SAMPLE = 160;
  localparam int  N_DEAD = N_GAP + N_AZ + N_HOLD + N_PRESET;      // 456
  localparam int  N_OUTPUTS = 9;
  localparam real TCLK = 31.25;                                   // 32 MHz
  localparam longint M = longint'(1) << COUNT_WIDTH;               // clocks a counter wrap
  localparam longint WRAPS_TOP = (longint'(1) << WRAPS_WIDTH) - 1;

  // Phase codes {phi_int, phi_az, phi_rst}
  localparam logic [2:0] P_INT = 3'b100, P_GAP = 3'b000, P_AZ = 3'b011,
                         P_HOLD = 3'b001, P_PRE = 3'b101;

  logic                   clk = 1'b0, rst_n = 1'b0, cmp_hi = 1'b0, cmp_lo = 1'b0;
  logic                   phi_az, phi_rst, phi_int, settle, sign, valid, ovf;
  logic [COUNT_WIDTH-1:0] count;
  logic [WRAPS_WIDTH-1:0] wraps;

  // The sequencer as built, or with a short counter for the overflow run
  if (PROGRAM == 0) begin : g_seq
    litint_seq dut (.*);
  end else begin : g_seq
    litint_seq #(.COUNT_WIDTH(COUNT_WIDTH)) dut (.*);
  end

  always #(TCLK / 2) clk = ~clk;

  // Bookkeeping
  longint edge_n = 0;                  // index of the latest rising edge
  event   tick;                        // after edge_n has moved: wait on this, not on clk
  always @(posedge clk) begin edge_n++; -> tick; end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0s t=%0t edge %0d: %s", PROGRAM == 0 ? "full" : "short-count", $time,
               edge_n, what);
    end
  endtask

  // Monitor state
  logic [2:0]             p_prev = P_AZ;
  longint                 p_since = 0;           // edge at which the current step began
  bit                     valid_prev = 0;
  bit                     settle_prev = 1;
  bit                     resync = 1;            // a reset moved the phases without an edge
  longint                 rel_edge = -1;         // first edge after the latest rst_n release
  longint                 lat_edge = -1, lat_n = 0;
  logic [COUNT_WIDTH-1:0] lat_count;
  logic [WRAPS_WIDTH-1:0] lat_wraps;
  bit                     lat_sign, lat_ovf;
  bit                     have_prev = 0;         // a latch since the latest reset
  longint                 ovf_rise_edge = -1;
  bit                     ovf_prev = 0;
  bit [N_OUTPUTS-1:0]     x_seen = '0;           // outputs found X or Z after a release
  bit                     released = 0;

  always @(negedge rst_n) begin
    resync = 1; have_prev = 0; released = 0;
  end
  always @(posedge rst_n) begin
    @(tick); rel_edge = edge_n; released = 1;
  end

  // One bit an output. Icarus 13 gets $isunknown of a wide concatenation wrong (1 with every
  // bit known), so each output is tested on its own.
  function automatic bit [N_OUTPUTS-1:0] unknown_outputs();
    return {$isunknown(phi_az), $isunknown(phi_rst), $isunknown(phi_int), $isunknown(settle),
            $isunknown(sign), $isunknown(valid), $isunknown(ovf), $isunknown(count),
            $isunknown(wraps)};
  endfunction

  // The counter leaves reset at the second edge after release and counts from the third.
  function automatic logic [COUNT_WIDTH-1:0] model_count(input longint e);
    return COUNT_WIDTH'((e - rel_edge - 2) & (M - 1));
  endfunction

  // The monitor runs 1 ns after any output or rst_n moves (outputs move only on edges and at
  // reset), so long periods cost it nothing.
  always @(phi_az, phi_rst, phi_int, settle, sign, valid, ovf, count, wraps, rst_n) begin
    #1 monitor_step();
  end

  task automatic monitor_step();
    logic [2:0] p;
    longint dur, n_meas, fall_want;
    if (released) x_seen |= unknown_outputs();
    p = {phi_int, phi_az, phi_rst};
    if (!rst_n) check(settle === 1'b1, "SETTLE not high with rst_n low");
    if (!rst_n || resync) begin
      resync = !rst_n;
      p_prev = p; p_since = edge_n; valid_prev = valid; ovf_prev = ovf; settle_prev = settle;
      return;
    end

    // SETTLE: rises with the gap, falls N_SAMPLE clocks into autozero; after a release it is
    // high through the settle step and the first N_SAMPLE clocks of the first autozero.
    if (settle !== settle_prev) begin
      if (settle === 1'b1)
        check(p_prev == P_INT && p == P_GAP, $sformatf("SETTLE rose in step %b -> %b", p_prev, p));
      else begin
        fall_want = have_prev ? p_since + N_SAMPLE : rel_edge + 1 + N_SETTLE + N_SAMPLE;
        check(p == P_AZ && p_prev == P_AZ && edge_n == fall_want,
              $sformatf("SETTLE fell in step %b at edge %0d, want autozero at edge %0d", p,
                        edge_n, fall_want));
      end
    end
    if (p == P_GAP) check(settle === 1'b1, "SETTLE low in the gap");
    if (p == P_HOLD || p == P_PRE || p == P_INT)
      check(settle === 1'b0, $sformatf("SETTLE not low in step %b", p));

    // Step order and length
    if (p != p_prev) begin
      dur = edge_n - p_since;
      case (p_prev)
        P_INT: begin
          check(p == P_GAP, $sformatf("integrate -> %b, want gap", p));
          check(valid, "integrate ended without VALID");
        end
        P_GAP: begin
          check(p == P_AZ, $sformatf("gap -> %b, want autozero", p));
          check(dur == N_GAP, $sformatf("gap %0d clocks, want %0d", dur, N_GAP));
        end
        P_AZ: begin
          check(p == P_HOLD, $sformatf("autozero -> %b, want hold", p));
          if (have_prev)
            check(dur == N_AZ, $sformatf("autozero %0d clocks, want %0d", dur, N_AZ));
          else   // settle step from the internal release (2nd edge), then a whole autozero
            check(edge_n == rel_edge + 1 + N_SETTLE + N_AZ,
                  $sformatf("autozero after reset ends at edge %0d, want %0d",
                            edge_n, rel_edge + 1 + N_SETTLE + N_AZ));
        end
        P_HOLD: begin
          check(p == P_PRE, $sformatf("hold -> %b, want preset", p));
          check(dur == N_HOLD, $sformatf("hold %0d clocks, want %0d", dur, N_HOLD));
        end
        P_PRE: begin
          check(p == P_INT, $sformatf("preset -> %b, want integrate", p));
          check(dur == N_PRESET, $sformatf("preset %0d clocks, want %0d", dur, N_PRESET));
          if (have_prev)
            check(edge_n - lat_edge == N_DEAD,
                  $sformatf("PHI_RST fell %0d clocks after the latch edge, want %0d",
                            edge_n - lat_edge, N_DEAD));
        end
        default: check(0, $sformatf("illegal phase code %b", p_prev));
      endcase
      p_since = edge_n;
    end

    // Latch: COUNT against the counter kept here, N against the edges between latches
    if (valid && !valid_prev) begin
      check(p_prev == P_INT && p == P_GAP, "VALID away from the integrate -> gap edge");
      check(count == model_count(edge_n),
            $sformatf("COUNT %0d, counter was %0d", count, model_count(edge_n)));
      if (have_prev && !ovf) begin
        n_meas = longint'(wraps) * M + longint'(count) - longint'(lat_count);
        check(n_meas == edge_n - lat_edge,
              $sformatf("N = %0d from WRAPS/COUNT, %0d edges", n_meas, edge_n - lat_edge));
      end
      lat_edge = edge_n; lat_count = count; lat_wraps = wraps;
      lat_sign = sign; lat_ovf = ovf; have_prev = 1; lat_n++;
    end
    if (!valid && valid_prev)
      check(edge_n == lat_edge + 1,
            $sformatf("VALID high for %0d clocks, want 1", edge_n - lat_edge));
    if (ovf && !ovf_prev) ovf_rise_edge = edge_n;
    if (!ovf && ovf_prev)
      check(edge_n == lat_edge + 1, "OVF fell other than one clock after the latch edge");
    p_prev = p; valid_prev = valid; ovf_prev = ovf; settle_prev = settle;
  endtask

  // Stimulus helpers
  task automatic wait_edge(input longint e);     // returns at edge e
    if (e - edge_n > 4) #((e - edge_n - 2) * TCLK);   // skip most of a long wait
    while (edge_n < e) @(tick);
  endtask

  task automatic set_cmp(input bit lo, input bit v);
    if (lo) cmp_lo = v; else cmp_hi = v;
  endtask

  // The next latch (VALID) within 'limit' clocks: its edge, or -1
  task automatic next_latch(input longint limit, output longint e);
    longint n0, e0;
    n0 = lat_n; e0 = edge_n;
    while (lat_n == n0 && edge_n - e0 < limit) begin @(tick); #2; end
    e = (lat_n == n0) ? -1 : lat_edge;
  endtask

  // A pulse whose latch edge is L. The comparator rises half a clock after edge L-3 (the first
  // flop takes it at L-2, the second at L-1, the detect at L) and falls half a clock after L.
  task automatic pulse_at(input bit lo, input longint L, input string what);
    longint e, n0;
    n0 = lat_n;
    check(edge_n <= L - 3, $sformatf("%s: latch edge %0d already too close", what, L));
    wait_edge(L - 3); @(negedge clk); set_cmp(lo, 1);
    next_latch(L - edge_n + 8, e);
    check(e == L && lat_n == n0 + 1,
          $sformatf("%s: latch at edge %0d, want %0d, %0d latches", what, e, L, lat_n - n0));
    check(lat_sign == lo, $sformatf("%s: SIGN %0d, want %0d", what, lat_sign, lo));
    @(negedge clk); set_cmp(lo, 0);
  endtask

  // Integrate starts (PHI_RST falls) N_DEAD edges after a latch.
  function automatic longint int_start(input longint L);
    return L + N_DEAD;
  endfunction

  // A period of P clocks after the latest latch, with N checked from the latched words
  task automatic period(input bit lo, input longint P, input string what);
    longint L0; logic [COUNT_WIDTH-1:0] c0; longint n_meas;
    L0 = lat_edge; c0 = lat_count;
    pulse_at(lo, L0 + P, what);
    n_meas = longint'(lat_wraps) * M + longint'(lat_count) - longint'(c0);
    check(n_meas == P, $sformatf("%s: N = %0d, want %0d (WRAPS %0d COUNT %0d prev %0d)",
                                 what, n_meas, P, lat_wraps, lat_count, c0));
  endtask

  // Release rst_n between edges; returns in integrate after the first sequence
  task automatic release_reset(input string what);
    #(TCLK / 3) rst_n = 1'b1;
    @(tick); #0.5;                             // rel_edge is this edge
    wait_edge(rel_edge + 1);
    check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b1, {what, ": settle step not held"});
    wait_edge(rel_edge + 1 + N_SETTLE + N_AZ - 1);
    #1;
    check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b0,
          {what, ": not in the held part of the first autozero"});
    wait_edge(rel_edge + 1 + N_SETTLE + N_AZ + N_HOLD + N_PRESET);
    #1;
    check(phi_rst === 1'b0 && {phi_int, phi_az, phi_rst} == P_INT,
          $sformatf("%s: PHI_RST not low at the %0d-th edge after release", what,
                    1 + N_SETTLE + N_AZ + N_HOLD + N_PRESET + 1));
    check(unknown_outputs() == '0, {what, ": an output is X or Z"});
  endtask

  task automatic close();
    int k;
    for (k = 0; k < N_OUTPUTS; k++)
      check(!x_seen[k], $sformatf("output %0d was X or Z after reset", k));
    x_outputs = $countones(x_seen);
    done = 1;
  endtask

  // Directed runs
  longint e, L, L0, P;
  int k;

  initial begin
    // Power-up reset: rst_n low from time 0, inputs quiet
    repeat (3) @(tick);
    #1;
    check({phi_int, phi_az, phi_rst} == P_AZ, "reset: phases not autozero");
    check(settle === 1'b1, "reset: SETTLE not high");
    check(valid === 1'b0 && ovf === 1'b0, "reset: VALID or OVF not 0");
    check(count === '0 && wraps === '0 && sign === 1'b0, "reset: words not 0");
    check(g_seq.dut.cnt_q === '0, "reset: counter not 0");
    repeat (5) @(tick);
    release_reset("release");

    if (PROGRAM == 0) begin
      // Port widths and step lengths of the sequencer as built
      check($bits(count) == 16 && $bits(g_seq.dut.count) == 16, "COUNT is not 16 bits");
      check($bits(wraps) == 10 && $bits(g_seq.dut.wraps) == 10, "WRAPS is not 10 bits");
      check(g_seq.dut.N_GAP == N_GAP && g_seq.dut.N_AZ == N_AZ && g_seq.dut.N_HOLD == N_HOLD
            && g_seq.dut.N_PRESET == N_PRESET && g_seq.dut.K_ARM == K_ARM,
            "step lengths are not 4, 384, 4, 64 clocks and K_ARM 16");
      check(g_seq.dut.N_SETTLE == N_SETTLE && g_seq.dut.N_SAMPLE == N_SAMPLE,
            "settle step and sample are not 128 and 160 clocks");

      // First pulse, cmp_lo: positive current, SIGN = 1. Then cmp_hi, SIGN = 0.
      L = edge_n + 200;
      pulse_at(1, L, "first pulse, cmp_lo");
      period(0, N_DEAD + 300, "cmp_hi pulse");
      period(1, N_DEAD + 301, "cmp_lo pulse");

      // Latency: the latch edge is the third edge after the comparator edge, whether the
      // comparator edge comes just after a clock edge or just before one.
      L0 = lat_edge;
      wait_edge(L0 + N_DEAD + 120); #1 cmp_hi = 1;
      next_latch(10, e);
      check(e == L0 + N_DEAD + 123, $sformatf("latency, edge+1 ns: latch at %0d, want %0d",
                                              e, L0 + N_DEAD + 123));
      $display("latency: comparator edge 1 ns after a clock edge -> latch after %0.2f ns",
               (e - L0 - N_DEAD - 120) * TCLK - 1.0);
      @(negedge clk) cmp_hi = 0;
      L0 = lat_edge;
      wait_edge(L0 + N_DEAD + 120); #(TCLK - 1.0) cmp_lo = 1;
      next_latch(10, e);
      check(e == L0 + N_DEAD + 123, $sformatf("latency, edge-1 ns: latch at %0d, want %0d",
                                              e, L0 + N_DEAD + 123));
      $display("latency: comparator edge 1 ns before a clock edge -> latch after %0.2f ns",
               (e - L0 - N_DEAD - 121) * TCLK + 1.0);
      @(negedge clk) cmp_lo = 0;

      // Tie: both rise together while armed, and cmp_lo wins.
      L0 = lat_edge;
      wait_edge(L0 + N_DEAD + 97); @(negedge clk); cmp_hi = 1; cmp_lo = 1;
      next_latch(10, e);
      check(e == L0 + N_DEAD + 100, $sformatf("tie: latch at %0d, want %0d", e, L0 + N_DEAD + 100));
      check(lat_sign == 1'b1, "tie: SIGN 0, cmp_lo should win");
      @(negedge clk); cmp_hi = 0; cmp_lo = 0;

      // Arming is cleared by the pulse and set by a 0 read in integrate.
      L0 = lat_edge;
      wait_edge(L0 + 1); #1;
      check(!g_seq.dut.armed_hi_q && !g_seq.dut.armed_lo_q, "arming not cleared by the pulse");
      wait_edge(int_start(L0) + 1); #1;
      check(g_seq.dut.armed_hi_q && g_seq.dut.armed_lo_q, "arming not set by a 0 read in integrate");

      // A comparator high only inside the reset sequence makes no pulse, and the next real
      // crossing latches on time.
      wait_edge(lat_edge + N_DEAD + 50);
      period(1, N_DEAD + 80, "after a low read");
      L0 = lat_edge;
      wait_edge(L0 + 3); @(negedge clk) cmp_hi = 1;
      wait_edge(L0 + N_DEAD - 20); @(negedge clk) cmp_hi = 0;
      period(0, N_DEAD + 150, "after a high inside the reset sequence");
      check(lat_edge == L0 + N_DEAD + 150, "a high inside the reset sequence made a pulse");

      // High at integrate start (risen in autozero): a pulse at the first read of integrate,
      // one clock after PHI_RST falls, with the SIGN of its own comparator.
      L0 = lat_edge;
      wait_edge(L0 + 5); @(negedge clk) cmp_hi = 1;
      next_latch(N_DEAD + 100, e);
      check(e == int_start(L0) + 1, $sformatf("high at integrate start: latch at %0d, want %0d",
                                              e, int_start(L0) + 1));
      check(lat_sign == 1'b0, "high at integrate start: SIGN should be 0 (cmp_hi)");
      // Held high and never reading 0 (overrange): one pulse per sequence, the shortest
      // period, and no second pulse inside any sequence.
      for (k = 0; k < 3; k++) begin
        L0 = lat_edge;
        next_latch(N_DEAD + 100, e);
        check(e == L0 + N_DEAD + 1, $sformatf("overrange %0d: period %0d, want %0d",
                                              k, e - L0, N_DEAD + 1));
        check(lat_sign == 1'b0, "overrange: SIGN should be 0");
      end
      @(negedge clk) cmp_hi = 0;
      // A rise read on the last read of the K_ARM window also counts.
      period(1, N_DEAD + 1 + K_ARM, "rise on the last window read");
      // The same for cmp_lo held high through a sequence
      L0 = lat_edge;
      wait_edge(L0 + 10); @(negedge clk) cmp_lo = 1;
      next_latch(N_DEAD + 100, e);
      check(e == int_start(L0) + 1, "cmp_lo high at integrate start: latch not on the first read");
      check(lat_sign == 1'b1, "cmp_lo high at integrate start: SIGN should be 1");
      L0 = lat_edge;
      next_latch(N_DEAD + 100, e);
      check(e == L0 + N_DEAD + 1, $sformatf("cmp_lo overrange: period %0d, want %0d",
                                            e - L0, N_DEAD + 1));
      check(lat_sign == 1'b1, "cmp_lo overrange: SIGN should be 1");
      @(negedge clk) cmp_lo = 0;
      period(0, N_DEAD + 500, "after overrange");

      // Periods across counter wraps (the signed difference)
      period(1, 65535, "2^16-1");
      period(0, 65537, "2^16+1");
      period(1, 131073, "2^17+1");
      // A wrap exactly on the latch edge: COUNT = 0xFFFF, and the wrap is the next period's.
      P = (65535 - longint'(lat_count)) & 64'hFFFF; if (P < N_DEAD + 100) P += 65536;
      period(1, P, "latch on the wrap edge");
      check(lat_count == 16'hFFFF, $sformatf("wrap on latch: COUNT %h, want FFFF", lat_count));
      period(0, N_DEAD + 1000, "period after the wrap on its latch edge");
      check(lat_wraps == 1, $sformatf("wrap on latch: next WRAPS %0d, want 1", lat_wraps));
      // A wrap one edge before the latch edge: COUNT = 0, and the wrap is this period's.
      P = (65536 - longint'(lat_count)) & 64'hFFFF; if (P < N_DEAD + 100) P += 65536;
      period(1, P, "latch one edge after the wrap");
      check(lat_count == 16'h0000, $sformatf("wrap before latch: COUNT %h, want 0000", lat_count));
      check(lat_wraps == 1, $sformatf("wrap before latch: WRAPS %0d, want 1", lat_wraps));

      // Asynchronous reset in integrate: autozero at once, words and counter 0
      L0 = lat_edge;
      wait_edge(L0 + N_DEAD + 60); #(TCLK / 4) rst_n = 1'b0;
      #1;
      check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b1,
            "async reset: phases not autozero and SETTLE high at once");
      check(valid === 0 && ovf === 0 && count === '0 && wraps === '0 && sign === 0,
            "async reset: outputs not cleared");
      check(g_seq.dut.cnt_q === '0, "async reset: counter not 0");
      repeat (4) @(tick);
      release_reset("after async reset");
      L = edge_n + 150;
      pulse_at(0, L, "first pulse after async reset");
      period(1, N_DEAD + 400, "second pulse after async reset");
    end else begin
      // 1023 wraps and one more on the latch edge: no OVF. COUNT ends at all ones.
      L = edge_n + 100;
      pulse_at(1, L, "first pulse");
      P = WRAPS_TOP * M + (M - 1) - longint'(lat_count);
      period(0, P, "1023 wraps");
      check(lat_wraps == WRAPS_TOP && !lat_ovf,
            $sformatf("1023 wraps: WRAPS %0d OVF %0d", lat_wraps, lat_ovf));
      check(lat_count == COUNT_WIDTH'(M - 1), "1023 wraps: COUNT not all ones");
      // The wrap on that latch edge starts the next period's count at 1, so 1023 more wraps
      // reach 1024 and raise OVF at the edge of the last one.
      L0 = lat_edge;
      ovf_rise_edge = -1;
      P = WRAPS_TOP * M + 5 * M;
      check(ovf === 1'b0, "OVF high before the long period");
      pulse_at(1, L0 + P, "1024 wraps");
      check(lat_ovf && lat_wraps == WRAPS_TOP,
            $sformatf("1024 wraps: WRAPS %0d OVF %0d", lat_wraps, lat_ovf));
      check(ovf_rise_edge == L0 + WRAPS_TOP * M,
            $sformatf("OVF rose at edge %0d, want %0d", ovf_rise_edge, L0 + WRAPS_TOP * M));
      wait_edge(lat_edge + 1); #1;
      check(ovf === 1'b0, "OVF not cleared one clock after the latch edge");
      period(0, N_DEAD + 700, "period after OVF");
      check(!lat_ovf, "period after OVF: OVF not clear");
      // Exactly 1024 wraps from a latch at COUNT 0: OVF at the last edge of the period
      P = N_DEAD + 3 * M;
      P += (M - ((longint'(lat_count) + P) & (M - 1))) & (M - 1);
      period(1, P, "to COUNT 0");
      check(lat_count == '0, "latch at COUNT 0 not reached");
      L0 = lat_edge;
      ovf_rise_edge = -1;
      pulse_at(0, L0 + (WRAPS_TOP + 1) * M, "1024 wraps from COUNT 0");
      check(lat_ovf, "1024 wraps from COUNT 0: no OVF");
      check(ovf_rise_edge == L0 + (WRAPS_TOP + 1) * M - 1,
            $sformatf("OVF rose at edge %0d, want %0d", ovf_rise_edge,
                      L0 + (WRAPS_TOP + 1) * M - 1));
      period(1, N_DEAD + 200, "period after the second OVF");
      check(!lat_ovf && lat_wraps < WRAPS_TOP, "period after the second OVF: OVF or WRAPS high");
    end
    close();
  end

endmodule


module litint_seq_tb;

  bit done_full, done_short;
  int checks_full, checks_short, failures_full, failures_short, x_full, x_short;
  int checks, failures;

  litint_seq_harness #(.PROGRAM(0)) full (
    .done(done_full), .checks(checks_full), .failures(failures_full), .x_outputs(x_full));
  litint_seq_harness #(.PROGRAM(1), .COUNT_WIDTH(4)) short_count (
    .done(done_short), .checks(checks_short), .failures(failures_short), .x_outputs(x_short));

  initial begin
    wait (done_full && done_short);
    checks = checks_full + checks_short;
    failures = failures_full + failures_short;
    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $display("logic.x_outputs = %0d", x_full + x_short);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "litint_seq_tb: %0d checks failed", failures);
    $finish;
  end

  // Watchdog: the full run is about 0.5 M clocks
  initial begin
    #(64'd4_000_000 * 31.25);
    $display("FAIL: watchdog");
    $fatal(1, "litint_seq_tb: watchdog");
  end

endmodule
