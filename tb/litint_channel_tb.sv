// litint_channel_tb: self-checking testbench of the sequencer with the real-number channel model

`timescale 1ns/1ps

// One channel (sequencer and model) with its own clock, monitor and directed run. PROGRAM 0 is
// the sequencer as built, with PD and the self-test pump. PROGRAM 1 has a 4-bit counter and the
// full 10-bit WRAPS, so that OVF comes after 2^14 clocks and a 100 pA period overflows.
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
  localparam int     N_WAKE = 384;                                  // settle step after PD
  localparam int     N_DEAD = N_GAP + N_AZ + N_HOLD + N_PRESET;    // 456
  localparam int     N_RELEASE = 1 + N_AZ + N_HOLD + N_PRESET;      // and the settle step
  localparam int     N_OVERRANGE = 64;                              // integrate at 1 uA, clocks
  localparam real    TCLK = 31.25;                                  // ns, 32 MHz
  localparam real    TOL = 0.001;                                   // ns, see the bound below
  localparam longint M = longint'(1) << COUNT_WIDTH;
  localparam longint WRAPS_TOP = (longint'(1) << WRAPS_WIDTH) - 1;
  localparam int     MAX_LATCHES = 128;
  localparam int     N_PUMP = 16, PUMP_RISE = 8;                   // pump_in's rise in a period

  // Phase codes {phi_int, phi_az, phi_rst}
  localparam logic [2:0] P_INT = 3'b100, P_GAP = 3'b000, P_AZ = 3'b011,
                         P_HOLD = 3'b001, P_PRE = 3'b101;

  logic                   clk = 1'b0;
  logic                   rst_n, pd;
  logic [1:0]             test = 2'b00;
  logic [4:0]             tp = 5'd16, tn = 5'd16;
  logic                   phi_az, phi_rst, phi_int, settle, sign, valid, ovf, cmp_hi, cmp_lo;
  logic                   pump_in, pump_ref, pump_a;
  logic [COUNT_WIDTH-1:0] count;
  logic [WRAPS_WIDTH-1:0] wraps;

  if (PROGRAM == 0) begin : g_seq
    litint_seq dut (.*);
  end else begin : g_seq
    litint_seq #(.COUNT_WIDTH(COUNT_WIDTH), .WRAPS_WIDTH(WRAPS_WIDTH)) dut (.*);
  end

  litint_afe_model afe (.phi_az, .phi_rst, .phi_int, .pd, .pump_in, .pump_a, .tp, .tn, .cmp_hi,
                        .cmp_lo);

  // The clock stops when the run is done, so a harness that finishes first costs nothing.
  initial while (!done) #(TCLK / 2) clk = ~clk;

  // Set in an initial block, not in the declaration: Icarus raises no event for a declared
  // value, so the asynchronous reset would only act at the first clock edge.
  initial begin
    rst_n = 1'b0;
    pd    = 1'b0;
  end

  // RST_N low or PD high: the sequencer holds the channel the same way for either
  wire held = !rst_n || pd;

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

  // Packets as the pump's pins show them (plate A moving while plate B is on IN)
  int     n_packets = 0;
  real    packet_t = -1.0;                       // ns, the latest
  int     packet_sign = 0;

  always @(pump_a)
    if (pump_in === 1'b1 && !$isunknown(pump_a)) begin
      n_packets++;
      packet_t = $realtime;
      packet_sign = pump_a ? 1 : -1;
    end

  // Input current at time t (ns): the sensor's, and the pump's mean while its packets come
  function automatic real net_current(input real t);
    real pump;
    pump = afe.q_t / (N_PUMP * TCLK * 1e-9);
    if (packet_t >= 0.0 && t - packet_t <= 1.5 * N_PUMP * TCLK) return amps + packet_sign * pump;
    return amps;
  endfunction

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
  longint                 rel_edge = -1;         // first edge after the latest release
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
  real                    cmp_tcross;            // ns, the crossing
  real                    cmp_cross;             // ns, the crossing after the ramp's start
  bit                     cmp_step;              // the crossing was a packet's step
  bit                     prev_cmp = 0;          // the previous latch had its comparator edge
  real                    prev_cmp_t;

  // Every latch, for the program
  int                     lat_n = 0;
  longint                 lat_period[MAX_LATCHES];      // edges since the previous latch
  bit                     lat_first[MAX_LATCHES];       // first latch after a release
  int                     lat_settle[MAX_LATCHES];      // the release's settle step
  longint                 lat_wraps[MAX_LATCHES];
  real                    lat_cross[MAX_LATCHES];       // ns, crossing after the ramp's start
  bit                     lat_step[MAX_LATCHES];        // crossed by a packet

  // A release after PD starts with the longer settle step, unless RST_N was low at an edge
  // after PD fell.
  bit wake = 0;
  int rel_settle = N_SETTLE;            // settle step of the latest release

  always @(posedge pd) wake = 1;
  always @(posedge clk) if (rst_n === 1'b0 && pd === 1'b0) wake = 0;

  always @(posedge held) begin
    resync = 1; released = 0; have_prev = 0; ramp_known = 0; cmp_pending = 0;
    prev_cmp = 0;
  end
  always @(negedge held) begin
    @(tick); rel_edge = edge_n; released = 1;
    rel_settle = wake ? N_WAKE : N_SETTLE;
    wake = 0;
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

  // A crossing made by a packet's step fires after the fast ramp's delay, and a packet only
  // crosses the threshold of its own sign.
  task automatic comparator_edge(input bit lo);
    real t_cross, lag;
    if (!released) return;
    check(!cmp_pending, "a second comparator edge before the latch");
    check(phi_int === 1'b1 && phi_rst === 1'b0, "comparator edge outside integrate");
    check(afe.cross_lo == lo, $sformatf("model's latest crossing is of cmp_%0s, edge on cmp_%0s",
                                        afe.cross_lo ? "lo" : "hi", lo ? "lo" : "hi"));
    t_cross  = afe.t_cross * 1e9;
    cmp_step = packet_t >= 0.0 && abs_real(t_cross - packet_t) <= TOL;
    if (cmp_step) begin
      check(lo == (packet_sign > 0), "a packet crossed the threshold of the other sign");
      lag = (lo ? afe.lag_lo_10 : afe.lag_hi_10) * 1e9;
    end else
      lag = lag_ns(amps, lo);
    cmp_t = t_cross + lag;
    cmp_tcross = t_cross;
    cmp_cross = ramp_known ? t_cross - ramp_t0 : -1.0;
    cmp_pending = 1;
    check(abs_real($realtime - cmp_t) <= TOL,
          $sformatf("comparator edge at %.4f ns, crossing %.4f ns plus delay %.4f ns",
                    $realtime, t_cross, lag));
    if (ramp_known)
      check(t_cross > ramp_t0 && t_cross < $realtime,
            $sformatf("crossing at %.4f ns, outside this ramp", t_cross));
  endtask

  // The monitor runs 1 ns after any output, rst_n or pd moves (outputs move only on edges and
  // at reset), so long periods cost it nothing.
  always @(phi_az, phi_rst, phi_int, settle, sign, valid, ovf, count, wraps, held) begin
    #1 monitor_step();
  end

  task automatic monitor_step();
    logic [2:0] p;
    longint dur, fall_want;
    p = {phi_int, phi_az, phi_rst};
    if (held) begin
      check(reset_outputs(), "outputs not autozero, SETTLE and 0 while held");
      if (pd) check(cmp_hi === 1'b0 && cmp_lo === 1'b0, "a comparator high in PD");
    end
    if (held || resync) begin
      resync = held;
      p_prev = p; p_since = edge_n; valid_prev = valid; ovf_prev = ovf; settle_prev = settle;
      return;
    end

    // SETTLE: rises with the gap, falls N_SAMPLE clocks into autozero; after a release it is
    // high through the settle step and the first N_SAMPLE clocks of the first autozero.
    if (settle !== settle_prev) begin
      if (settle === 1'b1)
        check(p_prev == P_INT && p == P_GAP, $sformatf("SETTLE rose in step %b -> %b", p_prev, p));
      else begin
        fall_want = have_prev ? p_since + N_SAMPLE : rel_edge + 1 + rel_settle + N_SAMPLE;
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
          check(edge_n == rel_edge + 1 + rel_settle + N_AZ,
                $sformatf("autozero after release ends at edge %0d, want %0d",
                          edge_n - rel_edge, 1 + rel_settle + N_AZ));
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
          check(edge_n - rel_edge == N_RELEASE + rel_settle,
                $sformatf("PHI_RST fell on edge %0d after release, want %0d",
                          edge_n - rel_edge, N_RELEASE + rel_settle));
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
    // SIGN follows the input current where the ramp crossed, the pump's included
    if (cmp_pending)
      check(sign === (net_current(cmp_tcross) > 0.0),
            $sformatf("SIGN %b at %g A and the pump's %g A", sign, amps,
                      net_current(cmp_tcross) - amps));
    else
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
      lat_settle[lat_n] = rel_settle;
      lat_wraps[lat_n]  = wraps;
      lat_cross[lat_n]  = cmp_pending ? cmp_cross : -1.0;
      lat_step[lat_n]   = cmp_pending && cmp_step;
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

  task automatic release_reset(input bit by_pd = 0);
    @(tick);
    #(TCLK / 3);
    if (by_pd) pd = 1'b0; else rst_n = 1'b1;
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
    steady_periods(first, latches, what);
  endtask

  // Steady periods. The first after a release counts from the counter's 0, one clock into the
  // settle step, where a regular one counts from its gap, so it is that much longer.
  task automatic steady_periods(input int first, input int latches, input string what);
    int k, longer;
    for (k = first; k < first + latches && k < MAX_LATCHES; k++) begin
      longer = lat_settle[k] - 1 - N_GAP;
      $display("%0s %0s: period %0d clocks, WRAPS %0d%0s", PROGRAM == 0 ? "full" : "short-count",
               what, lat_period[k], lat_wraps[k], lat_first[k] ? " (first after release)" : "");
      if (k + 1 < first + latches) begin
        if (lat_first[k])
          check(lat_period[k] - lat_period[k + 1] >= longer - 1 &&
                lat_period[k] - lat_period[k + 1] <= longer + 1,
                $sformatf("%s: first period %0d, next %0d, want it %0d clocks longer", what,
                          lat_period[k], lat_period[k + 1], longer));
        else
          check(lat_period[k + 1] - lat_period[k] >= -1 && lat_period[k + 1] - lat_period[k] <= 1,
                $sformatf("%s: periods %0d and %0d", what, lat_period[k], lat_period[k + 1]));
      end
      if (lat_period[k] > M)
        check(lat_wraps[k] >= 1, $sformatf("%s: period %0d without a wrap", what, lat_period[k]));
    end
  endtask

  // RST_N or PD in the middle of a ramp
  task automatic reset_mid_ramp(input int clocks_into_ramp, input int clocks_low,
                                input bit by_pd = 0);
    int k;
    string what;
    what = by_pd ? "PD mid-ramp" : "reset mid-ramp";
    wait ({phi_int, phi_az, phi_rst} === P_INT);
    repeat (clocks_into_ramp) @(tick);
    check(phi_int === 1'b1 && phi_rst === 1'b0 && !cmp_pending, {what, ": not in a ramp"});
    #(TCLK / 4);
    if (by_pd) pd = 1'b1; else rst_n = 1'b0;
    #1;
    check(reset_outputs(), {what, ": outputs not autozero, SETTLE and 0 at once"});
    for (k = 0; k < clocks_low; k++) begin
      @(tick); #1;
      check(reset_outputs(), $sformatf("%s: outputs not autozero and 0 at clock %0d", what, k));
      if (by_pd) check(!cmp_hi && !cmp_lo && !afe.ramping, {what, ": channel not held"});
    end
  endtask

  // PD between a comparator edge and its latch: no VALID, and the comparator low at once
  task automatic pd_at_comparator_edge(input bit lo);
    int n0, k;
    if (lo) @(posedge cmp_lo); else @(posedge cmp_hi);
    n0 = lat_n;
    #(TCLK / 2) pd = 1'b1;
    #1 check(cmp_hi === 1'b0 && cmp_lo === 1'b0, "PD at a comparator edge: comparator not low");
    for (k = 0; k < 8; k++) begin
      @(tick); #1;
      check(reset_outputs(), "PD at a comparator edge: outputs not held");
    end
    check(lat_n == n0, "PD at a comparator edge: latched");
  endtask

  // TEST set in autozero with no sensor current. The ramp is made of packets alone, so each
  // crossing is the packet that takes OUT past its threshold, on a clock edge known by hand,
  // and the reading is the pump's own current, q_t over N_PUMP clocks.
  task automatic self_test(input logic [1:0] mode, input int latches, input string what);
    int  first, k, n;
    bit  lo;
    real q, t_want, lag, t_ramp, i_pump, i_read;
    lo = (mode == 2'b01);
    wait (phi_az === 1'b1);
    set_current(0.0);
    test = mode;
    first = lat_n;
    wait (lat_n >= first + latches);
    if (lo) q = afe.cf_p * (afe.vref + afe.dv_start_p - afe.vth_lo() - afe.off_lo);
    else    q = afe.cf_n * (afe.vth_hi() + afe.off_hi - afe.vref - afe.dv_start_n);
    n      = $ceil(q / afe.q_t);
    t_want = (PUMP_RISE + 1 + N_PUMP * (n - 1)) * TCLK;
    lag    = (lo ? afe.lag_lo_10 : afe.lag_hi_10) * 1e9;
    i_pump = afe.q_t / (N_PUMP * TCLK * 1e-9);
    steady_periods(first, latches, what);
    for (k = first; k < first + latches && k < MAX_LATCHES; k++) begin
      t_ramp = (lat_period[k] - N_DEAD - 2.5) * TCLK - lag;
      i_read = q / (t_ramp * 1e-9);
      $display("%0s %0s: crossing %.3f ns into the ramp (packet %0d), reading %.3f nA, pump %.3f nA",
               PROGRAM == 0 ? "full" : "short-count", what, lat_cross[k], n, i_read * 1e9,
               i_pump * 1e9);
      check(lat_step[k] && abs_real(lat_cross[k] - t_want) <= TOL,
            $sformatf("%s: crossing %.3f ns into the ramp, want packet %0d at %.3f ns", what,
                      lat_cross[k], n, t_want));
      check(abs_real(i_read / i_pump - 1.0) <= 0.02,
            $sformatf("%s: reading %.3f nA, pump %.3f nA", what, i_read * 1e9, i_pump * 1e9));
    end
  endtask

  // TEST switched on and then off in the middle of ramps of a steady sensor current. Every
  // pulse has the sign of the current where its ramp crossed (the latch checks it), and the
  // second reading after the switch-off is the sensor's own again.
  task automatic test_mid_ramp(input real a, input logic [1:0] mode, input string what);
    int     first;
    longint steady;
    wait (phi_az === 1'b1);
    test = 2'b00;
    convert(a, 2, {what, ", sensor alone"});
    steady = lat_period[lat_n - 1];

    wait ({phi_int, phi_az, phi_rst} === P_INT);
    repeat (1000) @(tick);
    @(negedge clk) test = mode;
    first = lat_n;
    wait (lat_n >= first + 2);
    $display("%0s %0s: TEST %b on mid-ramp, periods %0d and %0d, SIGN %b",
             PROGRAM == 0 ? "full" : "short-count", what, mode, lat_period[first],
             lat_period[first + 1], sign);

    wait ({phi_int, phi_az, phi_rst} === P_INT);
    repeat (300) @(tick);
    @(negedge clk) test = 2'b00;
    first = lat_n;
    wait (lat_n >= first + 2);
    $display("%0s %0s: TEST off mid-ramp, periods %0d and %0d, the sensor's %0d",
             PROGRAM == 0 ? "full" : "short-count", what, lat_period[first],
             lat_period[first + 1], steady);
    check(lat_period[first + 1] - steady >= -1 && lat_period[first + 1] - steady <= 1,
          $sformatf("%s: second period after TEST off %0d, the sensor's %0d", what,
                    lat_period[first + 1], steady));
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

      // PD holds the channel as RST_N does and restarts it the same way: the first period
      // after its release is counted from the release, with the longer settle step.
      convert(10e-9, 1, "+10 nA before PD");
      reset_mid_ramp(300, 12, 1);
      release_reset(1);
      convert(10e-9, 3, "+10 nA after PD");
      pd_at_comparator_edge(1);
      release_reset(1);
      convert(-10e-9, 3, "-10 nA after PD at a comparator edge");
      pd_at_comparator_edge(0);
      release_reset(1);
      convert(-10e-9, 3, "-10 nA after PD at a comparator edge");

      // Self-test with no sensor current, and PD while the pump runs
      self_test(2'b01, 3, "TEST 01");
      self_test(2'b10, 3, "TEST 10");
      reset_mid_ramp(700, 6, 1);
      release_reset(1);
      first = lat_n;
      wait (lat_n >= first + 3);
      steady_periods(first, 3, "TEST 10 after PD");
      check(n_packets > 0 && afe.q_pump < 0.0, "TEST 10 after PD: no packet in the ramp");

      // TEST on and off mid-ramp, with and against the sensor's current
      test_mid_ramp(2e-9, 2'b01, "+2 nA, TEST 01");
      test_mid_ramp(2e-9, 2'b10, "+2 nA, TEST 10");
      test_mid_ramp(-2e-9, 2'b10, "-2 nA, TEST 10");
      test_mid_ramp(-2e-9, 2'b01, "-2 nA, TEST 01");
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
