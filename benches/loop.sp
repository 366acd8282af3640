* litint bench loop: the integrating loop's delay, start level and charge per volt on each polarity
* The whole analog top (litint_afe), the clock stopped, five resets from PWL phases (2 ns edges
* through 1 kOhm) with the reset table's steps, the input current on through each reset as in
* the channel. The first ramp has no input and gives OUT in autozero and in preset. Then two ramps
* at +10 nA and two at -10 nA, so that each measured ramp follows one of its own polarity, as at a
* steady input. In each measured ramp the current halves 17.375 us after PHI_RST falls: the lines
* fitted to OUT before and after the step meet one loop delay after it. The first line's slope
* gives cf (I over slope, finite gain included), and its value one loop delay after PHI_RST falls
* is the level that the model's ramp starts from. The model takes all of these.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
* KLU: the extracted ladder's couplings fill in the default solver's factors (design notes, 83)
.option klu
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Cdet in vref 20p
Rdet in vref 1G
* Resets at 0 (from rest, starting in autozero) and at t2 to t5, each with the reset table's
* steps; ramp k starts at r_k and lasts 35.375 us. SETTLE is high in each gap and the first
* t_sample of each autozero.
.include $ROOT/benches/reset_table.inc
.param r1={t_rst_az} t2={r1+15.375u}
.param r2={t2+t_rst} t3={r2+35.375u} r3={t3+t_rst} t4={r3+35.375u}
.param r4={t4+t_rst} t5={r4+35.375u} r5={t5+t_rst} t_end={r5+35.375u}
.param ta2={t2+t_gap} ta3={t3+t_gap} ta4={t4+t_gap} ta5={t5+t_gap}
* the current halves 17.375 us into ramps 3 and 5
Isen vref in pwl(0 0 {t2} 0 {t2+2n} 10n {r3+17.375u} 10n {r3+17.377u} 5n {t4} 5n {t4+2n} -10n
+ {r5+17.375u} -10n {r5+17.377u} -5n)
Vaz paz_s 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0
+ {ta2} 0 {ta2+2n} {vdd} {ta2+t_az} {vdd} {ta2+t_az+2n} 0
+ {ta3} 0 {ta3+2n} {vdd} {ta3+t_az} {vdd} {ta3+t_az+2n} 0
+ {ta4} 0 {ta4+2n} {vdd} {ta4+t_az} {vdd} {ta4+t_az+2n} 0
+ {ta5} 0 {ta5+2n} {vdd} {ta5+t_az} {vdd} {ta5+t_az+2n} 0)
Vrs prst_s 0 pwl(0 {vdd} {r1} {vdd} {r1+2n} 0
+ {ta2} 0 {ta2+2n} {vdd} {r2} {vdd} {r2+2n} 0
+ {ta3} 0 {ta3+2n} {vdd} {r3} {vdd} {r3+2n} 0
+ {ta4} 0 {ta4+2n} {vdd} {r4} {vdd} {r4+2n} 0
+ {ta5} 0 {ta5+2n} {vdd} {r5} {vdd} {r5+2n} 0)
Vin pint_s 0 pwl(0 0 {t_az+t_hold} 0 {t_az+t_hold+2n} {vdd}
+ {t2} {vdd} {t2+2n} 0 {ta2+t_az+t_hold} 0 {ta2+t_az+t_hold+2n} {vdd}
+ {t3} {vdd} {t3+2n} 0 {ta3+t_az+t_hold} 0 {ta3+t_az+t_hold+2n} {vdd}
+ {t4} {vdd} {t4+2n} 0 {ta4+t_az+t_hold} 0 {ta4+t_az+t_hold+2n} {vdd}
+ {t5} {vdd} {t5+2n} 0 {ta5+t_az+t_hold} 0 {ta5+t_az+t_hold+2n} {vdd})
Vset set_s 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+2n} 0
+ {t2} 0 {t2+2n} {vdd} {ta2+t_sample} {vdd} {ta2+t_sample+2n} 0
+ {t3} 0 {t3+2n} {vdd} {ta3+t_sample} {vdd} {ta3+t_sample+2n} 0
+ {t4} 0 {t4+2n} {vdd} {ta4+t_sample} {vdd} {ta4+t_sample+2n} 0
+ {t5} 0 {t5+2n} {vdd} {ta5+t_sample} {vdd} {ta5+t_sample+2n} 0)
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
* measurement times: in autozero, 25 ns before the first ramp and 10 us into it; in ramps 3
* and 5 the ramp start and current step (the edges' middles), and four points on the lines
.csparam at_az = {t_az-0.1u}
.csparam at_pre = {r1-25n}
.csparam at_vr = {r1+9.975u}
.csparam st_p = {r3+1n}
.csparam st_n = {r5+1n}
.csparam step_p = {r3+17.376u}
.csparam step_n = {r5+17.376u}
.csparam at_pa = {r3+7.375u}
.csparam at_pb = {r3+15.375u}
.csparam at_pc = {r3+23.375u}
.csparam at_pd = {r3+33.375u}
.csparam at_na = {r5+7.375u}
.csparam at_nb = {r5+15.375u}
.csparam at_nc = {r5+23.375u}
.csparam at_nd = {r5+33.375u}
.csparam t_end = {t_end}
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 0 vdd 0 litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
.control
save v(xafe.out) v(vref)
* steps of 50 ns at most: the phase edges and the current's steps are breakpoints; against a
* 10 ns ceiling the loop delays move by 0.08 ns or less and the start levels by 2 uV or less, in
* a quarter of the time (design notes 98)
tran 10n $&t_end 0 50n
meas tran vr find v(vref) at=$&at_vr
meas tran v_az find v(xafe.out) at=$&at_az
meas tran v_pre find v(xafe.out) at=$&at_pre
meas tran pa find v(xafe.out) at=$&at_pa
meas tran pb find v(xafe.out) at=$&at_pb
meas tran pc find v(xafe.out) at=$&at_pc
meas tran pd find v(xafe.out) at=$&at_pd
meas tran na find v(xafe.out) at=$&at_na
meas tran nb find v(xafe.out) at=$&at_nb
meas tran nc find v(xafe.out) at=$&at_nc
meas tran nd find v(xafe.out) at=$&at_nd
let sp1 = (pb - pa)/(at_pb - at_pa)
let sp2 = (pd - pc)/(at_pd - at_pc)
let sn1 = (nb - na)/(at_nb - at_na)
let sn2 = (nd - nc)/(at_nd - at_nc)
let tp = (pc - pa + sp1*at_pa - sp2*at_pc)/(sp1 - sp2)
let tn = (nc - na + sn1*at_na - sn2*at_nc)/(sn1 - sn2)
let r_lp = 1e6*(tp - step_p)
let r_ln = 1e6*(tn - step_n)
let r_cfp = 1e12*10n/abs(sp1)
let r_cfn = 1e12*10n/abs(sn1)
let r_sp = 1e3*(pa + sp1*(st_p + r_lp*1e-6 - at_pa) - vr)
let r_sn = 1e3*(na + sn1*(st_n + r_ln*1e-6 - at_na) - vr)
let r_az = 1e3*(v_az - vr)
let r_pre = 1e3*(v_pre - vr)
echo "dv_az_mv = $&r_az"
echo "dv_pre_mv = $&r_pre"
echo "dv_start_p_mv = $&r_sp"
echo "dv_start_n_mv = $&r_sn"
echo "cf_p_pf = $&r_cfp"
echo "cf_n_pf = $&r_cfn"
echo "loop_p_us = $&r_lp"
echo "loop_n_us = $&r_ln"
.endc
.end
