// litint_model_run: the sequencer with the real-number analog model, driven from a segment file
//
// Each segment holds RST_N low for 3 us, sets the trim codes and the input current, releases
// RST_N and prints every latch until it has the segment's count of latches or its clock limit.

`timescale 1ns / 1ps

module litint_model_run;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] tp = 5'd16, tn = 5'd16;
  logic       phi_az, phi_rst, phi_int, settle, sign, valid, ovf, cmp_hi, cmp_lo;
  logic       pump_in, pump_ref, pump_a;
  logic [15:0] count;
  logic [9:0]  wraps;

  // PD and TEST held off
  litint_seq seq (
    .clk, .rst_n, .pd(1'b0), .test(2'b00), .cmp_hi, .cmp_lo, .phi_az, .phi_rst, .phi_int, .settle,
    .pump_in, .pump_ref, .pump_a, .sign, .valid, .ovf, .count, .wraps
  );

  litint_afe_model afe (
    .phi_az, .phi_rst, .phi_int, .pd(1'b0), .pump_in, .pump_a, .tp, .tn, .cmp_hi, .cmp_lo
  );

  // 32 MHz
  always #15.625 clk = ~clk;

  string  params_path, stim_path, out_path;
  integer fd_stim, fd_out, n, segment, latches, want, code_tp, code_tn, seed;
  longint max_clocks, clocks;
  real    amps;
  string  kind;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "litint_model_run: no +params=");
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "litint_model_run: no +stim=");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "litint_model_run: no +out=");
    if ($value$plusargs("noise_seed=%d", seed)) afe.set_noise(seed);
    afe.load_params(params_path);
    fd_stim = $fopen(stim_path, "r");
    fd_out  = $fopen(out_path, "w");
    if (fd_stim == 0 || fd_out == 0)
      $fatal(1, "litint_model_run: cannot open the segment or output file");

    segment = 0;
    forever begin
      // segment <current A> <latches> <TP code> <TN code> <clock limit>
      n = $fscanf(fd_stim, "%s %g %d %d %d %d\n", kind, amps, want, code_tp, code_tn, max_clocks);
      if (n == -1) break;
      if (n != 6) $fatal(1, "litint_model_run: unreadable segment line %0d", segment);
      if (kind != "segment") $fatal(1, "litint_model_run: line %0d is not a segment", segment);

      @(negedge clk) rst_n = 1'b0;
      tp = code_tp[4:0];
      tn = code_tn[4:0];
      afe.set_input(amps);
      repeat (96) @(negedge clk);
      rst_n = 1'b1;

      latches = 0;
      clocks  = 0;
      while (latches < want && clocks < max_clocks) begin
        @(posedge clk);
        clocks++;
        if (valid) begin
          $fdisplay(fd_out, "latch %0d %.3f %0d %0d %0d %0d %.6f", segment, $realtime, count, wraps,
                    sign, ovf, afe.t_cross * 1e9);
          latches++;
        end
      end
      $fdisplay(fd_out, "end %0d %0d %0d", segment, latches, clocks);
      segment++;
    end
    $fclose(fd_out);
    $finish;
  end

endmodule
