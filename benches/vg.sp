* litint bench vg: virtual-ground excursion over full ramps (DR-3, DR-4)
* The whole analog top (litint_afe), phases from PWL sources with 2 ns edges through 1 kOhm (a
* logic driver), the clock stopped: the bench runs the reset table's steps itself. Four ramps in
* one transient, each after its own reset: +10 nA, -10 nA (30 us), then full ramps at +10 pA and
* -10 pA (30 ms each at zero offset; a +10 pA ramp against ff_hot's -5.7 pA takes 70 ms, so
* each 10 pA ramp has 100 ms, and a trip that does not come before the next reset fails the
* run). For each ramp: the largest |V(IN) - V(VREF)| from the ramp start (PHI_RST falling) to
* the comparator's trip. The sensor is 20 pF || 1 GOhm returned to VREF.
* The 10 pA ramps move a few uV a microsecond, so the step may grow to 20 us there. Over each
* reset and the first 15 us of a 10 pA ramp, and over the 10 nA ramps, a step shaper holds it
* near 50 ns, where the excursion peaks and the trip times are read.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
* KLU: the extracted ladder's couplings fill in the default solver's factors (design notes, 83)
.option klu
* supplies and references, with the source impedance of the chip's buffers
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* sensor: photocurrent into IN, 20 pF and 1 GOhm to VREF. Current steps fall inside resets.
.param t2=60u t3=120u t4=100.12m
Isen vref in pwl(0 10n {t2} 10n {t2+0.1u} -10n {t3} -10n {t3+0.1u} 10p {t4} 10p {t4+0.1u} -10p)
Cdet in vref 20p
Rdet in vref 1G
* Reset k starts at t_k (t_1 = 0, then t2, t3, t4) with the reset table's steps and integrate
* follows from t_k + t_rst. The first starts from rest in autozero, so its ramp starts at
* t_rst_az. SETTLE is high in each gap and the first t_sample of each autozero.
.include $ROOT/benches/reset_table.inc
.param ta2={t2+t_gap} ta3={t3+t_gap} ta4={t4+t_gap}
Vaz paz_s 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0
+ {ta2} 0 {ta2+2n} {vdd} {ta2+t_az} {vdd} {ta2+t_az+2n} 0
+ {ta3} 0 {ta3+2n} {vdd} {ta3+t_az} {vdd} {ta3+t_az+2n} 0
+ {ta4} 0 {ta4+2n} {vdd} {ta4+t_az} {vdd} {ta4+t_az+2n} 0)
Vrs prst_s 0 pwl(0 {vdd} {t_rst_az} {vdd} {t_rst_az+2n} 0
+ {ta2} 0 {ta2+2n} {vdd} {t2+t_rst} {vdd} {t2+t_rst+2n} 0
+ {ta3} 0 {ta3+2n} {vdd} {t3+t_rst} {vdd} {t3+t_rst+2n} 0
+ {ta4} 0 {ta4+2n} {vdd} {t4+t_rst} {vdd} {t4+t_rst+2n} 0)
Vin pint_s 0 pwl(0 0 {t_az+t_hold} 0 {t_az+t_hold+2n} {vdd}
+ {t2} {vdd} {t2+2n} 0 {ta2+t_az+t_hold} 0 {ta2+t_az+t_hold+2n} {vdd}
+ {t3} {vdd} {t3+2n} 0 {ta3+t_az+t_hold} 0 {ta3+t_az+t_hold+2n} {vdd}
+ {t4} {vdd} {t4+2n} 0 {ta4+t_az+t_hold} 0 {ta4+t_az+t_hold+2n} {vdd})
Vset set_s 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+2n} 0
+ {t2} 0 {t2+2n} {vdd} {ta2+t_sample} {vdd} {ta2+t_sample+2n} 0
+ {t3} 0 {t3+2n} {vdd} {ta3+t_sample} {vdd} {ta3+t_sample+2n} 0
+ {t4} 0 {t4+2n} {vdd} {ta4+t_sample} {vdd} {ta4+t_sample+2n} 0)
* step shaper: a 3 MHz sine into 1 nF, switched on in the windows, whose own truncation error
* holds the step near 50 ns there; it is coupled to nothing
Bsh sh 0 V = ((time < {t_rst+40u}) || (time > {t2} && time < {t2+t_rst+40u})
+ || (time > {t3} && time < {t3+t_rst+15u}) || (time > {t4} && time < {t4+t_rst+15u}))
+ ? sin(6.2832*3meg*time) : 0
Rsh sh shc 1
Csh shc 0 1n
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
.csparam to_a = {t2-1u}
.csparam to_b = {t3-1u}
.csparam to_c = {t4-20u}
* trim codes 16 and 16 (TP4 = TN4 = 1), static, through 1 kOhm
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 0 vdd 0 litint_afe
* comparator outputs drive flop inputs: ~10 fF each
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u 160m 0 20u
let vg = abs(v(in) - v(vref))
* ramp starts (PHI_RST falling) and trips (the right comparator rising after the start)
meas tran ta when v(prst)=0.9 fall=1
meas tran tb when v(prst)=0.9 fall=2
meas tran tc when v(prst)=0.9 fall=3
meas tran td when v(prst)=0.9 fall=4
meas tran sa when v(clo)=0.9 rise=1 from=ta to=$&to_a
meas tran sb when v(chi)=0.9 rise=1 from=tb to=$&to_b
meas tran sc when v(clo)=0.9 rise=1 from=tc to=$&to_c
meas tran sd when v(chi)=0.9 rise=1 from=td to=160m
meas tran ea max vg from=ta to=sa
meas tran eb max vg from=tb to=sb
meas tran ec max vg from=tc to=sc
meas tran ed max vg from=td to=sd
let r_a = 1e3*ea
let r_b = 1e3*eb
let r_c = 1e3*ec
let r_d = 1e3*ed
let r_max = max(max(r_a, r_b), max(r_c, r_d))
let r_ra = 1e6*(sa - ta)
let r_rb = 1e6*(sb - tb)
let r_rc = 1e3*(sc - tc)
let r_rd = 1e3*(sd - td)
echo "exc_p10n_mv = $&r_a"
echo "exc_n10n_mv = $&r_b"
echo "exc_p10p_mv = $&r_c"
echo "exc_n10p_mv = $&r_d"
echo "ramp_p10n_us = $&r_ra"
echo "ramp_n10n_us = $&r_rb"
echo "ramp_p10p_ms = $&r_rc"
echo "ramp_n10p_ms = $&r_rd"
echo "excursion_mv = $&r_max"
.endc
.end
