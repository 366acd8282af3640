* litint bench wake: the first readings after power-down, and TEST switched mid-ramp
* Two copies of the whole circuit (litint_afe on transistors, each with its own co-simulated
* sequencer, one shared CLK), copy p at +10 nA and copy n at -10 nA. The run starts from the
* operating point in power-down, where leakage leaves X, OZ, VBPF and the well at VTR after a
* long idle (DR-25); PD falls at t_w. TEST is switched on against the sensor (10 on copy p, 01 on
* copy n) at t_t1 and off at t_t2, both inside the first ramp, whose latch the host drops. The
* reading after it is both the first after the wake and the second after TEST's window. The run
* stops 200 ns after each copy's third latch. benches/wake_post.py reads the pulse logs.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.param t_w=1u t_t1=37u t_t2=45u
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Ib2 vdd ibias2 1u

* sensors
Isp vref inp dc 10n
Cdp inp vref 20p
Rdp inp vref 1G
Isn vref inn dc -10n
Cdn inn vref 20p
Rdn inn vref 1G

* CLK: a digital clock into the co-simulation; output delay as in benches/channel.inc
.param fclk=32meg cosim_delay=30n
Vclkc clk_ctl 0 0
.model clkosc d_osc(cntl_array = [-1 1] freq_array = [{fclk} {fclk}] duty_cycle = 0.5
+ init_phase = 0 rise_delay = 1e-11 fall_delay = 1e-11)
aclk clk_ctl clk_d clkosc

* RST_N high throughout; PD falls at t_w; TEST from t_t1 to t_t2
Vone one 0 {vdd}
Vpd pd_s 0 pwl(0 {vdd} {t_w} {vdd} {t_w+2n} 0)
Rpd pd_s pd 1k
Vtst tst 0 pwl(0 0 {t_t1} 0 {t_t1+2n} {vdd} {t_t2} {vdd} {t_t2+2n} 0)
.model abridge adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1n fall_delay = 1n)
.model dbridge dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 2n t_fall = 2n)
.model seq2 d_cosim simulation = "ivlng" delay = {cosim_delay}
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim2.vvp" ]
* MSB first: din[11:0] = test_n[1:0] pd_n test_p[1:0] pd_p rst_n clo_n chi_n clo_p chi_p clk
* dout[17:0] = pump_n[a ref in] pump_p[a ref in] settle_n settle_p valid_n sign_n valid_p sign_p
*             pint_n prst_n paz_n pint_p prst_p paz_p
aadc [chip clop chin clon one pd tst] [chip_d clop_d chin_d clon_d rst_n_d pd_d tst_d] abridge
apu0 zero_d dpd
.model dpd d_pulldown
acos [zero_d tst_d pd_d tst_d zero_d pd_d rst_n_d clon_d chin_d clop_d chip_d clk_d]
+ [pan_d prn_d pin_d pap_d prp_d pip_d setn_d setp_d validn_d signn_d validp_d signp_d
+ pintn_d prstn_d pazn_d pintp_d prstp_d pazp_d] seq2
adac [pazp_d prstp_d pintp_d setp_d pip_d prp_d pap_d pazn_d prstn_d pintn_d setn_d pin_d prn_d pan_d]
+ [pazp_s prstp_s pintp_s setp_s pip_s prp_s pap_s pazn_s prstn_s pintn_s setn_s pin_s prn_s pan_s]
+ dbridge

* The co-simulated sequencers' outputs are 0 at the operating point (their first events come
* after it), which would leave every switch open there. The levels they hold in power-down
* (PHI_AZ, PHI_RST, SETTLE and the pump's PUMP_REF high) are switched to VDD for the operating
* point and the first 0.2 us; by then the sequencers drive the same levels. (A B-source max()
* of the two made ngspice take ns steps wherever both were 0.)
Vhold hold 0 pwl(0 {vdd} 0.2u {vdd} 0.202u 0)
.model swhold sw(vt = 0.9 vh = 0.1 ron = 1 roff = 1e12)

* copy p (channel a of the image)
Xafep vdd 0 inp vref vrh ibias pazp prstp pintp settlep 0 0 0 0 one 0 0 0 0 one chip clop
+ pd pip prp pap litint_afe
Razp pazp_s pazp 1k
Sazp pazp vdd hold 0 swhold
Rrsp prstp_s prstp 1k
Srsp prstp vdd hold 0 swhold
Rinp pintp_s pintp 1k
Rsetp setp_s settlep 1k
Ssetp settlep vdd hold 0 swhold
Rpip pip_s pip 1k
Rprp prp_s prp 1k
Sprp prp vdd hold 0 swhold
Rpap pap_s pap 1k
Cchp chip 0 10f
Cclp clop 0 10f
* copy n (channel b)
Xafen vdd 0 inn vref vrh ibias2 pazn prstn pintn settlen 0 0 0 0 one 0 0 0 0 one chin clon
+ pd pin prn pan litint_afe
Razn pazn_s pazn 1k
Sazn pazn vdd hold 0 swhold
Rrsn prstn_s prstn 1k
Srsn prstn vdd hold 0 swhold
Rinn pintn_s pintn 1k
Rsetn setn_s settlen 1k
Ssetn settlen vdd hold 0 swhold
Rpin pin_s pin 1k
Rprn prn_s prn 1k
Sprn prn vdd hold 0 swhold
Rpan pan_s pan 1k
Cchn chin 0 10f
Ccln clon 0 10f

* latch counters: three flip-flops a copy clocked by its VALID; the run ends 200 ns after both
* copies' third latch
.model dff d_dff
.model dpu d_pullup
.model dand d_and
.model dlate d_buffer(rise_delay = 200n fall_delay = 1n)
apu one_d dpu
aqp1 one_d validp_d NULL NULL qp1 NULL dff
aqp2 qp1 validp_d NULL NULL qp2 NULL dff
aqp3 qp2 validp_d NULL NULL qp3 NULL dff
aqn1 one_d validn_d NULL NULL qn1 NULL dff
aqn2 qn1 validn_d NULL NULL qn2 NULL dff
aqn3 qn2 validn_d NULL NULL qn3 NULL dff
aboth [qp3 qn3] both_d dand

alate both_d done_d dlate
adone [done_d] [done] dbridge
.option klu noopalter
.control
save vdd inp inn xafep.out xafen.out done
stop when v(done) > 0.5
tran 25n 300u
.endc
.end
