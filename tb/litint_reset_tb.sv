// litint_reset_tb: unknown outputs of the sequencer with the channel model, from power-on reset
// and around RST_N and PD

`timescale 1ns/1ps

module litint_reset_tb;

  localparam real    TCLK = 31.25;                 // ns, 32 MHz
  localparam int     N_OUTPUTS = 12;
  localparam int     LATCHES = 3;                  // conversions after each release
  localparam longint WATCHDOG_CLOCKS = 40_000;

  logic        clk = 1'b0;
  logic        rst_n, pd;
  logic [1:0]  test;
  logic [4:0]  tp = 5'd16, tn = 5'd16;
  logic        phi_az, phi_rst, phi_int, settle, sign, valid, ovf, cmp_hi, cmp_lo;
  logic        pump_in, pump_ref, pump_a;
  logic [15:0] count;
  logic [9:0]  wraps;

  litint_seq dut (.*);
  litint_afe_model afe (.phi_az, .phi_rst, .phi_int, .pd, .pump_in, .pump_a, .tp, .tn, .cmp_hi,
                        .cmp_lo);

  always #(TCLK / 2) clk = ~clk;

  // Power-on: low from time 0. Set in an initial block, not in the declaration: Icarus raises
  // no event for a declared value, so the asynchronous reset would only act at the first edge.
  initial begin
    rst_n = 1'b0;
    pd    = 1'b0;
    test  = 2'b00;
  end

  // Samples of each output, at every clock edge and at every change after time 0
  string names[N_OUTPUTS] = '{"phi_az", "phi_rst", "phi_int", "sign", "valid", "ovf", "count",
                              "wraps", "settle", "pump_in", "pump_ref", "pump_a"};
  int    samples = 0;
  int    output_samples[N_OUTPUTS];
  bit    [N_OUTPUTS-1:0] unknown = '0;

  task automatic sample(input int k, input bit is_unknown);
    if ($realtime == 0.0) return;
    samples++;
    output_samples[k]++;
    if (is_unknown && !unknown[k]) begin
      unknown[k] = 1'b1;
      $display("unknown: %0s at %0t", names[k], $time);
    end
  endtask

  // Icarus 13 gets $isunknown of a wide concatenation wrong, so each output is tested alone.
  task automatic sample_all();
    sample(0, $isunknown(phi_az));
    sample(1, $isunknown(phi_rst));
    sample(2, $isunknown(phi_int));
    sample(3, $isunknown(sign));
    sample(4, $isunknown(valid));
    sample(5, $isunknown(ovf));
    sample(6, $isunknown(count));
    sample(7, $isunknown(wraps));
    sample(8, $isunknown(settle));
    sample(9, $isunknown(pump_in));
    sample(10, $isunknown(pump_ref));
    sample(11, $isunknown(pump_a));
  endtask

  always @(clk)     sample_all();
  always @(phi_az)  sample(0, $isunknown(phi_az));
  always @(phi_rst) sample(1, $isunknown(phi_rst));
  always @(phi_int) sample(2, $isunknown(phi_int));
  always @(sign)    sample(3, $isunknown(sign));
  always @(valid)   sample(4, $isunknown(valid));
  always @(ovf)     sample(5, $isunknown(ovf));
  always @(count)   sample(6, $isunknown(count));
  always @(wraps)   sample(7, $isunknown(wraps));
  always @(settle)  sample(8, $isunknown(settle));
  always @(pump_in)  sample(9, $isunknown(pump_in));
  always @(pump_ref) sample(10, $isunknown(pump_ref));
  always @(pump_a)   sample(11, $isunknown(pump_a));

  int latches = 0;
  always @(posedge clk) if (valid === 1'b1) latches++;

  task automatic convert(input int n);
    int first;
    first = latches;
    wait (latches >= first + n);
  endtask

  int k, sampled_outputs;

  initial begin
    afe.set_input(10e-9);
    repeat (40) @(posedge clk);
    #(TCLK / 3) rst_n = 1'b1;
    convert(LATCHES);

    // Second reset, some 300 clocks into a ramp, and a negative input after it
    wait (phi_int === 1'b1 && phi_rst === 1'b0 && valid === 1'b0);
    repeat (300) @(posedge clk);
    #(TCLK / 4) rst_n = 1'b0;
    afe.set_input(-10e-9);
    repeat (10) @(posedge clk);
    #(TCLK / 3) rst_n = 1'b1;
    convert(LATCHES);

    // PD some 700 clocks into a ramp with the self-test pump running (TEST set in the reset
    // sequence), TEST changed and PD released between edges, then PD raised and released
    // again within one clock
    wait (phi_az === 1'b1);
    afe.set_input(0.0);
    test = 2'b01;
    wait (phi_int === 1'b1 && phi_rst === 1'b0 && valid === 1'b0);
    repeat (700) @(posedge clk);
    #(TCLK / 4) pd = 1'b1;
    repeat (5) @(posedge clk);
    #(TCLK / 2) test = 2'b10;
    repeat (5) @(posedge clk);
    #(TCLK / 3) pd = 1'b0;
    convert(LATCHES);
    wait (phi_int === 1'b1 && phi_rst === 1'b0 && valid === 1'b0);
    repeat (500) @(posedge clk);
    #(TCLK / 4) pd = 1'b1;
    #(TCLK / 3) pd = 1'b0;
    convert(LATCHES);
    repeat (10) @(posedge clk);

    // A run that sampled nothing, or missed an output or a conversion, has no result.
    sampled_outputs = 0;
    for (k = 0; k < N_OUTPUTS; k++) if (output_samples[k] > 0) sampled_outputs++;
    $display("reset.samples = %0d", samples);
    $display("reset.latches = %0d", latches);
    if (samples == 0 || sampled_outputs != N_OUTPUTS)
      $fatal(1, "litint_reset_tb: %0d samples, %0d of %0d outputs sampled", samples,
             sampled_outputs, N_OUTPUTS);
    if (latches != 4 * LATCHES)
      $fatal(1, "litint_reset_tb: %0d conversions, want %0d", latches, 4 * LATCHES);
    $display("logic.x_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #(WATCHDOG_CLOCKS * TCLK);
    $fatal(1, "litint_reset_tb: watchdog after %0d clocks", WATCHDOG_CLOCKS);
  end

endmodule
