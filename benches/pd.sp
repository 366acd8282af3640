* litint bench pd: supply current in power-down, IN held through it, and the kicks on IN
* The whole analog top (litint_afe), phases and PD from PWL sources (2 ns edges through 1 kOhm)
* in the sequencer's order, +10 nA into IN throughout. The run starts from the operating point
* in power-down, which is where leakage leaves the floating nodes after a long idle. PD falls at
* t_w; the wake (settle step, autozero, hold, preset), a 25 us ramp, a normal reset, a second
* 25 us ramp, then PD rises late in that ramp and the phases go to their reset levels at once,
* as the sequencer's asynchronous hold does. IBIAS is fed from a supply of its own, so its 1 uA
* (the chip's, sunk to VSS in power-down) stays out of the supply current.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.include $ROOT/benches/reset_table.inc
.option klu

* supplies and references, with the source impedance of the chip's buffers
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Vib vib 0 {vdd}
Ib vib ibias 1u

* sensor: 10 nA into IN, 20 pF and 1 GOhm to VREF
Isen vref in 10n
Cdet in vref 20p
Rdet in vref 1G

* times: the wake from PD's fall (its two-flop release, 128 clocks of settle step, then the
* reset from autozero), the ramps, and PD's rise late in the second ramp
.param t_w = 2u
.param t_wset = {t_w + 130*t_clk + t_sample}
.param t_waz = {t_w + 130*t_clk + t_az}
.param t_wint = {t_waz + t_hold}
.param t_r1 = {t_w + 130*t_clk + t_rst_az}
.param t_e1 = {t_r1 + 25u}
.param t_r2 = {t_e1 + t_rst}
.param t_p = {t_r2 + 25u}
.param t_end = {t_p + 8u}
.csparam at_w = {t_w}
.csparam at_r1 = {t_r1}
.csparam at_e1 = {t_e1}
.csparam at_r2 = {t_r2}
.csparam at_p = {t_p}
.csparam at_p2 = {t_p + 2u}
.csparam at_end = {t_end}

Vpd pd_s 0 pwl(0 {vdd} {t_w} {vdd} {t_w+2n} 0 {t_p} 0 {t_p+2n} {vdd})
Vaz paz_s 0 pwl(0 {vdd} {t_waz} {vdd} {t_waz+2n} 0 {t_e1+t_gap} 0 {t_e1+t_gap+2n} {vdd}
+ {t_e1+t_gap+t_az} {vdd} {t_e1+t_gap+t_az+2n} 0 {t_p} 0 {t_p+2n} {vdd})
Vrs prst_s 0 pwl(0 {vdd} {t_r1} {vdd} {t_r1+2n} 0 {t_e1+t_gap} 0 {t_e1+t_gap+2n} {vdd}
+ {t_r2} {vdd} {t_r2+2n} 0 {t_p} 0 {t_p+2n} {vdd})
Vin pint_s 0 pwl(0 0 {t_wint} 0 {t_wint+2n} {vdd} {t_e1} {vdd} {t_e1+2n} 0
+ {t_e1+t_gap+t_az+t_hold} 0 {t_e1+t_gap+t_az+t_hold+2n} {vdd} {t_p} {vdd} {t_p+2n} 0)
Vset set_s 0 pwl(0 {vdd} {t_wset} {vdd} {t_wset+2n} 0 {t_e1} 0 {t_e1+2n} {vdd}
+ {t_e1+t_gap+t_sample} {vdd} {t_e1+t_gap+t_sample+2n} 0 {t_p} 0 {t_p+2n} {vdd})
Rpd pd_s pd 1k
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k

* trim codes 31 and 31: every code bit's inverter has its PMOS off, the leakiest code; the pump
* at rest (B on VREF)
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle one one one one one one one one one one chi clo pd 0 vdd 0 litint_afe
Cchi chi 0 10f
Cclo clo 0 10f

.control
save vdd vref in i(vdd) i(vrhs) i(vib) xafe.out chi clo
* steps of 25 ns at most: the phase edges are breakpoints, so the kicks are stepped finely
* without a 5 ns ceiling over the ramps (a third of the time; kicks and IN's hold within 10 uV of
* the 5 ns run at each corner, design notes 98)
tran 5n $&at_end 0 25n
meas tran idd avg i(vdd) from=0.5u to=$&at_w
meas tran irh avg i(vrhs) from=0.5u to=$&at_w
meas tran iib avg i(vib) from=0.5u to=$&at_w
let dv = abs(v(in) - v(vref))
meas tran k_wake max dv from=$&at_w to=$&at_r1
meas tran k_reset max dv from=$&at_e1 to=$&at_r2
meas tran k_pd max dv from=$&at_p to=$&at_p2
meas tran in_pd max dv from=$&at_p2 to=$&at_end
meas tran chi_pd max v(chi) from=$&at_p2 to=$&at_end
meas tran clo_pd max v(clo) from=$&at_p2 to=$&at_end
let r_idd = -1e9 * idd
let r_irh = -1e9 * irh
let r_sum = r_idd + r_irh
let r_iib = -1e6 * iib
echo "idd_pd_na = $&r_idd"
echo "irh_pd_na = $&r_irh"
echo "i_pd_na = $&r_sum"
echo "ibias_pd_ua = $&r_iib"
let r_kw = 1e3 * k_wake
let r_kr = 1e3 * k_reset
let r_kp = 1e3 * k_pd
let r_in = 1e6 * in_pd
echo "kick_wake_mv = $&r_kw"
echo "kick_reset_mv = $&r_kr"
echo "kick_pd_mv = $&r_kp"
echo "in_pd_uv = $&r_in"
* CMP_HI and CMP_LO forced low: how many of the two rise above 0.18 V in power-down
let r_cmp = (chi_pd gt 0.18) + (clo_pd gt 0.18)
echo "cmp_high_pd = $&r_cmp"
.endc
.end
