// litint_seq_cosim: bench-only wrapper that puts litint_seq into ngspice's d_cosim
// (simulation="ivlng"). ivlng takes the ports of the one top module in order and
// each vector MSB first: the first node of the d_cosim input list is din[6], the
// last is din[0]; the first node of the output list is dout[9].
//
//   din[0] clk   din[1] cmp_hi   din[2] cmp_lo   din[3] rst_n   din[4] pd   din[6:5] test
//   dout[0] phi_az  dout[1] phi_rst  dout[2] phi_int  dout[3] sign  dout[4] valid
//   dout[5] ovf     dout[6] settle   dout[7] pump_in  dout[8] pump_ref  dout[9] pump_a
//
// Pulse log: at each CLK edge where VALID is 1 (the edge after the latch edge) one line
//   <time_ns> <count> <wraps> <sign> <ovf>
// goes to litint_pulses.txt in ngspice's working folder (or to +pulses+FILE given after
// the image in sim_args). time_ns is the simulation time of the latch edge; under
// ivlng one Verilog ns is one ns of ngspice time. The file is written anew each run.

`timescale 1ns / 1ps

module litint_seq_cosim (din, dout);
  input  wire [6:0] din;
  output wire [9:0] dout;

  wire        phi_az, phi_rst, phi_int, settle, sign, valid, ovf;
  wire        pump_in, pump_ref, pump_a;
  wire [15:0] count;
  wire [9:0]  wraps;

  litint_seq u_seq (
    .clk(din[0]), .rst_n(din[3]), .pd(din[4]), .test(din[6:5]), .cmp_hi(din[1]), .cmp_lo(din[2]),
    .phi_az(phi_az), .phi_rst(phi_rst), .phi_int(phi_int), .settle(settle),
    .pump_in(pump_in), .pump_ref(pump_ref), .pump_a(pump_a),
    .sign(sign), .valid(valid), .ovf(ovf), .count(count), .wraps(wraps)
  );

  assign dout = {pump_a, pump_ref, pump_in, settle, ovf, valid, sign, phi_int, phi_rst, phi_az};

  integer   fd;
  reg [8*256-1:0] fname;
  realtime  t_edge;

  initial begin
    if (!$value$plusargs("pulses+%s", fname)) fname = "litint_pulses.txt";
    fd = $fopen(fname, "w");
    if (fd == 0) $display("litint_seq_cosim: cannot open %0s", fname);
    t_edge = 0.0;
  end

  // Reads VALID and the words as they were before this edge (the latch registers
  // update after it), so COUNT is the one latched at the previous edge, t_edge.
  always @(posedge din[0]) begin
    if (valid === 1'b1 && fd != 0) begin
      $fdisplay(fd, "%.3f %0d %0d %0d %0d", t_edge, count, wraps, sign, ovf);
      $fflush(fd);
    end
    t_edge = $realtime;
  end
endmodule
