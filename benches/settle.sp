* litint bench settle: the load's sampled bias (DR-21, DR-23)
* The whole analog top, one reset from rest with phases from the reset table (2 ns edges through
* 1 kOhm), the clock stopped, then a +10 pA ramp, the longest of the range (about 30 ms). SETTLE is
* high for the first t_sample of autozero, so VBPF is sampled there and held through the rest of
* the reset and the ramp. Two bench replicas of the load (pfet W=200 L=8, 20 fingers, drain at
* the load's own D4) carry the current that the held gate gives and the one that VBP would give;
* their ratio is the load's current against the unfiltered value. The droop is VBPF - VBP from
* just after the sample to the end of the ramp.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.include $ROOT/benches/reset_table.inc

* supplies and references, with the source impedance of the chip's buffers
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u

* sensor: +10 pA into IN, 20 pF and 1 GOhm to VREF
Isen vref in 10p
Cdet in vref 20p
Rdet in vref 1G

* phases: a reset from rest, then integrate
Vaz paz_s 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0)
Vrs prst_s 0 pwl(0 {vdd} {t_rst_az} {vdd} {t_rst_az+2n} 0)
Vin pint_s 0 pwl(0 0 {t_az+t_hold} 0 {t_az+t_hold+2n} {vdd})
Vset set_s 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+2n} 0)
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 0 vdd 0 litint_afe
Cchi chi 0 10f
Cclo clo 0 10f

* load replicas (bench only)
Eheld gh 0 vol='v(xafe.xint.vbpf)'
Eunf gu 0 vol='v(xafe.vbp)'
Edh dh 0 vol='v(xafe.xint.d4)'
Edu du 0 vol='v(xafe.xint.d4)'
Vmh vdd sh 0
Vmu vdd su 0
XMheld dh gh sh vdd sky130_fd_pr__pfet_01v8 w=200 l=8 nf=20
XMunf du gu su vdd sky130_fd_pr__pfet_01v8 w=200 l=8 nf=20

.csparam t_held = {t_sample + 1u}
.csparam t_ramp = {t_rst_az + 10u}
.csparam t_end = {t_rst_az + 30m}
.csparam t_stop = {t_rst_az + 30.05m}
.option klu
.control
save v(xafe.xint.vbpf) v(xafe.vbp) v(xafe.out) i(vmh) i(vmu)
tran 1u $&t_stop 0 10u
let dv = v(xafe.xint.vbpf) - v(xafe.vbp)
let ratio = i(vmh) / i(vmu)
meas tran dv_held find dv at=$&t_held
meas tran dv_end find dv at=$&t_end
meas tran r_start find ratio at=$&t_ramp
meas tran r_end find ratio at=$&t_end
meas tran out_end find v(xafe.out) at=$&t_end
let r_err_start = 100 * (r_start - 1)
let r_err_end = 100 * (r_end - 1)
let r_err = max(abs(r_err_start), abs(r_err_end))
let r_droop = 1e3 * (dv_end - dv_held)
let r_rate = r_droop / ($&t_end - $&t_held)
let r_held = 1e3 * dv_held
echo "vbpf_held_mv = $&r_held"
echo "droop_mv = $&r_droop"
echo "droop_mv_per_s = $&r_rate"
echo "load_err_start_pct = $&r_err_start"
echo "load_err_end_pct = $&r_err_end"
echo "load_err_pct = $&r_err"
echo "out_end_v = $&out_end"
.endc
.end
