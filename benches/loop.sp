* litint bench loop: the integrating loop's delay, start level and charge per volt on each polarity
* The whole analog top (litint_afe), the clock stopped, five resets from PWL phases (2 ns edges
* through 1 kOhm) with the sequencer's step lengths, the input current on through each reset as in
* the channel. The first ramp has no input and gives OUT in autozero and in preset. Then two ramps
* at +10 nA and two at -10 nA, so that each measured ramp follows one of its own polarity, as at a
* steady input. In each measured ramp the current halves 17.375 us after PHI_RST falls: the lines
* fitted to OUT before and after the step meet one loop delay after it. The first line's slope
* gives cf (I over slope, finite gain included), and its value one loop delay after PHI_RST falls
* is the level that the model's ramp starts from. The model takes all of these.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Cdet in vref 20p
Rdet in vref 1G
Isen vref in pwl(0 0 20u 0 20.002u 10n 82u 10n 82.002u 5n 100u 5n 100.002u -10n 162u -10n
+ 162.002u -5n)
* resets at 0, 20, 60, 100 and 140 us: autozero 2.5 us, hold 0.125 us, preset 2 us
Vaz paz_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0 20u 0 20.002u {vdd} 22.5u {vdd} 22.502u 0 60u 0
+ 60.002u {vdd} 62.5u {vdd} 62.502u 0 100u 0 100.002u {vdd} 102.5u {vdd} 102.502u 0 140u 0
+ 140.002u {vdd} 142.5u {vdd} 142.502u 0)
Vrs prst_s 0 pwl(0 {vdd} 4.625u {vdd} 4.627u 0 20u 0 20.002u {vdd} 24.625u {vdd} 24.627u 0
+ 60u 0 60.002u {vdd} 64.625u {vdd} 64.627u 0 100u 0 100.002u {vdd} 104.625u {vdd} 104.627u 0
+ 140u 0 140.002u {vdd} 144.625u {vdd} 144.627u 0)
Vin pint_s 0 pwl(0 0 2.625u 0 2.627u {vdd} 20u {vdd} 20.002u 0 22.625u 0 22.627u {vdd}
+ 60u {vdd} 60.002u 0 62.625u 0 62.627u {vdd} 100u {vdd} 100.002u 0 102.625u 0 102.627u {vdd}
+ 140u {vdd} 140.002u 0 142.625u 0 142.627u {vdd})
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint 0 0 0 0 one 0 0 0 0 one chi clo litint_afe
Cchi chi 0 10f
Cclo clo 0 10f
.control
save v(xafe.out) v(vref)
tran 10n 180u
meas tran vr find v(vref) at=14.6u
meas tran v_az find v(xafe.out) at=2.4u
meas tran v_pre find v(xafe.out) at=4.6u
* +10 nA ramp from 64.626 us, step at 82 us; -10 nA ramp from 144.626 us, step at 162 us
meas tran pa find v(xafe.out) at=72u
meas tran pb find v(xafe.out) at=80u
meas tran pc find v(xafe.out) at=88u
meas tran pd find v(xafe.out) at=98u
meas tran na find v(xafe.out) at=152u
meas tran nb find v(xafe.out) at=160u
meas tran nc find v(xafe.out) at=168u
meas tran nd find v(xafe.out) at=178u
let sp1 = (pb - pa)/8u
let sp2 = (pd - pc)/10u
let sn1 = (nb - na)/8u
let sn2 = (nd - nc)/10u
let tp = (pc - pa + sp1*72u - sp2*88u)/(sp1 - sp2)
let tn = (nc - na + sn1*152u - sn2*168u)/(sn1 - sn2)
let r_lp = 1e6*(tp - 82.001u)
let r_ln = 1e6*(tn - 162.001u)
let r_cfp = 1e12*10n/abs(sp1)
let r_cfn = 1e12*10n/abs(sn1)
let r_sp = 1e3*(pa + sp1*(64.626u + r_lp*1e-6 - 72u) - vr)
let r_sn = 1e3*(na + sn1*(144.626u + r_ln*1e-6 - 152u) - vr)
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
