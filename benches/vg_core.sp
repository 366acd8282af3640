* litint bench vg_core: virtual-ground excursion of the integrator core alone, drawn and extracted
* litint_integ with its bias from litint_bias (schematic). The bench runs the reset table's steps
* itself: phases from PWL sources with 2 ns edges through 1 kOhm, OUT loaded by the two
* comparator inputs (0.1 pF). Four ramps in one transient, each after its own reset: +10 nA,
* -10 nA, +10 pA (60 ms, room for a leakage offset against it) and -10 pA (40 ms). For each
* ramp: the largest |V(IN) - V(VREF)| from the ramp start (PHI_RST falling) until OUT has moved
* 0.3 V. The sensor is I || 20 pF || 1 GOhm returned to VREF.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_bias.spice
.include $ROOT/spice/litint_integ.spice
.option klu

* supplies, reference and bias current, with the source impedance of the chip's buffers
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
* VRH feeds only the self-test pump's plate driver here (TEST off)
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
Xbias vdd 0 ibias vbn vbp vcn vcp vtr vbpc 0 litint_bias
* bias lines between the blocks, as in litint_afe
Cwbp vbp 0 30f
Cwcn vcn 0 30f
Cwcp vcp 0 30f
Cwtr vtr 0 30f

* sensor: photocurrent into IN, 20 pF and 1 GOhm to VREF. Current steps fall inside resets.
.param t2=50u t3=100u t4=60.1m
Isen vref in pwl(0 10n {t2+1u} 10n {t2+1.001u} -10n {t3+1u} -10n {t3+1.001u} 10p
+ {t4+1u} 10p {t4+1.001u} -10p)
Cdet in vref 20p
Rdet in vref 1G

* Reset k at t_k (t_1 = 0) with the reset table's steps, then integrate from t_k + t_rst. The
* first starts from rest in autozero, so its ramp starts at t_rst_az. SETTLE is high in each gap
* and the first t_sample of each autozero.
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
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k

Xcore vdd 0 in out vref vbp vcp vcn vtr paz prst pint settle vrh 0 vdd 0 litint_integ
* the two comparator inputs on OUT
Ccmp out 0 0.1p

* Step control: the transient (to 100.2 ms) has a maximum step of 10 us, so that the 10 pA
* ramps take a few thousand points. These sources drive nothing; their corners are breakpoints
* every 0.09 us, from each reset's start over the whole 10 nA ramps (40 us after the reset) and
* over the first 5.3 us of the 10 pA ramps, where |V(IN) - V(VREF)| peaks.
.param n_10n={ceil((t_rst+40u)/0.18u)} n_10p={ceil((t_rst+5.3u)/0.18u)}
Vstep1 step1 0 pulse(0 1 0 0.09u 0.09u 0 0.18u {n_10n})
Vstep2 step2 0 pulse(0 1 {t2} 0.09u 0.09u 0 0.18u {n_10n})
Vstep3 step3 0 pulse(0 1 {t3} 0.09u 0.09u 0 0.18u {n_10p})
Vstep4 step4 0 pulse(0 1 {t4} 0.09u 0.09u 0 0.18u {n_10p})

.save v(in) v(vref) v(out) v(prst) v(vdd)
.control
tran 0.1u 100.2m 0 10u
let vg = abs(v(in) - v(vref))
let half = 0.5 * v(vdd)[0]
* ramp starts (PHI_RST falling) and OUT there
meas tran ta when v(prst)=$&half fall=1
meas tran tb when v(prst)=$&half fall=2
meas tran tc when v(prst)=$&half fall=3
meas tran td when v(prst)=$&half fall=4
meas tran oa find v(out) at=$&ta
meas tran ob find v(out) at=$&tb
meas tran oc find v(out) at=$&tc
meas tran od find v(out) at=$&td
* OUT falls for current into IN and rises for current out of it
let la = oa - 0.3
let lb = ob + 0.3
let lc = oc - 0.3
let ld = od + 0.3
meas tran sa when v(out)=$&la fall=1 from=$&ta to=$&tb
meas tran sb when v(out)=$&lb rise=1 from=$&tb to=$&tc
meas tran sc when v(out)=$&lc fall=1 from=$&tc to=$&td
meas tran sd when v(out)=$&ld rise=1 from=$&td
meas tran ea max vg from=$&ta to=$&sa
meas tran eb max vg from=$&tb to=$&sb
meas tran ec max vg from=$&tc to=$&sc
meas tran ed max vg from=$&td to=$&sd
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
