* litint bench power: analog power over one full period at +1 nA (whole circuit)
* litint_afe on transistors with the sequencer co-simulated (benches/channel.inc), mid codes. Power
* is the mean, over the full period from the first VALID to the second, of what the VDD, VREF and
* VRH sources deliver; IBIAS's 1 uA is drawn from VDD and counted there. The sensor gives 10 nA
* until the first VALID, so the first ramp is short.
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
.include $ROOT/benches/channel.inc
.model seq d_cosim simulation = "ivlng" delay = {cosim_delay}
+ sim_args = [ "$ROOT/build/rtl/litint_seq_cosim.vvp" ]
Bsen vref in I = v(first) > 0.5*v(vdd) ? 1n : 10n
Vrst rst_n_s 0 pwl(0 0 3.03u 0 3.032u {vdd})
Xafe vdd 0 in vref vrh ibias paz prst pint settle 0 0 0 0 one 0 0 0 0 one chi clo pd pump_in pump_ref pump_a litint_afe
* PD and TEST low
Vpd pd 0 0
Vt0 test0 0 0
Vt1 test1 0 0
.option klu
.control
save vdd vrefs vrhs valid i(vdd) i(vrefs) i(vrhs)
tran 25n 380u
let vmid = v(vdd)[0]/2
meas tran t1 when v(valid)=$&vmid rise=1
meas tran t2 when v(valid)=$&vmid rise=2
let pa = -(v(vdd)*i(vdd) + v(vrefs)*i(vrefs) + v(vrhs)*i(vrhs))
meas tran pav avg pa from=t1 to=t2
let r_p = 1e6*pav
let r_t = 1e6*(t2 - t1)
echo "analog_uw = $&r_p"
echo "period_us = $&r_t"
.endc
.end
