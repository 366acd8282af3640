// litint_seq_tb: self-checking testbench of the sequencer

`timescale 1ns/1ps

// One sequencer with its own clock, monitor and directed run. PROGRAM 0 runs the sequencer as
// built (every parameter at its default) through the reset, the steps, the latencies, arming,
// overrange, the periods across counter wraps, the self-test pump and PD. PROGRAM 1 runs a
// sequencer whose counter is 4 bits wide, so that 1023 and 1024 wraps of the full 10-bit WRAPS
// take 16 k clocks, not 2^26.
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
  localparam int  N_WAKE = 384;                                   // settle step after PD
  localparam int  N_DEAD = N_GAP + N_AZ + N_HOLD + N_PRESET;      // 456
  localparam int  N_OUTPUTS = 12;
  localparam real TCLK = 31.25;                                   // 32 MHz
  localparam longint M = longint'(1) << COUNT_WIDTH;               // clocks a counter wrap
  localparam longint WRAPS_TOP = (longint'(1) << WRAPS_WIDTH) - 1;

  // Pump: pump_in rises PUMP_RISE clocks into each N_PUMP-clock period of the ramp (the
  // period's TEST is the one sampled on the edge before the period starts), and the pump is at
  // rest (0, 1, 0) within PUMP_REST clocks of the ramp's end or of RST_N or PD.
  localparam int  N_PUMP = 16, PUMP_RISE = 8, PUMP_REST = 3;
  // Clocks that pump_in may stay high after PHI_INT falls (none: the pump rests on the pulse)
  localparam int  PUMP_IN_TAIL = 0;
  localparam int  MAX_PULSES = 1024, MAX_TEST_CHANGES = 256, MAX_WORDS = 8;

  // Phase codes {phi_int, phi_az, phi_rst}
  localparam logic [2:0] P_INT = 3'b100, P_GAP = 3'b000, P_AZ = 3'b011,
                         P_HOLD = 3'b001, P_PRE = 3'b101;

  logic                   clk = 1'b0, rst_n = 1'b0, pd = 1'b0, cmp_hi = 1'b0, cmp_lo = 1'b0;
  logic [1:0]             test = 2'b00;
  logic                   phi_az, phi_rst, phi_int, settle, sign, valid, ovf;
  logic                   pump_in, pump_ref, pump_a;
  logic [COUNT_WIDTH-1:0] count;
  logic [WRAPS_WIDTH-1:0] wraps;

  // The sequencer as built, or with a short counter for the overflow run
  if (PROGRAM == 0) begin : g_seq
    litint_seq dut (.*);
  end else begin : g_seq
    litint_seq #(.COUNT_WIDTH(COUNT_WIDTH)) dut (.*);
  end

  always #(TCLK / 2) clk = ~clk;

  // RST_N low or PD high: the sequencer holds the channel the same way for either
  wire held = !rst_n || pd;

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
  longint                 rel_edge = -1;         // first edge after the latest release
  longint                 lat_edge = -1, lat_n = 0;
  logic [COUNT_WIDTH-1:0] lat_count;
  logic [WRAPS_WIDTH-1:0] lat_wraps;
  bit                     lat_sign, lat_ovf;
  bit                     have_prev = 0;         // a latch since the latest reset
  longint                 ovf_rise_edge = -1;
  bit                     ovf_prev = 0;
  bit [N_OUTPUTS-1:0]     x_seen = '0;           // outputs found X or Z after a release
  bit                     released = 0;

  // A release after PD starts with the longer settle step, unless RST_N was low at an edge
  // after PD fell.
  bit wake = 0;
  int rel_settle = N_SETTLE;            // settle step of the latest release

  always @(posedge pd) wake = 1;
  always @(posedge clk) if (rst_n === 1'b0 && pd === 1'b0) wake = 0;

  always @(posedge held) begin
    resync = 1; have_prev = 0; released = 0;
  end
  always @(negedge held) begin
    @(tick); rel_edge = edge_n; released = 1;
    rel_settle = wake ? N_WAKE : N_SETTLE;
    wake = 0;
  end

  // One bit an output. Icarus 13 gets $isunknown of a wide concatenation wrong (1 with every
  // bit known), so each output is tested on its own.
  function automatic bit [N_OUTPUTS-1:0] unknown_outputs();
    return {$isunknown(phi_az), $isunknown(phi_rst), $isunknown(phi_int), $isunknown(settle),
            $isunknown(sign), $isunknown(valid), $isunknown(ovf), $isunknown(count),
            $isunknown(wraps), $isunknown(pump_in), $isunknown(pump_ref), $isunknown(pump_a)};
  endfunction

  // The counter leaves reset at the second edge after release and counts from the third.
  function automatic logic [COUNT_WIDTH-1:0] model_count(input longint e);
    return COUNT_WIDTH'((e - rel_edge - 2) & (M - 1));
  endfunction

  // The monitor runs 1 ns after any output, rst_n or pd moves (outputs move only on edges and
  // at reset), so long periods cost it nothing.
  always @(phi_az, phi_rst, phi_int, settle, sign, valid, ovf, count, wraps, held) begin
    #1 monitor_step();
  end

  task automatic monitor_step();
    logic [2:0] p;
    longint dur, n_meas, fall_want;
    if (released) x_seen |= unknown_outputs();
    p = {phi_int, phi_az, phi_rst};
    if (held) begin
      check(settle === 1'b1 && p == P_AZ, "SETTLE not high or phases not autozero while held");
      check(valid === 1'b0 && ovf === 1'b0 && count === '0 && wraps === '0 && sign === 1'b0,
            "words not 0 while held");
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
            check(edge_n == rel_edge + 1 + rel_settle + N_AZ,
                  $sformatf("autozero after reset ends at edge %0d, want %0d",
                            edge_n, rel_edge + 1 + rel_settle + N_AZ));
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

  // TEST as each edge samples it: the stimulus changes TEST only between edges.
  int         n_test = 0;
  longint     test_edge[MAX_TEST_CHANGES];
  logic [1:0] test_value[MAX_TEST_CHANGES];

  always @(test) begin
    if (n_test < MAX_TEST_CHANGES) begin
      test_edge[n_test] = edge_n; test_value[n_test] = test; n_test++;
    end else check(0, "too many TEST changes for the record");
  end

  function automatic logic [1:0] test_at(input longint e);
    logic [1:0] v;
    v = 2'b00;
    for (int i = 0; i < n_test; i++) if (test_edge[i] < e) v = test_value[i];
    return v;
  endfunction

  // Pump monitor: runs 1 ns after a pump output, a phase or the hold moves. It keeps the pulses
  // of the ramp in progress and, at the ramp's end, compares them with the periods that TEST
  // asked for.
  bit         pm_in = 0, pm_ref = 1, pm_a = 0;   // pump outputs at the previous step
  logic [2:0] pm_phase = P_AZ;
  bit         ramp_on = 0;
  longint     ramp_start = -1, ramp_end = -1;
  int         n_pulse = 0;
  longint     pulse_edge[MAX_PULSES];
  int         pulse_packet[MAX_PULSES];          // +1 into IN, -1 out of IN, 0 none
  longint     pump_in_by = -1, rest_by = -1;     // pump_in low, and the pump at rest, by then
  bit         resting = 1;                       // at rest until the next ramp
  int         n_packets = 0;                     // every packet of the run

  always @(pump_in, pump_ref, pump_a, phi_int, phi_az, phi_rst, held) begin
    #1 pump_step();
  end

  // The pump acts on edge e as in integrate
  function automatic bit pump_live(input longint e);
    return ramp_on || (ramp_end >= 0 && e <= ramp_end - 1 + PUMP_IN_TAIL);
  endfunction

  function automatic bit pump_at_rest();
    return pump_in === 1'b0 && pump_ref === 1'b1 && pump_a === 1'b0;
  endfunction

  task automatic pump_step();
    logic [2:0] p;
    bit         moved;
    p = {phi_int, phi_az, phi_rst};
    check(!(pump_in === 1'b1 && pump_ref === 1'b1), "pump_in and pump_ref both high");
    moved = (pump_in !== pm_in) || (pump_ref !== pm_ref) || (pump_a !== pm_a);

    if (held) begin
      if (ramp_on || !resting) begin
        ramp_on = 0;
        if (rest_by < 0) rest_by = edge_n + PUMP_REST;
      end
      if (resting) check(pump_at_rest(), "pump not at rest while held");
      pm_in = pump_in; pm_ref = pump_ref; pm_a = pump_a; pm_phase = p;
      return;
    end

    // Ramp start and end
    if (p == P_INT && pm_phase == P_PRE) begin
      ramp_on = 1; ramp_start = edge_n; ramp_end = -1; n_pulse = 0; resting = 0;
      pump_in_by = -1; rest_by = -1;
    end
    if (p != P_INT && pm_phase == P_INT && ramp_on) begin
      ramp_on = 0; ramp_end = edge_n;
    end

    if (moved) begin
      check(!resting, $sformatf("pump moved while at rest (%b%b%b)", pump_in, pump_ref, pump_a));
      // Break before make on plate B
      if (pump_in && !pm_in)
        check(!pm_ref, "pump_in rose on the edge where pump_ref fell");
      if (pump_ref && !pm_ref)
        check(!pm_in, "pump_ref rose on the edge where pump_in fell");
      // Plate A moves only with plate B held on IN or on VREF
      if (pump_a !== pm_a)
        check(pump_in === pm_in && pump_ref === pm_ref && (pm_in || pm_ref),
              "pump_a moved on an edge where plate B switched or with plate B open");
      // A pulse starts on an edge taken in integrate
      if (pump_in && !pm_in) begin
        check(pump_live(edge_n), "pump_in rose outside integrate");
        if (n_pulse < MAX_PULSES) begin
          pulse_edge[n_pulse] = edge_n; pulse_packet[n_pulse] = 0;
        end
        n_pulse++;
        if (n_pulse == MAX_PULSES + 1)
          check(0, "more pump pulses in a ramp than the record holds");
      end
      // A packet: plate A moves while plate B is on IN
      if (pump_a !== pm_a && pm_in && pump_in) begin
        n_packets++;
        check(pump_live(edge_n), "packet on an edge taken outside integrate");
        if (n_pulse > 0 && n_pulse <= MAX_PULSES) begin
          check(pulse_packet[n_pulse - 1] == 0, "a second packet in one pump_in pulse");
          pulse_packet[n_pulse - 1] = pump_a ? 1 : -1;
        end else if (n_pulse == 0) check(0, "a packet without a pump_in pulse");
      end
      // Dump level held to the end of the pulse
      if (!pump_in && pm_in && n_pulse > 0 && n_pulse <= MAX_PULSES &&
          pulse_packet[n_pulse - 1] != 0)
        check(pump_a === (pulse_packet[n_pulse - 1] > 0),
              $sformatf("pump_a %b at the end of a pulse whose packet was %0d", pump_a,
                        pulse_packet[n_pulse - 1]));
      if (pump_in && !ramp_on)
        check(edge_n <= ramp_end + PUMP_IN_TAIL, "pump_in high outside integrate");
    end

    if (ramp_end == edge_n && !ramp_on && !resting && pump_in_by < 0) begin
      pump_account();
      if (PUMP_IN_TAIL == 0) check(pump_in === 1'b0, "pump_in high as PHI_INT falls");
      else pump_in_by = ramp_end + PUMP_IN_TAIL;
      rest_by = ramp_end + PUMP_REST;
    end
    pm_in = pump_in; pm_ref = pump_ref; pm_a = pump_a; pm_phase = p;
  endtask

  // The pulses a ramp should have had: one in each period whose TEST is 01 or 10 and whose
  // pulse starts on an edge the pump acts on, with its packet if the pulse's second edge is
  // one too.
  task automatic pump_account();
    longint k, r, last;
    logic [1:0] m;
    int n_want, want;
    n_want = 0;
    last = ramp_end - 1 + PUMP_IN_TAIL;
    for (k = 0; ramp_start + PUMP_RISE + N_PUMP * k <= last; k++) begin
      r = ramp_start + PUMP_RISE + N_PUMP * k;
      m = test_at(ramp_start - 1 + N_PUMP * k);
      if (m == 2'b01 || m == 2'b10) begin
        want = (r + 1 > last) ? 0 : (m == 2'b01) ? 1 : -1;
        if (n_want < n_pulse && n_want < MAX_PULSES)
          check(pulse_edge[n_want] == r && pulse_packet[n_want] == want,
                $sformatf({"pump period %0d (TEST %b): pulse at ramp edge %0d packet %0d, ",
                           "want %0d and %0d"}, k, m, pulse_edge[n_want] - ramp_start,
                          pulse_packet[n_want], r - ramp_start, want));
        n_want++;
      end
    end
    check(n_pulse == n_want, $sformatf("%0d pump_in pulses in a ramp of %0d clocks, want %0d",
                                       n_pulse, ramp_end - ramp_start, n_want));
  endtask

  // 2 ns after the edge, so that the pump monitor has taken the edge's own moves first
  always @(tick) begin
    if (pump_in_by >= 0 && edge_n >= pump_in_by) begin
      #2 check(pump_in === 1'b0 || held, "pump_in high past the ramp's end");
      pump_in_by = -1;
    end
    if (rest_by >= 0 && edge_n >= rest_by) begin
      #2 check(pump_at_rest(), $sformatf("pump (%b%b%b) not at rest %0d clocks after the ramp or hold",
                                         pump_in, pump_ref, pump_a, PUMP_REST));
      rest_by = -1;
      if (!ramp_on) resting = 1;
    end
  end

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

  // Release rst_n (or PD) between edges; returns in integrate after the first sequence
  task automatic release_reset(input string what, input bit by_pd = 0);
    #(TCLK / 3);
    if (by_pd) pd = 1'b0; else rst_n = 1'b1;
    @(tick); #0.5;                             // rel_edge is this edge
    check(!held && released && rel_edge == edge_n, {what, ": still held after the release"});
    wait_edge(rel_edge + 1);
    check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b1, {what, ": settle step not held"});
    wait_edge(rel_edge + 1 + rel_settle + N_AZ - 1);
    #1;
    check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b0,
          {what, ": not in the held part of the first autozero"});
    wait_edge(rel_edge + 1 + rel_settle + N_AZ + N_HOLD + N_PRESET);
    #1;
    check(phi_rst === 1'b0 && {phi_int, phi_az, phi_rst} == P_INT,
          $sformatf("%s: PHI_RST not low at the %0d-th edge after release", what,
                    1 + rel_settle + N_AZ + N_HOLD + N_PRESET + 1));
    check(unknown_outputs() == '0, {what, ": an output is X or Z"});
  endtask

  task automatic close();
    int k;
    for (k = 0; k < N_OUTPUTS; k++)
      check(!x_seen[k], $sformatf("output %0d was X or Z after reset", k));
    x_outputs = $countones(x_seen);
    done = 1;
  endtask

  // Held outputs: autozero, SETTLE, words and counter 0, arming clear
  task automatic check_held(input string what);
    check({phi_int, phi_az, phi_rst} == P_AZ && settle === 1'b1,
          {what, ": phases not autozero and SETTLE high"});
    check(valid === 0 && ovf === 0 && count === '0 && wraps === '0 && sign === 0,
          {what, ": outputs not cleared"});
    check(g_seq.dut.cnt_q === '0 && g_seq.dut.wrap_acc_q === '0, {what, ": counter not 0"});
    check(!g_seq.dut.armed_hi_q && !g_seq.dut.armed_lo_q, {what, ": arming not clear"});
  endtask

  // Assert RST_N or PD between edges and hold it for 'clocks' edges, checking the held outputs
  // at once and at each edge.
  task automatic hold_for(input bit by_pd, input int clocks, input string what);
    #(TCLK / 4);
    if (by_pd) pd = 1'b1; else rst_n = 1'b0;
    #1 check_held({what, ", at once"});
    repeat (clocks) begin
      @(tick); #1 check_held(what);
    end
  endtask

  // The words after a restart, RST_N's (0) and PD's (1), kept for comparison. PD's settle step
  // is N_WAKE - N_SETTLE clocks longer, so its latches and counts come that much later.
  int                     n_rec[2];
  longint                 rec_edge[2][MAX_WORDS];     // latch edge after the settle step
  logic [COUNT_WIDTH-1:0] rec_count[2][MAX_WORDS];
  logic [WRAPS_WIDTH-1:0] rec_wraps[2][MAX_WORDS];
  bit                     rec_sign[2][MAX_WORDS], rec_ovf[2][MAX_WORDS];
  longint                 rec_ovf_rise[2];           // after the settle step

  // The first latch's WRAPS counts from the release, so the settle step comes off its whole N.
  task automatic record(input bit by_pd);
    int     n;
    longint x;
    n = n_rec[by_pd];
    x = (n == 0) ? longint'(lat_wraps) * M + longint'(lat_count) - rel_settle
                 : longint'(lat_wraps) * M + ((longint'(lat_count) - rel_settle) & (M - 1));
    if (n < MAX_WORDS) begin
      rec_edge[by_pd][n] = lat_edge - rel_edge - rel_settle;
      rec_count[by_pd][n] = COUNT_WIDTH'(x & (M - 1));
      rec_wraps[by_pd][n] = WRAPS_WIDTH'(x / M);
      rec_sign[by_pd][n] = lat_sign; rec_ovf[by_pd][n] = lat_ovf;
    end
    n_rec[by_pd] = n + 1;
  endtask

  task automatic compare_restarts(input string what);
    check(n_rec[0] == n_rec[1] && n_rec[0] > 0,
          $sformatf("%s: %0d latches after RST_N, %0d after PD", what, n_rec[0], n_rec[1]));
    for (int i = 0; i < n_rec[0] && i < n_rec[1] && i < MAX_WORDS; i++)
      check(rec_edge[0][i] == rec_edge[1][i] && rec_count[0][i] == rec_count[1][i] &&
            rec_wraps[0][i] == rec_wraps[1][i] && rec_sign[0][i] == rec_sign[1][i] &&
            rec_ovf[0][i] == rec_ovf[1][i],
            $sformatf({"%s, latch %0d: after RST_N edge %0d COUNT %0d WRAPS %0d SIGN %0d OVF %0d, ",
                       "after PD edge %0d COUNT %0d WRAPS %0d SIGN %0d OVF %0d"}, what, i, rec_edge[0][i], rec_count[0][i], rec_wraps[0][i], rec_sign[0][i],
                      rec_ovf[0][i], rec_edge[1][i], rec_count[1][i], rec_wraps[1][i],
                      rec_sign[1][i], rec_ovf[1][i]));
  endtask

  // Full sequencer: RST_N or PD in integrate with cmp_lo high and TEST 01 running. After the
  // release cmp_lo is still high at the first integrate (a pulse at its first read), then a
  // period across a wrap and a short one.
  task automatic restart_full(input bit by_pd);
    string  what;
    longint e;
    what = by_pd ? "restart by PD" : "restart by RST_N";
    n_rec[by_pd] = 0;
    wait_edge(lat_edge + 10); @(negedge clk) test = 2'b01;
    wait_edge(int_start(lat_edge) + 3 * N_PUMP + PUMP_RISE + 2);
    hold_for(by_pd, 5, what);
    @(negedge clk) cmp_lo = 1;
    repeat (3) @(tick);
    release_reset(what, by_pd);
    check(!g_seq.dut.armed_hi_q && !g_seq.dut.armed_lo_q, {what, ": armed after the release"});
    next_latch(N_DEAD + 100, e);
    check(e == rel_edge + 1 + rel_settle + N_AZ + N_HOLD + N_PRESET + 1,
          $sformatf("%s: first latch at edge %0d after the release, want %0d", what,
                    e - rel_edge, 1 + rel_settle + N_AZ + N_HOLD + N_PRESET + 1));
    record(by_pd);
    @(negedge clk) begin cmp_lo = 0; test = 2'b00; end
    period(0, 65537 + 3, {what, ": across a wrap"});
    record(by_pd);
    period(1, N_DEAD + 77, {what, ": short period"});
    record(by_pd);
  endtask

  // Short counter: RST_N or PD with OVF high, then a period of 1024 wraps and one short one.
  task automatic restart_short(input bit by_pd);
    string what;
    what = by_pd ? "restart by PD" : "restart by RST_N";
    n_rec[by_pd] = 0;
    wait_edge(lat_edge + (WRAPS_TOP + 1) * M + 20); #1;
    check(ovf === 1'b1, {what, ": OVF not high before the hold"});
    hold_for(by_pd, 3, what);
    release_reset(what, by_pd);
    ovf_rise_edge = -1;
    pulse_at(1, rel_edge + rel_settle + N_AZ + N_HOLD + N_PRESET + 100, {what, ": first pulse"});
    record(by_pd);
    pulse_at(0, lat_edge + (WRAPS_TOP + 1) * M + 7, {what, ": 1024 wraps"});
    record(by_pd);
    check(ovf_rise_edge >= 0, {what, ": no OVF after 1024 wraps"});
    rec_ovf_rise[by_pd] = ovf_rise_edge - rel_edge - rel_settle;
    period(1, N_DEAD + 300, {what, ": short period"});
    record(by_pd);
  endtask

  // Directed runs
  longint e, L, L0, P;
  int k, j;
  logic [1:0] modes[4] = '{2'b01, 2'b10, 2'b00, 2'b11};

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
      check(g_seq.dut.N_SETTLE == N_SETTLE && g_seq.dut.N_SAMPLE == N_SAMPLE &&
            g_seq.dut.N_WAKE == N_WAKE,
            "settle steps and sample are not 128, 384 and 160 clocks");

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

      // Self-test pump, TEST set in the reset sequence: ramps ending on every clock of a pump
      // period, 01 then 10. The pump monitor checks each ramp's pulses and packets.
      j = n_packets;
      P = 0;
      for (k = 0; k < 2 * N_PUMP; k++) begin
        wait_edge(lat_edge + 10); @(negedge clk) test = (k < N_PUMP) ? 2'b01 : 2'b10;
        period(k < N_PUMP, N_DEAD + 5 * N_PUMP + k, $sformatf("TEST %b, ramp %0d", test, k));
        P += (5 * N_PUMP + k - 2 + PUMP_IN_TAIL - PUMP_RISE) / N_PUMP + 1;
      end
      check(n_packets - j == P, $sformatf("%0d packets in the ramps with TEST on, want %0d",
                                          n_packets - j, P));
      // 11 and 00 make no pulse at all.
      wait_edge(lat_edge + 10); @(negedge clk) test = 2'b11;
      period(1, N_DEAD + 10 * N_PUMP + 3, "TEST 11");
      wait_edge(lat_edge + 10); @(negedge clk) test = 2'b00;
      period(0, N_DEAD + 10 * N_PUMP + 5, "TEST 00");

      // TEST changed mid-ramp, at every clock of a pump period: each change reaches the pump
      // only at a period boundary, as whole pulses.
      for (k = 0; k < N_PUMP; k++) begin
        L0 = lat_edge;
        fork
          period(k % 2, N_DEAD + 9 * N_PUMP + 3 * k, $sformatf("TEST changes, offset %0d", k));
          begin
            wait_edge(L0 + 10); @(negedge clk) test = modes[k % 4];
            for (j = 1; j < 4; j++) begin
              wait_edge(int_start(L0) + 2 * j * N_PUMP - 3 + k); @(negedge clk);
              test = modes[(k + j) % 4];
            end
          end
        join
      end
      @(negedge clk) test = 2'b00;

      // PD in integrate holds exactly as RST_N does, and its release restarts the counter,
      // WRAPS, OVF and arming the same way: the words after each are compared.
      restart_full(0);
      restart_full(1);
      compare_restarts("PD against RST_N, full counter");

      // RST_N and PD together: the release of one alone holds on.
      wait_edge(int_start(lat_edge) + 40);
      hold_for(1, 2, "PD then RST_N");
      rst_n = 1'b0;
      repeat (2) @(tick);
      #(TCLK / 3) pd = 1'b0;
      for (k = 0; k < 6; k++) begin
        @(tick); #1 check_held("RST_N still low after PD's release");
      end
      release_reset("RST_N after PD");
      pulse_at(1, edge_n + 90, "first pulse after RST_N and PD together");
      period(0, N_DEAD + 500, "second pulse after RST_N and PD together");

      // A PD pulse shorter than a clock holds and restarts the channel too.
      wait_edge(int_start(lat_edge) + 40);
      #(TCLK / 4) pd = 1'b1;
      #1 check_held("PD glitch");
      #(TCLK / 4) pd = 1'b0;
      @(tick); #0.5;
      check(released && rel_edge == edge_n, "PD glitch: release not seen");
      wait_edge(rel_edge + 1 + rel_settle + N_AZ + N_HOLD + N_PRESET); #1;
      check({phi_int, phi_az, phi_rst} == P_INT, "PD glitch: integrate not back on time");
      pulse_at(0, edge_n + 120, "first pulse after a PD glitch");
      period(1, N_DEAD + 200, "second pulse after a PD glitch");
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

      // PD with OVF high clears it and restarts WRAPS as RST_N does.
      restart_short(0);
      restart_short(1);
      compare_restarts("PD against RST_N, short counter");
      check(rec_ovf_rise[0] == rec_ovf_rise[1],
            $sformatf("OVF rose %0d edges after RST_N's settle step, %0d after PD's",
                      rec_ovf_rise[0], rec_ovf_rise[1]));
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
