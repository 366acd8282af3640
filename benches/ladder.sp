* litint bench: threshold ladder litint_ladder alone. VRH = 1.35 V through 100 Ohm (the reference
* buffer's output), code bits from 0/VDD sources with 2 ns edges through 1 kOhm (the trim store's
* drivers), each output loaded by 0.5 pF (estimate of the comparator's input gate and its wire).
* Figures: swings at codes 0, 16 and 31 on each side (swing_p = VTH_HI - 0.9 V, swing_n =
* 0.9 V - VTH_LO, mV), mean step (mV), current from VRH (uA), VDD current (nA), on-resistance of
* each mux path at code 0 (kOhm), each mux's error against its selected string tap (leakage of
* the off switches; uV, below ~1 uV it is the solver's voltage tolerance), rms noise on each
* output over 1 Hz..10 GHz (uV, ~sqrt(kT/C)), and settling of a 0 -> 31 code change to 0.1 step
* (us), and the largest error of any code's output against its tap's share of VRH (uV).
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_ladder.spice

Vdd vdd 0 {vdd}
Vrh vrh_s 0 dc 1.35 ac 1
Rrh vrh_s vrh 100

* Code bits. DC value for the operating points (changed with alter); the waveform steps every
* bit from 0 to VDD at 10 us for the settling run.
Vtp0 tp0_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtp1 tp1_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtp2 tp2_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtp3 tp3_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtp4 tp4_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtn0 tn0_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtn1 tn1_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtn2 tn2_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtn3 tn3_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Vtn4 tn4_s 0 dc 0 pwl(0 0 10u 0 10.002u {vdd})
Rtp0 tp0_s tp0 1k
Rtp1 tp1_s tp1 1k
Rtp2 tp2_s tp2 1k
Rtp3 tp3_s tp3 1k
Rtp4 tp4_s tp4 1k
Rtn0 tn0_s tn0 1k
Rtn1 tn1_s tn1 1k
Rtn2 tn2_s tn2 1k
Rtn3 tn3_s tn3 1k
Rtn4 tn4_s tn4 1k

Xlad vdd 0 vrh tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 vth_hi vth_lo 0 litint_ladder
* Test currents (0 but in the on-resistance run): 10 nA into each output.
Ith 0 vth_hi dc 0
Itl 0 vth_lo dc 0
* Comparator input gate plus its wire, estimated at 0.5 pF each.
Cgh vth_hi 0 0.5p
Cgl vth_lo 0 0.5p

.control
* Each analysis opens a new plot, so figures are kept as variables (set) between analyses.
* ---- code 0 on both sides
op
set r_vdd = "$&v(vdd)"
let a = (v(vth_hi) - 0.9)*1e3
set sp0 = "$&a"
let a = (0.9 - v(vth_lo))*1e3
set sn0 = "$&a"
let a = (v(vth_hi) - v(xlad.th00))*1e6
set ep0 = "$&a"
let a = (v(vth_lo) - v(xlad.tl00))*1e6
set en0 = "$&a"
let a = -i(vrh)*1e6
set ivrh = "$&a"
let a = -i(vdd)*1e9
set idd = "$&a"
let a = v(vth_hi) - v(xlad.th00)
set dp0 = "$&a"
let a = v(vth_lo) - v(xlad.tl00)
set dn0 = "$&a"
* ---- on-resistance of each mux path at code 0 (the tap nearest mid-rail is the hardest for
* ---- both: the PMOS has its least V_SG at 1.16 V, the NMOS its least V_GS at 0.64 V):
* ---- 10 nA into the output, the output's move less its tap's move, over 10 nA
alter ith dc = 10n
alter itl dc = 10n
op
let a = ((v(vth_hi) - v(xlad.th00)) - $dp0)/10n/1e3
set rp = "$&a"
let a = ((v(vth_lo) - v(xlad.tl00)) - $dn0)/10n/1e3
set rn = "$&a"
alter ith dc = 0
alter itl dc = 0
* ---- code 16 (bit 4 only)
alter vtp4 dc = $r_vdd
alter vtn4 dc = $r_vdd
op
let a = (v(vth_hi) - 0.9)*1e3
set sp16 = "$&a"
let a = (0.9 - v(vth_lo))*1e3
set sn16 = "$&a"
let a = (v(vth_hi) - v(xlad.th16))*1e6
set ep16 = "$&a"
let a = (v(vth_lo) - v(xlad.tl16))*1e6
set en16 = "$&a"
* ---- code 31 (all bits)
foreach src vtp0 vtp1 vtp2 vtp3 vtn0 vtn1 vtn2 vtn3
  alter $src dc = $r_vdd
end
op
let a = (v(vth_hi) - 0.9)*1e3
set sp31 = "$&a"
let a = (0.9 - v(vth_lo))*1e3
set sn31 = "$&a"
let a = (v(vth_hi) - v(xlad.th31))*1e6
set ep31 = "$&a"
let a = (v(vth_lo) - v(xlad.tl31))*1e6
set en31 = "$&a"
let step_p = ($sp31 - $sp0)/31
let step_n = ($sn31 - $sn0)/31
let a = v(vth_hi)
set tgt_fp = "$&a"
let a = v(vth_lo)
set tgt_fn = "$&a"
let a = 0.1*step_p*1e-3
set tol_p = "$&a"
let a = 0.1*step_n*1e-3
set tol_n = "$&a"
* largest |error| of each mux against its selected tap, over the three codes
let e_p = max(abs($ep0), max(abs($ep16), abs($ep31)))
let e_n = max(abs($en0), max(abs($en16), abs($en31)))
echo "swing_p_c0_mv = $sp0"
echo "swing_p_c16_mv = $sp16"
echo "swing_p_c31_mv = $sp31"
echo "swing_n_c0_mv = $sn0"
echo "swing_n_c16_mv = $sn16"
echo "swing_n_c31_mv = $sn31"
echo "step_p_mv = $&step_p"
echo "step_n_mv = $&step_n"
echo "ivrh_ua = $ivrh"
echo "idd_na = $idd"
echo "rmux_p_kohm = $rp"
echo "rmux_n_kohm = $rn"
echo "mux_err_p_uv = $&e_p"
echo "mux_err_n_uv = $&e_n"
* ---- every code on both sides: each output against its tap's share of VRH (VTH_HI's tap at
* ---- unit 398 + code, VTH_LO's at 222 - code, of 465 from VSS); a tap one unit off is a step out.
* ---- The codes count up, so the last one is 31, as the noise below needs.
set code = 0
set terr = 0
repeat 32
  let b = $code
  foreach k 0 1 2 3 4
    let bit = b - 2*floor(b/2)
    let b = floor(b/2)
    let lv = bit*$r_vdd
    set lvs = "$&lv"
    alter vtp$k dc = $lvs
    alter vtn$k dc = $lvs
  end
  op
  let e1 = abs(v(vth_hi) - (398 + $code)/465*v(vrh))*1e6
  let e2 = abs(v(vth_lo) - (222 - $code)/465*v(vrh))*1e6
  let e = e1*(e1 ge e2) + e2*(e2 gt e1)
  let t = e*(e gt $terr) + $terr*(e le $terr)
  set terr = "$&t"
  let c1 = $code + 1
  set code = "$&c1"
end
echo "tap_err_uv = $terr"
* ---- rms output noise at code 31 (string and switches), 1 Hz .. 10 GHz: ~sqrt(kT/C)
noise v(vth_hi) vrh dec 10 1 10g
let a = onoise_total*1e6
echo "vn_p_uv = $&a"
noise v(vth_lo) vrh dec 10 1 10g
let a = onoise_total*1e6
echo "vn_n_uv = $&a"
* ---- settling: the waveforms step both codes 0 -> 31 at 10 us; time to within 0.1 step
foreach src vtp0 vtp1 vtp2 vtp3 vtp4 vtn0 vtn1 vtn2 vtn3 vtn4
  alter $src dc = 0
end
option noinit
tran 20n 60u
* last sample still outside 0.1 step of the final (code-31) value, measured from the edge
let a = (vecmax(time * (abs(v(vth_hi) - $tgt_fp) gt $tol_p)) - 10u)*1e6
echo "tset_p_us = $&a"
let a = (vecmax(time * (abs(v(vth_lo) - $tgt_fn) gt $tol_n)) - 10u)*1e6
echo "tset_n_us = $&a"
.endc
.end
