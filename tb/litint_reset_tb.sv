// litint_reset_tb: unknown outputs of the sequencer with the channel model, from power-on reset

`timescale 1ns/1ps

module litint_reset_tb;

  localparam real    TCLK = 31.25;                 // ns, 32 MHz
  localparam int     N_OUTPUTS = 9;
  localparam int     LATCHES = 3;                  // conversions after each release
  localparam longint WATCHDOG_CLOCKS = 20_000;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [4:0]  tp = 5'd16, tn = 5'd16;
  logic        phi_az, phi_rst, phi_int, settle, sign, valid, ovf, cmp_hi, cmp_lo;
  logic [15:0] count;
  logic [9:0]  wraps;

  litint_seq dut (.*);
  litint_afe_model afe (.phi_az, .phi_rst, .phi_int, .tp, .tn, .cmp_hi, .cmp_lo);

  always #(TCLK / 2) clk = ~clk;

  // Power-on: low from time 0. Set in an initial block, not in the declaration: Icarus raises
  // no event for a declared value, so the asynchronous reset would only act at the first edge.
  initial rst_n = 1'b0;

  // Samples of each output, at every clock edge and at every change after time 0
  string names[N_OUTPUTS] = '{"phi_az", "phi_rst", "phi_int", "sign", "valid", "ovf", "count",
                              "wraps", "settle"};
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
    repeat (10) @(posedge clk);

    // A run that sampled nothing, or missed an output or a conversion, has no result.
    sampled_outputs = 0;
    for (k = 0; k < N_OUTPUTS; k++) if (output_samples[k] > 0) sampled_outputs++;
    $display("reset.samples = %0d", samples);
    $display("reset.latches = %0d", latches);
    if (samples == 0 || sampled_outputs != N_OUTPUTS)
      $fatal(1, "litint_reset_tb: %0d samples, %0d of %0d outputs sampled", samples,
             sampled_outputs, N_OUTPUTS);
    if (latches != 2 * LATCHES)
      $fatal(1, "litint_reset_tb: %0d conversions, want %0d", latches, 2 * LATCHES);
    $display("logic.x_outputs = %0d", $countones(unknown));
    $finish;
  end

  initial begin
    #(WATCHDOG_CLOCKS * TCLK);
    $fatal(1, "litint_reset_tb: watchdog after %0d clocks", WATCHDOG_CLOCKS);
  end

endmodule
