* litint bench fixture: supplies, sensor passives, count clock and sequencer around one litint_afe
* The deck gives .param vdd, the sensor current into IN, RST_N (node rst_n_s, 2 ns edges), PD and
* TEST (nodes pd, test0, test1), the d_cosim model card `seq` with delay = {cosim_delay} (its image
* path needs $ROOT, which only the deck gets), Xafe with the pump's phases on pump_in, pump_ref and
* pump_a, and a tran step of at most 25 ns (below the output delay).

* supplies and references, through the chip buffers' source impedance
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u

* sensor passives: 20 pF || 1 GOhm returned to VREF
Cdet in vref 20p
Rdet in vref 1G

* trim code bits held high through 1 kOhm
Vone one_s 0 {vdd}
Rone one_s one 1k

* reset pin
Rrst rst_n_s rst_n 1k
Crst rst_n 0 50f

* CLK reaches only the sequencer, so it is a digital clock on the co-simulation side. An analog
* clock through an adc_bridge cost six times the CPU for the same latched counts.
.param fclk=32meg
Vclkc clk_ctl 0 0
.model clkosc d_osc(cntl_array = [-1 1] freq_array = [{fclk} {fclk}] duty_cycle = 0.5
+ init_phase = 0 rise_delay = 1e-11 fall_delay = 1e-11)
aclk clk_ctl clk_d clkosc

* d_cosim cannot take back a time step once Icarus has run: when a sequencer output falls inside an
* analog step longer than the output delay, the step is cut and ngspice can then back up behind
* Icarus ("time reversal", which voids a run). An output delay longer than the largest step avoids
* that. The delay adds 30 ns to every phase edge, so the bench's dead time is 30 ns longer than the
* chip's (1 clock; 0.1 % of a 10 nA period, 0.05 % after the trim at 5 nA).
.param cosim_delay=30n

* With RST_N low the integrator sits in autozero, OUT at the trip point; at ss_cold that is within
* a few mV of VTH_LO, so cmp_lo's output has no settled operating point and ngspice alternated
* between analog and event solutions until it gave up. One operating point, then the transient.
.option noopalter

* sequencer; ivlng maps vectors MSB first: din[6:0] = test1 test0 pd rst_n cmp_lo cmp_hi clk,
* dout[9:0] = pump_a pump_ref pump_in settle ovf valid sign phi_int phi_rst phi_az. The deck
* drives PD and TEST on nodes pd, test0 and test1.
.model abridge adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1n fall_delay = 1n)
aadc [chi clo rst_n pd test0 test1] [chi_d clo_d rst_n_d pd_d test0_d test1_d] abridge
acosim [test1_d test0_d pd_d rst_n_d clo_d chi_d clk_d]
+ [pa_d pr_d pi_d set_d ovf_d valid_d sign_d pint_d prst_d paz_d] seq
.model dbridge dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 2n t_fall = 2n)
adac [paz_d prst_d pint_d set_d pi_d pr_d pa_d valid_d first_d]
+ [paz_s prst_s pint_s set_s pi_s pr_s pa_s valid first] dbridge

* phases, SETTLE and the pump's phases through a logic cell's drive
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
Rpi pi_s pump_in 1k
Rpr pr_s pump_ref 1k
Rpa pa_s pump_a 1k

* first-VALID flag: set by the first VALID after a reset, cleared while RST_N is low
.model dinv d_inverter
.model dpu d_pullup
.model dff d_dff
ainv rst_n_d rstb_d dinv
apu one_d dpu
aff one_d valid_d NULL rstb_d first_d NULL dff

* loads: VALID's logic input, the synchroniser flops' inputs
Cva valid 0 10f
Cchi chi 0 10f
Cclo clo 0 10f
