// litint_seq_cosim2: bench-only wrapper with two sequencers (two channels) for one d_cosim
// instance: ngspice loads one ivlng image a process, so a deck with two whole channels runs both
// sequencers in this one module. Shared CLK and RST_N; each channel's PD and TEST come in and
// its pump phases go out.
// ivlng takes each vector MSB first (the first node of the input list is din[11]).
//
//   din[0] clk   din[1] cmp_hi_a  din[2] cmp_lo_a  din[3] cmp_hi_b  din[4] cmp_lo_b  din[5] rst_n
//   din[6] pd_a  din[8:7] test_a  din[9] pd_b      din[11:10] test_b
//   dout[2:0]  channel a: phi_az, phi_rst, phi_int     dout[5:3] channel b: the same
//   dout[7:6]  channel a: sign, valid                   dout[9:8] channel b: sign, valid
//   dout[10]   channel a: settle                        dout[11]  channel b: settle
//   dout[14:12] channel a: pump_in, pump_ref, pump_a    dout[17:15] channel b: the same
//
// Pulse logs, as litint_seq_cosim writes them (<time_ns> <count> <wraps> <sign> <ovf>, time of
// the latch edge): pulses_a.txt and pulses_b.txt in ngspice's working folder.

`timescale 1ns / 1ps

module litint_seq_cosim2 (din, dout);
  input  wire [11:0] din;
  output wire [17:0] dout;

  wire        az_a, rst_a, int_a, settle_a, sign_a, valid_a, ovf_a;
  wire        az_b, rst_b, int_b, settle_b, sign_b, valid_b, ovf_b;
  wire [2:0]  pump_a, pump_b;
  wire [15:0] count_a, count_b;
  wire [9:0]  wraps_a, wraps_b;

  litint_seq u_a (
    .clk(din[0]), .rst_n(din[5]), .pd(din[6]), .test(din[8:7]), .cmp_hi(din[1]), .cmp_lo(din[2]),
    .phi_az(az_a), .phi_rst(rst_a), .phi_int(int_a), .settle(settle_a),
    .pump_in(pump_a[0]), .pump_ref(pump_a[1]), .pump_a(pump_a[2]),
    .sign(sign_a), .valid(valid_a), .ovf(ovf_a), .count(count_a), .wraps(wraps_a)
  );
  litint_seq u_b (
    .clk(din[0]), .rst_n(din[5]), .pd(din[9]), .test(din[11:10]), .cmp_hi(din[3]), .cmp_lo(din[4]),
    .phi_az(az_b), .phi_rst(rst_b), .phi_int(int_b), .settle(settle_b),
    .pump_in(pump_b[0]), .pump_ref(pump_b[1]), .pump_a(pump_b[2]),
    .sign(sign_b), .valid(valid_b), .ovf(ovf_b), .count(count_b), .wraps(wraps_b)
  );

  assign dout = {pump_b, pump_a, settle_b, settle_a, valid_b, sign_b, valid_a, sign_a, int_b, rst_b, az_b, int_a,
                  rst_a, az_a};

  integer  fa, fb;
  realtime t_edge;

  initial begin
    fa = $fopen("pulses_a.txt", "w");
    fb = $fopen("pulses_b.txt", "w");
    if (fa == 0 || fb == 0) $display("litint_seq_cosim2: cannot open the pulse logs");
    t_edge = 0.0;
  end

  // VALID and the words as they were before this edge: COUNT is the one latched at t_edge.
  always @(posedge din[0]) begin
    if (valid_a === 1'b1 && fa != 0) begin
      $fdisplay(fa, "%.3f %0d %0d %0d %0d", t_edge, count_a, wraps_a, sign_a, ovf_a);
      $fflush(fa);
    end
    if (valid_b === 1'b1 && fb != 0) begin
      $fdisplay(fb, "%.3f %0d %0d %0d %0d", t_edge, count_b, wraps_b, sign_b, ovf_b);
      $fflush(fb);
    end
    t_edge = $realtime;
  end
endmodule
