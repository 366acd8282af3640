// litint_channel_tb: self-checking testbench of the sequencer with the real-number channel model

`timescale 1ns/1ps

// One channel (sequencer and model) with its own clock, monitor and directed run. PROGRAM 0 is
// the sequencer as built. PROGRAM 1 has a 4-bit counter and the full 10-bit WRAPS, so that OVF
// comes after 2^14 clocks and a 100 pA period overflows.
module litint_channel_harness #(
  parameter int PROGRAM     = 0,
  parameter int COUNT_WIDTH = 16,
  parameter int WRAPS_WIDTH = 10
) (
  output bit done,
  output int checks,
  output int failures
);

  // Design values
  localparam int     N_GAP = 4, N_AZ = 384, N_HOLD = 4, N_PRESET = 64;
  localparam int     N_SETTLE = 128, N_SAMPLE = 160;
  localparam int     N_DEAD = N_GAP + N_AZ + N_HOLD + N_PRESET;    // 456
  localparam int     N_RELEASE = 1 + N_SETTLE + N_AZ + N_HOLD + N_PRESET;  // PHI_RST falls here
  // The first period counts from the counter's 0, one clock into the settle step, where a
  // regular one counts from its gap.
  localparam int     N_FIRST_LONG = N_SETTLE - 1 - N_GAP;          // 123
  localparam int     N_OVERRANGE = 64;                              // integrate at 1 uA, clocks
  localparam real    TCLK = 31.25;                                  // ns, 32 MHz
  localparam real    TOL = 0.001;                                   // ns, see the bound below
  localparam longint M = longint'(1) << COUNT_WIDTH;
  localparam longint WRAPS_TOP = (longint'(1) << WRAPS_WIDTH) - 1;
  localparam int     MAX_LATCHES = 64;

  // Phase codes {phi_int, phi_az, phi_rst}
  localparam logic [2:0] P_INT = 3'b100, P_GAP = 3'b000, P_AZ = 3'b011,
                         P_HOLD = 3'b001, P_PRE = 3'b101;

  logic                   clk = 1'b0;
  logic                   rst_n;
  logic [4:0]             tp = 5'd16, tn = 5'd16;
  logic                   phi_az, phi_rst, phi_int, settle, sign, valid, ovf, cmp_hi, cmp_lo;
  logic [COUNT_WIDTH-1:0] count;
  logic [WRAPS_WIDTH-1:0] wraps;

  if (PROGRAM == 0) begin : g_seq
    litint_seq dut (.*);
  end else begin : g_seq
    litint_seq #(.COUNT_WIDTH(COUNT_WIDTH), .WRAPS_WIDTH(WRAPS_WIDTH)) dut (.*);
  end

  litint_afe_model afe (.phi_az, .phi_rst, .phi_int, .tp, .tn, .cmp_hi, .cmp_lo);

  // The clock stops when the run is done, so a harness that finishes first costs nothing.
  initial while (!done) #(TCLK / 2) clk = ~clk;

  // Set in an initial block, not in the declaration: Icarus raises no event for a declared
  // value, so the asynchronous reset would only act at the first clock edge.
  initial rst_n = 1'b0;

  // Bookkeeping
  longint edge_n = 0;                  // index of the latest rising edge
  real    edge_t = 0.0;                // its time, ns
  event   tick;                        // after edge_n has moved: wait on this, not on clk
  always @(posedge clk) begin edge_n++; edge_t = $realtime; -> tick; end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0s t=%0t edge %0d: %s", PROGRAM == 0 ? "full" : "short-count", $time,
               edge_n, what);
    end
  endtask

  function automatic real abs_real(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // Input current of the ramp in progress, A
  real amps = 0.0;

  task automatic set_current(input real a);
    amps = a;
    afe.set_input(a);
  endtask

  // Comparator delay, the model's law at a straight ramp's slope
  function automatic real lag_ns(input real a, input bit lo);
    real i_eff, slope, x, lag_1, lag_10, d;
    i_eff  = a + afe.i_off;
    slope  = ((i_eff >= 0.0) ? i_eff / afe.cf_p : -i_eff / afe.cf_n) * 1e-3;   // mV/us
    x      = (slope > 1e-4) ? $log10(slope) : -4.0;
    if (x > 2.0) x = 2.0;
    lag_1  = lo ? afe.lag_lo_1 : afe.lag_hi_1;
    lag_10 = lo ? afe.lag_lo_10 : afe.lag_hi_10;
    d      = lag_1 + (lag_10 - lag_1) * x;
    return ((d > 0.0) ? d : 0.0) * 1e9;
  endfunction

  // Monitor state
  logic [2:0]             p_prev = P_AZ;
  longint                 p_since = 0;           // edge at which the current step began
  bit                     valid_prev = 0, ovf_prev = 0, settle_prev = 1;
  bit                     resync = 1;            // a reset moved the phases without an edge
  longint                 rel_edge = -1;         // first edge after the latest rst_n release
  bit                     released = 0;
  bit                     have_prev = 0;         // a latch since the latest release
  longint                 lat_edge = -1;
  logic [COUNT_WIDTH-1:0] lat_count;
  bit                     lat_ovf;
  bit                     ramp_known = 0;        // PHI_RST fell since the latest release
  real                    ramp_t0;               // ns, when PHI_RST fell

  // Latest comparator edge, taken by the next latch
  bit                     cmp_pending = 0;
  real                    cmp_t;                 // ns, the model's crossing plus the comparator delay
  bit                     prev_cmp = 0;          // the previous latch had its comparator edge
  real                    prev_cmp_t;

  // Every latch, for the program
  int                     lat_n = 0;
  longint                 lat_period[MAX_LATCHES];      // edges since the previous latch
  bit                     lat_first[MAX_LATCHES];       // first latch after a release
  longint                 lat_wraps[MAX_LATCHES];

  always @(negedge rst_n) begin
    resync = 1; released = 0; have_prev = 0; ramp_known = 0; cmp_pending = 0;
    prev_cmp = 0;
  end
  always @(posedge rst_n) begin
    @(tick); rel_edge = edge_n; released = 1;
  end

  // The counter leaves reset at the second edge after release and counts from the third:
  // x is its value before edge e's increment, not yet wrapped.
  function automatic longint counter_at(input longint e);
    return e - rel_edge - 2;
  endfunction

  // OVF rises on the 1024th wrap edge from the previous latch edge (its own wrap included)
  function automatic longint ovf_edge_want();
    longint x_prev;
    x_prev = have_prev ? counter_at(lat_edge) : 0;
    return rel_edge + 2 + M * (x_prev / M + WRAPS_TOP + 1) - 1;
  endfunction

  // Comparator edges
  always @(posedge cmp_lo) comparator_edge(1'b1);
  always @(posedge cmp_hi) comparator_edge(1'b0);

  task automatic comparator_edge(input bit lo);
    real t_cross;
    if (!released) return;
    check(!cmp_pending, "a second comparator edge before the latch");
    check(phi_int === 1'b1 && phi_rst === 1'b0, "comparator edge outside integrate");
    check(afe.cross_lo == lo, $sformatf("model's latest crossing is of cmp_%0s, edge on cmp_%0s",
                                        afe.cross_lo ? "lo" : "hi", lo ? "lo" : "hi"));
    t_cross = afe.t_cross * 1e9;
    cmp_t = t_cross + lag_ns(amps, lo);
    cmp_pending = 1;
    check(abs_real($realtime - cmp_t) <= TOL,
          $sformatf("comparator edge at %.4f ns, crossing %.4f ns plus delay %.4f ns",
                    $realtime, t_cross, lag_ns(amps, lo)));
    if (ramp_known)
      check(t_cross > ramp_t0 && t_cross < $realtime,
            $sformatf("crossing at %.4f ns, outside this ramp", t_cross));
  endtask

  // The monitor runs 1 ns after any output or rst_n moves (outputs move only on edges and at
  // reset), so long periods cost it nothing.
  always @(phi_az, phi_rst, phi_int, settle, sign, valid, ovf, count, wraps, rst_n) begin
    #1 monitor_step();
  end

  task automatic monitor_step();
    logic [2:0] p;
    longint dur, fall_want;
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
      if (p_prev == P_INT) begin
        check(p == P_GAP, $sformatf("integrate -> %b, want gap", p));
        check(valid === 1'b1, "integrate ended without VALID");
      end else if (p_prev == P_GAP) begin
        check(p == P_AZ, $sformatf("gap -> %b, want autozero", p));
        check(dur == N_GAP, $sformatf("gap %0d clocks, want %0d", dur, N_GAP));
      end else if (p_prev == P_AZ) begin
        check(p == P_HOLD, $sformatf("autozero -> %b, want hold", p));
        if (have_prev)
          check(dur == N_AZ, $sformatf("autozero %0d clocks, want %0d", dur, N_AZ));
        else   // settle step from the internal release (2nd edge), then a whole autozero
          check(edge_n == rel_edge + 1 + N_SETTLE + N_AZ,
                $sformatf("autozero after release ends at edge %0d, want %0d",
                          edge_n - rel_edge, 1 + N_SETTLE + N_AZ));
      end else if (p_prev == P_HOLD) begin
        check(p == P_PRE, $sformatf("hold -> %b, want preset", p));
        check(dur == N_HOLD, $sformatf("hold %0d clocks, want %0d", dur, N_HOLD));
      end else if (p_prev == P_PRE) begin
        check(p == P_INT, $sformatf("preset -> %b, want integrate", p));
        check(dur == N_PRESET, $sformatf("preset %0d clocks, want %0d", dur, N_PRESET));
        if (have_prev)
          check(edge_n - lat_edge == N_DEAD,
                $sformatf("PHI_RST fell %0d clocks after the latch edge, want %0d",
                          edge_n - lat_edge, N_DEAD));
        else
          check(edge_n - rel_edge == N_RELEASE,
                $sformatf("PHI_RST fell on edge %0d after release, want %0d",
                          edge_n - rel_edge, N_RELEASE));
        ramp_t0 = edge_t;
        ramp_known = 1;
      end else
        check(0, $sformatf("illegal phase code %b", p_prev));
      p_since = edge_n;
    end

    if (valid && !valid_prev) latch();
    if (!valid && valid_prev) begin
      check(edge_n == lat_edge + 1,
            $sformatf("VALID high for %0d clocks, want 1", edge_n - lat_edge));
      if (lat_ovf) check(ovf === 1'b0, "OVF did not fall with VALID");
    end
    if (ovf && !ovf_prev)
      check(edge_n == ovf_edge_want(),
            $sformatf("OVF rose at edge %0d, want %0d", edge_n, ovf_edge_want()));
    if (!ovf && ovf_prev)
      check(edge_n == lat_edge + 1 && !valid, "OVF fell other than with VALID");
    p_prev = p; valid_prev = valid; ovf_prev = ovf; settle_prev = settle;
  endtask

  // Latency bound. The comparator edge comes at t_c = t_cross + lag, rounded by the model to the
  // 1 ps time precision (TOL). The first synchroniser flop takes it on the next rising edge, the
  // second flop one clock later and the registered detect (the latch edge L) one more, so
  // 2T < t_L - t_c < 3T. When t_c lands on a clock edge the first flop takes it on that edge or
  // the next, so t_L - t_c is exactly 2T or 3T. Between two latches the period then obeys
  // N T - (t_c2 - t_c1) = (t_L2 - t_c2) - (t_L1 - t_c1), at most T + TOL either way.
  task automatic latch();
    longint x_now, x_prev, n_edges, n_words, wraps_want;
    logic [COUNT_WIDTH-1:0] count_want;
    bit     ovf_want;
    real    t_latch, n_time;

    x_now      = counter_at(edge_n);
    x_prev     = have_prev ? counter_at(lat_edge) : 0;
    n_edges    = x_now - x_prev;
    wraps_want = x_now / M - x_prev / M;
    ovf_want   = wraps_want > WRAPS_TOP;
    t_latch    = edge_t;

    // Words
    count_want = COUNT_WIDTH'(x_now);
    check(count === count_want, $sformatf("COUNT %0d, counter was %0d", count, count_want));
    check(wraps === WRAPS_WIDTH'(ovf_want ? WRAPS_TOP : wraps_want),
          $sformatf("WRAPS %0d, %0d wraps since the previous latch", wraps, wraps_want));
    check(ovf === ovf_want, $sformatf("OVF %b at the latch, want %b", ovf, ovf_want));
    n_words = longint'(wraps) * M + longint'(count) - (have_prev ? longint'(lat_count) : 0);
    if (!ovf_want)
      check(n_words == n_edges,
            $sformatf("N = %0d from WRAPS/COUNT, %0d edges between latches", n_words, n_edges));
    check(sign === (amps > 0.0), $sformatf("SIGN %b at %g A", sign, amps));

    // Against the model's crossing
    check(cmp_pending, "latch without a comparator edge");
    if (cmp_pending) begin
      check(t_latch - cmp_t >= 2.0 * TCLK - TOL && t_latch - cmp_t <= 3.0 * TCLK + TOL,
            $sformatf("latch %.3f ns after the comparator edge, want %.2f to %.2f ns",
                      t_latch - cmp_t, 2.0 * TCLK, 3.0 * TCLK));
      if (prev_cmp && !ovf_want) begin
        n_time = n_words * TCLK;
        check(abs_real(n_time - (cmp_t - prev_cmp_t)) <= TCLK + TOL,
              $sformatf("N T = %.3f ns, comparator edges %.3f ns apart", n_time,
                        cmp_t - prev_cmp_t));
      end
    end

    if (lat_n < MAX_LATCHES) begin
      lat_period[lat_n] = n_edges;
      lat_first[lat_n]  = !have_prev;
      lat_wraps[lat_n]  = wraps;
    end
    prev_cmp = cmp_pending; prev_cmp_t = cmp_t; cmp_pending = 0;
    lat_edge = edge_n; lat_count = count; lat_ovf = ovf; have_prev = 1;
    lat_n++;
  endtask

  // Stimulus helpers
  function automatic bit reset_outputs();
    return {phi_int, phi_az, phi_rst} === P_AZ && settle === 1'b1 && valid === 1'b0 &&
           ovf === 1'b0 && sign === 1'b0 && count === '0 && wraps === '0;
  endfunction

  task automatic release_reset();
    @(tick); #(TCLK / 3) rst_n = 1'b1;
  endtask

  // A new current is set in autozero, so that no ramp sees two currents.
  task automatic convert(input real a, input int latches, input string what);
    int first, k;
    if (a != amps) begin
      wait (phi_az === 1'b1);
      set_current(a);
    end
    first = lat_n;
    wait (lat_n >= first + latches);

    // Steady periods, the first after a release N_FIRST_LONG clocks long
    for (k = first; k < first + latches && k < MAX_LATCHES; k++) begin
      $display("%0s %0s: period %0d clocks, WRAPS %0d%0s", PROGRAM == 0 ? "full" : "short-count",
               what, lat_period[k], lat_wraps[k], lat_first[k] ? " (first after release)" : "");
      if (k + 1 < first + latches) begin
        if (lat_first[k])
          check(lat_period[k] - lat_period[k + 1] >= N_FIRST_LONG - 1 &&
                lat_period[k] - lat_period[k + 1] <= N_FIRST_LONG + 1,
                $sformatf("%s: first period %0d, next %0d, want it %0d clocks long", what,
                          lat_period[k], lat_period[k + 1], N_FIRST_LONG));
        else
          check(lat_period[k + 1] - lat_period[k] >= -1 && lat_period[k + 1] - lat_period[k] <= 1,
                $sformatf("%s: periods %0d and %0d", what, lat_period[k], lat_period[k + 1]));
      end
      if (lat_period[k] > M)
        check(lat_wraps[k] >= 1, $sformatf("%s: period %0d without a wrap", what, lat_period[k]));
    end
  endtask

  // Reset in the middle of a ramp
  task automatic reset_mid_ramp(input int clocks_into_ramp, input int clocks_low);
    int k;
    wait ({phi_int, phi_az, phi_rst} === P_INT);
    repeat (clocks_into_ramp) @(tick);
    check(phi_int === 1'b1 && phi_rst === 1'b0 && !cmp_pending, "mid-ramp reset: not in a ramp");
    #(TCLK / 4) rst_n = 1'b0;
    #1;
    check(reset_outputs(), "reset mid-ramp: outputs not autozero, SETTLE and 0 at once");
    for (k = 0; k < clocks_low; k++) begin
      @(tick); #1;
      check(reset_outputs(), $sformatf("reset mid-ramp: outputs not autozero and 0 at clock %0d", k));
    end
  endtask

  // Directed runs
  int n_wrapped, first, k;

  initial begin
    repeat (3) @(tick);
    #1;
    check(afe.i_x == 0.0, "the model has a leakage walk, so its ramps are not straight");
    check(reset_outputs(), "power-on reset: outputs not autozero and 0");

    if (PROGRAM == 0) begin
      set_current(10e-9);
      release_reset();
      convert(10e-9, 4, "+10 nA");
      convert(-10e-9, 3, "-10 nA");
      convert(1e-9, 3, "+1 nA");
      convert(-1e-9, 3, "-1 nA");
      convert(100e-12, 3, "+100 pA");
      convert(-100e-12, 2, "-100 pA");

      // Overrange. The model's autozero always brings OUT back to VREF, so no comparator stays
      // high through the reset. The shortest period is then the reset, the loop delay, a ramp
      // of some ten clocks and the comparator delay, and we allow the integrate step 2 us.
      first = lat_n;
      convert(1e-6, 3, "+1 uA");
      convert(-1e-6, 3, "-1 uA");
      for (k = first; k < lat_n && k < MAX_LATCHES; k++)
        check(lat_period[k] <= N_DEAD + N_OVERRANGE,
              $sformatf("overrange period %0d clocks, want at most %0d", lat_period[k],
                        N_DEAD + N_OVERRANGE));

      // Wraps on periods above 2^16 clocks
      n_wrapped = 0;
      for (k = 0; k < lat_n && k < MAX_LATCHES; k++)
        if (lat_period[k] > M && lat_wraps[k] == 1) n_wrapped++;
      check(n_wrapped > 0, "no period above 2^16 clocks latched WRAPS = 1");

      convert(10e-9, 1, "+10 nA before the reset");
      reset_mid_ramp(300, 12);
      release_reset();
      convert(10e-9, 4, "+10 nA after the reset");
      convert(-10e-9, 2, "-10 nA after the reset");
    end else begin
      set_current(1e-9);
      release_reset();
      convert(1e-9, 3, "+1 nA");
      check(!lat_ovf, "+1 nA: OVF");

      // 100 pA: some 97 k clocks, past the 2^14 clocks of 1024 wraps
      convert(100e-12, 1, "+100 pA");
      check(lat_ovf, "+100 pA: no OVF");
      convert(-1e-9, 2, "-1 nA after OVF");
      check(!lat_ovf, "-1 nA after OVF: OVF");
      convert(-100e-12, 1, "-100 pA");
      check(lat_ovf, "-100 pA: no OVF");
      convert(1e-9, 1, "+1 nA after OVF");
      check(!lat_ovf, "+1 nA after OVF: OVF");
    end

    done = 1;
  end

endmodule


module litint_channel_tb;

  // The full run is some 0.5 M clocks, the short-count run 0.25 M
  localparam longint WATCHDOG_CLOCKS = 1_000_000;

  bit done_full, done_short;
  int checks_full, checks_short, failures_full, failures_short;

  litint_channel_harness #(.PROGRAM(0)) full (
    .done(done_full), .checks(checks_full), .failures(failures_full));
  litint_channel_harness #(.PROGRAM(1), .COUNT_WIDTH(4)) short_count (
    .done(done_short), .checks(checks_short), .failures(failures_short));

  initial begin
    wait (done_full && done_short);
    $display("logic.checks = %0d", checks_full + checks_short);
    $display("logic.failures = %0d", failures_full + failures_short);
    $finish;
  end

  initial begin
    #(WATCHDOG_CLOCKS * 31.25);
    $fatal(1, "litint_channel_tb: watchdog after %0d clocks", WATCHDOG_CLOCKS);
  end

endmodule
