// litint_afe_model: real-number model of the litint analog channel
//
// The integrator ramps OUT from its start level by the charge of the input current on the
// effective Cf of the ramp's polarity, after the loop's delay. Leakage into X walks IN at I_x/Cs,
// so the 1 GOhm sensor resistor feeds back a current that grows along the ramp. Each comparator
// fires one delay after OUT passes its threshold plus offset; the delay follows OUT's slope.
// The reset phases come from the sequencer's PHI_AZ, PHI_RST and PHI_INT, and every event is
// computed at its exact time, so the counts land on the same 32 MHz clock as on the chip. The
// self-test pump adds a packet step to the ramp's charge whenever plate A moves while plate B is
// on IN, and PD holds OUT as the reset does with both comparators forced low.

`timescale 1ns / 1ps

module litint_afe_model (
  input  logic       phi_az,
  input  logic       phi_rst,
  input  logic       phi_int,
  input  logic       pd,
  input  logic       pump_in,
  input  logic       pump_a,
  input  logic [4:0] tp,
  input  logic [4:0] tn,
  output logic       cmp_hi,
  output logic       cmp_lo
);

  // Parameters, SI units, overwritten by load_params from the block benches at a corner
  real vref      = 0.9;        // V
  real hi_code0  = 0.2555;     // V, VTH_HI - VREF at TP = 0
  real hi_step   = 0.0029;     // V a code
  real lo_code0  = 0.2555;     // V, VREF - VTH_LO at TN = 0
  real lo_step   = 0.0029;     // V a code
  real off_hi    = 0.0;        // V, cmp_hi trips at VTH_HI + off_hi
  real off_lo    = 0.0;        // V, cmp_lo trips at VTH_LO + off_lo
  real lag_hi_1  = 0.3e-6;     // s, comparator delay past its trip at 1 mV/us
  real lag_hi_10 = 0.2e-6;     // s, the same at 10 mV/us
  real lag_lo_1  = 0.3e-6;
  real lag_lo_10 = 0.2e-6;
  real cf_p      = 1.0e-12;    // F, charge over swing of a falling ramp (positive input)
  real cf_n      = 1.0e-12;    // F, the same for a rising ramp
  real loop_p    = 0.9e-6;     // s, the integrating loop's delay on each polarity's ramp
  real loop_n    = 0.9e-6;
  real dv_az     = 0.0;        // V, OUT - VREF in autozero and hold
  real dv_pre    = 0.0;        // V, OUT - VREF in preset
  real dv_start_p = -1.6e-3;   // V, OUT - VREF where a falling ramp starts (the step as PHI_RST
  real dv_start_n = -1.6e-3;   //   falls and the loop's settling, seen a loop delay later)
  real i_off     = 0.0;        // A, offset current at the ramp start, as an input current
  real i_x       = 0.0;        // A, leakage into X (charges Cs from X's side)
  real c_s       = 50e-12;     // F
  real r_sensor  = 1e9;        // Ohm
  real c_in      = 20e-12;     // F, IN's reset sample capacitance (noise only)
  real temp_c    = 27.0;
  bit     noise_on = 0;        // set by set_noise
  integer noise_state;         // $dist_normal's seed, which it overwrites at every draw

  // Input
  real i_in = 0.0;             // A, sensor current into IN

  // Self-test pump
  real q_t    = 2.45e-15;      // C, one packet, Ct (VRH - VREF)
  real q_pump = 0.0;           // C, packets into IN since the ramp started

  // Trajectory of OUT: constant, or a ramp with charge
  //   q(t) = q_base + b (t - t_base) + a ((t - t_ramp)^2 - (t_base - t_ramp)^2),  t >= t_base
  // and OUT = out_start - q / cf (cf of the ramp's polarity); before t_ramp, OUT = out_start.
  localparam real K_B = 1.380649e-23;
  bit  ramping   = 0;
  real out_const = 0.9;
  real out_start = 0.9;
  real t_ramp    = 0.0;        // s, the charge starts to count (PHI_RST fall + loop delay)
  real t_base    = 0.0;
  real q_base    = 0.0;
  real q_noise   = 0.0;        // C, this ramp's noise charge (sensor resistor and IN's reset)

  // Last threshold crossing, for benches: time (s), and 1 for cmp_lo, 0 for cmp_hi
  real t_cross   = -1.0;
  bit  cross_lo  = 0;
  bit  cross_step = 0;         // it was a packet's step, which no later plan moves

  real hi_due = -1.0, lo_due = -1.0;     // s, pending output change; below 0: none
  event replan;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real vth_hi();
    return vref + hi_code0 + hi_step * tp;
  endfunction

  function automatic real vth_lo();
    return vref - lo_code0 - lo_step * tn;
  endfunction

  // sensor resistor's feedback on IN's walk: a in q(t)
  function automatic real walk_a();
    return i_x / (2.0 * c_s * r_sensor);
  endfunction

  function automatic real charge(input real t);
    real d;
    if (t <= t_ramp) return 0.0;
    d = t_base - t_ramp;
    return q_base + (i_in + i_off) * (t - t_base) + walk_a() * ((t - t_ramp) ** 2 - d * d);
  endfunction

  function automatic real out_at(input real t);
    real q;
    if (!ramping) return out_const;
    q = charge(t) + q_noise + q_pump;
    return out_start - q / ((q >= 0.0) ? cf_p : cf_n);
  endfunction

  // OUT's slope in mV/us at time t
  function automatic real slope_mv_us(input real t);
    real cf, i_eff;
    i_eff = i_in + i_off + 2.0 * walk_a() * (t - t_ramp);
    cf    = (i_eff >= 0.0) ? cf_p : cf_n;
    return ((i_eff >= 0.0) ? i_eff : -i_eff) / cf * 1e-3;
  endfunction

  // Comparator delay past the trip, linear in log10 of the slope between 1 and 10 mV/us
  function automatic real lag(input real s_mv_us, input real lag_1, input real lag_10);
    real x, d;
    x = (s_mv_us > 1e-4) ? $log10(s_mv_us) : -4.0;
    if (x > 2.0) x = 2.0;
    d = lag_1 + (lag_10 - lag_1) * x;
    return (d > 0.0) ? d : 0.0;
  endfunction

  // Smallest root u >= 0 of a u^2 + b u + c = 0, or -1
  function automatic real first_root(input real a, input real b, input real c);
    real disc, r1, r2, q;
    if (c == 0.0) return 0.0;
    if (a == 0.0) begin
      if (b == 0.0) return -1.0;
      r1 = -c / b;
      return (r1 >= 0.0) ? r1 : -1.0;
    end
    disc = b * b - 4.0 * a * c;
    if (disc < 0.0) return -1.0;
    q  = -0.5 * (b + ((b >= 0.0) ? $sqrt(disc) : -$sqrt(disc)));
    r1 = (q != 0.0) ? q / a : -1.0;
    r2 = (q != 0.0) ? c / q : -1.0;
    if (r1 > r2) begin q = r1; r1 = r2; r2 = q; end
    if (r1 >= 0.0) return r1;
    if (r2 >= 0.0) return r2;
    return -1.0;
  endfunction

  // Time at which the ramp's charge reaches q_target (after t_from), or -1
  function automatic real time_of_charge(input real q_target, input real t_from);
    real a, d, u, t0;
    t0 = (t_from > t_ramp) ? t_from : t_ramp;
    if (t0 > t_base) begin
      // re-base so that the quadratic starts at t0
      q_base = charge(t0);
      t_base = t0;
    end
    a = walk_a();
    d = t_base - t_ramp;
    u = first_root(a, (i_in + i_off) + 2.0 * a * d, q_base + q_noise + q_pump - q_target);
    return (u < 0.0) ? -1.0 : t_base + u;
  endfunction

  // Comparator levels
  function automatic bit hi_level(input real t);
    return out_at(t) >= vth_hi() + off_hi;
  endfunction

  function automatic bit lo_level(input real t);
    return out_at(t) <= vth_lo() + off_lo;
  endfunction

  // Plan each comparator's next output change from the present trajectory
  task automatic plan();
    real t, tx;
    bit  level;
    t = now_s();

    // power-down: both comparators held low
    if (pd === 1'b1) begin
      hi_due = -1.0;
      lo_due = -1.0;
      ->replan;
      return;
    end

    // a level that changed at this event (a phase step) clears after the fast ramp's delay

    level = hi_level(t);
    if (hi_due >= 0.0 && level == cmp_hi) hi_due = -1.0;          // a glitch shorter than the delay
    if (hi_due < 0.0) begin
      if (level != cmp_hi) hi_due = t + (ramping ? lag(slope_mv_us(t), lag_hi_1, lag_hi_10)
                                                  : lag_hi_10);
      else if (ramping && !cmp_hi) begin
        tx = time_of_charge(-cf_n * (vth_hi() + off_hi - out_start), t);
        if (tx >= 0.0) begin
          hi_due = tx + lag(slope_mv_us(tx), lag_hi_1, lag_hi_10);
          if (!cross_step) begin
            t_cross = tx;
            cross_lo = 0;
          end
        end
      end
    end

    level = lo_level(t);
    if (lo_due >= 0.0 && level == cmp_lo) lo_due = -1.0;
    if (lo_due < 0.0) begin
      if (level != cmp_lo) lo_due = t + (ramping ? lag(slope_mv_us(t), lag_lo_1, lag_lo_10)
                                                  : lag_lo_10);
      else if (ramping && !cmp_lo) begin
        tx = time_of_charge(cf_p * (out_start - vth_lo() - off_lo), t);
        if (tx >= 0.0) begin
          lo_due = tx + lag(slope_mv_us(tx), lag_lo_1, lag_lo_10);
          if (!cross_step && (hi_due < 0.0 || tx < t_cross)) begin
            t_cross = tx;
            cross_lo = 1;
          end
        end
      end
    end
    ->replan;
  endtask

  // Noise charge of one ramp: the sensor resistor's white current over the expected ramp
  // (variance 2kT T / R) and IN's reset sample (kT C_IN). Small against the ramp's charge, so
  // drawing it once at the ramp start moves the crossing as a first-passage time would.
  task automatic draw_noise();
    real kt, i_eff, t_exp, sigma;
    integer z;
    q_noise = 0.0;
    if (!noise_on) return;
    kt    = K_B * (temp_c + 273.15);
    i_eff = (i_in + i_off >= 0.0) ? i_in + i_off : -(i_in + i_off);
    t_exp = (i_eff > 0.0) ? cf_p * 0.3 / i_eff : 1.0;
    sigma = $sqrt(2.0 * kt * t_exp / r_sensor + kt * c_in);
    z = $dist_normal(noise_state, 0, 1000000);
    q_noise = sigma * z * 1e-6;
  endtask

  // Sensor noise in every ramp from now on, from a fixed seed
  task automatic set_noise(input integer seed);
    noise_on    = 1;
    noise_state = seed;
  endtask

  // Input current; a change in a ramp re-bases the ramp
  task automatic set_input(input real amps);
    real t;
    t = now_s();
    if (ramping && t > t_ramp) begin
      q_base = charge(t);
      t_base = t;
    end
    i_in = amps;
    plan();
  endtask

  // Reset phases
  task automatic follow_phases();
    real t;
    t = now_s();
    if (phi_az || pd === 1'b1) begin
      ramping = 0;
      out_const = vref + dv_az;
    end else if (phi_rst && !phi_int) begin
      if (ramping) out_const = out_at(t);
      ramping = 0;
    end else if (phi_rst && phi_int) begin
      ramping = 0;
      out_const = vref + dv_pre;
    end else if (phi_int && !ramping) begin
      // PHI_RST fell with the loop closed: the ramp starts after the loop's delay
      ramping   = 1;
      out_start = vref + ((i_in + i_off >= 0.0) ? dv_start_p : dv_start_n);
      t_ramp    = t + ((i_in + i_off >= 0.0) ? loop_p : loop_n);
      t_base    = t_ramp;
      q_base    = 0.0;
      q_pump    = 0.0;
      t_cross   = -1.0;
      cross_step = 0;
      draw_noise();
    end
    // in the gap (every phase low) S_fb is open and OUT goes on the way it ramped
    plan();
  endtask

  always @(phi_az or phi_rst or phi_int) follow_phases();

  // Power-down: the comparators' tails go off at once, and OUT is held as in the reset
  always @(pd) begin
    if (pd === 1'b1) begin
      cmp_hi = 1'b0;
      cmp_lo = 1'b0;
    end
    follow_phases();
  end

  // A packet steps the ramp's charge. A threshold crossed by the step is taken at the step and
  // fires after the fast ramp's delay, as a phase step does; between packets OUT keeps the
  // sensor's slope, so a crossing there takes the usual delay.
  task automatic packet(input real dq);
    real t;
    bit  hi_step, lo_step;
    if (pd === 1'b1 || !ramping) return;
    t = now_s();
    hi_step = !hi_level(t) && !cmp_hi;
    lo_step = !lo_level(t) && !cmp_lo;
    q_pump = q_pump + dq;
    hi_step = hi_step && hi_level(t);
    lo_step = lo_step && lo_level(t);
    if (hi_step) hi_due = t + lag_hi_10;
    if (lo_step) lo_due = t + lag_lo_10;
    plan();
    if (hi_step || lo_step) begin
      t_cross    = t;
      cross_lo   = lo_step;
      cross_step = 1;
    end
  endtask

  always @(pump_a)
    if (pump_in === 1'b1 && !$isunknown(pump_a)) packet(pump_a ? q_t : -q_t);

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  // Output timer: waits for the earlier pending change (a new plan cancels the wait); changes
  // due within the 1 ps time step fire together
  function automatic real next_due();
    if (hi_due < 0.0) return lo_due;
    if (lo_due < 0.0) return hi_due;
    return (hi_due < lo_due) ? hi_due : lo_due;
  endfunction

  always begin
    fork
      begin
        if (next_due() >= 0.0) begin
          #((next_due() - now_s()) * 1e9);
          if (hi_due >= 0.0 && hi_due <= now_s() + 1e-12) begin
            cmp_hi = !cmp_hi;
            hi_due = -1.0;
          end
          if (lo_due >= 0.0 && lo_due <= now_s() + 1e-12) begin
            cmp_lo = !cmp_lo;
            lo_due = -1.0;
          end
          plan();
        end else @(replan);
      end
      @(replan);
    join_any
    disable fork;
  end

  // Parameters from a file of "name value" lines (SI units). An if chain, because Icarus
  // compares a string case item by its literal's width.
  task automatic load_params(input string path);
    integer fd, n;
    string  name;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "litint_afe_model: cannot open %s", path);
    forever begin
      n = $fscanf(fd, "%s %g\n", name, value);
      if (n == -1) break;
      if (n != 2) $fatal(1, "litint_afe_model: unreadable line in %s", path);
      if (name == "vref")      vref = value;
      else if (name == "hi_code0")  hi_code0 = value;
      else if (name == "hi_step")   hi_step = value;
      else if (name == "lo_code0")  lo_code0 = value;
      else if (name == "lo_step")   lo_step = value;
      else if (name == "off_hi")    off_hi = value;
      else if (name == "off_lo")    off_lo = value;
      else if (name == "lag_hi_1")  lag_hi_1 = value;
      else if (name == "lag_hi_10") lag_hi_10 = value;
      else if (name == "lag_lo_1")  lag_lo_1 = value;
      else if (name == "lag_lo_10") lag_lo_10 = value;
      else if (name == "cf_p")      cf_p = value;
      else if (name == "cf_n")      cf_n = value;
      else if (name == "loop_p")    loop_p = value;
      else if (name == "loop_n")    loop_n = value;
      else if (name == "dv_az")     dv_az = value;
      else if (name == "dv_pre")    dv_pre = value;
      else if (name == "dv_start_p") dv_start_p = value;
      else if (name == "dv_start_n") dv_start_n = value;
      else if (name == "i_off")     i_off = value;
      else if (name == "i_x")       i_x = value;
      else if (name == "c_s")       c_s = value;
      else if (name == "r_sensor")  r_sensor = value;
      else if (name == "c_in")      c_in = value;
      else if (name == "temp_c")    temp_c = value;
      else $fatal(1, "litint_afe_model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

endmodule
