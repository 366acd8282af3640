* litint bench: bias voltages of litint_bias alone, 1 uA into IBIAS, loaded by nothing
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/litint_bias.spice
Vdd vdd 0 {vdd}
Ib vdd ibias 1u
Xb vdd 0 ibias vbn vbp vcn vcp vtr vbpc 0 litint_bias
.control
op
let r_vbn = v(vbn)
let vsg_bp = v(vdd) - v(vbp)
let r_vcn = v(vcn)
let vsg_cp = v(vdd) - v(vcp)
let r_vtr = v(vtr)
let idd = -i(vdd)*1e6
echo "vbn_v = $&r_vbn"
echo "vsg_bp_v = $&vsg_bp"
echo "vcn_v = $&r_vcn"
echo "vsg_cp_v = $&vsg_cp"
echo "vtr_v = $&r_vtr"
echo "idd_ua = $&idd"
.endc
.end
