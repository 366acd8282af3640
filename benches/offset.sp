* litint bench offset: input-referred offset current at zero input (DR-9, DR-5, DR-11)
* The whole analog top (litint_afe) after one reset whose phases come from PWL sources with
* 2 ns edges through 1 kOhm (a logic driver), the clock stopped, zero photocurrent. The sensor
* is 20 pF || 1 GOhm returned to VREF. The slope of OUT over 5 ms of integrate, times Cf_nom,
* is the offset current (positive: as a positive input current, which ramps OUT down). The
* drift of X - IN over the same window, times Cs, is the part of it that leaks into X.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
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
* phases: autozero to 2.5 us, hold, preset from 2.625 us, integrate from 4.625 us
Vaz paz_s 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
Vrs prst_s 0 pwl(0 {vdd} 4.625u {vdd} 4.627u 0)
Vin pint_s 0 pwl(0 0 2.625u 0 2.627u {vdd})
Raz paz_s paz 1k
Rrs prst_s prst 1k
Rin pint_s pint 1k
* trim codes 16 and 16 (TP4 = TN4 = 1), static, through 1 kOhm
Vone one_s 0 {vdd}
Rone one_s one 1k
Xafe vdd 0 in vref vrh ibias paz prst pint 0 0 0 0 one 0 0 0 0 one chi clo litint_afe
* comparator outputs drive flop inputs: ~10 fF each
Cchi chi 0 10f
Cclo clo 0 10f
.control
tran 1u 5.2m
meas tran v_pre find v(xafe.out) at=4.6u
meas tran v_st find v(xafe.out) at=14.6u
meas tran vin_st find v(in) at=14.6u
meas tran vref_st find v(vref) at=14.6u
meas tran v1 find v(xafe.out) at=0.1m
meas tran v2 find v(xafe.out) at=5.1m
meas tran x1 find v(xafe.xint.x) at=0.1m
meas tran x2 find v(xafe.xint.x) at=5.1m
meas tran in1 find v(in) at=0.1m
meas tran in2 find v(in) at=5.1m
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
.endc
.end
