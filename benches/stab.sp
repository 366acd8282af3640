* litint bench stab: stability of the autozero loop and of the integrating loop, and the gain A
* The whole analog top (litint_afe), phases from PWL sources (2 ns edges through 1 kOhm), the
* clock stopped, the sensor 20 pF || 1 GOhm to VREF, mid codes.
* 1. Autozero loop (.ac, phases held at autozero: PHI_AZ = PHI_RST = 1 and SETTLE = 1, the t = 0
*    state, so the load's gate follows VBP and takes the excitation on IBIAS). Its loop
*    is X -> gain stage -> OUT -> S_az -> X, all inside litint_integ, so it cannot be broken. Its
*    two halves are taken in place: the gain stage's OUT/X with the excitation on VREF (through
*    S_rin, IN and Cs onto X), and the feedback network's X/OUT with the excitation on IBIAS (the
*    load current moves OUT; IN is quiet, so X moves only through S_az). T = -(OUT/X)(X/OUT).
*    This counts S_az's own feed-forward from X to OUT in the first half: an estimate.
* 2. Integrating loop (transient, phases held at integrate after one reset): X floats in
*    integrate (it is set by the charge on Cs), so .ac has no operating point there. Eight tones
*    of input current (20 kHz to 3.2 MHz, a few hundred uV each at OUT), their phase origin at
*    10 us, are injected at IN from the ramp start to 160 us and read back from OUT by a lock-in
*    over 50 to 150 us: H = V(OUT)/I(IN), G = H / (-1/(j w Cf)), with
*    Cf taken from the lowest tone, and T = G / (1 - G). benches/stab_post.py does the sums.
*    This transient ends at 160 us and keeps a 10 ns step for the 3.2 MHz tone.
* 3. A: the gain from X to OUT over ramps of +10 nA (OUT 0.85 to 0.6 V, from t_up) and -10 nA
*    (0.95 to 1.2 V, from t_dn = t_up + 40 us), A = |dOUT / dX|, the smaller of the two halves.
*    A second transient after a reset of its own, with no tones and ramps from 16 us: the ramps
*    move 10 mV a us, so its step may be 50 ns. (Before, the ramps followed the tones in one
*    transient at 10 ns, and the bench took twice as long for the same A; design notes 98.)
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_afe.spice
* KLU: the extracted ladder's couplings fill in the default solver's factors (design notes, 83)
.option klu
.option reltol=1e-5 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vrefs vrefs 0 dc 0.9 ac 0
Rref vrefs vref 20
Vrhs vrhs 0 1.35
Rrh vrhs vrh 100
Ib vdd ibias dc 1u ac 0
* reset table: one reset from rest, integrate from t_rst_az
.include $ROOT/benches/reset_table.inc
* sensor and stimuli: the tones (from the ramp start to t_ton), the two ramps from t_up and t_dn.
* As written, the ramps start after the first transient ends (1 and 2 s), so it has the tones
* alone; the control block then turns the tones off and moves the ramps to 16 and 56 us
.param t_ton=160u t_up=1 t_dn=2
Cdet in vref 20p
Rdet in vref 1G
Bton vref in I = (time > {t_rst_az} && time < {t_ton}) ? 20p*(sin(1.256637e5*(time-10u)) + 2.5*sin(1.256637e5*2.5*(time-10u))
+ + 5*sin(1.256637e5*5*(time-10u)) + 10*sin(1.256637e5*10*(time-10u)) + 20*sin(1.256637e5*20*(time-10u))
+ + 40*sin(1.256637e5*40*(time-10u)) + 80*sin(1.256637e5*80*(time-10u)) + 160*sin(1.256637e5*160*(time-10u))) : 0
Iramp vref in pwl(0 0 {t_up} 0 {t_up+0.1u} 10n {t_dn} 10n {t_dn+0.1u} -10n)
* phases: autozero, hold, preset, then integrate from t_rst_az, held; SETTLE for the first
* t_sample of autozero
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
.control
* 1. autozero loop, two excitations
alter @vrefs[acmag] = 1
ac dec 20 1k 300meg
wrdata stab_ac_ref.txt v(xafe.out) v(xafe.xint.x)
alter @vrefs[acmag] = 0
alter @ib[acmag] = 1e-6
ac dec 20 1k 300meg
wrdata stab_ac_bias.txt v(xafe.out) v(xafe.xint.x)
* 2. integrate: the tones
tran 10n 160u
linearize v(xafe.out)
wrdata stab_tones.txt v(xafe.out)
* 3. integrate: the ramps, after a reset of their own
alterparam t_ton=0
alterparam t_up=16u
alterparam t_dn=56u
reset
tran 50n 136u
meas tran tl1 when v(xafe.out)=0.85 fall=1 from=16u
meas tran tl2 when v(xafe.out)=0.6 fall=1 from=16u
meas tran th1 when v(xafe.out)=0.95 rise=1 from=56u
meas tran th2 when v(xafe.out)=1.2 rise=1 from=56u
meas tran xl1 find v(xafe.xint.x) at=tl1
meas tran xl2 find v(xafe.xint.x) at=tl2
meas tran xh1 find v(xafe.xint.x) at=th1
meas tran xh2 find v(xafe.xint.x) at=th2
let r_alo = 0.25/abs(xl2 - xl1)
let r_ahi = 0.25/abs(xh2 - xh1)
let r_amin = min(r_alo, r_ahi)
let r_adb = 20*log10(r_amin)
echo "a_lo = $&r_alo"
echo "a_hi = $&r_ahi"
echo "a_min = $&r_amin"
echo "a_min_db = $&r_adb"
.endc
.end
