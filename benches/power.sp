* litint bench power: analog power over one full period at +1 nA (whole circuit)
* litint_afe (all analog blocks as transistors) with the sequencer co-simulated by d_cosim
* (Icarus), set up as in benches/conv.sp: CLK the 8 MHz oscillator's sine through 1 kOhm,
* RST_N and the phases with 2 ns edges through 1 kOhm, the sensor I || 20 pF || 1 GOhm to VREF,
* mid codes. Power is the mean over the second ramp's full period (VALID to VALID) of what the
* VDD, VREF and VRH sources deliver; IBIAS's 1 uA is drawn from VDD and so is counted there.
* The sensor gives 10 nA until the first VALID (a bench flip-flop), so that the first ramp is
* short; the period from the first to the second VALID is a whole +1 nA period.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.param tclk=125n
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* sensor; the current changes while RST_N is low
Bsen vref in I = v(first) > 0.5*v(vdd) ? 1n : 10n
Cdet in vref 20p
Rdet in vref 1G
* CLK and RST_N
Vclk clk_s 0 sin({vdd/2} {vdd/2} {1/tclk} 0 0 -90)
Rclk clk_s clk 1k
Cclk clk 0 50f
Vrst rst_s 0 pwl(0 0 3.03u 0 3.032u {vdd})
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
save vdd vrefs vrhs valid i(vdd) i(vrefs) i(vrhs)
tran 50n 430u
let vmid = v(vdd)[0]/2
meas tran t1 when v(valid)=$&vmid rise=1
meas tran t2 when v(valid)=$&vmid rise=2
let pa = -(v(vdd)*i(vdd) + v(vrefs)*i(vrefs) + v(vrhs)*i(vrhs))
meas tran pav avg pa from=t1 to=t2
let r_p = 1e6*pav
let r_t = 1e6*(t2 - t1)
echo "analog_uw = $&r_p"
echo "period_us = $&r_t"
.endc
.end
