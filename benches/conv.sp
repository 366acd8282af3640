* litint bench conv: the whole circuit converts +1 nA and -1 nA, and +/-1 uA overrange (DR-3)
* litint_afe on transistors with the sequencer co-simulated (benches/channel.inc), mid codes.
* Four segments in one transient, each after RST_N low for 3 us: +1 nA, -1 nA, +1 uA, -1 uA.
* In the 1 nA segments the sensor gives ten times the current until the segment's first VALID,
* so the first ramp is short and the next one, first latch to second, is a whole 1 nA period.
* benches/conv_post.py turns the pulse log (litint_pulses.txt) into readings with host/.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.include $ROOT/benches/channel.inc
.model seq d_cosim simulation = "ivlng" delay = {cosim_delay}
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim.vvp" ]
* segment starts (RST_N released 3 us after each): see benches/conv_post.py
.param s2=460u s3=920u s4=1000u tend=1080u
* sensor current; it changes while RST_N is low (or at a segment's first VALID)
Vseg nseg 0 pwl(0 1 {s2+1u} 1 {s2+1.01u} -1 {s3+1u} -1 {s3+1.01u} 0)
Bsen vref in I = v(nseg) * (v(first) > 0.5*v(vdd) ? 1n : 10n)
Iovr vref in pwl(0 0 {s3+1u} 0 {s3+1.01u} 1u {s4+1u} 1u {s4+1.01u} -1u)
Vrst rst_n_s 0 pwl(0 0 3.03u 0 3.032u {vdd} {s2} {vdd} {s2+2n} 0 {s2+3.03u} 0 {s2+3.032u} {vdd}
+ {s3} {vdd} {s3+2n} 0 {s3+3.03u} 0 {s3+3.032u} {vdd} {s4} {vdd} {s4+2n} 0 {s4+3.03u} 0 {s4+3.032u} {vdd})
* trim codes 16 and 16 (TP4 = TN4 = 1)
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo pd pump_in pump_ref pump_a litint_afe
* PD and TEST low
Vpd pd 0 0
Vt0 test0 0 0
Vt1 test1 0 0
.option klu
.control
save vdd in vref xafe.out chi clo valid prst
tran 25n 1080u
let r_vmax = 1e3*(vecmax(v(xafe.out)) - 0.9)
let r_vmin = 1e3*(0.9 - vecmin(v(xafe.out)))
echo "out_above_mv = $&r_vmax"
echo "out_below_mv = $&r_vmin"
.endc
.end
