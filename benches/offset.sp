* litint bench offset: input-referred offset current at zero input (DR-9, DR-5, DR-11)
* The whole analog top (litint_afe) after one reset whose phases come from PWL sources with
* 2 ns edges through 1 kOhm (a logic driver), the clock stopped, zero photocurrent. The sensor
* is 20 pF || 1 GOhm returned to VREF. The slope of OUT over 5 ms of integrate, times Cf_nom,
* is the offset current (positive: as a positive input current, which ramps OUT down). The
* drift of X - IN over the same window, times Cs, is the part of it that leaks into X.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
* KLU: the extracted ladder's couplings fill in the default solver's factors (design notes, 83)
.option klu
* Cf_nom = 1 pF (the host's constant) converts the slope to a current.
* supplies and references, with the source impedance of the chip's buffers
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias 1u
* sensor: no photocurrent; 20 pF and 1 GOhm to VREF
Cdet in vref 20p
Rdet in vref 1G
* phases from the reset table: a reset from rest (autozero, hold, preset), integrate from
* t_rst_az; SETTLE for the first t_sample of autozero
.include $ROOT/benches/reset_table.inc
Vaz paz_s 0 pwl(0 {vdd} {t_az} {vdd} {t_az+2n} 0)
Vrs prst_s 0 pwl(0 {vdd} {t_rst_az} {vdd} {t_rst_az+2n} 0)
Vin pint_s 0 pwl(0 0 {t_az+t_hold} 0 {t_az+t_hold+2n} {vdd})
Vset set_s 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample+2n} 0)
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
Rset set_s settle 1k
* measurement times from the ramp start: OUT 25 ns before it and 10 us after it, the slope
* over 5 ms from 95 us after it
.csparam at_pre = {t_rst_az - 25n}
.csparam at_az = {t_az - 25n}
.csparam at_start = {t_rst_az + 9.975u}
.csparam at_v1 = {t_rst_az + 95.375u}
.csparam at_v2 = {t_rst_az + 5.095375m}
.csparam t_stop = {t_rst_az + 5.195375m}
* trim codes 16 and 16 (TP4 = TN4 = 1), static, through 1 kOhm
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo 0 0 vdd 0 litint_afe
* comparator outputs drive flop inputs: ~10 fF each
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u $&t_stop
meas tran v_pre find v(xafe.out) at=$&at_pre
meas tran v_st find v(xafe.out) at=$&at_start
meas tran vin_st find v(in) at=$&at_start
meas tran vref_st find v(vref) at=$&at_start
meas tran v1 find v(xafe.out) at=$&at_v1
meas tran v2 find v(xafe.out) at=$&at_v2
meas tran x1 find v(xafe.xint.x) at=$&at_v1
meas tran x2 find v(xafe.xint.x) at=$&at_v2
meas tran in1 find v(in) at=$&at_v1
meas tran in2 find v(in) at=$&at_v2
* VTR against X at the end of autozero: the p-well under S_az's devices on X is at VTR (DR-22)
meas tran vtr_az find v(xafe.vtr) at=$&at_az
meas tran x_az find v(xafe.xint.x) at=$&at_az
let r_ioff = -1e12 * 1e-12 * (v2 - v1) / 5e-3
let r_pre = 1e3*(v_pre - vref_st)
let r_st = 1e3*(v_st - vref_st)
let r_vg = 1e6*(vin_st - vref_st)
echo "ioff_pa = $&r_ioff"
echo "out_preset_mv = $&r_pre"
echo "out_start_mv = $&r_st"
echo "in_start_uv = $&r_vg"
* leakage into X charges Cs (50 pF as drawn) from X's side while the loop holds X
let r_ix = 1e12 * 50e-12 * ((x2 - in2) - (x1 - in1)) / 5e-3
echo "ix_pa = $&r_ix"
let r_vtrx = 1e3*(vtr_az - x_az)
echo "vtr_minus_x_mv = $&r_vtrx"
.endc
.end
