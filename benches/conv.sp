* litint bench conv: the whole circuit converts +1 nA and -1 nA, and +/-1 uA overrange (DR-3)
* litint_afe (all analog blocks as transistors) with the sequencer rtl/litint_seq.sv
* co-simulated by d_cosim (Icarus). CLK: the 8 MHz oscillator's sine, rail to rail, through
* 1 kOhm into the clock pin's 50 fF; the bridge at vdd/2 is the pin's input buffer (a sine has
* no corners, which cost a trapezoid's 2 ns edges 2.4 times the time points). RST_N has 2 ns
* edges through 1 kOhm; the phases come back through 2 ns bridges and 1 kOhm (a cell's drive). The sensor is I || 20 pF || 1 GOhm returned to VREF. Mid codes (16, 16).
* Four segments in one transient, each starting from a reset (RST_N low 3 us, which holds
* autozero): +1 nA, -1 nA, +1 uA and -1 uA (60 us each). In the 1 nA segments the sensor gives
* ten times the current until the segment's first VALID (a bench flip-flop on VALID, cleared by
* RST_N), so that the first ramp is short; the current steps at that VALID, while the reset runs,
* and the next ramp, from the first latch to the second, is a whole 1 nA period.
* The sequencer writes one line a pulse to litint_pulses.txt in the run folder;
* benches/conv_post.py turns the latched COUNT, WRAPS and SIGN into readings with host/.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.param tclk=125n
* segment starts (RST_N released 3 us after each): see benches/conv_post.py
.param s2=425u s3=850u s4=915u tend=980u
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* sensor; the current changes while RST_N is low (or at a segment's first VALID)
Vseg nseg 0 pwl(0 1 {s2+1u} 1 {s2+1.01u} -1 {s3+1u} -1 {s3+1.01u} 0)
Bsen vref in I = v(nseg) * (v(first) > 0.5*v(vdd) ? 1n : 10n)
Iovr vref in pwl(0 0 {s3+1u} 0 {s3+1.01u} 1u {s4+1u} 1u {s4+1.01u} -1u)
Cdet in vref 20p
Rdet in vref 1G
* CLK and RST_N
Vclk clk_s 0 sin({vdd/2} {vdd/2} {1/tclk} 0 0 -90)
Rclk clk_s clk 1k
Cclk clk 0 50f
Vrst rst_s 0 pwl(0 0 3.03u 0 3.032u {vdd} {s2} {vdd} {s2+2n} 0 {s2+3.03u} 0 {s2+3.032u} {vdd}
+ {s3} {vdd} {s3+2n} 0 {s3+3.03u} 0 {s3+3.032u} {vdd} {s4} {vdd} {s4+2n} 0 {s4+3.03u} 0 {s4+3.032u} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 50f
* trim codes 16 and 16 (TP4 = TN4 = 1), static, through 1 kOhm
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint 0 0 0 0 one 0 0 0 0 one chi clo litint_afe
* the sequencer: analog -> digital at vdd/2; ivlng maps vectors MSB first:
* din[3:0] = rst_n cmp_lo cmp_hi clk, dout[5:0] = ovf valid sign phi_int phi_rst phi_az
.model abridge adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1n fall_delay = 1n)
aadc [clk chi clo rst_n] [clk_d chi_d clo_d rst_n_d] abridge
.model seq d_cosim simulation = "ivlng" delay = 1n
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim.vvp" ]
acosim [rst_n_d clo_d chi_d clk_d] [ovf_d valid_d sign_d pint_d prst_d paz_d] seq
.model dbridge dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 2n t_fall = 2n)
adac [paz_d prst_d pint_d valid_d first_d] [paz_s prst_s pint_s valid first] dbridge
* bench flip-flop: set by a segment's first VALID, cleared while RST_N is low
.model dinv d_inverter
.model dpu d_pullup
.model dff d_dff
ainv rst_n_d rstb_d dinv
apu one_d dpu
aff one_d valid_d NULL rstb_d first_d NULL dff
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Cva valid 0 10f
* comparator outputs also see the synchroniser flops' inputs: ~10 fF each
Cchi chi 0 10f
Cclo clo 0 10f
.option klu
.control
save vdd in vref xafe.out chi clo valid prst
tran 50n 980u
let r_vmax = 1e3*(vecmax(v(xafe.out)) - 0.9)
let r_vmin = 1e3*(0.9 - vecmin(v(xafe.out)))
echo "out_above_mv = $&r_vmax"
echo "out_below_mv = $&r_vmin"
.endc
.end
