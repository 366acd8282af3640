* litint bench: both comparators on a shared OUT ramp, swept both ways through each threshold (DR-10)
* Part A sweeps OUT 0.9 -> 1.3 -> 0.5 -> 0.9 V at 10 mV/us (10 nA); part B crosses each
* threshold up and down at 1 mV/us (1 nA), reached at 10 mV/us. OUT is driven through 1 kOhm
* with 20 pF on it (the integrator's output); each INM comes from its threshold through 40 kOhm
* with a 10 pF decap (the ladder). Each CMP is loaded with 10 fF (a flop input and a short wire).
* The bias is litint_bias's, taken as litint_afe takes it: VBN for cmp_hi, VBPC for cmp_lo.
* Figures:
*   <cmp>_trip_<dir>_mv     V(INP) - V(INM) when CMP crosses mid-supply, at 1 mV/us
*   <cmp>_trip_<dir>_10_mv  the same at 10 mV/us
*   <cmp>_delay_<r>_us      from the crossing V(INP) = V(INM) to CMP's firing edge (hi: OUT
*                           rising, lo: OUT falling), at r = 1 or 10 mV/us
*   <cmp>_release_<r>_us    the same for the edge that clears CMP when OUT turns back
*   <cmp>_lag_<r>_us        the firing delay less OUT's time from INM to the comparator's own
*   <cmp>_rlag_<r>_us       static trip, and the same for the release: the dynamic part,
*                           which mismatch samples leave unchanged (their offset moves the delay)
*   <cmp>_offset_mv         static trip of each comparator under test, less V(INM) (op points)
*   sense_errors            wrong-sense episodes (cmp_hi high with OUT < VTH_HI - 10 mV, cmp_lo
*                           high with OUT > VTH_LO + 10 mV), plus each crossing without its edge
*                           and each comparator that does not trip within 10 mV of its threshold
*   extra_edges             CMP edges beyond the one expected in each crossing's window
*   idd_ua, idd_peak_ua     both comparators' supply current at rest (OUT = VREF) and its
*                           largest value during the ramps
*   <cmp>_noise_uv          input-referred noise from .noise of a second pair of instances on
*                           ideal inputs with stage 1 at its balance, integrated 10 Hz to 1 MHz
*                           (1 MHz = 1/(2 x 0.5 us): the decision bandwidth that the 0.5 us
*                           delay budget gives a comparator on a ramp)
*   <cmp>_noise_bw_uv       their total output noise at X (1 Hz to 1 GHz) over stage 1's dc
*                           gain: the noise in stage 1's own small-signal bandwidth
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/litint_bias.spice
.include $ROOT/spice/litint_cmp_hi.spice
.include $ROOT/spice/litint_cmp_lo.spice

Vdd vdd 0 {vdd}
* Ammeter of the two comparators under test (the bias and the noise copies are fed apart).
Vic vdd vddc 0
Ib vdd ibias 1u
Xb vdd 0 ibias vbn vbp vcn vcp vtr vbpc 0 litint_bias

* OUT: the ramp source, 1 kOhm of integrator output resistance, the 20 pF on OUT.
Vramp pin 0 dc 0.9 pwl(0 0.9 5u 0.9 45u 1.3 125u 0.5 165u 0.9 175u 0.9
+ 202u 1.17 262u 1.23 322u 1.17 376u 0.63 436u 0.57 496u 0.63 523u 0.9 530u 0.9)
Rout pin inp 1k
Cout inp 0 20p
* Thresholds through the ladder's source resistance, with its decap.
Vthh thh 0 1.2
Rthh thh inmh 40k
Cthh inmh 0 10p
Vthl thl 0 0.6
Rthl thl inml 40k
Cthl inml 0 10p

Xhi vddc 0 inp inmh vbn cmph 0 litint_cmp_hi
Chl cmph 0 10f
Xlo vddc 0 inp inml vbpc cmpl 0 litint_cmp_lo
Cll cmpl 0 10f

* Copies for the noise on ideal inputs: the ladder's and OUT's resistors add no noise of their own.
Vnhp nhp 0 dc 1.2 ac 1
Vnhm nhm 0 1.2
Xhn vdd 0 nhp nhm vbn nhc 0 litint_cmp_hi
Cnh nhc 0 10f
Vnlp nlp 0 dc 0.6 ac 1
Vnlm nlm 0 0.6
Xln vdd 0 nlp nlm vbpc nlc 0 litint_cmp_lo
Cnl nlc 0 10f

.control
* Every meas below runs only where its crossing is known to exist, and writes to /dev/null;
* the figures are echoed.
* ---- supply current at rest (OUT = VREF = 0.9 V: both comparators low)
op
let idd = i(vic)*1e6
echo "idd_ua = $&idd"
let vm = v(vdd)/2
set vmid = "$&vm"
set nerr0 = 0

* ---- static trip of each comparator under test: OUT's dc level bisected over +/-10 mV of
* ---- its threshold until CMP sits at mid-supply (op points: a dc sweep with the project's
* ---- gmin needs gmin stepping at every point)
set tcmp = ( cmph cmpl )
set tinm = ( inmh inml )
set tth  = ( 1.2 0.6 )
set tnm  = ( hi lo )
foreach k 1 2
  set c = $tcmp[$k]
  let t = $tth[$k] - 0.01
  set lo0 = "$&t"
  let t = $tth[$k] + 0.01
  set hi0 = "$&t"
  alter vramp dc = $lo0
  op
  let t = v($c) gt $vmid
  set e0 = "$&t"
  alter vramp dc = $hi0
  op
  let t = (v($c) gt $vmid) ne $e0
  if t
    set tl = $lo0
    set th = $hi0
    repeat 16
      let t = ($tl + $th)/2
      set m = "$&t"
      alter vramp dc = $m
      op
      let t = (v($c) gt $vmid) eq $e0
      if t
        set tl = $m
      else
        set th = $m
      end
    end
    let t = (($tl + $th)/2 - v($tinm[$k]))*1000
    echo "$tnm[$k]_offset_mv = $&t"
    set off$k = "$&t"
  else
    set nerr0 = 1
    set off$k = 0
    echo "note: cmp_$tnm[$k] does not trip within 10 mV of its threshold"
  end
end
alter vramp dc = 0.9

* ---- noise: copies on ideal inputs (no ladder or OUT resistance), stage 1 set to its
* ---- balance (X = D) by the same bisection, then .noise with the output at X
set bsrc = ( vnhp vnlp )
set bx   = ( xhn.x xln.x )
set bd   = ( xhn.d xln.d )
foreach k 1 2
  set src = $bsrc[$k]
  set x = $bx[$k]
  set d = $bd[$k]
  let t = $tth[$k] - 0.01
  set lo0 = "$&t"
  let t = $tth[$k] + 0.01
  set hi0 = "$&t"
  alter $src dc = $lo0
  op
  let t = v($x) gt v($d)
  set x0 = "$&t"
  alter $src dc = $hi0
  op
  let t = (v($x) gt v($d)) ne $x0
  if t
    set bl = $lo0
    set bh = $hi0
    repeat 16
      let t = ($bl + $bh)/2
      set m = "$&t"
      alter $src dc = $m
      op
      let t = (v($x) gt v($d)) eq $x0
      if t
        set bl = $m
      else
        set bh = $m
      end
    end
    let t = ($bl + $bh)/2
    set m = "$&t"
    alter $src dc = $m
    noise v($x) $src dec 20 10 1meg
    let t = inoise_total*1e6
    echo "$tnm[$k]_noise_uv = $&t"
    noise v($x) $src dec 20 1 1g
    let t = onoise_total
    set on = "$&t"
    ac dec 1 1 1
    let t = $on/mag(v($x))*1e6
    echo "$tnm[$k]_noise_bw_uv = $&t"
  else
    set nerr0 = 1
    echo "note: the $tnm[$k] copy's stage 1 does not balance within 10 mV of its threshold"
  end
end

* ---- the ramps
tran 10n 530u 0 20n
let ipk = vecmax(i(vic))*1e6
echo "idd_peak_ua = $&ipk"
* crossings: comparator, its INM, OUT's direction, CMP's edge (1 = rising), window, figures
set cn  = ( cmph cmph cmpl cmpl cmph cmph cmpl cmpl )
set mn  = ( inmh inmh inml inml inmh inmh inml inml )
set dir = ( rise fall fall rise rise fall fall rise )
set edg = ( rise fall rise fall rise fall rise fall )
set up  = ( 1 0 1 0 1 0 1 0 )
set ws  = ( 5u 45u 85u 125u 202u 262u 376u 436u )
set we  = ( 45u 85u 125u 165u 262u 322u 436u 496u )
set trn = ( hi_trip_up_10_mv hi_trip_dn_10_mv lo_trip_dn_10_mv lo_trip_up_10_mv hi_trip_up_mv hi_trip_dn_mv lo_trip_dn_mv lo_trip_up_mv )
set dln = ( hi_delay_10_us hi_release_10_us lo_delay_10_us lo_release_10_us hi_delay_1_us hi_release_1_us lo_delay_1_us lo_release_1_us )
set lgn = ( hi_lag_10_us hi_rlag_10_us lo_lag_10_us lo_rlag_10_us hi_lag_1_us hi_rlag_1_us lo_lag_1_us lo_rlag_1_us )
* OUT's slope (mV/us, signed) and the static offset of the comparator in question:
* lag = delay less the time OUT takes from INM to the comparator's own static trip
set rate = ( 10 -10 -10 10 1 -1 -1 1 )
set eoff = ( $off1 $off1 $off2 $off2 $off1 $off1 $off2 $off2 )
let nerr = $nerr0
let nextra = 0
let nn = length(time)
let nn1 = nn - 1
let nn2 = nn - 2
set n1 = "$&nn1"
set n2 = "$&nn2"
let i = 1
repeat 8
  set k = "$&i"
  set c = $cn[$k]
  set m = $mn[$k]
  * OUT must be on opposite sides of INM at the window's ends, CMP at the opposite levels
  meas tran da find v(inp) at=$ws[$k] > /dev/null
  meas tran db find v(inp) at=$we[$k] > /dev/null
  meas tran ma find v($m) at=$ws[$k] > /dev/null
  meas tran mb find v($m) at=$we[$k] > /dev/null
  meas tran ca find v($c) at=$ws[$k] > /dev/null
  meas tran cb find v($c) at=$we[$k] > /dev/null
  let okx = ((da - ma) lt 0 & (db - mb) gt 0) | ((da - ma) gt 0 & (db - mb) lt 0)
  let oke = ((ca lt $vmid) eq $up[$k]) & ((cb gt $vmid) eq $up[$k])
  * CMP's edges inside the window: one is right
  let w = (time ge $ws[$k]) & (time le $we[$k])
  let hl = v($c) gt $vmid
  let tog = abs(hl[1,$n1] - hl[0,$n2]) * w[1,$n1]
  let nt = mean(tog)*length(tog)
  if nt gt 1
    let nextra = nextra + nt - 1
  end
  if okx & oke
    let tx = -1
    let te = -1
    meas tran tx when v(inp)=v($m) $dir[$k]=1 from=$ws[$k] to=$we[$k] > /dev/null
    meas tran te when v($c)=$vmid $edg[$k]=1 from=$ws[$k] to=$we[$k] > /dev/null
    if (tx gt 0) & (te gt 0)
      meas tran vp find v(inp) at=te > /dev/null
      meas tran vn find v($m) at=te > /dev/null
      let trip = (vp - vn)*1000
      let dly = (te - tx)*1e6
      echo "$trn[$k] = $&trip"
      echo "$dln[$k] = $&dly"
      let lag = dly - $eoff[$k]/$rate[$k]
      echo "$lgn[$k] = $&lag"
    else
      let nerr = nerr + 1
    end
  else
    let nerr = nerr + 1
    echo "note: no right-sense edge of $c between $ws[$k] and $we[$k]"
  end
  let i = i + 1
end
* wrong-sense episodes over the whole run (10 mV: offset plus 10 mV/us over the 0.5 us budget)
let bh = (v(cmph) gt $vmid) & (v(inp) lt (v(inmh) - 0.01))
let bl = (v(cmpl) gt $vmid) & (v(inp) gt (v(inml) + 0.01))
let sb = (bh[1,$n1] gt bh[0,$n2]) + (bl[1,$n1] gt bl[0,$n2])
let nerr = nerr + bh[0] + bl[0] + mean(sb)*length(sb)
echo "sense_errors = $&nerr"
echo "extra_edges = $&nextra"
.endc
.end
