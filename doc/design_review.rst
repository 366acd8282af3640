Design review of litint
=======================

The findings below come from four reviews of the plan by reading: of the first plan (DR-1 to
DR-11, and four cases of a second reading of the plan and the specification), of its revision
after the first cut (DR-12 to DR-18), and of the noise revision against the built design (DR-19
to DR-23, which withdrew DR-13), and of Stages 5 and 6, the whole macro drawn and its modes
(DR-24 to DR-28, of which this table holds DR-24 to DR-26, DR-28 and the notes after it so far). Each gives its
failing case, its severity, what was done, and the test or run that covers it with its result.

Unless a row says otherwise, a figure is from ``signoff run signoff/litint.toml`` in the CI run of
commit c08a294: every analog leaf extracted from its layout (capacitance only), at tt, ss_cold
and ff_hot in that order. "Characterisation" is ``make characterise``
and "staircase" is ``make staircase``; both are command benches of the same configuration, run
outside CI. "Model" is the model bench of that run (the real-number model with its parameters
from block benches at the corner), "logic bench" is its logic bench (the sequencer with the model
in Icarus), and "model records" is ``make model-records``, outside CI. Whole-channel figures carry the bench's 30 ns co-simulation delay on every phase edge
(design notes, item 20). Severity: serious means a binding row fails without the fix; minor means
a wrong reading or a wrong figure in a special case.

.. list-table::
   :header-rows: 1
   :widths: 8 24 7 25 36

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and result
   * - DR-1
     - +/-10 nA at every corner: the dead time is longer than PHI_RST's 3 us
     - serious
     - t_d,nom = 456 reset clocks + 2.5 sync clocks + 0.35 us (comparator) + 0.79 us (loop), one
       constant in host/, computed from the RTL's parameters (host/litint_seq_params.py, generated)
     - Testbench: every step's length and order (9,622 checks in all, 0 failed). Logic bench: the same
       around the model, the latch 2 to 3 clocks after each comparator edge and PHI_RST 456 clocks
       after the latch (2,865 checks, 0 failed). Model: nonlinearity from the dead time at each
       corner, 0.10, 0.27, 0.37 %. Characterisation (``make characterise`` on the drawn leaves),
       dead time minus t_d,nom (positive, negative), the bench's 30 ns included: +0.06/+0.06 us at
       tt, -0.08/-0.05 us at ss_cold, +0.16/+0.12 us at ff_hot; less the 30 ns, +0.03/+0.03,
       -0.11/-0.08 and +0.13/+0.09 us, within the 0.15 us budget at every corner
   * - DR-2
     - -10 pA against +3 pA at ff_hot: a period beyond 2^16 clocks
     - serious
     - WRAPS latched with COUNT, 10 bits at 32 MHz, OVF at 2^26 clocks (2.1 s)
     - Testbench: periods of 2^16 - 1, 2^16 + 1 and 2^17 + 1 clocks, 1023 wraps without OVF and
       1024 with it; host tests of the period identity. Logic bench: a 100 pA period of the model
       (96 k clocks) latches WRAPS = 1, and a 4-bit counter's OVF around the model
   * - DR-3
     - Every ramp start with OUT parked at the trip point; overrange reading dark
     - serious
     - Preset step; comparators armed after reading 0; a comparator high at integrate start counts
       as its own pulse
     - conv: 0 wrong-sign pulses at +/-1 nA and +/-1 uA at all three corners. startup: first
       right-sign pulse after 49.9, 53.4, 46.7 us. vg from the ramp start: 0.39, 0.38, 0.45 mV
   * - DR-4
     - +/-10 pA at ff_hot: leakage into X walks IN
     - serious
     - S_az as a T-switch held at VTR; XSA1, XSA3 and the dummy in an isolated p-well at VTR
       (1.2 pA into X before, design notes item 19)
     - vg with full +/-10 pA ramps: 0.15/0.07, 0.17/0.06, 0.18/0.11 mV. Model: I_x from the
       offset deck's drift of X - IN (0.00, 0.00 and 0.03 pA with Cs 125 pF) walks IN
       through the 1 GOhm in every ramp, so the 10 pA readings carry it
   * - DR-5
     - ss_cold and ff_hot: IN settles (VREF - V_trip)/A away, opposite on the two polarities
     - serious
     - A >= 80 dB from the autozero point over OUT 0.55 to 1.25 V
     - stab, A at the worse half of the swing: 79.6, 77.7, 79.8 dB (2.3 dB short at ss_cold, in
       the upper half). offset, OUT - VREF at the end of the preset: -0.01, -0.10, -0.01 mV. The
       gain stage at the crossings: DR-23 and a_ff_hot_low below
   * - DR-6
     - +10 nA: the ramp starts on a clock edge, so the count staircase is a fixed error
     - serious
     - CLK at 32 MHz (DR-12)
     - staircase below; host test with a known period. The model counts the same 32 MHz clock, so
       the staircase is in the model's nonlinearity (0.10, 0.27, 0.37 %)
   * - DR-7
     - tt, 100 pA: the noise budget left out flicker
     - serious
     - Every term from .noise with the kit's flicker, no credit for autozeroing
     - noise (an estimate from .noise, tt): 139.6 fA against 150 fA; every term and each device
       group's share printed (DR-14)
   * - DR-8
     - ff_hot, +/-1 nA after the trim at 27 C: no budget for polarity mismatch
     - serious
     - Budget of the terms; leakage into IN and X at ff_hot under 1 pA
     - trim, positive minus negative gain error: 0.03, 0.05, 0.15 %. ``make trim``: the twelve
       supply-temperature points of the three processes (datasheet, Production trim)
   * - DR-9
     - A zero-input period cannot be simulated in CI
     - serious
     - I_0 from the clock-stopped slope of OUT, converted to the count the tester would store
     - trim: offsets 0.039, 0.031, 0.053 pA at 27 C; the zero-input period overflows at every
       corner, so I_0 = 0 (DR-17)
   * - DR-10
     - Any input: cmp_lo's sense read the wrong way
     - serious
     - Both comparators take INP = OUT
     - cmp (rows cmp_sense and cmp_edges): no wrong-sense state and no extra edge at tt, ss_cold
       and ff_hot
   * - DR-11
     - ss_cold, 1.62 V: S_rin settles slowly
     - serious
     - Low-Vt S_rin, now W = 2 with its wells at VREF (R_on (C_IN + Cs) about 90 ns)
     - offset at ss_cold: OUT - VREF at the end of the preset -0.10 mV; conv and vg pass there
   * - DR-12
     - tt, +10.00 and +10.02 nA latch the same count: no window averages the staircase
     - serious
     - CLK at 32 MHz, reset steps kept in microseconds, WRAPS 10 bits; the host reads one period
     - staircase at tt: 11 currents from 10.000 to 10.010 nA latch 1167 clocks, the last 1166;
       the readings spread by 0.092 %, within one step of the staircase (0.103 %), before the noise
       revision. Model records at tt of this release: 12 currents from 10.000 to 10.011 nA latch
       1456 clocks, then 1455; the readings spread by 0.094 % against one clock of ramp (0.104 %)
   * - DR-13
     - tt, +10 nA with S_rin on PHI_AZ: photocurrent of hold and preset reaches Cf
     - serious
     - Withdrawn by DR-19 and DR-20: S_rin stays on PHI_RST, so the fault cannot occur, and the
       noise estimate gains nothing from the change (the reset term is kT/C through 20 pF)
     - None needed; DR-19 and DR-20 cover the case kept
   * - DR-14
     - tt, 100 pA: the noise revision's measures do not reach its budget
     - serious
     - The load's gate sampled and held (the autozero stores it), Cs 125 pF and C_AZ 125 pF on OUT
       in autozero, the input device at 1280 um2, comparator pairs at L = 4; the autozero term on
       V(X) - V(IN), the reset term through 20 pF, and each device's share printed
     - noise at tt (estimate from .noise): autozero 59.2 fA (input device 42.5, S_az 26.1, S_rin
       22.6, load 18.8, bias 9.8), ramp 59.3 fA (input device 53.9, load 22.2, bias 11.1),
       comparator 21.9 fA, total 139.6 fA. A test case (tests/cases/noise_difference.sp) checks
       that a source shared by X and IN drops out of the difference
   * - DR-15
     - ff_hot, +/-1 nA after the trim: -5.7 pA of leakage at 85 C is 1.1 % of mismatch
     - serious
     - S_rin's wells at VREF (PMOS n-well, NMOS in an isolated p-well), S_rin halved, S_az's
       devices on X at VTR
     - offset at ff_hot: 0.18 pA (was -5.7 pA before the fix); trim mismatch at ff_hot 0.15 %
   * - DR-16
     - +/-1 uA: a period shorter than the dead time raises an error
     - minor
     - The host returns overrange with the pulse's sign
     - Host tests at the overrange edge (494 and 495 clocks) and at +/-1 uA periods
   * - DR-17
     - tt trim: the zero-input period is far past OVF
     - minor
     - I_0 = 0 when the zero-input period overflows
     - Host test at 0.017 pA; the trim bench stores I_0 = 0 at all three corners. Model records
       at tt: the zero-input ramp latches nothing within 2^26 clocks
   * - DR-18
     - The first reading after RST_N is short
     - minor
     - The host takes no reading from the first latch after a reset
     - Host test with a Reader: the first latch gives no reading. Logic bench: the second and
       third periods after a release are equal within one clock at a steady current
   * - DR-19
     - +/-1 uA with S_rin on PHI_AZ: t_d,nom falls below the overrange edge
     - serious
     - S_rin stays on PHI_RST, so the overrange edge stays at the whole reset (494 clocks with the
       12 us autozero)
     - Host tests at the overrange edge (494 and 495 clocks). conv at +/-1 uA: 0 wrong-sign pulses
       and no 20 us without a right-sign pulse at all three corners
   * - DR-20
     - ss_cold, 10 nA with S_rin on PHI_AZ: a head start from the preset that grows with current
     - serious
     - S_rin stays on PHI_RST (DR-13 withdrawn)
     - Characterisation (DR-1): dead time minus t_d,nom within 0.15 us at all three corners, less
       the bench's 30 ns; conv at +/-1 uA unchanged (DR-19)
   * - DR-21
     - Start-up at ss_cold with the load's gate filtered: the first pulse near 70 to 80 us
     - serious
     - The load's own gate (13.6 pF) and C_B (40 pF) hold the sample; SETTLE closes the sample
       switch while RST_N is low and for 128 clocks after, and the first whole autozero follows;
       the VBP diode runs at 10 uA so that it pulls the 54 pF down in about 7 us
     - startup: 49.9, 53.4, 46.6 us (limit 60 us). With C_B on a 1 uA diode no negative pulse came
       within 90 us at tt (design notes, item 62)
   * - DR-22
     - ff_hot, +/-10 pA: a wider input device leaves VTR behind, the p-well at VTR leaks into X
     - serious
     - VTR's NMOS follows the input device: W = 25.6, L = 2 at 1 uA against W = 640, L = 2 at
       25 uA
     - offset: VTR minus X at the end of autozero 0.91, 0.45 and 1.30 mV (VTR's replica drawn in four
       fingers, design notes item 76), leakage into X 0.00, 0.00 and 0.03 pA, offset 0.039, 0.025,
       0.174 pA
   * - DR-23
     - ff_hot: a near-open pseudo-resistor lets leakage set the load's gate
     - serious
     - A sampled bias instead of a pseudo-resistor: XBS (with a half-size dummy) in an isolated
       p-well at VBPF, so its junctions on the held node see no bias; the noise bench takes the
       held level from a transient and pins its .op there
     - settle (SETTLE low after one sample, +10 pA over 30 ms): the load's current against VBP's
       within
       0.009, 0.010 and 0.009 % at tt, ss_cold and ff_hot (limit 1 %); the held gate's droop over the
       ramp 0.6, 0.1 and 1.7 uV, 0.055 mV/s at ff_hot (0.12 mV over the 2.1 s to OVF). noise: VBPF from the
       transient 0.002 mV from VBP, the pinned .op -0.015 mV
   * - Case 1
     - The nonlinearity row cannot see the loop-delay drift
     - serious
     - The model takes each polarity's loop delay (benches/loop.sp) and each comparator's delay
       (benches/cmp.sp) at the corner, not the host's nominal
     - Model: loop delays 0.80/0.83, 0.67/0.69, 0.94/0.97 us (positive/negative), comparator
       delays at 10 mV/us 0.30 to 0.38 us; nonlinearity 0.10, 0.27, 0.37 %. The loop's unity gain
       from stab: 196, 236, 167 kHz, so 1/(2 pi f) is 0.81, 0.67 and 0.95 us
   * - Case 2
     - Polarity mismatch at 10 nA on one clock phase
     - serious
     - CLK at 32 MHz; the trim takes the larger of 1 nA and 10 nA
     - trim at 10 nA, positive minus negative: 0.00, 0.05, 0.05 %; staircase (DR-12)
   * - Case 3
     - The trim computed the gains before the offset
     - serious
     - solve_trim takes I_0 first
     - Host test: +/-30 pA of offset gives no polarity split
   * - Case 4
     - WRAPS and dCOUNT counted a wrap twice
     - serious
     - N = WRAPS 2^16 + COUNT - COUNT_prev with a signed difference
     - Testbench (wrap on and one edge before the latch edge); host tests
   * - DR-24
     - TEST on after the trim, no sensor current, at ss_cold and ff_hot: a TEST reading rests on
       Ct's absolute value (+17/-15 % at the cap corners) and on the packets a ramp, so a fixed
       window cannot hold
     - serious
     - The trim stores each polarity's TEST reading at 27 C and 1.8 V, and the host's
       self_test() compares a TEST reading with the stored one (10 % window). Packets of 2.45 fC,
       0.8 % of the ramp (about 120 a ramp); the pump runs only in integrate and its period
       restarts at each ramp's start, so the reset loses no packet. Half-size dummies on IN and on
       plate B
     - selftest: TEST 01 / 10 readings at the corner against the same part's at 27 C and
       1.8 V, TEST 01 0.00, +0.42 and -0.45 %, TEST 10 0.00, +0.25 and -0.12 % (limit 5 %; at tt the corner's conditions are 27 C and 1.8 V, so the
       reading is compared with itself). Host tests: the window, the sign, overrange and
       underrange
   * - DR-25
     - PD rising late in a ramp kicks IN as a reset does; after a long idle X, OZ, VBPF and the
       well at VTR start from the rails, and the first autozero after the wake may not settle
     - serious
     - IN is judged from 2 us after PD rises. The wake bench starts from the operating point in
       power-down, where leakage leaves those nodes, and judges the first reading after the wake.
       The first autozero did not settle with the 4 us settle step of RST_N (a wrong-sign first
       latch at +10 nA, design notes 90): the settle step after a power-down is 12 us (N_WAKE)
     - pd: V(IN) - V(VREF) from 2 us after PD rises 0.10, 0.94 and 0.03 mV (limit 5 mV); kicks at PD's rise
       8.2, 5.2 and 8.8 mV and at the wake 5.2, 9.6 and 5.8 mV against a normal reset's 43, 22 and 9.6 mV. wake: first reading after
       the wake at +/-10 nA against the next +1.02, +0.09 and -0.45 % (limit 2 %), no wrong-sign pulse, with TEST
       switched on and off against the sensor in the first ramp. PD falling to the second latch
       107.9, 116.1 and 101.0 us against 80 us: not met, out of reach after three recorded
       attempts (docs/attempts), on signoff/pending (design notes 91)
   * - DR-26
     - Idle 0.1 s, wake into +10 nA: the first latch after the wake spans the power-down and
       reads about 3 pA
     - serious
     - PD's release restarts the counter, WRAPS, OVF and arming as RST_N's does; the host drops
       the first latch after PD (Reader.reset())
     - Sequencer testbench: the words after a PD pulse against those after an RST_N pulse
       (9,622 checks, 0 failed). Logic bench: PD mid-ramp, no VALID in power-down. Host
       tests: the first latch after PD dropped, and read across PD it gives under 5 pA
   * - DR-28
     - The analog top fails LVS while its schematic holds the estimated wire loads between the
       blocks, which are ideal capacitors
     - moderate
     - In part. The leaves are drawn and their own estimated loads have left spice/litint_cmp_hi,
       litint_cmp_lo and litint_ladder (the extraction gives them now). The loads between the
       blocks stay in spice/litint_afe.spice until the top is drawn; they then become an include
       generated from the top's extraction less the leaves'. Not met yet, and listed on
       signoff/pending (dr28_top_wire_loads)
     - Each leaf's own configuration (signoff/litint_cmp_hi.toml, litint_cmp_lo.toml,
       litint_bias.toml, litint_ladder.toml): LVS matched, its own row met. The top's LVS waits for
       the top
   * - Note 1
     - The comparator deck biased cmp_lo from VBP, the macro from VBPC
     - minor
     - benches/cmp.sp biases cmp_lo and its noise copy from VBPC, as litint_afe does
     - cmp deck in signoff/litint_cmp_lo.toml (extracted): delay at 10 mV/us 0.381, 0.373 and
       0.372 us against its 0.5 us row
   * - Note 2
     - A configuration of a drawn leaf with no locked limits
     - minor
     - The four leaves' configurations carry their own rows and corners, not locked; signoff's lock
       check passes them
     - ``signoff run`` of each leaf's configuration: lock passed
