litint cosim smoke: litint_seq in d_cosim (Icarus) between bridges, one cmp_lo and one cmp_hi pulse
* Proves the co-simulation hook: CLK from a digital oscillator, comparator edges from PWL,
* phases back as analog levels, one line a pulse in litint_pulses.txt (run folder).
* Build first: make cosim. $ROOT is the project's root: signoff puts it in place; for a
* plain run, make cosim-smoke writes build/cosim/cosim_smoke.sp with it and runs that.
* ngspice lowercases the d_cosim strings, so the root's path must be lowercase.
* Expected: PHI_RST falls t_rst after VALID rises and SETTLE t_gap + t_sample after it (the
* reset table); a comparator edge reaches VALID after 2 to 3 clocks (62.5 to 93.75 ns) plus 3 ns
* of bridges (adc 1 ns, d_cosim 1 ns, half the 2 ns dac edge). The first ramp starts some 18.2 us
* after the release (settle step, autozero, hold, preset), the second 14.25 us after the first
* pulse. Pulses: 19609 ns COUNT 592 SIGN 1, then 40141 ns COUNT 1249 SIGN 0.

.param vdd = 1.8
.param fclk = 32meg

Vdd vdd 0 {vdd}

* CLK reaches only the sequencer, so it is made on the digital side: a d_osc held at one
* frequency by a constant control input drives d_cosim's clk bit with no bridge.
Vclkc clk_ctl 0 0
.model clkosc d_osc(cntl_array = [-1 1] freq_array = [{fclk} {fclk}] duty_cycle = 0.5
+ init_phase = 0 rise_delay = 1e-11 fall_delay = 1e-11)
aclk clk_ctl clk_d clkosc

* RST_N released at 1.03 us, between clock edges
Vrst rst_src 0 PWL(0 0 1.03u 0 1.032u {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 50f

* One cmp_lo pulse (19.5 us) and one cmp_hi pulse (40 us), each 1 us wide, off-edge
Vlo lo_src 0 PWL(0 0 19.52u 0 19.522u {vdd} 20.52u {vdd} 20.522u 0)
Rlo lo_src cmp_lo 1k
Clo cmp_lo 0 50f
Vhi hi_src 0 PWL(0 0 40.07u 0 40.072u {vdd} 41.07u {vdd} 41.072u 0)
Rhi hi_src cmp_hi 1k
Chi cmp_hi 0 50f

* Analog to digital at vdd/2, 1 ns after the crossing (the bridge's own delay)
.model abridge adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1n fall_delay = 1n)
aadc [cmp_hi cmp_lo rst_n] [cmp_hi_d cmp_lo_d rst_n_d] abridge

* The sequencer; outputs 1 ns after the clock event (d_cosim's delay, a flop's clk-to-q).
* ivlng maps each vector MSB first:
* inputs  din[6:0]  = test[1:0] pd rst_n cmp_lo cmp_hi clk (PD and TEST held low)
* outputs dout[9:0] = pump_a pump_ref pump_in settle ovf valid sign phi_int phi_rst phi_az
.model seq d_cosim simulation = "ivlng" delay = 1n
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim.vvp" ]
.model dlow d_pulldown
alow low_d dlow
acosim [low_d low_d low_d rst_n_d cmp_lo_d cmp_hi_d clk_d]
+ [pump_a_d pump_ref_d pump_in_d settle_d ovf_d valid_d sign_d phi_int_d phi_rst_d phi_az_d] seq

* Digital to analog with real edges, each into a 50 fF load
.model dbridge dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ t_rise = 2n t_fall = 2n)
adac [phi_az_d phi_rst_d phi_int_d settle_d sign_d valid_d ovf_d]
+ [phi_az phi_rst phi_int settle sign valid ovf] dbridge
Caz phi_az 0 50f
Cset settle 0 50f
Crs phi_rst 0 50f
Cin phi_int 0 50f
Csg sign 0 50f
Cva valid 0 50f
Cov ovf 0 50f

.control
set num_threads = 1
save vdd cmp_lo cmp_hi rst_n phi_az phi_rst phi_int settle sign valid ovf
* 0.25 ns steps at most: the bridge sees a crossing at the next time point, so longer
* steps move the digital edges by up to a step (0.7 ns seen with 1 ns).
tran 1n 60u 0 0.25n
let vmid = v(vdd)[0] / 2

* First pulse, cmp_lo: VALID, then PHI_RST falling after it
meas tran t_lo when v(cmp_lo) = $&vmid rise = 1
meas tran t_v1 when v(valid) = $&vmid rise = 1
meas tran t_r1 when v(phi_rst) = $&vmid fall = 1 td = $&t_v1
meas tran t_s1 when v(settle) = $&vmid fall = 1 td = $&t_v1
meas tran s_1 find v(sign) at = $&t_r1

* Second pulse, cmp_hi
meas tran t_hi when v(cmp_hi) = $&vmid rise = 1
meas tran t_v2 when v(valid) = $&vmid rise = 2
meas tran t_r2 when v(phi_rst) = $&vmid fall = 1 td = $&t_v2
meas tran t_s2 when v(settle) = $&vmid fall = 1 td = $&t_v2
meas tran s_2 find v(sign) at = $&t_r2

let rst_after_valid_ns = (t_r1 - t_v1) * 1e9
let rst_after_valid2_ns = (t_r2 - t_v2) * 1e9
let settle_after_valid_ns = (t_s1 - t_v1) * 1e9
let settle_after_valid2_ns = (t_s2 - t_v2) * 1e9
let latency_lo_ns = (t_v1 - t_lo) * 1e9
let latency_hi_ns = (t_v2 - t_hi) * 1e9
echo "cosim.rst_after_valid_ns = $&rst_after_valid_ns"
echo "cosim.rst_after_valid2_ns = $&rst_after_valid2_ns"
echo "cosim.settle_after_valid_ns = $&settle_after_valid_ns"
echo "cosim.settle_after_valid2_ns = $&settle_after_valid2_ns"
echo "cosim.latency_lo_ns = $&latency_lo_ns"
echo "cosim.latency_hi_ns = $&latency_hi_ns"
echo "cosim.sign_lo_v = $&s_1"
echo "cosim.sign_hi_v = $&s_2"
.endc

.end
