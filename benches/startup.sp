* litint bench startup: supply ramp, RST_N release, first right-sign pulse at +10 nA and -10 nA
* Two copies of the whole circuit (litint_afe on transistors, each with its own co-simulated
* sequencer, one shared CLK) in one transient: VDD, VREF, VRH and IBIAS ramp from zero in 10 us,
* RST_N is held low and released at 15 us (2 ns edge through 1 kOhm). Copy p sees +10 nA,
* copy n -10 nA. Each sequencer logs its pulses (pulses_a.txt for p, pulses_b.txt for n, in the run folder);
* benches/startup_post.py prints the time from the release to each copy's first right-sign pulse.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.param trel=15u tend=90u
Vdd vdd 0 pwl(0 0 10u {vdd})
Vrefs vrefs 0 pwl(0 0 10u 0.9)
Rref vrefs vref 20
Vrhs vrhs 0 pwl(0 0 10u 1.35)
Rrh vrhs vrh 100
Ib vdd ibias pwl(0 0 10u 1u)
Ib2 vdd ibias2 pwl(0 0 10u 1u)
* sensors
Isp vref inp dc 10n
Cdp inp vref 20p
Rdp inp vref 1G
Isn vref inn dc -10n
Cdn inn vref 20p
Rdn inn vref 1G
* CLK: a digital clock into the co-simulation, and RST_N; output delay as in benches/channel.inc
.param fclk=32meg cosim_delay=30n
Vclkc clk_ctl 0 0
.model clkosc d_osc(cntl_array = [-1 1] freq_array = [{fclk} {fclk}] duty_cycle = 0.5
+ init_phase = 0 rise_delay = 1e-11 fall_delay = 1e-11)
aclk clk_ctl clk_d clkosc
Vrst rst_s 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
Rrst rst_s rst_n 1k
Crst rst_n 0 50f
* trim codes 16 and 16, static, through 1 kOhm (they rise with VDD)
Vone one_s 0 pwl(0 0 10u {vdd})
Rone one_s one 1k
.model abridge adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1n fall_delay = 1n)
.model dbridge dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 2n t_fall = 2n)
.model seq2 d_cosim simulation = "ivlng" delay = {cosim_delay}
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim2.vvp" ]
* both sequencers in one image (ngspice loads one ivlng image a process); MSB first:
* din[11:0] = test_n[1:0] pd_n test_p[1:0] pd_p rst_n clo_n chi_n clo_p chi_p clk (PD, TEST low)
* dout[17:0] = pump_n[a ref in] pump_p[a ref in] settle_n settle_p valid_n sign_n valid_p sign_p
*              pint_n prst_n paz_n pint_p prst_p paz_p (the pumps stay at rest, their pins tied)
aadc [chip clop chin clon rst_n] [chip_d clop_d chin_d clon_d rst_n_d] abridge
.model dpd d_pulldown
alow low_d dpd
acos [low_d low_d low_d low_d low_d low_d rst_n_d clon_d chin_d clop_d chip_d clk_d]
+ [pan_d prn_d pin_d pap_d prp_d pip_d
+ setn_d setp_d validn_d signn_d validp_d signp_d pintn_d prstn_d pazn_d pintp_d prstp_d pazp_d] seq2
adac [pazp_d prstp_d pintp_d setp_d pazn_d prstn_d pintn_d setn_d]
+ [pazp_s prstp_s pintp_s setp_s pazn_s prstn_s pintn_s setn_s] dbridge
* copy p (channel a of the image)
Xafep vdd 0 inp vref vrh ibias pazp prstp pintp settlep 0 0 0 0 one 0 0 0 0 one chip clop 0 0 vdd 0 litint_afe
Razp pazp_s pazp 1k
Rrsp prstp_s prstp 1k
Rinp pintp_s pintp 1k
Rsetp setp_s settlep 1k
Cchp chip 0 10f
Cclp clop 0 10f
* copy n (channel b)
Xafen vdd 0 inn vref vrh ibias2 pazn prstn pintn settlen 0 0 0 0 one 0 0 0 0 one chin clon 0 0 vdd 0 litint_afe
Razn pazn_s pazn 1k
Rrsn prstn_s prstn 1k
Rinn pintn_s pintn 1k
Rsetn setn_s settlen 1k
Cchn chin 0 10f
Ccln clon 0 10f
.option klu
.control
save vdd inp inn xafep.out xafen.out
tran 25n 90u
.endc
.end
